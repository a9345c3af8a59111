# SNORAD datasheet

8-bit, 2 MS/s successive-approximation digitizer with rail-to-rail input and no
sample-and-hold, for IHP SG13G2 sg13_lv devices at 1.2 V.

Every figure names the run that made it and whether it comes from the model (the real-number
model, model/), the schematic, or the extracted layout (the comparator core cmp_core, drawn by
layout/cmp_core.py and extracted, capacitance only; the DAC and its drivers stay schematics in
every converter bench). Runs named here:

| run | what |
|---|---|
| CI 20f62d5 | `.ci/run` on a clean clone with an empty HOME at commit 20f62d5 (third stage: the core redrawn with the V_LO gate's Schmitt trigger, the controller's hold). Its char runs printed every offset for all 90 samples; 16 samples then stopped at a delay probe of the model (fixed at commit 9875eb8, after the offsets in the same program, so the offsets of later runs repeat), and the decision deck stopped at tt in snorad's configuration (the deck runs under gear since: doc/failures.md 49) |
| P 9875eb8 | `signoff sim signoff/snorad.toml dc9 sndr --corner tt,slow,fast` on the work tree at commit 9875eb8 |
| CI 4d733bd | `.ci/run` on a clean clone with an empty HOME at commit 4d733bd (the core before the NAND3's regeneration tail): exit 0; cmp_core SIGNOFF PASS, snorad SIGNOFF OPEN with 19 of 22 rows met; its char offsets repeat CI 20f62d5's sample for sample |
| CI e18c549 | `.ci/run` on a clean clone with an empty HOME at commit e18c549 (the NAND3 with its self-timed regeneration tail, 224 devices; the decision bench with the DAC stepped across V_SW): stopped after 133 minutes without a verdict, the decision bench and the flow having failed (doc/failures.md 59); cmp_core SIGNOFF PASS; snorad's other rows as the table gives them |
| CI 70c217e | `.ci/run` on a clean clone with an empty HOME at commit 70c217e (the core and benches of CI e18c549 with the decision bench's and the flow's faults mended, outrange and cmp_core's sign-off at the same priority as snorad's): exit 0 after 102 minutes on 8 logical cores, 712.8 CPU-minutes; cmp_core SIGNOFF PASS; snorad SIGNOFF OPEN, every failed item on the pending list; every row's figure as CI e18c549 gave it where both ran |
| S dec | `signoff sim signoff/snorad.toml decision` (tt, slow, fast and ss at 1.08 V, 85 C) at commit 83333c1, after the decision bench's faults of CI e18c549 were mended; at ss, 1.08 V, 85 C again at commit b3018b1 (doc/failures.md 59) |
| S ramp | `signoff sim signoff/snorad.toml ramp --corner tt` on the work tree after e18c549, with ramp's DC fit in three runs |
| S flow | `signoff sim signoff/snorad.toml flow` on the work tree after e18c549, started from a make -j 3 recipe with make's job-server flags cleared (the flow failed in CI e18c549 with them inherited) |
| kick ac88335 | `signoff sim signoff/cmp_core.toml kick --corner tt` at commit ac88335 (the core before F2 and F4) |

## What it is

SNORAD converts an on-die voltage between 0.1 V and VDDA - 0.1 V, fed through 5 kOhm, into an
8-bit code every 500 ns (24 MHz clock, twelve cycles a conversion), with VDDA as its only
reference. It has no sample-and-hold: the input goes straight to two latch comparators, a
NAND3 latch with NMOS inputs for the upper part of the range and a NOR3 latch with PMOS inputs
for the lower part, and a range detector on the DAC voltage hands the decision over from one to
the other through a transmission-gate mux at the switch-over voltage V_SW (about 0.52 VDDA). A
5-bit static trim on the NOR3 path, set once at 1.2 V and 27 C, cancels the offset difference
between the two paths so that the hand-over leaves no code step. The DAC is 256 units of the
kit's MIM capacitor with redundant weights 110 64 32 16 16 8 4 2 2 1; a SystemVerilog
controller (rtl/snorad_ctrl.sv) runs ten decisions a conversion, leans the redundancy toward
the input's motion, and adds the decided weights into the code. The IP is two parts: the
analog part snorad_afe (ip/snorad_afe.spice) and the controller snorad_ctrl.

## Pins

### Analog part: snorad_afe

Port order: `vin clk rst hold d9 .. d0 trim4 .. trim0 fnand fnor dout vdda vssa`. Logic levels
are VSSA and VDDA.

| pin | dir | level | meaning, and when it is valid |
|---|---|---|---|
| vin | in | 0.1 V to VDDA - 0.1 V | the input, from the user's source through 5 kOhm (the source resistance is part of the design: the latches' reference input vdk is fed from the DAC through a matched 5 kOhm kit resistor XRk, so both latch inputs see the same clock kick). Read by the latches at each falling edge of cycles 1 to 10; see Input kick |
| clk | in | VSSA / VDDA | 24 MHz. Both latches evaluate while clk is low; the range detector's flop captures at the falling edge |
| rst | in | VSSA / VDDA | top-plate reset: high with every d = 0 in cycle 0 (from the controller's rst_top) |
| hold | in | VSSA / VDDA | comparators held in reset: the core's clock is clk OR hold (a kit OR2), so with hold high no latch evaluates. From the controller's hold: high through cycle 0 and while in reset, changing only just after a rising edge, while clk is high |
| d9 .. d0 | in | VSSA / VDDA | bottom-plate pattern (d9 the 110-unit capacitor). d = 1 puts the plate at VDDA through non-inverting drivers on VDDA. Applied at the rising edge; the drivers settle to 0.1 LSB in 6.5 ns at worst at slow (schematic, first cut; the README's dac_drv figures), before the falling edge |
| trim4 .. trim0 | in | VSSA / VDDA | NOR3-path offset trim, offset binary, 16 = no correction; static, set once at 1.2 V and 27 C and held (see Trim) |
| fnand | in | VSSA / VDDA | test input: 1 forces the NAND3 path while the DAC voltage is above V_LO (0.31 / 0.38 / 0.25 V at tt / slow / fast, schematic); 0 in use |
| fnor | in | VSSA / VDDA | test input: 1 forces the NOR3 path; 0 in use |
| dout | out | VSSA / VDDA | the decision, 1 when vin is above the DAC voltage; valid within 10 ns after the falling edge with the DAC held (row decision_time); after a DAC step across V_SW up to 10.58 ns (NAND3) and 11.38 ns (NOR3) at slow, within the half period (row decision_time_step); held to the next falling edge |
| vdda, vssa | supply | 1.08 to 1.32 V | analog supply and reference; VSSA is ground |

Inside snorad_afe, the core cmp_core (ip/cmp_core.spice; ports `vin vdk vdac clk trim4 .. trim0
fnand fnor dout sel dnand dnor vdda vssa`) also has sel (1 when the DAC voltage is above V_SW,
captured at the falling edge: the NAND3 path drives dout), dnand and dnor (each path's held
decision, for observation) and vdk (the latches' reference input, the DAC top plate through
XRk). These are nodes of snorad_afe, not pins of the IP.

### Controller: snorad_ctrl

Synthesisable SystemVerilog on the kit's standard cells, supply VDDD (the benches hold VDDD
equal to VDDA at every corner; a VDDD that differs from VDDA was not run).

| pin | dir | width | meaning, and when it is valid |
|---|---|---|---|
| clk | in | 1 | the same 24 MHz clock as snorad_afe's clk. A skew of -2 or +2 ns between the two moved 8 of 18 codes of the DC bench by one code at fast (`make skew` at commit ac88335, extracted core); the slow run at -2 ns stopped ('timestep too small'), no figure |
| rst_n | in | 1 | asynchronous reset, active low. Release it within about 10 ns after a rising edge, clear of the falling edge: the register behind rst_top is clocked on the falling edge and has an asynchronous reset, and a release at half a period failed its recovery check by 3 ps at slow (flow/README.md). The first rising edge after the release starts cycle 0 |
| dout | in | 1 | from snorad_afe's dout; sampled at the rising edges that end cycles 1 to 10 |
| lean | in | 1 | static: 1 leans the redundancy toward the input's motion, judged from the last two codes of the channel (rising, falling or flat); 0 centres every trial |
| chan | in | 2 | the input channel now converted (for a later input mux), sampled at the rising edge that starts cycle 0; a change clears the history |
| trim_in | in | 5 | the trim code; passes through to trim |
| bot | out | 10 | to snorad_afe's d9 .. d0 (bot[9] = d9); registered, changes within 5 ns of the rising edge (flow constraint) |
| rst_top | out | 1 | to snorad_afe's rst: high from the rising edge that starts cycle 0 to the falling edge of cycle 0, and while in reset |
| hold | out | 1 | to snorad_afe's hold: high through cycle 0 and while in reset |
| code | out | 8 | the conversion's result, the sum of the decided weights. Changes at the rising edge that starts cycle 11, together with valid, and is held for the twelve cycles to the next |
| valid | out | 1 | 1 when code is a valid conversion; low for the first two conversions after reset and after a change of chan (the leaning needs two codes of history) |
| trim | out | 5 | trim_in, to snorad_afe's trim4 .. trim0 |

### Conversion timing

Cycle 0: the top plate is reset with every bottom plate at VSSA and the comparators held
(hold); rst_top falls at mid-cycle. Cycles 1 to 10: one decision each: the rising edge takes
the previous decision and applies the next trial, the latches evaluate in the low half. Cycle
11: the tenth decision is taken and code and valid are put out. The input that a code stands
for is the input at its last decisions (the falling edge of cycle 10): with no
sample-and-hold, the redundant steps absorb the input's motion during the conversion (row
ramp_tracking). The code runs about 4.5 % above vin x 256 / VDDA by design (the top plate's
load scales every trial); the DC bench's fitted line takes it out.

