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

RESULTS_TABLE

## Commands

- `make demo`: one conversion run at the typical corner (`signoff sim signoff/snorad.toml
  demo --corner tt`), printing the codes against the input.
- `make test`: what CI runs: the project's own tests (pytest: the fit, the sizing check, the
  controller in Icarus), then `signoff run signoff/snorad.toml`, whole.

The project needs the tool `signoff` (on this machine's PATH) for its sign-off; it judges
every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; this first cut ends `SIGNOFF OPEN`, with what is open in signoff/pending.
Also used: ngspice 45 with d_cosim (Icarus), Icarus Verilog, Python 3 with pytest and numpy,
and the IHP SG13G2 kit under $PDK_ROOT.
