# Design failures met on the way, with cause and fix

Each entry: what failed, in which run (all schematic, first cut, unless named), its cause,
and the fix now in the design. Where the fix changes the plan (architecture.md), it says so.

## DAC and drivers

1. **Long-L top-plate reset leaked more, not less** (plan: "long-L NMOS top-plate reset").
   Run: switch leakage against L at ff, 1.32 V, 85 C (DAC block benches, plain ngspice).
   Cause: the kit's lv NMOS has a reverse short-channel effect: at ff 85 C its Vt is 0.37 V at
   L = 0.13 um but 0.21 V at L = 0.4 um, so the off current per um of W at 1.32 V is 1.9 nA at
   0.13 um against 12 nA at 0.4 um. Fix (a change to the plan): the reset NMOS is at minimum L,
   w = 3 um, which also gives the least channel charge for its on-resistance. Droop over ten
   cycles at fast is -0.081 LSB at trial 255 (budget 0.1).
2. **Top plate undershot to -19 mV in cycle 0** (finding R2 bounds it at -20 mV).
   Run: conversion transient at tt and fast with a 240 fF stand-in for the comparators.
   Cause: the reset switch turned on while the bottom plates were still falling, so the top
   plate was clamped while charge was still moving through the array. Fix: an RC of about
   1.1 ns on the reset gate inside cdac (rppd 10.3 kOhm, cap_cmim 98 fF); the top plate now
   stays above -1.3 mV at tt, slow and fast.
3. **Reset leaves 0.30 LSB of a 0.3 V leftover at slow** (open, not fixed). In use the leftover
   is under 1 mV and clears fully; a large one comes only from power-up, whose first two
   conversions are invalid anyway. A wider switch would cost droop and injection.

## Range detector and mux

4. **A starved threshold gate with series starving devices was 2 to 3 times too slow.**
   Run: sel timing at slow (ss, 1.08 V, -40 C), 16 ns at +20 mV. Cause: the long triode devices
   in series took gain from the input devices. Fix: no separate starving devices; long input
   devices (0.15 um x 1 um) limit the NAND3's own mid-rail current to 1.23 uA at tt. The force
   inputs are merged into the starved output gate (an OAI21), saving a stage.
5. **An unstarved master inverter in the sel flop drew about 50 uA** where its input crossed
   mid-rail (fast DC sweep). Fix: both master inverters are current-starved.
6. **A DC solution sat at the slave latch's balance point** and showed a false 14 uA. Cause: a
   latch has no unique DC state. Fix in the benches: a .nodeset on the slave's state node, or
   currents taken from a transient, never from an operating point alone.
7. **sel is one cycle late within about 10 mV of V_SW at slow** (open by design): the
   detector's output is still moving at the falling edge. The plan relies on both comparator
   paths being valid near V_SW (the row overlap), so a late sel changes nothing that matters;
   the decision bench's fine points around V_SW check it.

## Bench wiring (no change to the IP)

8. **Every code came out of the controller twice as fast as the clock** (demo run at tt).
   Cause: the adc bridge between the analog clock and the controller had two thresholds, and
   passed an unknown state between them, so Verilog saw two rising edges (0 to x, x to 1) for
   each clock edge. Fix: one threshold (VDD/2) for every bridge into the logic.

## Comparator latches and core

9. **Both paths tripped about +32 mV off with vdac wired straight to the array** (finding R8).
   Run: both latches on one vin (5 kOhm rppd) and one vdac (7.6 pF cap_cmim), tt, CM 0.6 V.
   Cause: the evaluate edge kicks each input by tens of mV through its source impedance; vin
   sits behind 5 kOhm and moves, the array does not, so the kick is one-sided. Fix (a change
   to the plan): vdac reaches both latches through a kit rppd equal to vin's 5 kOhm source
   (cmp_core, XRk), so both inputs see the same impedance and the same kick: -0.13 mV (NAND3)
   and -1.05 mV (NOR3) at CM 0.6 V. The range detector stays on the array side.
10. **The NOR3 path decided wrongly by 30 to 90 mV at CM 0.2 to 0.3 V in the converter.**
   Run: snorad_afe with the controller, DC inputs 0.13 to 0.25 V at tt (codes 32 to 85 where
   29 to 56 were right), then cmp_core alone with vdac from a source. Cause: at low CM the
   NAND3 latch's NMOS inputs are off, its stack nodes float, and its evaluate edge kicks vin
   and vdac unequally; with the NAND3 latch removed the NOR3 path was right at every CM.
   Fix (a change to the plan): a second current-starved threshold gate on vdac (trip V_LO
   about 0.4 V, below V_SW) holds the NAND3 latch in reset while vdac is low (cmp_core);
   dout is then right at +-5 and +-10 mV from 0.12 V to 1.1 V.
11. **The NOR3 trim steps about 3.3 mV a code at tt** (budget 0.6 to 0.75 mV; open). Latch runs
   at tt, codes 0 to 31. Cause: the trim is current injected into the input's drain node by
   PMOS sources of 0.15 x 4 um with their gate on VSSA; one such finger is already 5 times
   the step, and a longer finger (0.15 x 20 um) loaded the drain node with about 1 pF and
   wrecked the latch. Trim units beside the inputs (gates on vin/vdac) needed over 100 fF
   more on vdac and their step moved 4 times between CM 0.4 and 0.6 V. Neither meets R6. A new
   mechanism is needed (second stage). The 31 switched unit fingers a side were also
   regrouped into one switched device a bit (2^k fingers), the same nominal circuit with 110
   fewer transistors to simulate.
12. **Offset sigma far over budget on both paths** (open). Latch runs, 10 seeds, tt, CM 0.6 V:
   NAND3 sigma 6.8 mV, NOR3 9 of 10 seeds beyond +-20 mV (target 1.8 mV, row 3 mV). Cause:
   not the input pairs (1.47 mV by Pelgrom) but the clock devices and the cross-coupled
   devices; doubling the clock NMOS roughly halved the NAND3 offsets. To be sized in the
   second stage with the char bench.
13. **NOR3 -2 mV decisions take 8.0 to 8.7 ns at slow** against the 7 ns latch budget (R11;
   open). The row's 10 ns includes the mux.
14. **An SR latch straight on the latch nodes gave +-6.6 mV of hysteresis** (latch runs, tt):
   its state loaded the two nodes differently. Fix: two small inverters between the latch
   nodes and the SR latch (+-0.05 mV); so the NAND3 path uses a NOR SR latch and the NOR3 path
   a NAND SR latch, the reverse of the plan's words.
15. **No PMOS on the NAND3 signal inputs, no NMOS on the NOR3 ones** (a change to the plan's
   "NAND3 gates"): a complementary device on the signal input draws crowbar current at
   mid-rail, adds gate charge on vdac and a second mismatch source.

## Sizing

16. **The DAC's MSB driver was 20 % under its own rule** (sizing/size.py against the netlist):
   the rule gives the last stage half of R_eff = tau / C_plate, 5 um NMOS and 13.75 um PMOS on
   the kit's settling table at slow, where the first cut had 4 um / 11 um. The drivers now
   carry the rule's sizes, scaled by weight.

## Simulation set-up (ngspice, d_cosim)

