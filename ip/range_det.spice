* range_det: SNORAD range detector with force inputs and falling-edge flip-flop
* Ports: vdac clk fnand fnor sel vdda vssa
*   vdac   analog, DAC top plate, 0 to VDDA; gate load only
*   clk    digital, vssa..vdda; sel changes only after falling edges
*   fnand  digital static test input, 1 forces sel = 1 (normal use 0)
*   fnor   digital static test input, 1 forces sel = 0 (normal use 0; never both 1)
*   sel    digital output, vssa..vdda: 1 when vdac > V_SW at the last falling edge
*   vdda, vssa  supplies (1.08 to 1.32 V)
*
* What it is: a NAND3 threshold gate on vdac (all three inputs on vdac, so its
* three-high NMOS stack pushes the trip above a plain inverter's) whose long, narrow
* devices hold its mid-rail current near 1.2 uA at tt; a current-starved OAI21 that
* is both the output inverter and the force gate (det = 1 when vdac > V_SW); and a
* master-slave transmission-gate flip-flop that captures det at the falling edge of
* clk, its Q is sel. Every stage that can sit at mid-rail when vdac is parked at
* V_SW (stage 1, the OAI21, the master's two inverters) has its current limited by
* long-L devices, so the block has no large crowbar current there (design-review
* finding R12).
* Choice: an always-on, current-limited gate, not a clock-enabled one. A gate
* enabled in the high half would have to be disabled at the same falling edge at
* which the flop closes, so its output could move inside the flop's aperture
* (race); the always-on gate's output stays where vdac puts it, and the flop alone
* decides when sel moves.
*
* No reset: at cycle 0 vdac is at vssa, so det = 0 and sel = 0 after the first
* falling edge.
* Measured figures: README (block figures of the first cut), with their runs.
.subckt range_det vdac clk fnand fnor sel vdda vssa
*
* --- stage 1: NAND3 threshold gate on vdac, output g (g = 0 when vdac > V_SW)
* No starvers here: long input devices set the mid-rail current themselves (~1.2 uA
* at tt), which gives more transconductance per uA than a starved stage (a series
* starver in triode degenerates the input devices); 0.15u x 1u keeps the six gates
* on vdac near 10 fF (budget ~20 fF). The three-high NMOS stack against three
* parallel PMOS puts V_SW near VDD/2, above a plain inverter's.
XN1a g   vdac n1a vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1b n1a vdac n1b vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1c n1b vdac vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1a g   vdac vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1b g   vdac vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP1c g   vdac vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
*
* --- stage 2: starved OAI21, det = NOT((g OR fnor) AND fnandb): the output inverter
* (det = NOT g, so det = 1 when vdac > V_SW) with the static force inputs merged in
* fnandb inverter, min size: static input at a rail, no crowbar
XN2i fnandb fnand vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2i fnandb fnand vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pull-down: (g | fnor) in series with fnandb, then the starver
* g devices min size: least load on g; the starvers limit the mid-rail current
XN2g det g      n2y vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* fnor and fnandb devices min size: static inputs, only switch the force
XN2r det fnor   n2y vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2a n2y fnandb n2f vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pull-up: fnandb alone in parallel with (fnor, g) in series, then the starver
XP2a det fnandb p2h vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2r p2x fnor   p2h vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2g det g      p2x vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* starvers: ~0.6 uA at mid-rail through the pull-down's 10u NMOS, which sets the crowbar
* current when g sits at mid-rail (vdac parked at V_SW). The pull-up's PMOS is 1u, not 2.5u:
* det (about 15 fF drawn, with the master's node behind TG1 another 9 fF) rose at 65 mV/ns at
* slow and the flop took a late det as 0 after a 260 mV step above V_SW (doc/failures.md);
* at 1u det rises 2.5 times faster (50 % 5 ns after g at slow with those loads) and the DC
* peak at V_SW moves from 1.81 to 2.04 uA at tt (0.2 mV steps of vdac), V_SW by -0.4 mV
XN2f n2f vdda vssa vssa sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2h p2h vssa vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
*
* --- local clock phases: clk -> ckb -> ck, min inverters (one min gate load on clk)
XNc1 ckb clk vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc1 ckb clk vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNc2 ck  ckb vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPc2 ck  ckb vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
*
* --- falling-edge master-slave TG flip-flop, D = det, Q = sel
* TG1 (on while clk = 1, master transparent): min size, det is a slow static node
XNt1 det ck  m vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPt1 det ckb m vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I1 m -> mb: sees det at mid-rail while clk = 1 when vdac is at V_SW, so starved
* (L 2u headers/footers: ~1 uA at mid-rail, still a few uA of drive for the slave)
XNi1 mb  m   ni1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNf1 ni1 vdda vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPi1 mb  m   pi1 vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf1 pi1 vssa vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I2 mb -> mf and TG2 (on while clk = 0): master keeper; starved like I1, because
* mb passes mid-rail too when vdac is within microvolts of V_SW (a min inverter
* there drew ~50 uA in the fast DC sweep)
XNi2 mf  mb  ni2 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNf2 ni2 vdda vssa vssa sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPi2 mf  mb  pi2 vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPf2 pi2 vssa vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNt2 mf ckb m vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPt2 mf ck  m vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* TG3 (on while clk = 0, slave transparent), min size; s = NOT det after the edge
XNt3 mb ckb s vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPt3 mb ck  s vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I3 s -> sb, I4 sb -> sf and TG4 (on while clk = 1): slave keeper, min size
XNi3 sb  s   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPi3 sb  s   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNi4 sf  sb  vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPi4 sf  sb  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNt4 sf ck  s vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPt4 sf ckb s vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* I5 s -> sel (sel = NOT s = det): output driver (mux sel inverter + its four TG gates, a few fF)
XNi5 sel s   vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPi5 sel s   vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends range_det
