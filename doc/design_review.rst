SNORAD review table
===================

Each finding of the plan's reviews, as the review cases named them: R1 to R13 (first review),
C1 and C2 (second review's cases), D1 to D6 (revision 2), E1 to E5 (the stage-2 and stage-3
work orders). For each: the failing case, its severity, the fix in the design or the reason for
none, the test or run that covers it, and its result as the third stage leaves it (F1 to F5:
the review of the landed second stage; G1 to G3: the issues filed against the third stage). Severity: critical
(the converter does not convert), major (a row of the specification fails), minor (a budget,
a cost or a later part). Results name their run and whether they come from the schematic or
the extracted core; "not yet run" names the part that runs it. The CI run meant, where a
result does not name another, is the run of .ci/run on a clean clone at commit 1f6794b (the
README's second-stage results); the rows F1 to F5 and those that say so cite the run at commit
4d733bd (the README's CI section).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - every code 0 or 255: latches decided with clk high
     - critical
     - both latches evaluate while clk is low
     - decision row (core_decision deck, 13 levels, timed from the falling edge)
     - met: 5.31 / 8.26 / 4.14 ns at tt / slow / fast on the extracted core (core_decision_time of signoff/cmp_core.toml); decision_time 5.31 / 8.23 / 4.13 ns with the DAC held (both in the CI run of 70c217e)
   * - R2
     - vdac about -0.57 V at trial 1, every code 255
     - critical
     - bot = 1 puts a plate at VDDA; non-inverting drivers
     - dc9 and ramp print vdac_min_mv and vdac_max_mv
     - first cut: -15.4 to 1237 mV (fast); CI run: vdac_min -8.8 mV (ramp, tt), -11.5 mV (dc9, fast), vdac_max 1229 mV (dc9, fast)
   * - R3
     - wrong path near the range ends: sel polarity undefined
     - critical
     - sel = 1 when vdac > V_SW, then dout is the NAND3 path
     - core_decision prints sel_at_bottom and sel_at_top; fault sel_selb_swap (tests/faults) must raise core_decision_time
     - sel 0 at 0.1 V and 1 at VDD - 0.1 V at every CI corner (core_decision, extracted); the fault is caught: its first level finds no trip within +-96 mV and the deck ends at 20.83 ns (cmp_core faults check, CI run: 20.83 ns at every corner)
   * - R4
     - code pinned at 255 at fast: vdac load p too large
     - major
     - p <= 5 % at tt, C_tot >= 30 x vdac gate capacitance (sizing/size.py: C_tot 7.61 pF)
     - dc9 prints top_code
     - top code 241 / 238 / 244 at tt / slow / fast (CI run, extracted core; <= 250)
   * - R5
     - centred first conversions and shared ramps lean wrong
     - major
     - valid low for two codes; each ramp its own run; the first ten valid codes
     - ramp bench; tests/test_ctrl.py; the 100-phase model sweep
     - ramp: see the README's results (CI run, tt, extracted core); the 100-phase sweep on the model (`make ramp-phases` at tt, commit 031f512, parameters from block runs on the extracted core, the detector's latency not yet in the model): worst 1.74 LSB (falling; rising 1.36 LSB) against the line of the model's own DC levels, 40 of 200 runs past the policy's 1.4 LSB (the model's offsets bow the transfer by about 1 LSB), none past the row's 2.5 LSB; logic bench (ramps at the peak slope, both leans, within 1.4 / 2.4 LSB plus the model's own 0.35 LSB)
   * - R6
     - the held trim drifts with V and T (width or current trim acts through ID/gm)
     - major
     - back-gate trim: a ladder fraction of VDDA on each NOR3 input pair's well (doc/failures.md 30)
     - char prints dos_trim_mv for every seed; char --trim-detail (make trim-detail) prints trim_step_mv (1.2 V, 27 C) and trim_step_corner_mv
     - 0.54 mV a code at tt, -6.1 % slow, +2.0 % fast (latch bench, schematic); extracted: 0.73 mV at tt (char, commit 0f05ef9, mean of 28 samples); make trim-detail (three samples a corner, the char of doc/failures.md 42): ss -13.4 / -7.5 / -8.5 % from 1.2 V, 27 C to 1.08 V, -40 C (sample 1 past the 11 %), ff +7.8 / -1.0 / -1.0 %; at tt and -40 C +12.7 % (make crossings, commit ac88335, rppd control; -18 % at 9b1789b): missed (pending trim_step); dos_trim worst 1.01 / 1.75 / 1.25 mV at tt / slow / fast (CI run, char, 30 samples a corner, every sample run): missed at slow sample 16 (pending offset_diff_trimmed, doc/failures.md 45); 0.89 / 1.25 / 1.50 mV in the CI run of 624c50c and 1.75 mV at fast with the layout of eaad612 (other draws, doc/failures.md 43)
   * - R7
     - codes stick with controller clock skew
     - major
     - SR latches hold each path's decision; falling-edge sel flop
     - make skew: dc9 --skew, the controller clock at -2, 0, +2 ns, slow and fast
     - codes that move with the controller clock at -2 / +2 ns: 6 / 1 / 8 of 18 at tt / slow / fast, each by one code, none stuck (CI run of 9b1789b, dc9); since doc/failures.md 42 the skewed runs are outside CI (make skew, dc9 --skew): make skew on the extracted core, the char and dc9 of doc/failures.md 42: 1 of 18 at slow, 8 of 18 at fast (skew_code_diffs); again at commit ac88335 (the NAND3 of doc/failures.md 43): 8 of 18 at fast, each by one code; slow's -2 ns run stopped with 'timestep too small' at the bench's vin node (no figure); after review F2's fix (the comparators held through cycle 0): 0 of 18 at slow and at fast (make skew, extracted core, commits 232c3a6 and 9875eb8)
   * - R8
     - kickback offsets with the real source and array
     - major
     - vdac reaches the latches through XRk matched to the user's 5 kOhm; the array's top plate floats in the benches as in use
     - kick bench (cmp_core.toml, no row); char with the floating array
     - kick on vin 68.7 / 44.5 / +29.8 / -79.8 mV at 0.1 / 0.36 / 0.62 / 1.1 V (at 0.62 V two lobes of +29.8 and -28.5 mV), vdk within 6 mV of vin, vin - vdk moving 1.0 to 2.2 mV in the first ns, at most 19 fC an edge (`signoff sim signoff/cmp_core.toml kick --corner tt`, extracted, commit ac88335; -32.0 mV at 0.62 V at commit 9b1789b, before the NAND3 of doc/failures.md 43); not yet reduced
   * - R9
     - char too long for CI
     - minor
     - bisections in one ngspice session by stop / alter / resume, no d_cosim (doc/failures.md 24)
     - .ci/run prints each bench's CPU-minutes
     - CI run (commit 1f6794b): 176.4 CPU-min (char 124.1), 36 min wall on 8 cores: within the 200 ceiling, not at the aim of 120 (pending ci_cpu); the run of 624c50c took 201.6 (doc/failures.md 45)
   * - R10
     - falling input: 5 LSB at step 1
     - major
     - helper-capacitor trials leaning by motion
     - ramp bench, falling ramp
     - met in the ramp row (1.19 LSB, the falling ramp; CI run of 70c217e)
   * - R11
     - slow: neither path in strong inversion near mid-rail
     - major
     - latches sized to decide in weak inversion; SR latches widened for the extracted wires (doc/failures.md 34)
     - core_decision at slow, fine steps about V_SW
     - 8.26 ns at slow (extracted, core_decision_time, CI run of 70c217e), over the plan's 8 ns, within the 10 ns row; 7.88 ns at ss_cold_bcs, the slowest crossing, every crossing run (make crossings, commit b68868a)
   * - R12
     - detector crowbar current at V_SW
     - minor
     - starved threshold gate; the OAI21's pull-up starver at 0.15/1u (doc/failures.md 38), the pull-down's 10u one still sets the crowbar current
     - power bench prints det_park_uw
     - det_park_uw 2.9 uW (power bench at tt, extracted core, CI run; budget 3 uW); converter 46.2 uW at tt
   * - R13
     - top-plate droop at fast
     - minor
     - minimum-L reset switch
     - DAC block run at fast (first cut)
     - -0.081 LSB over ten cycles (first cut, schematic)
   * - C1
     - the user cannot find the trim the row assumes
     - major
     - force pins fnand / fnor; the user's procedure by codes (benches/usertrim.py, make usertrim)
     - usertrim against char's search on the same sample
     - make usertrim (commit ac88335, extracted core): at tt codes 16 and 14 by the user's procedure against char's 15 and 17 on samples 1 and 2, sample 3 stopped ('timestep too small'); nominal ss and ff at 1.2 V, 27 C: 14 against 16 and 16 against 15: listed misses; char's single-decision search carries numerical noise (doc/failures.md 46)
   * - C2
     - a channel change leans on another channel's history
     - minor
     - chan<1:0> clears the history; valid low for two conversions
     - tests/test_ctrl.py
     - passes (pytest, CI run); amux4 not built
   * - D1
     - the sizing rule at the range ends costs 60 uW and slows the decision
     - critical
     - shared-tail latches whose inputs steer; size against energy; contribution table
     - make contrib (doc/offset_contributions.md); power bench
     - converter 46.2 uW at tt (<= 80; CI run); NAND3 latch 0.58 to 0.78 pJ a decision before doc/failures.md 43 (aim 0.6; not measured since), NOR3 0.36 pJ; make contrib reproduces the first-cut table within 4 %
   * - D2
     - the held trim misses at ss by V_SW shift and regenerating drift
     - major
     - budget the drifts; char measures both paths at the search conditions' V_SW level too
     - char --trim-detail (make trim-detail) prints os_nand_ttsw_mv, os_nor_ttsw_held_mv, dos_trim_ttsw_mv
     - moved out of CI with the trim step (char --trim-detail, make trim-detail; doc/failures.md 42); make trim-detail, three samples a corner, extracted core: dos_trim_ttsw_mv 0 / 1.125 / 1.125 mV at slow, 0.375 / 0.375 / 1.875 mV at fast (the last on fast sample 3 of commit eaad612's layout, whose held trim left 1.75 mV at fast in char; doc/failures.md 43)
   * - D3
     - fnand forces a stale NAND3 decision below V_LO
     - major
     - fnand gated by the V_LO gate in cmp_core (doc/failures.md 28)
     - benches/forced.py (make forced)
     - forced conversions from each process's own V_LO + 20 mV (make forced, commit 232c3a6, extracted core): tt fnand at 0.332 V gave 49 against 72, within one code from 0.418 V up; ss within one code from 0.385 V; a listed miss (pending forced_vlo), traced: V_LO lies below the NAND3's floor (doc/failures.md 52); before (commit ac88335, levels from 0.42 V): ss fnand at 0.42 V 81 against 91, the same mechanism
   * - D4
     - amux4's on-resistance breaks XRk's match
     - major
     - a replica channel in series with XRk (with amux4, issue 7)
     - char and dc9 through amux4 at slow
     - not yet run: amux4 not built (pending amux4); XRk already outside cmp_core (E5)
   * - D5
     - CI on a 2-core machine over its budget
     - major
     - 200 CPU-minute ceiling; CPU a cycle measured on the extracted core (0.53 s at tt for char)
     - .ci/run prints CPU-minutes
     - 176.4 CPU-min (CI run): within the ceiling; 201.6 at 624c50c before char's cut (doc/failures.md 45: a probe cycle of the extracted core costs about 1.1 to 1.2 CPU-s at trap reltol 1e-4, not the 0.53 s measured at reltol 1e-3); aim 120 not reached (pending ci_cpu)
   * - D6
     - a glitch read as the decision; SR latch sees set and reset
     - major
     - decision timed to dout's last crossing; a probe crossing twice counts as the half period
     - core_decision (timing rule); latch benches printed the set-set time
     - set-set 0 ns in every latch-bench probe (schematic); core_decision times each probe to dout's last crossing (CI run)
   * - E1
     - a trim search by codes in char costs 240 to 700 CPU-min
     - major
     - char searches through the force pins and the core's decision: NAND3 bisection, one NOR3 decision a trim bit; usertrim runs the codes procedure apart
     - char; usertrim
     - built; char at trap reltol 1e-4 with an ideal clock source and rshunt 1 TOhm, a stopped session run again under gear (doc/failures.md 42, 45): every one of 90 samples ran in the CI run, 3 of its 150 sessions again under gear (7 of 150 at 624c50c, without rshunt); before, 4 of 90 stopped (CI run of b7f915d)
   * - E2
     - non-input devices budgeted linearly
     - major
     - summed in squares: non-input <= 1.04 mV
     - make contrib prints the non-input sum
     - make contrib (doc/offset_contributions.md, the latches of commit 936bd5d, schematic): non-input sums 0.35 / 0.56 / 1.48 mV (NAND3 V_SW / midway / VDD - 0.1 V, tt), 0.54 / 0.97 / 2.54 mV (NOR3 V_SW / midway / 0.1 V, tt); met at V_SW and midway, missed at NAND3 VDD - 0.1 V and NOR3 0.1 V (pending latch_budgets); at fast (`signoff sim signoff/snorad.toml contrib --corner fast --samples 0`, doc/failures.md 43) NAND3 VDD - 0.1 V 1.96 mV, NOR3 0.1 V 3.86 mV
   * - E3
     - a VDDA-derived step moves 10 %
     - major
     - ratiometric trim within 11 %; residue budget 1.45 mV
     - char --trim-detail (make trim-detail): the trim step at 1.2 V, 27 C and at the corner
     - -6.1 % / +2.0 % (schematic latch bench); extracted, make trim-detail (three samples a corner): ss -13.4 / -7.5 / -8.5 %, ff +7.8 / -1.0 / -1.0 %; tt at -40 C about +9 % (make crossings at b68868a, rppd control: 0.74 against 0.68 mV; +12.7 % at ac88335; a step from two trips carries the numerical noise of doc/failures.md 46): missed (pending trim_step); residue: trimmed path difference worst 0.50 / 1.50 / 1.00 mV at tt / slow / fast (CI run of 70c217e, extracted core with the NAND3's regeneration tail), met, the slow corner's sample 5 on the limit (char bisects the trips to 0.25 mV); 1.75 mV at slow on the core before the tail (doc/failures.md 45)
   * - E4
     - stage-3 parts wait for the drawn core
     - minor
     - the model's fit reads whatever netlist signoff gives
     - dc9 (model_agreement), char (model_dnl, model_missing_codes), sndr (model_sndr): block runs on the netlist signoff gives
     - built: the model's parameters come from block runs in the same bench on the extracted core (benches/blocks.py); figures in the README's results (CI run)
   * - E5
     - amux4's replica would sit inside the drawn core
     - major
     - XRk in snorad_afe, vdk a port of cmp_core
     - LVS of cmp_core with the vdk port
     - LVS match (signoff/cmp_core.toml, CI run)
   * - F1
     - slow, a trial steps from above V_SW to a few mV below: the detector's sel is a cycle late, the NAND3 path decides below V_SW where no bench times it
     - major
     - not mended in this stage (doc/failures.md 51): the detector's mends tried (a shorter starver, a stronger pull-up) narrow the windows to 55 / 62 mV but cost 0.8 uW over the detector's budget and leave the wrong path at 10.9 / 13.4 ns; the proposal is sel from the controller's trial code. The model carries the late windows (benches/blocks.py)
     - `make f1`: f1_nand_low (each path forced on the wrong side of V_SW) and f1_sel_step (vdac stepped every cycle, both directions) on the extracted core, slow and tt
     - sel late after falling steps to V_SW - 113 mV and rising steps to V_SW + 77 mV at slow (39.6 / 25.5 mV at tt); in those windows the NAND3 path takes up to about 13.1 ns and the NOR3 path about 15.5 ns at slow against the row's 10 ns (tt: under 7.4 ns), both within the half period; now judged by the decision rows after a DAC step (G2)
   * - F2
     - every conversion's cycle 0: the NOR3 evaluates and kicks the top plate while its reset switch opens
     - major
     - the controller's hold (high through cycle 0) ORed into the comparators' clock in snorad_afe (doc/failures.md 47)
     - make skew (dc9's levels with the controller's clock at -2 and +2 ns, slow and fast)
     - make skew after the fix (extracted core): no code moved at slow (0 of 18; commit 232c3a6's core, converter decks at gear 1e-3) nor at fast (0 of 18; commit 9875eb8, gear 1e-4); before the fix 8 of 18 at fast, each by one code (commit ac88335)
   * - F3
     - contrib and the latch benches run the schematics without the extracted wiring
     - major
     - the next issue's (the contribution table of the extracted core)
     - make contrib on the extracted core
     - not yet run
   * - F4
     - vin near V_LO: the SAR parks vdac at V_LO, where the starved V_LO gate sits mid-rail
     - major
     - a Schmitt trigger and two minimum inverters after the gate's first stage (doc/failures.md 48)
     - make vlo (free conversions from V_LO - 3 to V_LO + 3 mV at tt, slow and fast, VDDA's current); make forced at each process's own V_LO + 20 mV
     - make vlo (extracted core, commit dc44c91): monotonic codes within 0.44 / 0.56 / 0.40 LSB of their line at tt / slow / fast, hysteresis 7.5 / 3.7 / 17.0 mV, VDDA's mean current a conversion up to 40 / 38 / 47 uA there (34 / 33 / 43 uA at V_LO - 20 mV); make forced (commit 232c3a6): at tt fnand at V_LO + 20 mV (0.332 V) gave 49 against 72 (the NAND3 does not decide that low: doc/failures.md 52, listed forced_vlo), within one code from 0.418 V up; ss at 1.2 V, 27 C within one code from V_LO + 20 mV (0.385 V); ff at 1.2 V, 27 C fnand at V_LO + 20 mV (0.278 V) 49 against 60, within one code from 0.377 V up
   * - F5
     - every char sample: the trim rounds with a typed 0.55 mV step
     - major
     - after the SAR, the NOR3 trips of its code and of the neighbour across the NAND3 trip are bisected and the nearer kept (benches/char.py, sar_trim); char prints the residue and the sample's own step
     - char at tt, 30 samples: residue at most half the sample's own step
     - char at tt, 30 samples (CI run of 4d733bd, extracted core): the residue within half the sample's own step on 26 of 30 samples; samples 3, 11, 15 and 25 miss (1.5, 1.0, 2.0, 2.0 half-steps), where the own step reads 0.31 to 0.63 mV against about 0.73: the trips' numerical noise (doc/failures.md 53; listed, pending trim_residue_f5); the trimmed difference's worst sample 0.48 / 1.75 / 0.75 mV at tt / slow / fast (1.01 / 1.75 / 1.25 before)
   * - G1
     - ss, 1.08 V, 85 C: NAND3 decision 10.2 to 11.5 ns
     - major
     - self-timed regeneration tail (doc/failures.md 57)
     - decision_time_slow_hot
     - met: 9.31 ns (signoff sim decision at b3018b1, extracted)
   * - G2
     - DAC step across V_SW: sel late, the other path decides past 10 ns; the bench held vdac
     - major
     - none yet: benched (doc/failures.md 56)
     - decision_time_step, decision_time_step_slow_hot
     - missed: 11.38 ns at slow, 12.38 ns at 85 C (CI runs of e18c549 and 70c217e; pending)
   * - G3
     - datasheet: dout valid within 10 ns; ramp 1.07 LSB as the bound
     - minor
     - the step case and the 100-phase figure stated
     - reading
     - done