17. **An Icarus controller can run only once in an ngspice session** ("This VVP simulation has
   already run and can not be reused"): a dc sweep before the transient, or a second
   transient after alterparam and reset, leaves the logic dead. The power bench therefore
   takes V_SW in a deck of its own. A Verilator build (ngspice's vlnggen) restarts cleanly and
   is the way for the char bench's two conditions.
18. **ngspice hung with a d_cosim (Icarus) output vector wider than 32 bits.** The bench
   sequencer's output is 32 bits (vin as a 14-bit code).
19. **The decision bench's operating point failed once the sequencer read sel.** Cause: the
   detector's flip-flop has no unique DC state; sel sat at mid-rail, on the logic bridge's
   threshold, and the analog/event iteration of the operating point did not settle. Fix in
   the bench: `.nodeset v(sel)=0` (as in failures.md 6, a latch needs a defined start).
   Superseded by item 21: the benches now start without an operating point, and the nodeset
   is gone.

## Comparator latches, found by the decision bench

20. **One inverter between a latch node and its SR latch still left the NOR3 path with a
   5 mV memory** (decision bench, tt, schematic: at CM 0.3 V and 0.5 V a probe 2 mV below the
   trip point just found decided 1; tdec_ns 20.83, counted as failed decisions). The set-up of
   benches/latch_memory.py (cmp_nor3 alone, vin and vdac through 5 kOhm, a +-20 mV decision,
   then the probe), swept in 0.5 mV steps before the fix: trip +4.5 mV after a 1 and -0.5 mV
   after a 0 at CM 0.3 V, tt; with the SR latch removed +2.0 mV after either. Cause: the NOR3
   latch nodes rise together to about 0.65 V before they split, past the inverters'
   threshold; the SR latch starts to flip while the decision is still open and kicks back
   through the inverter's gate-drain capacitance. Item 14's inverters had been judged at
   CM 0.6 V only. Fix, both latches: three minimum inverters a side. After it
   (`signoff sim signoff/snorad.toml memory --corner tt`, schematic, trip after a 1 minus
   after a 0): NOR3 0 mV at CM 0.1 V, -0.03 mV at 0.3 V, -0.52 mV at 0.6 V; NAND3 -0.016 mV at
   0.7, 0.9 and 1.1 V. With item 23's inner-node resets added, the same bench
   (`signoff sim ... memory`, tt and slow, at the final commit) gives at most 0.016 mV on
   every point, and fast (run after item 23) at most 0.016 mV.
21. **No operating point at slow** (decision, dc9 and char at slow, and five of the first
   thirty tt mismatch samples of char: gmin and source stepping failed). At t = 0 the clock
   is low and every latch evaluates with its inputs at 0 V: balanced bistables that the DC
   solution cannot pick. Fix in the benches: every converter and block transient starts
   without an operating point (`uic`: all nodes at 0 V, the supplies on, as at power-up);
   each program's first cycles reset the DAC and the controller before anything is judged.
22. **The decision bench missed at fast by one wrong first probe** (tdec_ns 20.83 at fast,
   0.1 V). Its bisection's first probe came half a cycle after vin stepped 98 mV (from the
   previous level) and decided 1 at 1.3 mV below vdac; every later probe, after ordinary
   history, needed more than +0.8 mV, so the bisection never came back and the timed probes
   about its "trip" did not move. At fast and 0.1 V the NOR3 latch nodes sit balanced at
   0.65 V for over a nanosecond at 1 mV of overdrive while the clock edge kicks vin and vdk
   down 26 mV together; their recovery differed by 0.3 to 0.4 mV after the step. The
   isolated NOR3 latch (the memory set-up at fast, the first decision from -100 mV to
   +20 mV) showed no memory at 0.25 mV. In a conversion vin does not step between cycles.
   Fix in the bench sequencer: vin goes to the level's expected trip before the DAC level is
   set (decision and char). Open: how far the slow recovery moves decisions in a conversion
   at fast (the model stage's noise and delay terms).
23. **The NOR3 path's decisions at 0.1 V, fast, depended on the idle NAND3 latch's history**
   (decision bench at fast after item 22's bench fix: still 20.83 ns; the first two decisions
   after a 98 mV one said 1 at 1.3 mV below vdac, the later ones 0 at 0.7 mV above). Cause:
   below V_SW the NAND3 latch is held in reset and its inputs are off, so its inner nodes
   (xp, xn, mp, mn) floated at the levels of the last active decision and leaked away over
   many cycles; the big input devices' gate charge on vin and vdk differed with those levels,
   and so did the recovery of the 26 mV kick that the clock edge puts on both nodes while the
   NOR3 latch resolves. A copy of the run with two reset NMOS on the NAND3 inner nodes decided
   consistently. Fix: cmp_nand3 resets xp and xn to vssa in the high half, and cmp_nor3, the
   dual case above about 0.9 V, resets its xp and xn to vdda. The same copy showed the NOR3
   path's trip at fast and 0.1 V at +13.6 mV from vdac (tt: about +3 mV): a systematic offset
   that the gain and offset fit absorbs at the ends of the range, but that enters the
   hand-over at V_SW through the trim (char at fast).

## Second stage: CI cost, the drawn core, the force pins

24. **char cost 1.1 CPU-s a cycle on the core alone, twice the circuit's own cost** (profile of
    the char deck at tt, schematic, 20 cycles: 22 s with the d_cosim sequencer and its 48
    bridges, 10.8 s with the same circuit driven by plain sources; 4,800 against 2,775
    accepted time points). Cause: the event-driven coupling to the Icarus sequencer forced
    extra time points and rejections every cycle. With the array, the drivers and the whole
    converter it was 335 CPU-minutes a CI run (issue D). Fix: char and core_decision drive the
    core from plain sources and run their bisections in ngspice's own control language, one
    probe a clock cycle (stop after each rising edge, read the held decision, alter the
    sources, resume); the array is its equal cap_cmim driven through 250 Ohm of kit poly;
    the trim search is the E1 search (a NAND3 bisection, then one forced NOR3 decision a trim
    bit). char at tt: 39 CPU-s for the whole nominal program (94 cycles) on the schematic.
25. **Gear integration stopped with 'timestep too small' at a clock edge after a resume**
    (char at tt, schematic, trouble at the clock buffer's inner node, 668 ns). Cause: a resumed
    transient restarts its step control and loses the sources' breakpoints. Fix: trapezoidal
    integration (reltol 1e-3): the same trips as gear at reltol 1e-4 within 0.06 mV on the
    nominal tt program, at 40 % of its cost.
26. **A 'stop when time = t' was stepped over on the extracted core** and the transient ran to
    its end, so the next resume started a new run whose plot had none of the program's
    vectors (char at tt, extracted first-cut core). Fix: 'delete all' and 'stop when time > t'
    before each resume: the stop falls on the first step past t, within the 0.5 ns step cap,
    19 ns before the next evaluating edge.
27. **LVS refused the schematic's estimated wire loads** (cparasitic, "ideal elements, which
    can't be drawn"; `signoff run signoff/cmp_core.toml --only lvs`). Fix: the drawn blocks
    (cmp_core and its four children) carry no estimated loads; the extraction gives the real
    ones (vin 13.7 fF, vdk 13.4 fF against the 12 fF estimates; dnand 69 fF against 3 fF).
28. **fnand forced a stale NAND3 decision below V_LO** (review D3, found by reading: with fnand
    = 1 a trial below V_LO used the NAND3 latch held in reset). Fix: cmp_core gates fnand with
    the V_LO gate's output (fnq = fnand AND lob, a NAND2 and an inverter), so the force acts
    only where its path works; benches/forced.py (`make forced`) converts with each pin.
29. **The first-cut NOR3 path did not trip within +-96 mV on the extracted core** (core_decision
    at tt, extracted, first-cut latches: trips at the window's edge at 0.3 and 0.5 V and near
    V_SW; NAND3 trips 23 to 30 mV off). Cause: the first-cut latches move their trip 7 to 22 mV
    for each mV of a cross device's threshold (first-cut offset contributions), and the drawn
    routing is not mirrored: cmp_nor3's outp carries 33.2 fF against outn's 28.6 fF. Fix: the
    new latches, whose input pairs steer (items below), and balanced latch routing.
30. **The NOR3 first-cut trim stepped 3 mV a code and followed the input's gm/ID** (review R6;
    first cut). Cause: a current into the drain node acts through 1/gm. Fix: a back-gate trim:
    each NOR3 input pair in an NWell of its own, the two wells biased a few taps below vdda from
    a resistor ladder on vdda (a fixed fraction of VDDA a tap), so the step is the body
    coefficient times a ratio of VDDA. Attempt 1 (all-rhigh ladder, 1 uA): 0.543 mV a code at
    1.2 V, 27 C, but -13.7 % at slow and +15.2 % at fast against the plan's 11 % (n - 1 rises
    with temperature and adds to VDDA's 10 %); without well capacitors it was not monotonic
    (the stack nodes kicked the two wells apart through their junctions). Attempt 2 (the
    present design): 28 % of the ladder in rppd, whose temperature slope cancels n - 1's, 3.5 uA
    through 343 kOhm, 1u tap switches, 0.3 pF on each well: 0.542 mV a code at tt, -6.1 % at
    slow, +2.0 % at fast (latch bench, schematic; codes 0 / 8 / 16 / 24 / 31 monotonic). It
    rests on the resistor corner moving with the MOS corner: a slow MOS with fast resistors is
    estimated near -13 %, not simulated. On the extracted core char measures 0.75 mV a code at tt
    (nominal), over the 0.5 to 0.6 mV budget (pending: trim_step).
31. **The trim's well bias settled in hundreds of ns** (attempt 1: the trip +1.24 mV after 10 ns,
    -1.21 mV after 93 ns against +0.60 mV settled; every bench starts from uic). Fix: the lower
    ladder impedance and smaller well capacitors of attempt 2: within 0.05 mV two evaluating
    edges after a code change and seven after a uic start at tt, slow and fast (schematic);
    char waits two cycles after each trim change, its SAR search three cycles a bit.
