# SNORAD

SNORAD is an 8-bit, 2 MS/s successive-approximation digitizer with rail-to-rail input and no
sample-and-hold, for on-die waveform and supply monitoring, on IHP SG13G2 sg13_lv devices at
1.2 V (1.08 to 1.32 V, -40 to 85 C). The input lies anywhere from 0.1 V to VDD - 0.1 V, fed
through 5 kOhm; VDD is the only reference. A NAND3 latch comparator (NMOS inputs, upper range)
and a NOR3 latch comparator (PMOS inputs, lower range, with a 5-bit static offset trim) are
handed over by a range detector on the DAC voltage and a transmission-gate mux. The DAC is
256 units of cap_cmim with redundant weights 110 64 32 16 16 8 4 2 2 1 (+1 dummy); a
SystemVerilog controller runs ten decisions a conversion, leaning the redundancy toward the
input's motion, and adds the decided weights into the code. A 24 MHz clock gives twelve
cycles a conversion: a reset, ten decisions and an output.

This is the third stage. The second stage gave shared-tail latches whose input pairs steer the
decision, a back-gate offset trim ratiometric to VDDA, and the comparator core drawn
(layout/cmp_core.py), extracted and simulated by every bench. The third stage mends the
review's findings F1 to F5 (doc/design_review.rst: the comparators held in reset through cycle
0, a full-rail V_LO gate, the trim rounded by each sample's own step) and adds the real-number
model (model/) with its parameters from block runs in the same bench, the controller's
self-checking bench and reset test, its OpenROAD flow (flow/), the code-density and SNDR
measurements (measure/) and the datasheet (doc/datasheet.md). signoff/pending lists what is
not met or not built.

## Block diagram

```
 vin --(user's 5k)--+----------------------------------------------------------+
                    |   cmp_core (ip/cmp_core.spice, drawn: layout/cmp_core.py)  |
                    |  +-----------+ dnand                                       |
                    +->| cmp_nand3 |------+   +--------+                         |
                    |  +-----------+      +-->| mux_tg |--dout--> snorad_ctrl (rtl/)
                    |  +-----------+ dnor +-->| (y = a |    code<7:0>, valid, chan<1:0>
                    +->| cmp_nor3  |------+   | if sel)|    trim<4:0> passes through
                    |  +-trim<4:0>-+          +---^----+
          vdk ------+  (a port of cmp_core)       | sel
           |           V_LO gate (Schmitt trigger): NAND3 latch held in reset below V_LO
           |           (0.31 / 0.38 / 0.25 V at tt / slow / fast); fnand gated by it
          XRk 5k (snorad_afe, matched to vin's source)
           |                                      |
   vdac ---+----------------> range_det ----------+ (falling-edge flop;
     ^                         fnand / fnor force sel (test pins))
     | top   cdac: 110 64 32 16 16 8 4 2 2 1 (+1 dummy) units of cap_cmim
     +-- rst_top to VSSA      bottoms <- dac_drv (non-inverting, on VDDA) <- bot<9:0>

 the core's clock = clk OR hold (a kit OR2 in snorad_afe): hold, from the controller, keeps both
 latches in reset through cycle 0 while the top plate is reset (review F2)
```

Both latches are StrongARM-order latches: one clocked tail shared by the two input stacks,
the input drains reset to the far rail, an integration MIM capacitor on each input drain for
pre-gain, then the cross pairs; three inverters a side and an SR latch hold the decision. The
NAND3 latch has a second tail for the regeneration, which a NAND2 on its input drains turns on
once the integration is over, so that its weak integration tail sets the pre-gain and not the
decision time (doc/failures.md 57). The NOR3 input pairs sit in NWells of their own; the trim sets the two well voltages from a
resistor ladder on VDDA (offset binary, 16 = no correction).

