* cmp_core: the hybrid comparator of SNORAD (parent; drawn as one cell in the next stage).
* Ports: vin vdac clk trim4 trim3 trim2 trim1 trim0 fnand fnor dout sel dnand dnor vdda vssa
*   vin    analog input (fed through 5 kOhm by the user's source)
*   vdac   DAC top plate
*   clk    24 MHz; both latches evaluate while clk is low
*   trim<4:0> static NOR3-path offset trim, offset binary, 16 = no correction
*   fnand, fnor  static test inputs: fnand = 1 forces sel = 1 (NAND3 path), fnor = 1 forces
*          sel = 0 (NOR3 path); both 0 in use. They let a user find the trim from codes alone.
*   dout   decision, 1 when vin > vdac; valid within 10 ns of the falling edge, held to the next
*   sel    1 when vdac > V_SW (range detector, captured at the falling edge)
*   dnand, dnor  each path's held decision (observation only)
* Kickback (finding R8): the evaluate edge kicks each latch input by tens of mV through its
* source impedance. vin comes through the user's 5 kOhm, while the DAC array (7.6 pF) barely
* moves, so with vdac wired straight to the latches both paths tripped about +32 mV off
* (latch benches, tt). vdac therefore reaches the latches through a kit resistor equal to
* vin's source (XRk): both inputs see the same impedance and the same kick. The detector is
* static and stays on the array side.
* Wire loads are estimates (cparasitic) until the core is drawn and extracted.
.subckt cmp_core vin vdac clk trim4 trim3 trim2 trim1 trim0 fnand fnor dout sel dnand dnor vdda vssa
* 5 kOhm of rppd, the same device as the bench's vin source, so the two inputs match
XRk vdac vdk vssa rppd w=1u l=18.5u
XN  vin vdk clk dnand vdda vssa cmp_nand3
XR  vin vdk clk trim4 trim3 trim2 trim1 trim0 dnor vdda vssa cmp_nor3
XD  vdac clk fnand fnor sel vdda vssa range_det
XM  dnand dnor sel dout vdda vssa mux_tg
* estimated routing: vin and vdac run as a matched pair over both latches and the detector
* (~150 um of Metal2 each at ~0.08 fF/um), the decisions and sel ~30 um each
XCwi vin   vssa cparasitic c=12f
XCwd vdk   vssa cparasitic c=12f
XCwn dnand vssa cparasitic c=3f
XCwr dnor  vssa cparasitic c=3f
XCws sel   vssa cparasitic c=3f
.ends cmp_core