## Operating range

| quantity | range |
|---|---|
| VDDA (analog supply and reference) | 1.08 to 1.32 V (1.2 V typical) |
| VDDD (controller) | equal to VDDA in every bench |
| temperature | -40 to 85 C |
| input | 0.1 V to VDDA - 0.1 V, driven through 5 kOhm. Inputs at 0 V and VDDA through the 5 kOhm give codes 0 and 255 and the next in-range conversion is right (outrange bench at tt, which `make test` runs and fails on a wrong code; it passed in CI 1f6794b) |
| clock | 24 MHz, 12 cycles a conversion: 2 MS/s |
| trim | set once at 1.2 V and 27 C, then held over the whole range |
| corners judged | tt (tt, 1.2 V, 27 C); slow (ss, 1.08 V, -40 C, passives wcs); fast (ff, 1.32 V, 85 C, passives bcs); 30 fixed-seed mismatch samples a corner where matching matters |

1 LSB is VDDA / 256 / (1 + p), with p the top plate's load: about 4.49 mV at 1.2 V for p =
4.5 %.

## Results

One row a specification row (signoff/snorad.limits.toml). tt, slow and fast are the corners
above. Limits are the specification's.

| row | figure | limit | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|---|
| offset_sigma_nand_sw | NAND3 path offset sigma before trim, at V_SW | <= 3 mV | 1.10 mV | 1.58 mV | 1.10 mV | extracted layout | CI 70c217e (30 samples a corner) |
| offset_sigma_nand_mid | NAND3 path, midway up its range | <= 3 mV | 1.62 mV | 1.65 mV | 1.67 mV | extracted layout | CI 70c217e |
| offset_sigma_nand_top | NAND3 path, at VDD - 0.1 V | <= 3 mV | 2.00 mV | 2.07 mV | 2.11 mV | extracted layout | CI 70c217e |
| offset_sigma_nor_bot | NOR3 path, at 0.1 V | <= 3 mV | **6.72 mV** | **7.19 mV** | **7.38 mV** | extracted layout | CI 70c217e: missed (Known limits) |
| offset_sigma_nor_mid | NOR3 path, midway | <= 3 mV | 2.06 mV | 1.93 mV | 2.73 mV | extracted layout | CI 70c217e |
| offset_sigma_nor_sw | NOR3 path, at V_SW | <= 3 mV | 2.07 mV | 1.91 mV | 2.35 mV | extracted layout | CI 70c217e |
| offset_diff_trimmed | \|NAND3 - NOR3 offset\| at V_SW, trim searched at 1.2 V, 27 C and held, worst sample | <= 1.5 mV | 0.50 mV | 1.50 mV (sample 5) | 1.00 mV | extracted layout | CI 70c217e (char bisects the trips to 0.25 mV) |
| decision_time | clock edge to dout, 2 mV past the trip, mux included, worst over CM 0.1 V to VDD - 0.1 V, the DAC held at each level | <= 10 ns | 5.31 ns | 8.23 ns | 4.13 ns | extracted layout | CI 70c217e (S dec gave the same) |
| decision_time_slow_hot | as decision_time, at ss, 1.08 V, 85 C | <= 10 ns | | 9.31 ns | | extracted layout | CI 70c217e (S dec gave the same; its held deck stops once at this corner and runs again with the 0.4 ns step) |
| decision_time_step | as decision_time, after a DAC step across V_SW: falling steps from V_SW + 100 mV to V_SW - 30 .. - 150 mV, rising from V_SW - 100 mV to V_SW + 30 .. + 120 mV, 30 mV a step | <= 10 ns | 5.46 ns | **11.38 ns** | 4.12 ns | extracted layout | CI 70c217e: missed at slow (Known limits) |
| decision_time_step_slow_hot | as decision_time_step, at ss, 1.08 V, 85 C | <= 10 ns | | **12.38 ns** | | extracted layout | CI 70c217e: missed (Known limits) |
| ramp_tracking | ramps at the peak slope of 24.8 kHz at -2 dBFS, ten conversions each: worst \|code - input at the last decision\| after the DC fit | <= 2.5 LSB (tt) | 1.19 LSB on the bench's two ramps; up to 1.74 LSB over 100 start phases on the model (`make ramp-phases`) | (tt only) | (tt only) | extracted layout; model | CI 70c217e (S ramp gave the same); ramp-phases: commit 031f512 (doc/long_runs.md) |
| dc_function | nine DC levels, trim searched at 1.2 V, 27 C: worst \|code - fitted line\| | <= 1.5 LSB | 0.47 LSB | 0.87 LSB | 0.62 LSB | extracted layout | CI 70c217e |
| power | analog supply power converting at 2 MS/s, 1.2 V, 27 C | <= 80 uW (tt) | 51.4 uW | (tt only) | (tt only) | extracted layout | CI 70c217e (detector parked at V_SW 2.92 uW) |
| model_agreement | \|model code - transistor code\| on the nine DC levels | <= 1 LSB | 1 LSB | 1 LSB | 1 LSB | model against extracted layout | CI 70c217e |
| model_dnl | code-density DNL from a triangle, after trim, worst sample | <= 0.7 LSB | 0.11 LSB | 0.31 LSB | 0.17 LSB | model | CI 70c217e (30 samples a corner) |
| model_missing_codes | codes of the range that never occur | 0 | 0 | 0 | 0 | model | CI 70c217e (30 samples a corner) |
| model_sndr | SNDR in 250 kHz, 24.8 kHz at -2 dBFS, 2 MS/s | >= 46 dB | 48.83 dB | **45.87** dB | 49.88 dB | model | CI 70c217e: missed at slow (pending; doc/failures.md 54) |
| logic_bench | failed checks of the controller's self-checking bench around the model (33 checks) | 0 | 0 | | | RTL in Icarus (no corner) | CI 70c217e |
| logic_reset | controller output bits unknown after reset, Icarus | 0 | 0 | | | RTL in Icarus (no corner) | CI 70c217e |
| flow_route | routing violations, the kit's stock OpenROAD flow | 0 | 0 | | | routed controller | CI 70c217e |
| flow_setup_slow | worst setup slack, slow Liberty corner, 5 % derate, 24 MHz | >= 0 ns | 3.96 ns | | | routed controller | CI 70c217e |
| flow_hold_slow | worst hold slack, slow, 5 % derate | >= 0 ns | 0.43 ns | | | routed controller | CI 70c217e |
| flow_setup_fast | worst setup slack, fast, 5 % derate, 24 MHz | >= 0 ns | 4.58 ns | | | routed controller | CI 70c217e |
| flow_hold_fast | worst hold slack, fast, 5 % derate | >= 0 ns | 0.18 ns | | | routed controller | CI 70c217e |