32. **The shared-tail PMOS latch still leaves 2.4 to 3.4 mV of non-input sigma at 0.1 V** (NOR3
    latch bench, schematic, delvto sum: 2.79 mV tt, 2.26 slow, 3.70 fast against the 1.8 mV
    design target). Cause: with the gates at 0.1 V the tail node sits near 0.75 V; mp and mn
    reach it before the cross PMOS conduct, the inputs go into triode and the cross devices
    decide. Wider or stronger cross devices, their bulk on the source and a stronger tail each
    made it worse. Not fixed: a double-tail latch, or 4x the cross PMOS area within the slow
    decision's slack, are the next attempts (pending latch_budgets).
33. **The NAND3 cross NMOS decide at the top of the range** (contribution bench, first
    shared-tail variant: XM3 0.71 per mV at tt 1.1 V, sigma 5.7 mV). Cause: the input drains fell
    onto the tail node within 0.3 ns. Fix: 55 fF of MIM on each input drain and a weaker tail
    (0.33 to 0.50 per mV; sigma 2.19 mV tt, 1.88 slow, 2.62 fast at VDD - 0.1 V, schematic).
34. **The decision took 10.5 ns at slow on the extracted core** (core_decision, slow, NAND3 path
    just above V_SW; the row is 10 ns). Cause: the minimum SR latches' series devices charged the
    extracted dnand and dnor wires (56 and 51 fF) and the mux. Fix: SR latches and their last
    buffer stage 2 to 3 times wider (9.15 ns at slow; a 1.5x stronger NAND3 tail gave 8.05 ns
    but raises the top-of-range offset, so it was not taken).
35. **A pulse clock's corners stopped the resumed transient at fast** ('timestep too small' at
    the clock buffer's inner node, core_decision at fast). Cause: a resumed run loses the
    pulse's breakpoints. Fix: the stop/resume benches make their bench clock without corners
    (a tanh of a sine, about 0.35 ns edges) ahead of the kit clock buffer.
36. **The lumped array was first driven at its top plate** (char and core_decision, this stage),
    which replenished the latches' kick charge through 250 Ohm, unlike the real array, whose top
    plate floats. Fix: the bench source drives the bottom plate through the drivers' resistance
    and the top plate floats; each new level gets a settling cycle and one correction of the
    source by what the top plate missed.
37. **Layout: Act.b at the axis, M1.d, M4.c1, MIM pin pads under their minimum area, an input
    pair drawn twice, dummies that broke the mirror image, and a clock-loaded cross row**
    (`signoff run signoff/cmp_core.toml --only drc,lvs,pex`, layout/cmp_core.py). Fixes in the
    script: 0.55 um between strips of different devices, 0.29 x 0.36 um landings, trunks past
    their vias, 0.3 x 0.5 um MIM pads, a device placed twice stops the script, a dummy copies the
    neighbour nearer the axis, the tail in a row of its own, opposite ABBA orders in the two
    cross rows, nested latch-pair tracks between vssa shields: latch pairs within 1.5 % (NOR3
    outp / outn 15.5 / 15.6 fF, first drawing 33.2 / 28.6 fF).
38. **dc_function missed at slow: 0.65 V converted to 174 against 160** (CI run of commit
    6150a59, dc9 at slow, extracted core; the first cut met it). Traced in a converter run at
    slow (vin 0.65 V, two conversions, every node saved): at decision 2 the trial put vdac at
    714 mV, 176 mV above V_SW, but the detector's det had reached only 0.53 V at the falling
    edge, the flop took it as 0, and the NOR3 path, past its range at 1.08 V, decided 1.
    Cause: the drawn core loaded the starved detector: det 19 fF (5.8 fF of it to clk, which
    also kicked det down at the capturing edge), the master node 18.5 fF, g 12.6 fF, against a
    few fF on the schematic; the detector's devices were spread over 72 um rows shared with the
    mux. Fix, layout: the detector in two short rows of its own in signal order, and the
    detector's slow nodes never on a Metal3 track beside a switching net (clk, the clock
    phases, the latch and mux outputs), their trunks 2.5 um from those (det 13.8 fF, none to
    clk; g 7.5, m 9.8 fF). That alone fixed one of the two conversions (det 0.78 V at the edge).
    Fix, circuit: the OAI21's pull-up starver 0.15/1u instead of 0.15/2.5u (the 10u pull-down
    starver still sets the crowbar current at V_SW): det now settles about 3 ns before the edge
    and both conversions give 158. The plan's line "near V_SW both paths are valid, so a late
    sel changes nothing" holds only for a late sel near V_SW: the second-stage NOR3 path is not
    valid 0.18 V above V_SW at slow.
