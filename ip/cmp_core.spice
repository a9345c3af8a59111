* cmp_core: SNORAD's hybrid comparator: both latches, the V_LO gate, the range detector, the mux.
* Ports: vin vdk vdac clk trim4 trim3 trim2 trim1 trim0 fnand fnor dout sel dnand dnor vdda vssa
*   vin    analog input (fed through 5 kOhm by the user's source)
*   vdk    the latches' reference input: vdac through XRk (5 kOhm, in snorad_afe, review E5)
*   vdac   DAC top plate: range detector and V_LO gate only
*   clk    24 MHz; both latches evaluate while clk is low
*   trim<4:0> static NOR3-path offset trim, offset binary, 16 = no correction
*   fnand, fnor  static test inputs: fnand = 1 forces sel = 1 (NAND3 path) while vdac is
*          above V_LO, fnor = 1 forces sel = 0 (NOR3 path); both 0 in use
*   dout   decision, 1 when vin > vdac; valid within 10 ns of the falling edge, held to the next
*   sel    1 when vdac > V_SW (range detector, captured at the falling edge)
*   dnand, dnor  each path's held decision (observation only)
* Kickback (review R8): the evaluate edge kicks each latch input through its source impedance;
* vin comes through the user's 5 kOhm, so vdac reaches the latches through an equal kit
* resistor outside this cell (XRk in snorad_afe), and both inputs see the same kick.
* The NAND3 latch is held in reset while vdac is below V_LO (0.31 V tt, 0.38 V slow, 0.25 V
* fast, schematic, with hysteresis): its NMOS inputs are off there and its floating stack kicked vin and vdk unequally (doc/failures.md).
.subckt cmp_core vin vdk vdac clk trim4 trim3 trim2 trim1 trim0 fnand fnor dout sel dnand dnor vdda vssa
XN  vin vdk clkn3 dnand vdda vssa cmp_nand3
* V_LO gate (review F4): g2 is high while vdac < V_LO. Long, narrow devices starve its crowbar
* current (a few uA at V_LO); 3 x 0.15 um of 1 um gate on vdac. The SAR parks vdac next to the
* input, so next to V_LO when vin is there: g2 then sits mid-rail for whole conversions, and the
* gate after it must still give a full-rail decision. A Schmitt trigger on g2 does (its feedback
* pair snaps lob to a rail; 4 mV of hysteresis on vdac at slow, 7 at tt, 17 at fast, schematic
* DC sweep), and two minimum inverters drive lob into the NAND2 and the fnand gate, so that
* the clock's coupling through their gates does not move it (the starved inverter's lob swung
* 0.18 V above VDDA with the clock)
XLn1 g2 vdac vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLn2 g2 vdac vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLn3 g2 vdac vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLp1 g2 vdac lp1 vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLp2 lp1 vdac lp2 vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLp3 lp2 vdac vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Schmitt trigger: los = NOT g2 with hysteresis. The stack at 0.5 um keeps its own crowbar
* near 2 uA while g2 sits at its trip (about 5 uA with the first stage at tt, 9 uA at fast)
XLs1 ls1 g2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLs2 los g2 ls1 vdda sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLs3 los g2 ls3 vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLs4 ls3 g2 vssa vssa sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* feedback pair: los high pulls ls3 toward vdda, los low pulls ls1 toward vssa (minimum devices)
XLs5 ls1 los vssa vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLs6 ls3 los vdda vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* lob = los through two minimum inverters: lob = 1 while vdac > V_LO, driven from the rails
XLn4 lobn los vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLp4 lobn los vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLn5 lob lobn vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLp5 lob lobn vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clkn3 = clk OR (vdac < V_LO) = NAND(NOT clk, lob): the NAND3 latch stays in reset (its clk
* high) while vdac is low; two small gates add about 50 ps to its evaluate edge
XLn6 clkx clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLp6 clkx clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn7 clkn3 clkx ln7 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLn8 ln7 lob vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLp7 clkn3 clkx vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLp8 clkn3 lob vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR  vin vdk clk trim4 trim3 trim2 trim1 trim0 dnor vdda vssa cmp_nor3
* fnand forces the NAND3 path only while vdac is above V_LO (review D3): below it the NAND3
* latch is held in reset and would pass a stale decision. fnq = fnand AND lob (NAND2 and an
* inverter, minimum devices: static pins; lob is a full-rail level from the Schmitt trigger)
XFn1 fnx fnand fn1 vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFn2 fn1 lob vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFp1 fnx fnand vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFp2 fnx lob vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFn3 fnq fnx vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XFp3 fnq fnx vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD  vdac clk fnq fnor sel vdda vssa range_det
XM  dnand dnor sel dout vdda vssa mux_tg
.ends cmp_core