Stretch rows (printed, gate nothing), on the figures above: offset sigma <= 2 mV a point is met at every corner at NAND3 V_SW and midway, at tt only at NAND3 VDD - 0.1 V (1.999 mV), at slow only at NOR3 midway and V_SW, and at no corner at NOR3 0.1 V; model SNDR >= 50 dB at
no corner.

Other figures of the same runs: V_SW (mean of 30 samples) 627.5 / 533.6 / 731.4 mV at tt / slow / fast; each
path's decision time at V_SW in char (2 mV past the trip, the model's tdec), mean of 30
samples: NAND3 5.36 / 8.41 / 4.11 ns, NOR3 4.22 / 8.04 / 2.82 ns; the model's comparator noise, an estimate from .noise
of each input pair at the evaluation's first instant over its integration (doc/failures.md
50): 0.17 / 0.12 / 0.21 mV rms NAND3 and 0.38 / 0.27 / 0.48 mV NOR3; the code at VDD - 0.1 V 241 / 238 / 243 (R4: <= 250 at fast) (CI 70c217e).

The comparator core alone (signoff/cmp_core.toml, extracted layout): core_decision_time 5.31
/ 8.26 / 4.14 ns at tt / slow / fast (<= 10 ns), DRC clean, LVS match, 224 devices, 91.5
x 265.6 um, both planted faults caught (CI 70c217e).

