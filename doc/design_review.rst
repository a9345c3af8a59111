# Review table

Each finding of the plan's design review (R1 to R13) and of the second review (C1, C2), with
the test or run that covers it in this project, and its result as far as it was run. All
results are from the schematic (first cut, estimated wire loads) at tt unless named; none is
from an extracted layout. "Not yet run" says which stage runs it.

| id | finding, in short | test or run here | result |
|---|---|---|---|
| R1 | latches must evaluate with clk low | decision bench (benches/decision.py) times every decision from the falling edge of clk at the IP's pin, 2 mV past a trip point found by bisection, 13 DAC levels from 0.1 V to VDD - 0.1 V, finer about V_SW | met at every corner: tdec_ns 3.51 ns tt, 9.17 ns slow, 2.46 ns fast (`signoff sim ... decision`, schematic, commit of the inner-node reset; the CI run repeats them: see the README). Found on the way: doc/failures.md 20 to 23 |
| R2 | vdac must stay between -20 mV and VDD; bot = 1 puts a plate at VDDA | ramp and dc9 print vdac_min_mv and vdac_max_mv over whole conversions; DAC block benches at tt, slow, fast | DAC block runs: -1.3 mV to VDD - 42 mV at tt, slow and fast (after the reset-gate RC, doc/failures.md 2); converter figures in the README |
| R3 | sel polarity: sel = 1 when vdac > V_SW, NAND3 path then | decision bench prints sel_at_bottom (0.1 V) and sel_at_top (VDD - 0.1 V) | sel 0 at 0.1 V and 1 at VDD - 0.1 V at tt, slow and fast (same runs as R1). The sel/selb fault that must raise tdec_ns is not built yet (third stage, pending) |
| R4 | vdac load p <= 5 %, code(VDD - 0.1 V) <= 250 at fast | sizing/size.py sizes the unit capacitor for p <= 4.5 % from the kit's gate capacitance; dc9 prints top_code at each corner | sizing: vdac gates 229 fF, C_tot 7.61 pF (tt); DAC runs: p = 4.50 % with a 240 fF stand-in; dc9 top_code at fast: see the README (CI run) |
| R5 | valid low until two codes of history; each ramp its own run; the first ten valid codes; worst-case phase | rtl/snorad_ctrl.sv (valid after two codes); ramp bench: rising and falling ramps each from reset in their own run, first ten valid codes, start phase placed with the ideal controller so the fifth judged conversion meets the lean policy's worst case | ramp_tracking at tt: see the README. The 100-phase model sweep needs the model (third stage, not yet run) |
| R6 | trim drift with V and T; step 0.6 to 0.75 mV | char bench: the trim's step from two measured codes at 1.2 V and 27 C, the search there, the code held at the corner and the residue printed (dos_trim_mv) | MISSED: the step is 2.9 mV a code at tt (nominal sample), 3.2 mV at slow's process (char, schematic), four to five times the budget, so even the nominal residue is 1.4 mV; drift of the held code is printed by char at slow and fast in the CI run. doc/failures.md 11; pending (trim_step, offset_diff_trimmed) |
| R7 | clock skew between controller and IP | dc9 converts its nine levels again with the controller's clock shifted by -2 and +2 ns and prints skew_code_diffs | see the README (dc9 at tt; slow and fast in the CI run) |
| R8 | kickback: offsets with the real 5 kOhm source and the real cdac | char bench: vin through 5 kOhm of rppd from the sequencer's source, vdac on the real cdac and dac_drv, both paths forced in turn, the offset read against the top plate | FOUND and fixed in the plan: with vdac straight on the array both paths tripped about +32 mV off; vdac now reaches the latches through a matched 5 kOhm (cmp_core); the idle NAND3 latch corrupting the NOR3 path at 0.2 to 0.3 V is held in reset below V_LO; the idle latch's floating inner nodes moving the other path (doc/failures.md 23) are reset. Offsets with mismatch (30 samples a corner): far over budget, see the README and pending |
| R9 | CI time | char does its bisections inside one ngspice session, one probe a clock cycle: V_SW 16 cycles, four DAC levels of 2, eight bisections of 12 probes, about 125 cycles a sample at tt; at slow and fast a search session at 1.2 V and 27 C of about 50 cycles first; .ci/run prints the wall time and each bench's summed run time from the run folders | within the plan's 200 cycles a sample, but the CI run of commit cb05ad1 took 52 min on 8 cores (aim 30): char 335 min of run time over 90 runs, dc9 26, decision 25, ramp 9, power 1.4. MISSED |
| R10 | falling input needs helper-capacitor trials | controller's trials T_k = P_k + w_k + u_k; ramp bench's falling ramp | see the README (ramp at tt) |
| R11 | slow corner: neither path in strong inversion near mid-rail | decision bench at slow with fine CM steps about V_SW | met, narrowly: 9.17 ns worst at slow, on the NOR3 path just below V_SW (531 mV); the NOR3 latch alone is over the plan's 7 ns latch budget (pending key nor3_slow_decision) |
| R12 | static detector at mid-rail burns crowbar current | power bench prints det_park_uw (range_det alone, vdac held at V_SW) | detector runs: 2.60 uW at tt (budget 3); power bench: see the README |
| R13 | top-plate droop at fast | DAC block bench holding one trial ten cycles at fast | -0.081 LSB at trial 255, -0.050 at 128 (budget 0.1); minimum-L switch (doc/failures.md 1) |
| C1 | the user cannot perform the trim the offset-difference row assumes | static test pins fnand / fnor added to range_det, cmp_core and snorad_afe (force the NAND3 or NOR3 path), so a trim can be found from vin and codes alone | pins built; char forces each path with them. Its trim search still reads dout, an inner pin, at a fixed DAC level: the search through the code pins only is not built (pending key trim_search_c1): still open, listed |
| C2 | after a channel change the lean uses the other channel's history | snorad_ctrl has a chan<1:0> input: a change clears the history, trials run centred and valid stays low until two codes of the new channel exist | built in the RTL; tested by tests/test_ctrl.py (a channel change holds valid low for two conversions). amux4 itself is not built (pending) |

The second review's cases are entered here, in the project's review table, rather than in a
separate file.