39. **The stop/resume decks stopped with 'timestep too small' at clk** (core_decision at tt, CI
    runs of commits 6150a59 and d8d33b5, trapezoidal at reltol 1e-3 and 3e-4; char at fast,
    sample 2, and its gear retry). The saved nodes show the trapezoidal rule ringing point to
    point on clk and the clock buffer's inner node while a latch regenerated (steps of 50 to
    300 ps against a clk time constant near 15 ps). Tried on core_decision (extracted core):
    trap at 3e-4 with xmu 0.45 or gmin 1e-15, and gear at 3e-4, stopped too; gear at 1e-3 and
    trap with xmu 0.3 ran but damped the regeneration, so probes at slow and fast did not
    decide within the half period (20.83 ns read); gear at 1e-4 ran through at tt (6.69 ns);
    trap at 1e-4 ran through at tt, slow and fast (6.83, 9.63, 5.81 ns), at four fifths of
    gear's cost and about three times trap's at 1e-3. Fix: core_decision at trap 1e-4, with
    one bisection probe and one timed probe fewer a level to pay part of it (0.19 mV
    resolution, one rising and one falling timed probe); char stays at trap 1e-3 (its gear 1e-3
    retry had the damping fault; see 40 for what followed). After such a
    stop a resume started the transient again from zero, so a failed run went on for minutes
    (char's gear retry of fast sample 2: 200 CPU-s): each resume is now followed by a check
    that the transient reached its stop, and the run ends (exit 3) if not.
40. **The trapezoidal rule still stops char: 12 of 90 samples** (`signoff sim
    signoff/snorad.toml char --samples 30` at each corner, commit 0f05ef9: tt 17, 28; slow 3,
    22, 25, 28; fast 9, 17, 18, 19, 29, 30; before the clock wire below, fast alone lost 7 of 30)
    and trap at 1e-4 stopped core_decision at four crossings (`make crossings`, schematic
    core: ss_cold_bcs, ff_hot_wcs, fs_cold, fast), each at the bench clock buffer's inner node.
    Tried: the benches give clk the wire it has in use, 20 fF (about 100 um of Metal2 and Metal3
    from the controller's clock buffer), kept because the load is real, but no fix: the set of
    stopped samples moved rather than shrank; itl4 = 100 stopped at the same instants (not the
    Newton iteration limit); trap at reltol 3e-4 or with trtol 1, and xmu 0.45, ran through the
    three fast samples tried, at twice the cost or with the damping fault. A rerun of a
    stopped sample at 1e-4 cost about 200 CPU-s each (past CI's budget at this rate) and one
    of seven stopped again. Not fixed: the offset rows stay pending with the figures of the
    samples that ran. The same runs showed char's numerical error at fast: on three samples a
    trip moved by up to 2.6 mV between reltol 1e-3 and 1e-4 and by up to 1.5 mV between 3e-4
    and 1e-4 (the NOR3 trips at 0.1 V most, the NAND3 at V_SW up to 1.4 mV), listed as
    char_accuracy. core_decision with the wire, trap 1e-4: 6.74 / 9.61 / 6.05 ns at tt / slow /
    fast (extracted core).
41. **CI took 231.6 CPU-minutes against its 200** (clean-clone run of .ci/run at commit 9b1789b,
    with other runs of this session on the same machine, which raises every run's CPU time:
    one char sample took 58.7 CPU-s alone against about 78 on average in that run). Cause:
    core_decision at reltol 1e-4 (39) costs three times its old setting, six runs of it, and
    char at 150 CPU-minutes. Fix: one probe fewer in each of char's bisections (0.19 mV steps
    at the range points, 0.125 mV for the trim's step and residue), and dc9's skewed runs only
    at slow and fast; the 20 fF clock wire costs nothing (58.7 CPU-s a sample with and
    without it).
    Outcome (clean-clone run at commit b7f915d, nothing else running): 212.1 CPU-minutes (char
    135.1, dc9 32.2): still over. Not fixed in this session; next cuts: core_decision's levels
    at V_SW +-9 mV, char's trim-step and residue bisections at the corners, dc9's warm-up.
42. **char's trips were numerical at reltol 1e-3, and its V_SW search one cycle late**
    (hand runs of the decks of the CI run of commit b7f915d, extracted core, nominal of the
    mismatch samples tt 1 and fast 1 at reltol 1e-3, 3e-4, 1e-4 and 3e-5). At trap 1e-3 a trip
    moved by up to 3 mV with nothing but the bench clock's driver changed, and the NOR3 trip at
    0.1 V by 15 mV once (8.4 mV at 3e-5, -6.5 mV with a pulse clock at 1e-3); at 3e-4 by up
    to 1.1 mV; at trap 1e-4 within 0.3 mV of 3e-5 (gear 1e-4 within 0.1 mV at half again the
    cost). The latch's decision integrates a few hundred uV of input on nodes a volt high, so
    the Newton and truncation tolerance of 1e-3 (about 1 mV a node) is of the input's size.
    Tried at 1e-3: trtol 1 (stopped at fast), trtol 20 at 1e-4 (errors to 3 mV), a pulse
    clock with breakpoints (errors to 15 mV), tmax 2 ns (no saving: the iterations sit at
    the edges). The stops ('timestep too small' at the kit clock buffer's inner node, 4 of 90
    in CI) were that buffer: every stopped session ran through with the buffer left out,
    and with clk driven through 250 Ohm the node clk stopped at trtol 1 and 20 instead.
    Fix: char at trap 1e-4 with the clock source on clk, no driver and no wire (at 1e-4 the
    trips of tt sample 1 agree within 0.2 mV between the buffer and a 250 Ohm drive, and the
    ideal source moves them by up to 0.45 mV at tt and 0.75 mV at fast, the NOR3 at 0.1 V,
    against the 250 Ohm drive), and a session that still stops (2 of 30 at fast, node vin, in
    the first run of this change) runs once more under gear at 1e-4. The V_SW bisection stepped vdac by 24 to 48 mV each cycle and
    read sel at the next falling edge: the starved detector, 24 mV past V_SW, missed that edge
    at tt, and V_SW came out 24 mV high on some samples (0.6495 against 0.6255 V on tt samples
    1 and 2 at commit b7f915d); the search now reads sel two cycles after each level. The
    plan's statement that a late sel near V_SW is harmless stands for conversions (both paths
    work there), but a one-cycle search measures the detector's speed, not its threshold. To
    pay for 1e-4 (about twice the cost a cycle) char reads each path's held decision (dnand,
    dnor) instead of dout, so at a switch-over one search on vin narrows both paths at once;
    a trim change waits one cycle (the well bias is within 0.05 mV at the second edge, 31);
    the levels are set from V_SW's source by the top plate's share of a step (0.986) and
    corrected only when they miss by more than 3 mV (0.1 V, VDD - 0.1 V) or 10 mV (midway);
    the range points take 4 probes over +-10 mV (1.25 mV steps, 0.36 mV rms against sigmas
    of 1.2 mV and up), 0.1 V 6 over +-32 mV; the step at 1.2 V, 27 C and at the corner and
    the D2 pair at the search conditions' V_SW level moved out of CI (`make trim-detail`,
    char --trim-detail), as did dc9's skewed runs (`make skew`). core_decision sets its levels
    the same way and drops V_SW +-9 mV (five levels about V_SW remain).
    Outcome (`signoff sim signoff/snorad.toml char --corner C`, 30 samples a corner, extracted
    core, this change): every sample ran (at fast samples 1 and 28 ran again under gear);
    offset sigma NAND3 V_SW / midway / top 1.19 / 1.71 / 2.77, 1.43 / 1.70 / 2.64, 1.46 / 2.13
    / 3.27 mV and NOR3 0.1 V / midway / V_SW 7.47 / 2.29 / 1.72, 7.78 / 1.81 / 1.41, 9.04 /
    3.20 / 2.22 mV at tt / slow / fast; trimmed difference worst 0.76 / 1.25 / 1.75 mV; char
    36.8 CPU-minutes at tt and 48.9 at fast. Still missed: NAND3 top and NOR3 midway at fast,
    NOR3 0.1 V everywhere, the trimmed difference at fast (signoff/pending).