## Error budget (against model_sndr)

The static errors of the converter, in LSB rms within the 250 kHz band, and the SNDR they
allow together. The terms are taken as uncorrelated, so they add in power.

Signal: full scale is the input range, 0.1 V to VDDA - 0.1 V, 1.0 V peak to peak at 1.2 V, or
1.0 V / 4.49 mV = 222.9 LSB. At -2 dBFS the amplitude is 222.9 / 2 x 10^(-2/20) = 88.5 LSB, and
the signal is 88.5 / sqrt(2) = 62.6 LSB rms.

| term | budget (LSB rms, in band) | where it comes from | SNDR with this term alone | share of the error power | measured |
|---|---|---|---|---|---|
| quantisation | 0.14 | 1 / sqrt(12) = 0.289 LSB rms over 0 to 1 MHz, white, of which sqrt(250 / 1000) falls in the band: 0.144 | 20 log10(62.6 / 0.14) = 53.0 dB | 28.6 % | 0.144 (arithmetic) |
| input motion | 0.10 | the input moving during the conversion (no sample-and-hold), left after the redundant steps | 55.9 dB | 14.6 % | not run apart |
| INL and DNL | 0.15 | the DAC's capacitor mismatch, its top-plate load's nonlinearity, the paths' offset against common mode | 52.4 dB | 32.8 % | 0.26 from the harmonics alone (thd -47.7 dB at tt, P 9875eb8, model): the NOR3 path's offset against common mode (doc/failures.md 54) |
| noise | 0.10 | comparator noise (an estimate from .noise; ngspice's devices are silent in a transient) | 55.9 dB | 14.6 % | about 0.04 in band (0.17 / 0.38 mV rms a decision NAND3 / NOR3 at tt, P 9875eb8, white over 1 MHz) |
| hand-over | 0.08 | the trimmed offset difference between the paths at V_SW, and a detector late near V_SW | 57.9 dB | 9.3 % | not run apart |
| total | sqrt(0.14^2 + 0.10^2 + 0.15^2 + 0.10^2 + 0.08^2) = 0.262 | | 20 log10(62.6 / 0.262) = 47.6 dB | 100 % | 0.32 (model_sndr 45.86 dB at tt, P 9875eb8) |

The measured column: the model's SNDR and THD of P 9875eb8; the terms that the model does not
give apart (motion, hand-over) are not yet run one by one (signoff/pending, datasheet). The
INL term alone is past its budget and sets the miss.

Against the row's 46 dB the budget leaves 1.6 dB: the total may grow to 62.6 / 10^(46/20) =
0.314 LSB rms. The stretch row's 50 dB would need 0.198 LSB rms, less than the budget's total.
Harmonics of 24.8 kHz up to the tenth (248 kHz) fall in the band, so the INL's distortion
counts in full. With 1 LSB taken at 4.46 mV (p = 5 %) in place of 4.49 mV the signal is 63.0
LSB rms and every SNDR above moves by 0.05 dB.

## Input kick

Each falling (evaluating) clock edge kicks both latch inputs through their source resistance.
The user's node behind the 5 kOhm sees it; so does any other circuit on that node. Figures at
the evaluating edge, vin and vdac held at each level with vin 1 mV above (extracted layout,
kick ac88335; the core has changed since: F2 and F4 in the runs table):

| level | 0.1 V | 0.36 V | 0.62 V | 1.1 V |
|---|---|---|---|---|
| peak kick on vin (mV, from 1 ns before the edge) | 68.7 | 44.5 | +29.8 | -79.8 |
| peak kick on vdk (mV) | 74.5 | 46.3 | +31.5 | -85.1 |
| vin - vdk, change over the first ns (mV) | -1.4 | -2.2 | -2.2 | +1.0 |
| charge into vin over the first 2 ns (fC an edge) | -19.0 | -8.3 | +0.1 | +9.7 |

At 0.62 V (about V_SW at tt) the two latches' kicks nearly cancel (0.1 fC) and the peak is the
larger of two lobes of opposite sign (+29.8 and -28.5 mV); it read -32.0 mV at commit 9b1789b.
The matched XRk keeps the two latch inputs within 1.0 to 2.2 mV of each other in the first ns,
while the decision forms. The kick was taken with the bench's source behind 5 kOhm of the
kit's rppd, the same device as XRk; a source of another resistor type (rsil) was run for the
trimmed path difference at -40 and 85 C (`make crossings` at commit b68868a: 1.50 mV at -40
C, nominal sample, extracted layout), not for the kick.

## Trim

The NOR3 path's trim is found once, at VDDA = 1.2 V and 27 C, through the pins alone: the
force pins, the input and the code. The controller converts normally with lean = 0. This is
the procedure that benches/usertrim.py runs (its sequencer, run_usertrim in
benches/cosim/blk_seq.sv):

1. Set trim_in = 16 (no correction), fnand = 1, fnor = 0: every decision comes from the NAND3
   path. Choose a code step c near V_SW (the bench takes c = 139, about 0.52 VDDA). Convert
   twice at the expected input for c, so that valid is high.
2. Find the input at which the code steps from c - 1 to c, by bisection over whole
   conversions: set vin, convert, move the window down when the code reaches c and up when it
   does not. The bench takes 8 conversions over +-2 LSB, one input step of VDDA / 16384
   (73 uV at 1.2 V) at the end. Call that input x.
3. Set fnand = 0, fnor = 1: every decision comes from the NOR3 path. Set vin to x plus half a
   nominal trim step (the bench adds 4 steps of VDDA / 16384, 0.29 mV). Then, bit 4 first and
   bit 0 last, set the bit on top of the bits kept so far, convert once, and keep the bit when
   the code still reaches c. After five conversions the kept bits are the trim code: the NOR3
   path's code step then lies within about half a trim step of the NAND3 path's.
4. To check, with that trim held, find the NOR3 path's c - 1 to c step as in step 2 (the bench
   takes 6 conversions over +-0.5 LSB); its distance from x is the residue left at V_SW.
