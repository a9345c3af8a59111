* cmp_nor3: SNORAD latch comparator for the lower input range (PMOS inputs), back-gate offset trim
*
* Ports: vin vdac clk trim4 trim3 trim2 trim1 trim0 dn vdda vssa
*   vin, vdac  analog; this path is used from 0.1 V to V_SW (vdac comes as vdk, through the
*              matched 5 kOhm outside the core)
*   clk        digital vssa..vdda; high = reset (latch nodes and stack nodes at vssa, dn held),
*              low = evaluate
*   trim4..0   static digital, offset binary, trim4 the MSB; 10000 = no correction; a code
*              above 16 raises the trip point (vin - vdac)
*   dn         1 when vin > vdac; valid after the falling edge of clk, held by the SR latch
*              through the next high half
*   vdda, vssa supplies (1.2 V nominal)
*
* Latch: one clocked tail PMOS (XT) shared by both input stacks (StrongARM order, PMOS
* version). In the high half the tail is off and NMOS switches hold the stack nodes mp, mn
* and the latch nodes outp, outn at vssa, the rail away from the inputs. At the falling edge
* the input pair integrates its current difference on mp and mn (each carrying an
* integration capacitor) until the cross PMOS XM3/XM4 conduct; the cross pairs then
* regenerate and one latch node goes to vdda. vin > vdac: less current on the vin side, mp
* lags, outn wins (outn high), sn falls and sets dn. Every node starts each evaluation from
* the same reset state, so a decision leaves nothing for the next one.
*
* Trim (back gate): each input pair sits in its own NWell (wp: vin side, wn: vdac side). A
* ladder from vdda gives taps one unit apart (tp0 = vdda, tp8..tp16, tp24); trim2..0 pick the
* vin-side well from taps 8..15 (one unit a code), trim4..3 pick the vdac-side well from taps
* 24, 16, 8, 0 (eight units a code), so the well difference is (code - 16) units and code 16
* puts both wells on tap 8. A lower well lowers that side's |Vt| by the body coefficient
* (gmb/gm = n - 1, close to constant from weak to moderate inversion): the step does not
* follow gm/ID of the input. The 24 units above tap 24 are identical rhigh pieces, so the
* taps are fixed fractions of the ladder. The ladder's bottom part is part rhigh, part rppd:
* rhigh's resistance falls with temperature and rppd's rises a little, so the unit's share
* of vdda falls as temperature rises, against n - 1, which rises with it. The ladder
* current (about 3.5 uA at 1.2 V) sets the taps' impedance and the well capacitors set the
* time constant: a code change settles within a clock cycle. Each well has a cap_cmim to
* vdda so that the stack nodes' swing through the junctions kicks both wells alike; the
* kick left over after the decision must be gone before the next evaluating edge (no
* memory). Wells stay within 0.1 V of vdda: the sources never forward-bias a well junction
* by more than that.
*
.subckt cmp_nor3 vin vdac clk trim4 trim3 trim2 trim1 trim0 dn vdda vssa
* clocked tail: limits the stack current near 0.1 V (inputs nearer moderate inversion, so
* more pre-gain), wide enough that at V_SW at slow the starved inputs still decide in time
XT t clk vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tail: W/L 4 trades the 0.1 V pre-gain against the slow V_SW decision time
* input pair: two fingers a side, each its own instance (own mismatch draw), in the side's well
XM1a mp vin t wp sg13_lv_pmos w=9u l=0.25u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ input finger: 2 x 9u x 0.25u = 4.5 um^2 a side, 2.2 mV um/sqrt(4.5) = 1.04 mV a side, 1.47 mV a pair; W/L 36 a finger for gm/ID at the starved V_SW end
XM1b mp vin t wp sg13_lv_pmos w=9u l=0.25u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ second vin finger (ABBA with XM2a/b in layout)
XM2a mn vdac t wn sg13_lv_pmos w=9u l=0.25u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ vdac finger, matched to XM1a/b
XM2b mn vdac t wn sg13_lv_pmos w=9u l=0.25u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ vdac finger, matched to XM1a/b
* integration capacitors on the stack nodes: a longer integration before the cross PMOS
* conduct raises the pre-gain, which divides every later device's offset
XCi1 mp vssa cap_cmim w=3.65u l=3.65u  $ 20 fF: more lowers the 0.1 V cross-device shifts further but pushes the slow V_SW decision past 6.5 ns
XCi2 mn vssa cap_cmim w=3.65u l=3.65u  $ as XCi1
* cross PMOS (the cross device left in each input stack), bulk on vdda: the body effect
* raises |Vt| and so the voltage that mp/mn integrate to before they conduct
XM3 outp outn mp vdda sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cross PMOS: not minimum L (dL, dW); wider made its shift grow as fast as its sigma fell
XM4 outn outp mn vdda sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XM3
* cross NMOS: restores the loser to vssa; acts after the pre-gain, so small
XM9 outp outn vssa vssa sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross NMOS: not minimum L; wider raised its own shift and the cross PMOS's
XM10 outn outp vssa vssa sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XM9
* resets in the high half (not in a stack: minimum size keeps their charge injection small)
XM7 outp clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ latch node reset
XM8 outn clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as XM7
XR1 mp clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ stack node reset to the far rail
XR2 mn clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as XR1
* output buffers: three minimum inverters from each latch node to the SR latch (one inverter
* let the SR latch's flip kick the latch node and move the next trip). The latch nodes rest
* low, so the SR latch sees both inputs high (hold) in the high half; the first inverter's
* threshold (about vdda/2) sits above the common level where both latch nodes rise together
* before they split, so the SR latch never sees both sets.
XBp1n pa outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, so the latch node stays light
XBp1p pa outp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBp2n pb pa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ isolating stage: its input load never changes
XBp2p pb pa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBp3n sp pb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the SR latch (2 gates)
XBp3p sp pb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBn1n na outn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XBp1n
XBn1p na outn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBn2n nb na vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XBp2n
XBn2p nb na vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBn3n sn nb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XBp3n
XBn3p sn nb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NAND SR latch: sn low (outn high: vin > vdac) sets dn = 1, sp low sets dn = 0, both high holds
XS1 dn sn vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ NAND2 PMOS and NMOS series pair 1.5u: drives dnor (about 50 fF of extracted wire and the mux) in time at slow
XS2 dn dnb vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS3 dn dnb s1 vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS4 s1 sn vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS5 dnb sp vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS6 dnb dn vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS7 dnb dn s2 vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS8 s2 sp vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* trim ladder from vdda, 377 units of 0.91 kOhm (about 343 kOhm, 3.5 uA at 1.2 V, 27 C);
* one unit is 1/377 of vdda a code (3.2 mV at 1.2 V): n - 1 of the input pair makes it
* about 0.55 mV of trip. Unit pieces rhigh w = 4u (wide: the tap fractions match to better
* than a tenth of a unit); every unit above tap 24 is its own instance, so each 8-unit span
* is 8 units in series and contacts count the same in every unit.
XL0a vdda tq1 vssa rhigh w=4u l=2.53u  $ unit 1 of 8, vdda..tp8 (tp0 = vdda is the vdac-side well's top code)
XL0b tq1 tq2 vssa rhigh w=4u l=2.53u  $ unit 2 of 8
XL0c tq2 tq3 vssa rhigh w=4u l=2.53u  $ unit 3 of 8
XL0d tq3 tq4 vssa rhigh w=4u l=2.53u  $ unit 4 of 8
XL0e tq4 tq5 vssa rhigh w=4u l=2.53u  $ unit 5 of 8
XL0f tq5 tq6 vssa rhigh w=4u l=2.53u  $ unit 6 of 8
XL0g tq6 tq7 vssa rhigh w=4u l=2.53u  $ unit 7 of 8
XL0h tq7 tp8 vssa rhigh w=4u l=2.53u  $ unit 8 of 8: tp8 = code 16 for both wells
XL9 tp8 tp9 vssa rhigh w=4u l=2.53u  $ one unit: the vin-side well's step of one code
XL10 tp9 tp10 vssa rhigh w=4u l=2.53u  $ as XL9
XL11 tp10 tp11 vssa rhigh w=4u l=2.53u  $ as XL9
XL12 tp11 tp12 vssa rhigh w=4u l=2.53u  $ as XL9
XL13 tp12 tp13 vssa rhigh w=4u l=2.53u  $ as XL9
XL14 tp13 tp14 vssa rhigh w=4u l=2.53u  $ as XL9
XL15 tp14 tp15 vssa rhigh w=4u l=2.53u  $ as XL9
XL16 tp15 tp16 vssa rhigh w=4u l=2.53u  $ as XL9
XL17a tp16 tq17 vssa rhigh w=4u l=2.53u  $ unit 1 of 8, tp16..tp24
XL17b tq17 tq18 vssa rhigh w=4u l=2.53u  $ unit 2 of 8
XL17c tq18 tq19 vssa rhigh w=4u l=2.53u  $ unit 3 of 8
XL17d tq19 tq20 vssa rhigh w=4u l=2.53u  $ unit 4 of 8
XL17e tq20 tq21 vssa rhigh w=4u l=2.53u  $ unit 5 of 8
XL17f tq21 tq22 vssa rhigh w=4u l=2.53u  $ unit 6 of 8
XL17g tq22 tq23 vssa rhigh w=4u l=2.53u  $ unit 7 of 8
XL17h tq23 tp24 vssa rhigh w=4u l=2.53u  $ unit 8 of 8
* the rest of the ladder, tp24..vssa (353 units): rhigh pieces, then rppd pieces holding 28 %
* of the whole ladder's resistance at 27 C; the rppd share sets the step's temperature slope
XLR0 tp24 trr1 vssa rhigh w=1u l=39.6u  $ bottom rhigh piece 1 of 4 (56 kOhm)
XLR1 trr1 trr2 vssa rhigh w=1u l=39.6u  $ bottom rhigh piece 2 of 4
XLR2 trr2 trr3 vssa rhigh w=1u l=39.6u  $ bottom rhigh piece 3 of 4
XLR3 trr3 trr4 vssa rhigh w=1u l=39.6u  $ bottom rhigh piece 4 of 4
XLR4 trr4 trr5 vssa rppd w=0.5u l=37.09u  $ temperature-slope piece 1 of 5 (rppd, 19 kOhm)
XLR5 trr5 trr6 vssa rppd w=0.5u l=37.09u  $ temperature-slope piece 2 of 5
XLR6 trr6 trr7 vssa rppd w=0.5u l=37.09u  $ temperature-slope piece 3 of 5
XLR7 trr7 trr8 vssa rppd w=0.5u l=37.09u  $ temperature-slope piece 4 of 5
XLR8 trr8 vssa vssa rppd w=0.5u l=37.09u  $ temperature-slope piece 5 of 5
* trim bit complements (static)
XTI0n tb0 trim0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI0p tb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI1n tb1 trim1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI1p tb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI2n tb2 trim2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI2p tb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI3n tb3 trim3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI3p tb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI4n tb4 trim4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI4p tb4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* tap selection: PMOS switches (the taps are within 0.1 V of vdda), gate low = on; they carry
* no static current (a well draws only leakage), so their on-resistance sets no static error,
* only the well's time constant
* vin-side well: 8:1 tree, tp8 + (trim2 trim1 trim0)
XSa00 wa0 trim0 tp8 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1u: three in series stay small against the tap's own impedance (the well's time constant)
XSa01 wa0 tb0 tp9 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa10 wa1 trim0 tp10 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa11 wa1 tb0 tp11 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa20 wa2 trim0 tp12 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa21 wa2 tb0 tp13 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa30 wa3 trim0 tp14 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa31 wa3 tb0 tp15 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb00 wb0 trim1 wa0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb01 wb0 tb1 wa1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb10 wb1 trim1 wa2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSb11 wb1 tb1 wa3 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc0 wp trim2 wb0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSc1 wp tb2 wb1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vdac-side well: 4:1 tree, tp24 - 8 x (trim4 trim3), and one always-on switch so that both
* wells reach their tap through three switches
XSd00 we0 trim3 tp24 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd01 we0 tb3 tp16 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd10 we1 trim3 tp8 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSd11 we1 tb3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSe0 wn0 trim4 we0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSe1 wn0 tb4 we1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSf wn vssa wn0 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ always on: matches the vin side's third switch
* well decoupling: the input junctions' swing in each evaluation kicks both wells; the caps
* make the kick small and alike on both sides although the taps' impedances differ with the
* code (with none the trim was not monotonic)
XCwp wp vdda cap_cmim w=14.14u l=14.14u  $ 0.3 pF: with the 3.5 uA ladder, a code change settles within a cycle; smaller raises the kick
XCwn wn vdda cap_cmim w=14.14u l=14.14u  $ as XCwp
.ends cmp_nor3