Files: ip/ (one block a file: cmp_nand3, cmp_nor3, range_det, mux_tg, cdac, dac_drv; the
parents cmp_core and snorad_afe), layout/cmp_core.py (the drawn core, from the schematic
netlists), rtl/snorad_ctrl.sv (the controller), model/ (the real-number model
snorad_afe_model.sv, its bench top tb_model.sv and model.py that runs it; the controller's
self-checking bench logic_tb.sv and reset test reset_tb.sv), flow/ (the controller through the
kit's stock OpenROAD flow), sizing/size.py (input pairs, unit capacitor, drivers from the
budgets and kit tables), benches/ (char, decision: core_decision with the DAC held and
decision_step after a DAC step across V_SW, kick, dc9, ramp, power, sndr, logic,
outrange, memory, contrib, usertrim, forced, skew, vlo, ramp_phases, f1, step3, demo;
blocks.py: the model's block runs and parameters; the converter wiring in benches/common and
the d_cosim Verilog in benches/cosim), crossings/ (`make crossings`), measure/ (fit, density,
sndr), tests/ (the project's own tests; tests/faults/ the planted faults, tests/cases/ the
inputs the project writes), signoff/ (the two configurations, the locked limits and the pending
list), doc/ (datasheet.md; design_review.rst: the review findings, their tests and results;
failures.md: design failures, cause and fix; offset_contributions.md and crossings.md:
generated records; plots.py and the curves it draws; cmp_core_layout.png).

## The model and its parameters

model/snorad_afe_model.sv stands in for snorad_afe and is driven by the same
rtl/snorad_ctrl.sv; it reads its parameters from a file (model/model.py writes it) and reads
like its equations: vdac from each capacitor's share of the top-plate load and a nonlinearity
table, the range detector's V_SW with a one-cycle latency near it, each path's offset against
common mode (linear between three points), the NOR3 trim, each path's decision time and a
gaussian comparator noise a decision. Every parameter comes from block runs in the bench that
uses the model, at its corner and mismatch sample, on the netlist signoff hands it (the core
extracted, the DAC and its drivers as schematics; benches/blocks.py): char's sessions on the
core give the offsets, V_SW, the trim searched at 1.2 V, 27 C and held, and the decision times;
a run of the DAC through its drivers gives each capacitor's share with its mismatch (with the
core's comparators on the top plate in dc9, sndr and ramp_phases, where the gain counts); a
.noise run at the latches' balance point gives the noise, an estimate (ngspice's devices are
silent in a transient). V_LO (used by the model only with fnand = 1) and the detector's late
window are design figures named in benches/blocks.py. Nothing is carried from one bench to
another. The model is built once by Verilator (`make model`, part of `make rtl`); the logic
bench and the reset test run the same sources in Icarus.

## Results (third stage)