5. Set fnor = 0 and keep trim_in at the code found, over the whole supply and temperature
   range.

The procedure takes 2 + 8 + 5 + 6 = 21 conversions, 10.5 us at 2 MS/s. The input source must
step by well under the trim step: 0.73 mV a code on the extracted core at tt (char, commit
0f05ef9, mean of 28 samples, 0.61 to 0.87 mV).

Against char's own search (force pins and the core's decision, bisection): `make usertrim` at
commit ac88335 found codes 16 and 14 where char found 15 and 17 (tt, samples 1 and 2; residue
by codes -0.29 and 0 mV), 14 against 16 (ss, nominal sample) and 16 against 15 (ff, nominal
sample), all at 1.2 V, 27 C, extracted layout; tt sample 3 stopped ('timestep too small' in
the converter deck). These are listed misses (Known limits: usertrim_c1).

## Known limits

From signoff/pending as this stage leaves it, in words, each with its figure and run (the
pending list holds the full text). Rows of the specification that are not met:

- NOR3 offset at 0.1 V (offset_sigma_nor_bot): sigma 6.72 / 7.19 / 7.38 mV at tt
  / slow / fast against 3 mV (CI 70c217e, extracted layout, 30 samples a corner). At 0.1 V the
  NOR3 input pair is out of headroom and its cross-coupled devices decide. Three design
  attempts (doc/failures.md 32) did not meet it.
