# Review table

Each finding of the plan's design review (R1 to R13) and of the second review (C1, C2), with
the test or run that covers it in this project, and its result as far as it was run. All
results are from the schematic (first cut, estimated wire loads) at tt unless named; none is
from an extracted layout. "Not yet run" says which stage runs it.

| id | finding, in short | test or run here | result |
|---|---|---|---|
| R1 | latches must evaluate with clk low | decision bench (benches/decision.py) times every decision from the falling edge of clk at the IP's pin; dc9 at tt converts correctly | see the README's results table (decision, dc9 at tt) |
| R2 | vdac must stay between -20 mV and VDD; bot = 1 puts a plate at VDDA | ramp and dc9 print vdac_min_mv and vdac_max_mv over whole conversions; DAC block benches at tt, slow, fast | DAC block runs: -1.3 mV to VDD - 42 mV at tt, slow and fast (after the reset-gate RC, docs/failures.md 2); converter figures in the README |
| R3 | sel polarity: sel = 1 when vdac > V_SW, NAND3 path then | decision bench prints sel_at_bottom (0.1 V) and sel_at_top (VDD - 0.1 V) | see the README (decision at tt). The sel/selb fault that must raise tdec_ns is not built yet (third stage, pending) |
| R4 | vdac load p <= 5 %, code(VDD - 0.1 V) <= 250 at fast | sizing/size.py sizes the unit capacitor for p <= 4.5 % from the kit's gate capacitance; dc9 prints top_code at each corner | sizing: vdac gates 229 fF, C_tot 7.61 pF (tt); DAC runs: p = 4.50 % with a 240 fF stand-in; dc9 top_code at fast: see the README (CI run) |
| R5 | valid low until two codes of history; each ramp its own run; the first ten valid codes; worst-case phase | rtl/snorad_ctrl.sv (valid after two codes); ramp bench: rising and falling ramps each from reset in their own run, first ten valid codes, start phase placed with the ideal controller so the fifth judged conversion meets the lean policy's worst case | ramp_tracking at tt: see the README. The 100-phase model sweep needs the model (third stage, not yet run) |
| R6 | trim drift with V and T; step 0.6 to 0.75 mV | latch runs at tt, slow, fast (helper runs, plain ngspice) | MISSED: the first-cut trim steps about 3.3 mV a code at tt (5 times the budget) and its drift is not resolved; char bench with the held trim not built (pending). docs/failures.md 11 |
| R7 | clock skew between controller and IP | dc9 converts its nine levels again with the controller's clock shifted by -2 and +2 ns and prints skew_code_diffs | see the README (dc9 at tt; slow and fast in the CI run) |
| R8 | kickback: offsets with the real 5 kOhm source and the real cdac | latch runs with vin through 5 kOhm and vdac on 7.6 pF; converter runs | FOUND and fixed in the plan: with vdac straight on the array both paths tripped about +32 mV off; vdac now reaches the latches through a matched 5 kOhm (cmp_core). A second interference (the idle NAND3 latch corrupting the NOR3 path at 0.2 to 0.3 V) fixed by holding the NAND3 latch in reset below V_LO. Offsets with mismatch: char bench not built (pending) |
| R9 | CI time | the CI run's wall time and each bench's time (closing note); char as planned (bisections inside one session) is not built | see the closing note |
| R10 | falling input needs helper-capacitor trials | controller's trials T_k = P_k + w_k + u_k; ramp bench's falling ramp | see the README (ramp at tt) |
| R11 | slow corner: neither path in strong inversion near mid-rail | latch runs at slow: NOR3 -2 mV decisions take 8.0 to 8.7 ns (7 ns budget), NAND3 <= 4.2 ns; decision bench at slow in the CI run | MISSED at the latch level for NOR3 at slow (budget 7 ns; the row's 10 ns includes the mux): see the README for the decision row |
| R12 | static detector at mid-rail burns crowbar current | power bench prints det_park_uw (range_det alone, vdac held at V_SW) | detector runs: 2.60 uW at tt (budget 3); power bench: see the README |
| R13 | top-plate droop at fast | DAC block bench holding one trial ten cycles at fast | -0.081 LSB at trial 255, -0.050 at 128 (budget 0.1); minimum-L switch (docs/failures.md 1) |
| C1 | the user cannot perform the trim the offset-difference row assumes | static test pins fnand / fnor added to range_det, cmp_core and snorad_afe (force the NAND3 or NOR3 path), so a trim can be found from vin and codes alone | pins built and checked at the block (range_det runs: fnand forces sel = 1 at 0.1 V, fnor forces 0 at 1.0 V). The trim search through these pins and code<7:0> is not built (char bench pending): still open, listed |
| C2 | after a channel change the lean uses the other channel's history | snorad_ctrl has a chan<1:0> input: a change clears the history, trials run centred and valid stays low until two codes of the new channel exist | built in the RTL; tested by tests/test_ctrl.py (a channel change holds valid low for two conversions). amux4 itself is not built (pending) |

The second review's cases are entered here, in the project's review table, rather than in a
separate file.
