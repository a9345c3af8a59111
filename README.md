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

This is the first cut: every block as transistors, the controller in the loop, converting at
the typical corner. Corners, mismatch and layout, the real-number model, the rest of the logic
and the datasheet come in later stages (signoff/pending lists what is not met or not built).

## Block diagram

```
 vin --(user's 5k)--+--------------------------------------------------------+
                    |   cmp_core (ip/cmp_core.spice)                          |
                    |  +-----------+ dnand                                    |
                    +->| cmp_nand3 |------+   +--------+                      |
                    |  +-----------+      +-->| mux_tg |--dout--> snorad_ctrl (rtl/)
                    |  +-----------+ dnor +-->| (y = a |    code<7:0>, valid, chan<1:0>
                    +->| cmp_nor3  |------+   | if sel)|    trim<4:0> passes through
                    |  +-trim<4:0>-+          +---^----+          |
          vdk --5k--+ (matched to vin's source)   | sel           |
           |        V_LO gate: NAND3 latch held   |               |
           |        in reset below ~0.4 V         |               |
   vdac ---+----------------> range_det ----------+ (falling-edge flop;
     ^                         fnand / fnor force sel (test pins)  |
     | top   cdac: 110 64 32 16 16 8 4 2 2 1 (+1 dummy) units of cap_cmim
     +-- rst_top to VSSA      bottoms <- dac_drv (non-inverting, on VDDA) <- bot<9:0>
```

Files: ip/ (one block a file: cmp_nand3, cmp_nor3, range_det, mux_tg, cdac, dac_drv; the
parents cmp_core and snorad_afe), rtl/snorad_ctrl.sv (the controller), sizing/size.py (the
first-cut sizes from the budgets and kit tables), benches/ (the transistor benches: char,
decision, ramp, dc9, power, memory, demo; the bench wiring in benches/common and the d_cosim
Verilog in benches/cosim: the controller's wrapper and the block benches' sequencer), measure/fit.py (gain and offset fit), tests/ (the project's own tests),
signoff/ (the sign-off configuration, the locked limits and the pending list), docs/
(review.md: the review findings and their runs; failures.md: design failures, cause and fix).

## Results (first cut)

Every figure comes from the schematic (kit devices, estimated wire loads as kit capacitors),
not from an extracted layout, and from the run named beside it.

All figures below come from one run: `.ci/run` on a clean clone of commit cb05ad1 (the CI
run of 2026-12-24, `signoff run signoff/snorad.toml`), on the schematic. "Met" and "pending"
are signoff's verdicts on the specification's rows; signoff/pending says why each open row is
open.

| row (limit) | tt | slow | fast | status |
|---|---|---|---|---|
| decision_time, clock edge to decision, mux included (<= 10 ns) | 3.51 ns | 9.17 ns | 2.46 ns | met |
| dc_function, nine DC levels, worst \|code - fit\| (<= 1.5 LSB) | 0.70 LSB | 0.44 LSB | 0.71 LSB | met |
| ramp_tracking, rising and falling ramps (<= 2.5 LSB, tt) | 1.38 LSB (rise 1.38, fall 1.38; the ideal controller's worst at the same phase: 1.38, 1.38) | - | - | met |
| power, converting at 2 MS/s (<= 80 uW, tt) | 28.3 uW | - | - | met |
| offset_sigma_* (<= 3 mV, 30 samples a corner) | not measured: 76 of 90 char runs had a path that did not decide within reach (52 at 0.1 V on NOR3); over the 14 complete samples NAND3 sigma 6 to 46 mV, NOR3 14 to 147 mV (tt, slow, fast) | | | pending |
| offset_diff_trimmed (<= 1.5 mV) | not measured (same runs); complete samples up to 55.9 mV after the held trim; nominal tt 1.39 mV | | | pending |
| model, logic and flow rows | not built (third stage) | | | pending |

Other figures of the same run: V_SW 623.5 / 532.9 / 730.3 mV (decision, tt / slow / fast);
sel 0 at 0.1 V and 1 at VDD - 0.1 V at every corner (R3); DC gain 223.9 / 247.0 / 206.1 codes
a volt and offset -2.0 / -1.8 / -2.9 codes; code at VDD - 0.1 V 244 / 240 / 248 (R4); the
nine codes identical with the controller's clock shifted by -2 and +2 ns at every corner (R7);
vdac from -15.4 mV to 1237 mV over the conversions (fast, the widest; R2); range detector
with vdac parked at V_SW 2.61 uW (R12); ramp slope 61.9 mV/us, 0.58 LSB a cycle. The char
bench's nominal sample at the final commit (`signoff sim signoff/snorad.toml char --corner tt
--samples 0`, schematic): NAND3 offsets -0.26 / -0.95 / -1.40 mV at V_SW / midway / VDD - 0.1 V,
NOR3 +3.27 / +1.93 / +1.07 mV
at 0.1 V / midway / V_SW, trim step 3.02 mV a code, residue after the search 1.36 mV (tt);
slow 3.22 mV a code (run before the inner-node resets of doc/failures.md 23).

Run times of that CI run (8 cores, benches and samples in parallel): 52 min wall time in all;
summed run time a bench: char 335 min (90 runs), dc9 26 min (3), decision 25 min (3), ramp
9 min (1), power 1.4 min (1). The plan's aim of 30 minutes (R9) is missed, by char.

## Commands

- `make demo`: a conversion run at the typical corner (`signoff sim signoff/snorad.toml
  demo --corner tt`), printing the codes against the input. The codes run about 4.5 % above
  vin * 256 / VDD by design: the top plate's load p scales every trial (ip/cdac.spice); the
  DC bench's gain and offset fit takes it out. At tt: 0.1 V gives 21, 0.6 V 132, 1.1 V 244.
- `signoff sim signoff/snorad.toml memory --corner tt`: the latches' memory bench (how far a
  decision moves the next trip point); no row judges it, so `signoff run` leaves it out.
- `make test`: what CI runs: the project's own tests (pytest: the fit, the sizing check, the
  controller in Icarus), then `signoff run signoff/snorad.toml`, whole.

The project needs the tool `signoff` (on this machine's PATH) for its sign-off; it judges
every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; this first cut ends `SIGNOFF OPEN`, with what is open in signoff/pending.
Also used: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Python 3 with pytest and numpy,
and the IHP SG13G2 kit under $PDK_ROOT.