- Decision after a DAC step across V_SW (decision_time_step, decision_time_step_slow_hot): the
  range detector's sel is a cycle late after a step across V_SW, and the path on the far side
  decides: up to 10.58 ns (NAND3, after falling steps) and 11.38 ns (NOR3, after rising
  steps) at slow, 12.38 ns at ss, 1.08 V, 85 C, against 10 ns; 5.46 / 4.12 ns at tt / fast
  (CI 70c217e, extracted layout, benches/decision_step.sp). Every decision lands within the half
  period, so the codes stay right; the model carries the detector's late windows. Not mended:
  the next proposal is sel from the controller's trial code (doc/failures.md 51, 56).
- Model SNDR (model_sndr): 48.83 / 45.87 / 49.88 dB at tt / slow / fast against 46 (CI
  70c217e, model): distortion from the NOR3 path's offset against common mode (thd -47.55 dB
  at slow; doc/failures.md 54). The planted fault on the DAC's fifth weight aims at this row
  and cannot be judged while it misses (pending snorad:faults:dac_w5_8u); with it the model's
  SNDR fell to 34.7 dB at tt (commit 031f512).

Parts and plan budgets (printed, gate nothing):

- Forced conversions (forced_vlo): fnand forces the NAND3 path above V_LO (0.31 V at tt), where
  the NAND3 path does not decide: at tt a forced conversion at 0.332 V gave 49 against 72; from
  0.418 V up within one code (`make forced` at commit 232c3a6, extracted layout, the NAND3
  before its regeneration tail). A user's trim search through fnand works near V_SW, where it is
  used.