Figures on the core extracted from its layout (capacitance only, through signoff) with the DAC
and its drivers as schematics, nominal sample unless named; model figures from the model on
block runs of the same netlist. "CI run" is the clean-clone run of .ci/run at commit 70c217e
in the CI section below, on the core with the NAND3's self-timed regeneration tail (224
devices). doc/datasheet.md has every row with its run.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| offset sigma NAND3 V_SW / midway / VDD - 0.1 V (rows <= 3 mV) | 1.10 / 1.62 / 2.00 mV | 1.58 / 1.65 / 2.07 mV | 1.10 / 1.67 / 2.11 mV | CI run (char, 30 samples a corner) |
| offset sigma NOR3 0.1 V / midway / V_SW (rows <= 3 mV) | **6.72** / 2.06 / 2.07 mV | **7.19** / 1.93 / 1.91 mV | **7.38** / 2.73 / 2.35 mV | CI run: 0.1 V missed (pending) |
| trimmed path difference at V_SW, worst of 30 (row <= 1.5 mV) | 0.50 mV | 1.50 mV | 1.00 mV | CI run (char; the trips are bisected to 0.25 mV, so the slow corner's worst sample sits on the limit) |
| decision time with the DAC held, worst over CM (row decision_time <= 10 ns) | 5.31 ns | 8.23 ns | 4.13 ns | CI run (core_decision_time 5.31 / 8.26 / 4.14 ns) |
| the same at ss, 1.08 V, 85 C (row decision_time_slow_hot) | | 9.31 ns | | CI run (its held deck stops once at this corner and runs again with the 0.4 ns step, doc/failures.md 59) |
| decision time after a DAC step across V_SW (rows decision_time_step and _slow_hot <= 10 ns) | 5.46 ns | **11.38 ns**; ss, 1.08 V, 85 C: **12.38 ns** | 4.12 ns | CI run (benches/decision_step.sp): missed at slow (pending) |
| sel a cycle late after falling / rising steps, up to (0: at no level of the grid) | 30 / 0 mV | 90 / 60 mV; 85 C: 150 / 90 mV | 30 / 0 mV | CI run (decision_step's grid of 30 mV, to V_SW - 150 / + 120 mV) |
| DC error against the fitted line, nine levels, trim searched at 1.2 V, 27 C (row <= 1.5 LSB) | 0.47 LSB | 0.87 LSB | 0.62 LSB | CI run (dc9) |
| ramp tracking (row <= 2.5 LSB, tt) | 1.19 LSB on the bench's two ramps; up to 1.74 LSB over 100 start phases on the model | | | CI run (ramp); `make ramp-phases` at commit 031f512 (doc/long_runs.md) |
| analog power converting (row <= 80 uW) | 51.4 uW | | | CI run (power; detector parked at V_SW 2.92 uW) |
| model against transistors, nine levels (row <= 1 LSB) | 1 | 1 | 1 | CI run (dc9) |
| model DNL / missing codes (rows <= 0.7 LSB / 0) | 0.11 LSB / 0 | 0.31 LSB / 0 | 0.17 LSB / 0 | CI run (char, worst of 30 samples a corner) |
| model SNDR, 24.8 kHz at -2 dBFS, 250 kHz (row >= 46 dB) | 48.83 dB | **45.87** dB | 49.88 dB | CI run (sndr): missed at slow (pending; doc/failures.md 54) |
| logic bench / reset test (rows 0 / 0) | 0 failures of 33 checks / 0 bits | | | CI run (logic, Icarus) |
| flow: route violations, setup / hold slack slow, fast (rows 0, >= 0 ns) | 0; 3.96 / 0.43 ns; 4.58 / 0.18 ns | | | CI run (flow) |
| V_LO up / down (review F4) | 315.9 / 308.4 mV | 381.6 / 377.9 mV | 250.6 / 233.6 mV | `make vlo`, commit dc44c91's core (the V_LO gate has not changed since); free codes from V_LO - 3 to V_LO + 3 mV within 0.44 / 0.56 / 0.40 LSB of their line |
| codes moved by the controller's clock at -2 / +2 ns (review F2, R7) | | 0 of 18 | 0 of 18 | `make skew`, commit 9875eb8's core (before F2: 8 of 18 at fast) |

The NAND3 path's decision time in char (2 mV past the trip at V_SW, the model's tdec), mean and
spread over 30 samples: 5.36 / 8.41 / 4.11 ns at tt / slow / fast, so mismatch moves it by about 1 %; the
held decision at ss, 1.08 V, 85 C is 9.31 ns against the row's 10 ns. After a DAC step the
far side's path decides where sel is late: the NAND3 path below V_SW after falling steps, up to
10.58 ns at slow and 12.38 ns at ss, 1.08 V, 85 C, where sel was late at every level of the
grid down to V_SW - 150 mV (the window's edge lies further down); the NOR3 path above V_SW after
rising steps, up to 11.38 / 9.16 ns. Every decision landed within the half period, so the
codes stay right. The model's comparator noise, an estimate from .noise (doc/failures.md 50):
0.17 / 0.12 / 0.21 mV rms NAND3 and 0.38 / 0.27 / 0.48 mV NOR3 at tt / slow / fast. The long runs (`make sndr-full`, `make ramp-phases`; `make mc200`
not run) are in doc/long_runs.md, on earlier cores. What is new in the design, each with its
failure note: the NAND3's self-timed regeneration tail (57), the decision bench after a DAC step
(56), the comparators held in reset through cycle 0 (review F2, 47), the V_LO gate's Schmitt
trigger (F4, 48), char's trim kept by its own trips (F5, 53), the converter decks at gear
reltol 1e-4 and the decision deck under gear (49).

## Results of the second stage (commit 1f6794b)

Figures on the core extracted from its layout (capacitance only, through signoff) with the DAC
and its drivers as schematics, nominal sample unless named, on the core drawn before the V_LO
gate's Schmitt trigger (212 devices). "CI run" in this section is the clean-clone run of
.ci/run at commit 1f6794b (exit 0 in 36 minutes on 8 cores, 176.4 CPU-minutes, snorad SIGNOFF
OPEN with 9 of 22 rows met); the other runs name their command and commit. Commits eaad612 and 936bd5d changed char (doc/failures.md 42) and the NAND3 latch (43),
and 1f6794b char's probe counts and its integration option (45); figures from earlier commits
say so.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| decision time, worst over CM 0.1 V to VDD - 0.1 V (row <= 10 ns) | 6.79 ns | 9.58 ns | 5.79 ns | CI run (decision_time; core_decision_time 6.77 / 9.58 / 5.78 ns) |
| DC error against the fitted line, nine levels (row <= 1.5 LSB) | 0.62 LSB | 0.87 LSB | 0.43 LSB | CI run (dc9) |
| ramp tracking (row at tt) | 1.07 LSB | | | CI run (ramp) |
| top code (R4: <= 250) | 241 | 238 | 244 | CI run (dc9) |
| codes that move with the controller clock at -2 and +2 ns (of 18) | | run stopped (1 at eaad612) | 8 | `make skew` at commit ac88335: fast 8, each by one code, as at eaad612; slow's -2 ns run stopped ('timestep too small' at the bench's vin node, no figure) |
| analog power converting (row <= 80 uW) | 46.2 uW | | | CI run (power) |
| detector power parked at V_SW | 2.9 uW | | | CI run (power, det_park_uw) |
| V_SW (mean of 30 samples; the search steps 6 mV) | 627.0 mV | 533.5 mV | 731.8 mV | CI run (char, 30 samples a corner, every sample run) |
| offset sigma NAND3 V_SW / midway / VDD - 0.1 V (rows <= 3 mV) | 1.08 / 1.68 / 2.44 mV | 1.30 / 1.50 / 2.48 mV | 1.33 / 1.87 / 2.56 mV | CI run (char) |
| offset sigma NOR3 0.1 V / midway / V_SW (rows <= 3 mV) | 5.89 / 1.76 / 1.58 mV | 5.52 / 1.55 / 1.40 mV | 7.69 / 2.68 / 1.98 mV | CI run (char): 0.1 V missed (pending) |
| trimmed path difference at V_SW, worst of 30 (row <= 1.5 mV) | 1.01 mV | **1.75 mV** (sample 16) | 1.25 mV | CI run (char): missed at slow (pending; doc/failures.md 45) |
| trim step at 1.2 V, 27 C / at the corner (three samples) | | 0.644-0.738 / 0.558-0.683 mV a code | 0.706-0.769 / 0.730-0.761 mV a code | `make trim-detail` at commit eaad612; tt 0.73 mV (char, commit 0f05ef9, mean of 28) |
| kick on vin / vdk at the evaluate edge, 0.1 / 0.36 / 0.62 / 1.1 V | vin 68.7 / 44.5 / +29.8 / -79.8 mV, vdk 74.5 / 46.3 / +31.5 / -85.1 mV; vin - vdk moves -1.4 / -2.2 / -2.2 / +1.0 mV in the first ns; -19.0 / -8.3 / +0.1 / +9.7 fC an edge into vin | | | `signoff sim signoff/cmp_core.toml kick --corner tt`, commit ac88335 (the NAND3 of 43); at 0.62 V the two latches' kicks nearly cancel (0.1 fC) and the peak is the larger of two lobes of opposite sign: it read -32.0 / -31.9 mV at commit 9b1789b |
| forced conversions, V_LO + 20 mV to V_SW + 50 mV, at 1.2 V and 27 C | within one code | 81 against 91 at 0.42 V (a listed miss) | within one code (0) | `make forced` at commit ac88335 (the same codes as at 9b1789b) |
| layout | 91.5 x 256.5 um, 212 devices, DRC clean, LVS match, 1118 fF of extracted wiring | | | CI run (`make layout`; signoff/cmp_core.toml drc, lvs, pex) |

The 30-sample sigmas carry about 13 % of sampling spread, and the extracted netlist's device
order, and so each device's draw, changes with the layout: the same NOR3 drew 7.47 / 7.78 /
9.04 mV at 0.1 V and 2.29 / 1.81 / 3.20 mV midway with the layout of commit eaad612
(doc/failures.md 43). NOR3 midway at fast (2.68 mV) is met on this draw, not by a change to
the NOR3. The trimmed difference's worst sample at slow lies on the trim's rounding boundary:
the search at 1.2 V, 27 C finds code 17 or 18 by the integration method alone, which leaves
1.75 or about 1.2 mV at slow (doc/failures.md 45); the CI run of 624c50c read 1.25 mV there.

The crossings (ss, ff, sf and fs at 1.08 V and -40 or 85 C, and a user's rsil source) are in
doc/crossings.md (`make crossings` at commit b68868a, on the core with the NAND3's regeneration
tail, its runs two at a time beside a clean-clone CI run): every run ran and every row was met;
the slowest decision is 8.23 ns at slow, then 7.88 ns at ss_cold_bcs and 7.27 ns at fs_hot
(9.38 ns at sf_hot before the tail, commit ac88335); the trimmed difference with the rsil
source 1.50 mV at -40 C, on the limit (nominal sample). The contribution
table of both latches (schematic, tt and slow) is in doc/offset_contributions.md (`make
contrib`; its last section is the NAND3 of commit 936bd5d). `make demo` at commit ac88335 (as at
9b1789b): the five demo codes within 0.53 LSB of the line fitted on the nine DC levels.

Latch-alone figures, schematic (the latch benches of the design runs, recorded in
doc/failures.md 30 to 34 and 43 and doc/offset_contributions.md):
- NAND3 offset sigma predicted from each device's shift (delvto, factuo, dL, dW summed in
  squares, `make contrib`, commit 936bd5d's latch): 1.52 / 1.59 / 2.10 mV at V_SW / midway /
  VDD - 0.1 V (tt), 1.49 / 1.53 / 1.91 mV (slow); 1.58 / 1.71 / 2.47 mV at fast (`signoff sim
  signoff/snorad.toml contrib --corner fast --samples 0`).
- NOR3, the same: 3.04 / 1.84 / 1.59 mV at 0.1 V / midway / V_SW (tt), 2.39 / 1.62 / 1.49 mV
  (slow), 4.31 / 2.35 / 1.86 mV (fast). The extracted core's char sigma at 0.1 V is about
  twice the prediction (5.5 mV at tt): not traced.
- Trim: 0.542 mV a code at tt, -6.1 % at slow, +2.0 % at fast (V_SW of each corner); monotonic;
  static current 3.5 uA at tt. Settles within 0.05 mV two edges after a code change.
- Decision (latch alone, 2 mV past the trip, to dn's last crossing; the NAND3 before doc/failures.md
  43): NAND3 4.42 / 6.48 / 3.63 ns at V_SW (tt / slow / fast); NOR3 3.01 / 5.87 / 2.03 ns at V_SW. No SR latch saw both inputs
  set. Memory (after a 1 against after a 0): at most 0.016 mV (the bench's step) at tt.
- Energy a decision, latch with its clock load: NAND3 0.58 to 0.78 pJ (before doc/failures.md 43;
  not measured since), NOR3 0.36 pJ (tt).

The user's trim procedure by codes (`make usertrim`, C1, at commit ac88335; the ss and ff lines
run by hand after tt's stopped make): at tt it found codes 16 and 14 on samples 1 and 2 where
char's search found 15 and 17 (residue by codes -0.29 and 0 mV); sample 3 stopped ('timestep
too small' in the converter deck); on the nominal ss and ff samples at 1.2 V, 27 C it found 14
and 16 against char's 16 and 15. Listed misses (review table, C1); char's own search carries
the numerical noise of doc/failures.md 46.


## CI

`.ci/run` on a clean clone with an empty HOME at commit 70c217e, on a machine with 8 logical
cores and nothing else running: exit 0 after 6120 s (102 minutes). cmp_core: SIGNOFF PASS
(DRC, LVS, extraction, core_decision_time 5.31 / 8.26 / 4.14 ns at tt / slow / fast, both
planted faults caught). snorad: SIGNOFF OPEN, not signed off: 21 of 25 spec items passed, and
the four rows missed (offset_sigma_nor_bot, decision_time_step, decision_time_step_slow_hot,
model_sndr) and the fault dac_w5_8u stand in signoff/pending; every figure as the run of
e18c549 gave it where both ran. Only SIGNOFF PASS is signed off.

The run's course, from its run folders' times (minutes from the first run's start, a minute or
two after CI's): outrange and cmp_core's sign-off ended within 19 minutes; char's 90 samples
ran from minute 0 to 56 (signoff starts runs in the order of the locked limits file's rows,
eight at a time: tt, slow, fast); the decision bench ended at minute 76, dc9 at 89 and ramp at
96 (its DC fit, then its two ramps of twelve conversions each: the longest chain); power,
sndr, logic and flow ran in the workers these left, and the faults' runs came last (96 to
101). CI's record of the run before it (commit 6e56f9e) failed
after 5472 s: outrange and cmp_core's core_decision, started at nice 10 beside snorad's runs,
had not finished within signoff's 30 minutes (doc/failures.md 60).

A second clean-clone run, at commit b68868a (ramp's ramps and dc9's levels each split into two
runs side by side, doc/failures.md 61), ran with `make crossings` beside it (two simulations
at a time for its first 91 minutes): exit 0 after 6997 s (117 minutes), 714.8 CPU-minutes,
the same verdicts and figures. Its wall time is not a measure of the split, which takes
effect only where cores stand idle at the end; no run without the extra load was made.

CPU: 712.8 CPU-minutes for the whole make test as this machine counts them; by the simulators'
own counts char 353.4, decision 115.1, ramp 79.8, dc9 72.6, core_decision 41.3 (cmp_core's run
and its fault), sndr 12.9, outrange 11.9, power 11.1 and flow 4.9. This machine's calibration
(`signoff sim signoff/cmp_core.toml core_decision --corner tt` alone, on the core of 86dab9a)
is 413 CPU-s against 388 on the ceiling's reference machine: the ceiling here is 200 x 413 /
388 = 212.9 CPU-minutes, and the run takes 3.3 times that (pending ci_cpu: char alone, 90
samples of 68 to about 100 clock cycles of the extracted core at about 2.3 CPU-s a cycle,
passes it; doc/failures.md 60 has the attempts to cut the CPU a cycle).

## First-cut block figures

The first stage's results (first-cut latches, schematic) are in the history of this file; the
first cut's block figures, still valid for the blocks that did not change:

range_det:

```
First-cut figures, from this schematic (no layout, no extraction), plain ngspice;
decks of the detector's block runs, named in brackets:
  V_SW (det 50 % point, DC sweep of vdac, 0.1 mV steps) [vsw_tt/slow/fast.sp]
    tt 0.623 V (0.519 VDD), slow 0.537 V (0.497 VDD), fast 0.729 V (0.552 VDD)
    tt with mismatch, seeds 1 to 10: 0.618 to 0.627 V, sigma ~2.8 mV [mc_vsw.sh]
  supply power, vdac held at V_SW, two-cycle transient average, tt: 2.60 uW
    (1.6 uW at V_SW -+ 5 mV, 0.12 uW far from V_SW: clock only) [pwr_tt.sp]
    static DC peak with clk high, tt: 3.47 uA (4.2 uW) in a 10 uV wide band
    at V_SW [vsw_tt.sp]; fast 6.1 uA (8.0 uW), slow 0.47 uA [vsw_fast/slow.sp]
  gate load on vdac (AC, 1 MHz), tt: 6.4 fF at 0.1 V, 12.1 fF at 0.6 V (at
    V_SW, Miller of stage 1), 7.4 fF at 1.1 V; fast <= 10.7 fF [vsw_*.sp]
  clk pin load, tt: 0.6 to 0.7 fF [clkcap_tt.sp]
  sel timing, slow, vdac stepped at the rising edge through 270 Ohm into 7.6 pF
    cap_cmim (settles a 0.6 V step to 0.1 LSB in 15 ns) [sel_slow.sp, an_sel.py]:
    det settled before the falling edge by 2.3 ns (+10 mV) and 3.2 ns (-10 mV),
    6.8 / 7.5 ns at -+20 mV, >= 13.5 ns at -+100 mV; at -+2 mV and -+5 mV det
    is NOT settled at the edge (sel late by one cycle, inside the row overlap).
    tt: settled >= 3.1 ns before the edge from -+5 mV on [sel_tt.sp].
  flip-flop, slow: clk-to-sel 0.38 ns (sel rising), 0.76 ns (sel falling);
    setup (det rising, forced through fnand) between 0.13 and 0.33 ns;
    tt: 0.22 / 0.51 ns, setup between 0.09 and 0.29 ns [force_slow/tt.sp, an_force.py]
  power-up with sel = 1 and vdac = 0: sel = 0 after the first falling edge;
    fnand = 1 gives sel = 1 at vdac = 0.1 V, fnor = 1 gives sel = 0 at vdac = 1.0 V,
    each only after a falling edge (slow and tt) [force_slow/tt.sp]
```

mux_tg:

```
First-cut figures, from this schematic (no layout, no extraction), plain ngspice;
decks of the detector's block runs, named in brackets. a and b driven
by two sg13g2_inv_1 in series, y loaded by sg13g2_buf_1 plus 10 fF cparasitic:
  a -> y (sel = 1), b -> y (sel = 0), 50 % to 50 %:
    tt 0.14 / 0.12 ns (rise / fall), slow 0.24 / 0.21 ns [mux_tt.sp, mux_slow.sp]
  load on a latch's dn (AC, 1 MHz), tt: 3.1 to 3.3 fF when selected, 0.53 fF when
    not selected; slow 3.1 to 3.3 fF selected [muxcap_tt.sp, muxcap_slow.sp]
```

cdac:

```
First-cut figures from the schematic (estimated wire loads, comparators as a 240 fF stand-in),
plain-ngspice decks of the DAC part's run: cap_tt.sp, conv_tt.sp, conv_fast.sp, conv_slow.sp,
droop_fast.sp, droop_tt.sp. tt unless named.
  C_u 29.74 fF, C_tot 7.614 pF (cap_tt.sp, AC; 6.873 pF at cap bcs, 8.356 pF at cap wcs)
  own top-plate load 102.7 fF = 1.35 % of C_tot: 100 fF estimated wiring, 2.7 fF of the reset
    switch; with the comparators' 240 fF, p = 4.50 % (cap_tt.sp, conv_tt.sp)
  vdac against T VDDA/(256 (1+p)) over three conversions: -0.074 LSB at every trial, the reset's
    charge injection (conv_tt.sp); injection -0.071 LSB tt, -0.080 fast, -0.067 slow
    (droop_tt.sp, droop_fast.sp, conv_slow.sp)
  droop of a held trial over ten cycles at fast (ff, 1.32 V, 85 C, cap bcs): -0.081 LSB at
    trial 255, -0.050 LSB at 128; tt -0.001 LSB (droop_fast.sp, droop_tt.sp)
  reset: residue at the end of cycle 0 below 0.001 LSB at tt, fast and slow in steady
    conversion; from a 0.3 V residue 0.025 LSB tt, 0.007 fast, 0.30 LSB slow (conv_*.sp)
  vdac stays within -1.3 mV and VDDA - 42 mV through the conversions at tt, fast, slow
```

dac_drv:

```
First-cut figures from the schematic, driving cdac (estimated wire loads, 240 fF comparator
stand-in) from sg13g2_buf_1 buffers; plain-ngspice decks of the DAC part's run:
  settling to 0.1 LSB after the clock edge at slow: 6.5 ns worst (127 -> 128, MSB flip, every
    plate toggles), 4.5 ns for 0 -> 164; tt 4.3 ns worst (settle_slow.sp, settle_tt.sp);
    the clock edge is the start of the buffers' input edge (controller clock-to-Q not included)
  energy from VDDA, drivers + DAC, a conversion at tt: 5.6 pJ (code 255) to 11.0 pJ
    (code 0, the largest by charge bookkeeping over all codes), 11.3 to 22.0 uW at 2 MS/s
    (conv_tt.sp); fast 12.1 pJ at code 0 (conv_fast.sp)
  drivers alone, unloaded (gates, junctions, shoot-through): 0.18 to 0.29 pJ a conversion
    at tt (drvonly_tt.sp)
```

## Commands

- `make demo`: a conversion run at the typical corner (`signoff sim signoff/snorad.toml
  demo --corner tt`, on the extracted core): the nine DC levels of the DC bench, then five
  demo levels in the same transient; it prints each demo code with its error against the line
  fitted on the nine levels (as the DC bench fits it), and vin * 256 / VDD beside it. The codes
  run about 4.5 % above vin * 256 / VDD by design: the top plate's load p scales every trial
  (ip/cdac.spice); the fitted line takes it out.
- `make test`: what CI runs: the project's own tests (pytest: the fit, the code-density and
  SNDR measurements, the model against known answers in both simulators, the flow's report
  parsing, the plots' parsing, the sizing check, the controller in Icarus, the contribution and
  crossings arithmetic), the out-of-range bench at tt, then `signoff run` whole on
  signoff/cmp_core.toml (DRC, LVS, extraction, the core's decision time, its two faults) and
  signoff/snorad.toml (every row of the specification, the logic bench and the flow, two
  faults).
- `make model`: the real-number model's Verilator build (build/model/tb_model; `make rtl`
  makes it).
- `make layout`: the core's GDS (build/gds/cmp_core.gds, never committed); `make layout-png`
  redraws doc/cmp_core_layout.png from it (layout/png.py).
- Outside CI: `make contrib` (each latch device's share of the offset variance, tt and slow,
  into doc/offset_contributions.md), `make crossings` (doc/crossings.md), `make usertrim` (the
  user's trim procedure by codes against char's search, review C1), `make forced` (forced
  conversions, review D3), `make skew` (dc9's levels with the controller's clock at -2 and
  +2 ns, slow and fast, finding R7), `make trim-detail` (char with the trim's step at 1.2 V,
  27 C and at the corner and both paths at the search conditions' V_SW level, three samples
  at slow and fast, review D2 and E3), `signoff sim signoff/snorad.toml memory --corner tt`
  (the latches' memory), `signoff sim signoff/cmp_core.toml kick --corner tt` (the evaluate
  edge's kick). These left CI to keep it within its CPU budget (doc/failures.md 42).
- Outside CI, this stage: `make vlo` (the V_LO gate's threshold and free conversions next to
  it, review F4), `make f1` (each path on the wrong side of V_SW and the detector's sel with
  vdac stepped every cycle, review F1), `make ramp-phases` (the lean policy's worst case over
  100 start phases on the model, review R5), `make sndr-full` (the model's SNDR on 12500
  samples at every corner), `make mc200` (200 samples of char and the model at every corner),
  `make plots` (the datasheet's curves from the run folders `make test` leaves).

The project needs the tool `signoff` (on this machine's PATH) for its sign-off; it judges
every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; this stage ends `SIGNOFF OPEN`, with what is open in signoff/pending.
Also used: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Verilator (the model's build),
the kit's stock OpenROAD flow under $FLOW_HOME with Yosys and OpenROAD (flow/), KLayout's
Python module and gdstk (the layout), Magic and Netgen (through signoff), Python 3 with pytest,
numpy and matplotlib, and the IHP SG13G2 kit under $PDK_ROOT.