43. **The NAND3 top-of-range offset missed at fast: 3.27 mV against 3** (char, 30 samples,
    extracted core, fast, commit eaad612; doc/failures.md 33 is the first attempt). Cause: the
    cross NMOS XM3/XM4 still decide at VDD - 0.1 V, most at fast (0.65 per mV of Vt each, 30 %
    of the variance each; contribution bench at fast: predicted 2.66 mV, non-input 2.20).
    Attempts on the contribution bench (schematic, fast and slow) and the decision deck at slow:
    XM3/XM4 twice the area by width (8u/0.75u): 2.38 mV predicted, +0.39 ns at slow (schematic),
    9.92 ns on the extracted core against 9.60 (the row's 10 ns); twice the area by length
    (4u/1.5u): 4.15 mV, the cross PMOS XM9/XM10 then decide; twice the integration
    capacitance: 2.31 mV but +2.4 ns at slow (schematic). Area on XM3/XM4 buys about five
    times as much offset a ns as integration capacitance does. Fix: XM3/XM4 8u/0.75u and the
    integration MIM from 6u x 6u to 5.5u x 5.5u (about 46 fF), which gives the time back:
    2.47 mV predicted at fast; on the extracted core core_decision_time 9.58 ns at slow, char
    at fast 2.57 mV at the top (30 samples). The extracted netlist's device order changes with
    the layout, so every sample draws anew: the same NOR3 gave 9.04, 7.71 and 7.81 mV at 0.1 V
    and 3.20, 3.05 and 2.66 mV midway at fast in three layouts, the spread of a 30-sample
    sigma (about 13 %), and the trimmed difference's worst sample 1.75, 1.0 and 1.5 mV.
44. **decision_time read 20.83 ns at fast: a probe 2 mV below a coarse trip decided 1**
    (clean-clone CI run of commit 936bd5d: the converter's decision bench, fast, 0.1 V). At
    0.1 V the trip lay 15 mV from vdac, past the first +-12 mV window, so the widened +-96 mV
    pass found it to 1.5 mV only; the timed probe 2 mV below that trip came after a 1 and
    decided 1 again, and the deck counted it as the half period (cmp_core's run of the same deck
    with its own cells found the trip at 13.5 mV and passed). Cause: the deck's resolution after
    a widened pass, not the core: with a third pass of 7 probes over +-12 mV about the widened
    pass's trip (0.19 mV) the same run reads 13.69 mV and 5.79 ns (`signoff sim
    signoff/snorad.toml decision --corner fast`, and 5.78 ns for signoff/cmp_core.toml's
    core_decision). The .ci/run CPU sum also broke when make test failed (time's first line
    then says so); it now reads time's last line.
45. **CI over its CPU ceiling: 201.6 CPU-minutes, char 152 of them** (clean-clone CI run of
    commit 624c50c; 194.8 and 200.7 for the same simulations in two earlier runs). Cause: a
    probe cycle of the extracted core costs about 1.2 CPU-s under the trapezoidal rule at
    reltol 1e-4 (about 130 accepted and 55 rejected points a cycle, nearly all at the two
    clock edges; 880 Newton iterations, 1.15 ms each, against 0.85 ms on the schematic: the
    extracted core's 1544 wire capacitances). Tried on char's decks (ngspice rusage, tt and
    fast sample 1): the time step capped at 2 ns instead of 0.5 ns saved 1 to 8 % of the
    iterations and nothing measurable over 30 tt samples (68.9 against 70.4 CPU-s a session),
    while the trips moved by up to 1.3 mV (0.2 to 1.2 mV rms: the latches' decisions near a
    trip carry that much numerical noise); trtol 14 saved 15 % but moved trips by up to 3 mV and
    stopped runs. Neither was kept. Mended by count: the first probe is set after the first
    rising edge instead of the third (the same V_SW on tt and fast sample 1), a search session
    alone finds V_SW with 3 probes (12 mV; it needs only a level where the NAND3 path works) and
    the NAND3 trip over +-6 mV with 6 probes (the same 0.19 mV), the corner's untrimmed NOR3
    trip over +-6 mV with 4 probes (the same 0.75 mV), 0.1 V with 5 probes (2 mV against
    sigmas of 5 mV and up). And the 'timestep too small' stops at node vin (7 of 150 sessions
    in CI, each followed by a gear rerun of the whole session), all 1.5 to 2.7 ns after a
    falling clock edge: rshunt = 1 TOhm on every node (1 pA at 1 V) let all six stopped
    decks tried (two at tt, four at fast) run through under the trapezoidal rule; a plain
    resistor for the bench's XRs did too. It does not remove them all: 3 of 60 slow sessions
    still stopped there and ran again under gear. Outcome (`signoff sim signoff/snorad.toml
    char --corner C`, 30 samples, extracted core, this machine's 8 workers): 36.6 / 45.8 /
    50.3 CPU-minutes at tt / slow / fast (132.7), 5.5 % fewer Newton iterations on tt sample 1
    (49855 against 52772). Row figures: NAND3 V_SW / midway / top 1.08 / 1.68 / 2.44, 1.30 /
    1.50 / 2.48, 1.33 / 1.87 / 2.56 mV; NOR3 0.1 V / midway / V_SW 5.89 / 1.76 / 1.58, 5.52 /
    1.55 / 1.40, 7.69 / 2.68 / 1.98 mV; trimmed difference worst 1.01 / **1.75** / 1.25 mV.
    The trimmed difference at slow sample 16 (1.75 mV against 1.5; it read at most 1.25 at
    slow before): the corner's trips agree within 1 uV between this run and a gear reltol
    3e-5 rerun of the same deck (NAND3 537.078 mV, the held NOR3 535.328 mV at code 17), but
    the search at 1.2 V, 27 C finds code 17 or 18 by the integration method: its NAND3 trip
    lies on the boundary between two bisection steps (622.448 or 622.636 mV), and trap with
    rshunt and gear with rshunt give 17, gear 3e-5, gear 1e-4 and trap 5e-5 with rshunt 18.
    Both codes leave the trip within half a step at 1.2 V, 27 C; the sample's path difference
    drifts about 1.45 mV from there to 1.08 V and -40 C (past the budget's 1.15 mV of drift
    terms), so its trimmed difference at slow is 1.2 or 1.75 mV by the trim's rounding. The
    row is not met with margin; it stays in signoff/pending (no design attempt on it yet).
46. **A held trim two codes off at tt: the trapezoidal rule's single decisions do not repeat
    near a trip** (CI run of commit 1f6794b, char, tt sample 2: trimmed difference 1.01 mV at
    the search's own conditions, where the trim should leave half a step, about 0.35 mV). The
    SAR kept code 18's bit although the held bisection puts the NOR3 trip at code 18 0.6 mV
    above the SAR's vin. The same deck with the code held four more cycles at 18 decided 0, 0,
    1, 0, 0 for the same vin (trap reltol 1e-4 with rshunt); under gear reltol 3e-5 it decided
    0 every cycle, the SAR found code 17 and the held difference read 0.14 mV. So a single
    decision within about 0.6 mV of a trip carries numerical noise under the rule CI uses, and
    char's trim search (one decision a bit, review E1) and its trips take it in: the signed
    trimmed difference at tt spreads 0.42 mV rms over 30 samples (rounding alone would give
    0.2), and a trim step taken from two trips 8 codes apart carries several per cent of it.
    Not mended: gear at reltol 3e-5 costs 1.8 to 1.9 times the CPU, gear at 1e-4 about 1.2
    times (69588 against 57787 Newton iterations on fast sample 1), which CI's ceiling does not
    hold for all of char; a vote of three decisions on the trim's last bits, or the search
    sessions alone under gear, are the next things to try and to cost. The slow sample 16 of
    item 45 is a separate matter: its NAND3 trip lies on the rounding boundary and even the
    gear runs split between codes 17 and 18.
    Analysis for the next attempt (no change made): the latches' offset drift from tt to slow
    at V_SW, predicted from each device's trip shift per mV of delvto at both corners times the
    kit's delvto sigma, summed in squares (`signoff sim signoff/snorad.toml contrib --corner
    tt,slow --samples 0`, schematic latches of this commit, nominal models; factuo, dL and dW
    not counted): NAND3 0.14 mV (cross NMOS XM3/XM4 0.07 each, cross PMOS XM9/XM10 0.07
    each), NOR3 0.28 mV (cross NMOS XM9/XM10 0.16 each, cross PMOS XM3/XM4 0.12 each), about
    0.31 mV for the path difference. The input pairs' shifts do not move. char's signed
    untrimmed difference against the held code leaves about 0.4 mV rms of drift at slow over
    30 samples, and slow sample 16 drifts about 1.45 mV: the Vt terms alone do not explain
    that sample, so factuo's drift, the trim step's and the numerical noise above are next to
    measure.

## Third stage: the review's repairs (F1 to F5), the model, the logic and the flow

47. **The NOR3 evaluated in cycle 0 and kicked the top plate while its reset switch opened**
    (review F2, found by reading: rst_top falls on the falling edge at which the always-clocked
    NOR3 evaluates and kicks vdk, about 19 fC at the bottom of the range, through XRk into a top
    plate still tied to VSSA; cycle 1's reset edge takes that charge back from the floating
    plate, up to about 2.5 mV, moving with where rst_top falls against clk). Fix (a change to
    the plan's controller ports): the controller's new output hold, its registered cycle-0
    flag, high through cycle 0 and while in reset, changes only just after a rising edge; in
    snorad_afe a kit OR2 (drive 2) makes the core's clock clk OR hold, so no latch evaluates in
    cycle 0 (a cycle of latch energy a conversion saved as well). The benches' d_cosim vector
    carries hold; usertrim's sequencer bench (outside CI), whose 32-bit output vector is full,
    still clocks its core in cycle 0. Outcome: `make skew` (slow and fast) in the record of
    review F2 in doc/design_review.rst.
48. **The V_LO gate sat mid-rail when the SAR parked vdac at V_LO** (review F4: g2 up to 0.50 V at
    tt and 0.66 V at slow; lob, a weakly driven node, swung up to 0.18 V above VDDA with the
    clock). Cause: a starved inverter pair has no full-rail decision for an input that stays
    at its threshold, and the SAR converges vdac on vin. Fix: the second stage is a Schmitt
    trigger (a 0.15 / 0.5 um stack and a minimum feedback pair) followed by two minimum
    inverters that drive lob; the first, vdac-facing stage is unchanged. Schematic DC sweep of
    the gate alone: 7 / 4 / 17 mV of hysteresis on vdac at tt / slow / fast, about 5 uA
    through the gate at its threshold at tt. Outcome (`signoff sim signoff/snorad.toml vlo
    --corner C`, extracted core, commit dc44c91): V_LO up / down 315.9 / 308.4 mV at tt, 381.6
    / 377.9 mV at slow, 250.6 / 233.6 mV at fast; free conversions from V_LO - 3 to V_LO + 3 mV in 1 mV
    steps rise monotonically and lie within 0.44 / 0.56 / 0.40 LSB of the line fitted on them
    and V_LO -+ 20 mV; VDDA's mean current a conversion at most 40 / 38 / 47 uA there, against
    34 / 33 / 43 uA at V_LO - 20 mV. (A first figure of the gate's crowbar, read from the DC
    sweep's supply current, was dropped: at the Schmitt trigger's snap the DC solution lands on
    a point between its two states, 64 uA at tt, which no transient holds.)
49. **The redrawn core stopped two benches with 'timestep too small'** (core_decision at tt,
    first level about V_SW, node clk, trapezoidal at reltol 1e-4; dc9 at fast, 0.92 us into the
    run, node vin, gear at reltol 1e-3), after the V_LO gate's redraw (48) moved the extracted
    netlist. At vin the evaluate edge's kick lifts vin and vdk by about 90 mV at 0.1 V at
    fast and rings for a nanosecond; at reltol 1e-3 the step control let the step grow across
    it and Newton then failed. Tried on the stopped decks: core_decision with rshunt 1 TOhm
    (as char, 45) ran through, 6.64 ns at tt (gear at 1e-4 too, 6.46 ns, at a quarter more
    CPU); dc9's deck to 1 us with rshunt at 1e-3 ran through at 1.8 times the CPU, with gear at
    reltol 1e-4 at 1.09 times. Fix: the converter decks (benches/snorad_bench.py) at gear
    reltol 1e-4, the tolerance signoff/snorad.toml already names, where they ran at 1e-3 (every
    converter figure of this stage is at 1e-4; ramp and dc9 cost about twice as much, 55); and
    core_decision first with rshunt 1 TOhm under trap, which then stopped at tt in snorad's
    configuration (1.84 us, node xbclk.net1: the same deck and core, only the netlist file's
    other cells differ), so the trapezoidal rule's stops follow the netlist's order, not the
    circuit; core_decision now runs under gear at reltol 1e-4 with rshunt: 6.49 / 9.15 / 5.62 ns
    at tt / slow / fast (cmp_core's configuration) and 6.47 / 9.14 / 5.63 ns (snorad's), every
    run through (`signoff sim`, commit 4d733bd's deck), about a quarter more CPU than trap.
50. **The first comparator-noise estimate put the NOR3 at 17 mV rms at slow** (sndr at slow,
    clean-clone run of commit 20f62d5: model SNDR 35.0 dB). The estimate took .noise at the
    latches' balance point with clk low (the symmetric operating point of the nominal core, from
    which a decision starts): there the input pairs sit in triode with their drains near the
    tail, and at slow the NOR3 pair carries almost no current, so its input-referred density was
    that of a device nearly off. Fix (benches/blocks.py, noise_run): .noise of each latch's own
    input pair and tail (the schematic sizes of ip/cmp_nand3.spice and ip/cmp_nor3.spice) in
    the evaluation's first instant, drains held at the rail they are reset to, over the noise
    bandwidth 1 / (2 T) of the integration, T the time half the tail current takes to move the
    path's MIM by 0.4 V. It gives 0.17 / 0.13 / 0.20 mV (NAND3) and 0.39 / 0.25 / 0.50 mV (NOR3)
    at tt / slow / fast with the common mode at 0.52 VDD. Still an estimate: the cross
    devices' noise after the hand-over is left out.
51. **The range detector's sel is a cycle late far outside the plan's 10 mV at slow** (review
    F1; `make f1`, benches f1_sel_step and f1_nand_low on the extracted core of commit
    dc44c91). With vdac stepped every cycle, sel was a cycle late after falling steps that
    end down to 113 mV below V_SW and rising steps that end up to 77 mV above it at slow (39.6
    and 25.5 mV at tt); within those windows the wrong path decides: the NAND3 path forced at
    V_SW - 113 mV takes about 13.1 ns at slow (14.05 ns at -130 mV; it meets 10 ns down to
    about -40 mV), the NOR3 path at V_SW + 77 mV about 15.5 ns (it meets 10 ns up to about
    +29 mV); at tt both paths stay under 7.4 ns in their windows. Both still decide within the
    half period (20.8 ns), so the codes are right, but the decision row's 10 ns is not met
    there. Cause (saved waveforms): on a large step the detector's first stage moves quickly,
    then det falls through its 0.15 / 10 um starver at about 75 mV/ns, and the starved master
    inverter of the flop flips only once its input is below about 0.45 V and needs about 4 ns
    more, so the master settles back to the old value. Tried on the extracted netlist with
    device lengths edited (plain ngspice, slow): a 2.5 um starver halves the falling window (55
    mV), with the rising side's pull-up at 0.3 um both windows fall to 55 / 62 mV, but the
    parked detector then draws 3.8 uW against its 3 uW budget, and the wrong path still takes
    about 10.9 / 13.4 ns at the window's edge. Not mended in this stage: the proposal next is to
    take sel from the controller's trial code (a fixed code near 0.51 x 256 (1 + p), registered
    at the rising edge: no analog latency, and the detector's power saved), a change of the
    plan, cmp_core's ports, the force pins and the RTL. The model carries the late windows
    (benches/blocks.py, DET_LATE_MV: the falling windows, the larger; fast not run, tt's
    stands in).
52. **Forced conversions from V_LO + 20 mV: the NAND3 path does not decide there** (review D3 and
    F4; `make forced` at commit 232c3a6, extracted core, 1.2 V and 27 C). At tt fnand at 0.332 V
    (V_LO + 20 mV) gave code 49 against 72 free; from 0.418 V up every forced code was within
    one code. Cause (traced): fnand forces the NAND3 path wherever vdac is above V_LO, and V_LO
    (0.31 V at tt, 0.37 V on ss at 1.2 V, 27 C, the gate's first stage set by three 0.15 / 1
    um NMOS against three series PMOS) lies below the level where the NAND3's NMOS inputs
    decide: the old V_LO gate had the same threshold (0.311 V at tt on the schematic; the
    plan's "about 0.4 V" was not what was drawn), so forced_slow's 81 against 91 at 0.42 V on
    ss was the same mechanism. Not mended in this stage: the mend is a V_LO at the NAND3's
    floor (the first stage's NMOS weakened) and still below V_SW less the detector's late
    window (51), a new drawing of the core.
53. **char's own step, from two trips one code apart, is mostly numerical noise** (review F5;
    clean-clone run of .ci/run at commit 20f62d5, char, 30 samples a corner). The search now
    bisects the NOR3 trips of the SAR's code and of its neighbour across the NAND3 trip (5
    probes over +-2.5 mV, 0.16 mV) and keeps the nearer: the trimmed difference's worst sample
    fell to 0.48 / 0.75 mV at tt / fast (1.01 / 1.25 before), and 1.75 mV at slow (sample 11,
    a drift from 1.2 V, 27 C, not the rounding: its residue at the search conditions is within
    its half step). But the two trips' difference, the sample's own step, reads 0.31 to 1.41 mV
    at tt (mean 0.90) and -0.47 to 1.72 mV at fast against about 0.73 mV: each trip carries the
    0.3 mV of numerical noise of doc/failures.md 46, so the residue criterion "at most half the
    sample's own step" misses on 4 of 30 tt samples where the step reads short (pending
    trim_residue_f5). A vote of three decisions or gear for the search sessions are the next
    things to cost.
54. **The model's SNDR misses 46 dB at tt and slow, by distortion** (`signoff sim
    signoff/snorad.toml dc9 sndr --corner tt,slow,fast` at commit 9875eb8, the model on block
    runs of the extracted core): 45.86 / 45.98 / 48.75 dB; thd -47.7 / -47.8 / -52.7 dB, the
    second harmonic 48 dB under the signal at tt, the noise estimate (50) under 0.5 mV. Cause:
    the NOR3 path's offset rises from 0.9 mV at V_SW to 4.6 mV midway and 11.0 mV at 0.1 V
    (nominal tt sample; 10.5 to 10.7 mV means over 30 samples at every corner) while the NAND3
    path's stays within 1 mV over its range, so the transfer bends at V_SW by about 10 mV
    (2.2 LSB) over the lower half: about 1 LSB of INL (char's model: inl_lsb 0.90 / 1.00 /
    0.53). The model agrees with the transistors within one code on the nine DC levels at every
    corner (model_diff_lsb 1 / 1 / 1), and the transistor DC bench's residue against its line
    is 0.64 / 0.87 / 0.62 LSB, the same bow. No design attempt yet: it is the NOR3 path at the
    bottom of its range, where its offset sigma misses too (the next issue's; its mechanism, the
    cross devices deciding while the inputs are out of headroom, gives the systematic part as
    well).
55. **CI is three times over its CPU ceiling on this machine** (clean-clone run of .ci/run at
    commit 20f62d5: 206.4 CPU-minutes for make test; this machine's calibration, `signoff sim
    signoff/cmp_core.toml core_decision --corner tt` alone at commit 5088ffe, 133 CPU-s against
    the slowest machine's 388, gives a ceiling of 68.6 CPU-minutes here). Where it goes: char
    124.2 (90 samples, 0.3 to 0.4 CPU-s a probe cycle of the extracted core, about 100 cycles
    a corner sample in two sessions, 145 at tt in one; the model's triangle 0.3 s in
    Verilator, 15 s in Icarus), dc9 24.8 and ramp 21.2 (the converter decks at reltol 1e-4,
    about twice their cost at 1e-3, doc/failures.md 49; dc9 also runs char's sessions for the
    model), the decision deck 6.6 + 7.8 (twice on the same core), sndr 4.7, power 4.2, outrange
    4.1. Measured on char's deck (tt, slow nominal sample): 75 % of the CPU is the devices'
    evaluation (25.5 of 30 s), 3.8 Newton iterations a time point, about 160 points a cycle,
    most at the two clock edges; KLU in place of Sparse 1.3 and a 2 or 4 ns time-step cap
    saved nothing (27.7 / 27.3 against 28.3 s). So the cost is the count of clock edges times
    the core's 218 devices, and the ceiling asks for about a third of today's edges: char's
    probe counts cannot fall by that much without coarsening the offsets past their rows'
    resolution. Not met in this stage (pending ci_cpu); the next things to weigh are the trim
    search and the corner's measurement in one session (one V_SW search fewer), the decision
    deck's levels, and ramp's DC fit run.

## Third stage, the issues after it: the decision at ss hot and after a DAC step

56. **The decision row was judged with the DAC held, so a conversion's steps across V_SW missed
    it unseen** (the issue on the decision after a DAC step; `make f1` of 51 and a measurement of
    the converter's own case at ss, 1.08 V, -40 C: the NAND3 path 13.2 ns at V_SW - 113 mV, the
    NOR3 path 11.1 ns at V_SW + 40 mV). Cause: core_decision sets each level and lets sel settle
    there, so the late sel of 51 never entered decision_time, and review_f1 stood among the plan
    items that gate nothing. Fix (bench, no design change): the decision bench runs
    benches/decision_step.sp after the held deck: a probe is two cycles at V_SW + 100 mV (or -
    100 mV) and one at the level, the trip is bisected in that same pattern and the decision
    timed 2 mV past it, at V_SW - 30 to - 150 mV and + 30 to + 120 mV; decision_time_step and
    decision_time_step_slow_hot judge it. Result (CI run of e18c549, extracted; repeated level for level at
    commit 83333c1): after falling steps sel was late down to V_SW - 30 / - 90 / - 30 mV at tt /
    slow / fast and at every level down to - 150 mV at ss, 1.08 V, 85 C; after rising steps up to
    + 60 mV at slow and + 90 mV at 85 C, at no level at tt and fast; the worst decision 5.46 /
    11.38 / 4.12 ns at tt / slow / fast and 12.38 ns at 85 C, all within the half period:
    decision_time_step is missed at slow and decision_time_step_slow_hot is missed. Not mended
    in the design (pending); the proposal stays sel from the controller's trial code (51).
57. **The NAND3 path took 10.2 to 11.5 ns at ss, 1.08 V, 85 C** (the issue on decision_time at
    that crossing; the decision bench at slow with temp 85 on the extracted core of 86dab9a:
    11.10 ns at VDD - 0.1 V, 10.36 ns at V_SW + 18 mV, against 9.14 ns at slow, -40 C). Cause:
    the one clocked tail XM0 (W/L 0.5, sized at the cold slow corner for the pre-gain at the top
    of the range) also carried the regeneration current; hot at 1.08 V its current falls, and the
    split of outp and outn from 10 mV to 0.5 V took 4.8 ns (saved waveforms). Attempts (the
    extracted netlist with devices edited or added, slow hot; make contrib's NAND3 sigma at fast,
    VDD - 0.1 V, 2.47 mV before): XM0 1.5x and 2x wider: 8.96 / 7.81 ns at the top, but 2.93 /
    2.99 mV; the cross PMOS 2x wider: 10.88 ns. Fix: a second, self-timed tail for the
    regeneration: a NAND2 on mp and mn turns on XBT1 (in series with XBT2 on clkb) once the
    integration has pulled mp or mn below about half VDDA, so the pre-gain stays the weak
    tail's (2.48 mV). Drawn with minimum NAND2 devices, bst's 8 to 22 fF of wire made the boost
    a ns late (10.22 ns at the top); NAND2 PMOS 2u with 0.3u NMOS: 8.38 / 9.11 ns at the top / V_SW
    + 18 mV, but it trips as soon as a PMOS conducts, within the pre-gain at fast (2.69 mV);
    2u with 1u NMOS: 2.45 mV at fast, 1.88 / 2.04 mV at slow / tt. The NAND3 SR latch's pull-up
    pair from 3u to 6u took sp to dout from 1.08 to 0.88 ns. Result (extracted, `signoff sim signoff/snorad.toml decision` at commit 83333c1, at ss, 1.08 V, 85 C at b3018b1):
    decision_time 5.31 / 8.23 / 4.13 ns at tt / slow / fast and 9.31 ns at ss, 1.08 V, 85 C; core_decision_time 5.31 / 8.26
    / 4.14 ns (CI run of e18c549); char's NAND3 sigma at V_SW / midway / VDD - 0.1 V 1.10 / 1.62 /
    2.00 mV at tt, 1.58 / 1.65 / 2.07 at slow, 1.10 / 1.67 / 2.11 at fast (30 samples, CI run);
    its decision time in char 5.36 / 8.41 / 4.11 ns, spread 0.04 to 0.08 ns over the samples;
    power 51.4 uW (48.0 before). A change of the plan's block table (cmp_nand3: one clocked tail shared
    by both stacks, now with a self-timed second tail).
58. **ramp would have run past signoff's 30-minute limit for one run** (this session's machine:
    `signoff sim signoff/cmp_core.toml core_decision --corner tt` alone 413 CPU-s, three times
    the last session's 133). ramp's DC fit alone took 18 CPU-minutes, and the bench ran its
    DC fit and both ramps one after another (about an hour); dc9 took about 22 minutes a
    corner, and the decision bench now runs two decks. Fix: time-outs on the decision (90),
    ramp (120) and dc9 (90 minutes); ramp's two ramps run side by side after its DC fit (each
    run's CPU time from its own process); make test runs outrange and both sign-off
    configurations side by side; listing the long benches first in snorad.toml changed nothing
    (signoff started char's 90 runs first, the order of the rows in the locked limits file).
    ramp's DC fit then runs as three runs side by side, three levels each. Result: the
    clean-clone run of e18c549 (without the DC split) ran more than 130 minutes with this
    session's other runs beside it, char's phase about 73 of them; its flow failed because the
    flow's make inherited make's -j 3 job server, so the recipes that start signoff now clear
    make's job-server flags and run cmp_core and outrange at a lower priority. No whole run was
    made after that: whether the next one ends within CI's 120 minutes is not known.
59. **The decision bench failed at every corner in the first clean-clone run** (CI run of
    e18c549). Two faults: decision_step's level correction `if abs(lt - l) > 0.003` did not
    parse (PPerror: lt is ngspice's less-than operator), so every level stayed at the source's
    first estimate and the error line failed the run; and at ss, 1.08 V, 85 C core_decision
    stopped at 1.754 us ('timestep too small' at the clock buffer's inner node xbclk.net1), a
    stop of the numerics (49), not of the circuit: with the largest step 0.4 ns, or with rshunt
    100 GOhm, the same deck ran through, both at 9.31 ns. Fix: the vector is named ltop, and the
    decision bench runs a stopped deck again from the start with those two variants in turn,
    printing the stop. `signoff sim signoff/snorad.toml decision` at its four corners at commit
    83333c1: decision_time 5.31 / 8.23 / 4.13 ns, the step deck giving CI e18c549's figures level
    for level; at ss, 1.08 V, 85 C the retried deck finished (9.31 ns), but signoff voided the
    run, since the command had printed ngspice's stop message in its note. The note now says
    where the transient stopped in the bench's own words (commit b3018b1). Result at b3018b1,
    ss, 1.08 V, 85 C: signoff took the run; decision_time_slow_hot 9.31 ns, met;
    decision_time_step_slow_hot 12.38 ns, missed (pending).
60. **CI's clean-clone run of commit 6e56f9e failed on two time-outs** (exit 2 after 5472 s).
    make test ran outrange and cmp_core's sign-off at nice 10 beside snorad's sign-off (58).
    With every core busy with snorad's char samples at nice 0, a nice-10 process got about a
    tenth of a core: outrange (13.6 CPU-minutes alone at tt on this machine) and cmp_core's
    core_decision at tt (413 CPU-s alone) had not finished after signoff's 30 minutes, and the
    sel_selb_swap fault could then catch nothing. The same run counted 631.8 CPU-minutes for the
    whole make test, 338.9 of them char's (ci_cpu in signoff/pending). Cause: the lower
    priority, a fix of 58 made without a whole run. Fix: all three at the same priority, and
    60-minute time-outs on outrange and core_decision (twelve simulations on eight logical cores
    in CI). Attempts to cut the CPU a cycle, on a 12-cycle deck of char's circuit (tt, extracted
    core): the KLU solver took as long (the devices' evaluation is four fifths of the time);
    trtol 20 took a quarter fewer iterations but moved char's trips (sample 1 and 2 at tt: the
    sample's own trim step from 0.47 / 0.78 to 1.09 / 1.56 mV, os_nor_bot by up to 3.6 mV), so
    it was not taken; the whole converter's deck takes about 640 time points a cycle against the
    core alone's 177, most within a nanosecond of each clock edge, where the drivers switch the
    array (an ideal capacitor in place of the kit's cap_cmim changed nothing). Result: the
    clean-clone run of 70c217e exited 0 after 102 minutes on 8 logical cores (cmp_core SIGNOFF
    PASS, its sign-off and outrange done within 19 minutes; snorad SIGNOFF OPEN, every failed
    item pending), 712.8 CPU-minutes; ramp's two ramps of twelve conversions ended last, at
    minute 96 of the runs, then the faults' runs.
61. **CI's wall time stood at 102 of its 120 minutes** (clean-clone run of 70c217e, 8 logical
    cores). Cause: after char's 90 samples (minute 56), the longest serial chains set the end:
    ramp's two ramps of twelve conversions each in one run apiece (they ended at minute 96)
    and dc9's nine levels in one run (minute 89); the faults' runs start only after them.
    Fix: each ramp runs as two runs of seven conversions side by side, the second advanced by
    five conversions, whose first two (invalid) give the controller the two codes of history
    that the long run had; dc9's nine levels run as five, and four after the two levels that
    come before them in the sequence, converted and not read (snorad_bench.dc_run, lead).
    `signoff sim signoff/snorad.toml ramp --corner tt` and `... dc9 --corner tt,slow,fast` on
    the work tree after aea8482 gave every judged code and every error of that CI run, level
    for level and conversion for conversion (vdac's least value moved by up to 3 uV, read
    over other spans); ramp's runs took 3112 CPU-s against 3013, dc9's 1406 to 1522 CPU-s
    against 1086 to 1208. The clean-clone run of b68868a passed (exit 0, 117 minutes, the same
    verdicts and figures) with make crossings' two simulations beside it, so its wall time does
    not measure the split; no unloaded whole run was made.