- Trim search residue (trim_residue_f5), trim step (trim_step), trim forward bias
  (trim_forward_bias), latch budgets (latch_budgets), the user's trim by codes (usertrim_c1):
  signoff/pending.
- CI cost (ci_cpu): char alone takes about 360 CPU-minutes on the README's CI machine, whose
  ceiling for the whole test is 212.9.
- Not yet run or built: `make mc200`, the error budget's measured terms one by one, the
  four-input analog mux (amux4; the controller already takes chan).

## Curves

Drawn by `python3 doc/plots.py` (`make plots`) from the run folders of CI 4d733bd, on the core
before the NAND3's regeneration tail (not drawn again from CI e18c549); each title names its
run and what was simulated.

- doc/model_density.png: the model's code density and DNL from a triangle over 0.1 V to VDDA -
  0.1 V (23998 valid conversions), the model re-run on the parameters of tt sample 1 (block runs
  on the extracted core, the DAC schematic): max |DNL| 0.027 LSB, no missing code.
- doc/model_spectrum.png: the model's output spectrum, 24.8 kHz at -2 dBFS, 2500 samples (31
  cycles), dBFS against the ideal code scale, the 250 kHz band edge marked; the model re-run on
  the sndr bench's tt parameters: 45.86 dB, the second harmonic about 48 dB under the signal.
- doc/offset_hist.png: each path's offset before trim at its three points, one value a sample,
  30 samples at each corner (extracted layout), with the sigma that signoff prints.
- doc/decision_time.png: decision time at 2 mV past the trip against common mode, V_SW marked,
  cmp_core's core_decision at tt, slow and fast (extracted layout).
- doc/cmp_core_layout.png: the comparator core's layout, 224 devices, 91.5 x 265.6 um (`make
  layout-png` at commit 5dc7739, KLayout with the kit's layer colours).
