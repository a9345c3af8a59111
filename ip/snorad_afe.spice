* snorad_afe: the analog part of SNORAD (parent): comparator core, capacitor DAC, drivers.
* Ports: vin clk rst hold d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 fnand fnor
*        dout vdda vssa
*   d<9:0>  bottom-plate pattern from the controller (d9 = the 110-unit step-1 capacitor);
*           d<k> = 1 puts bottom plate k at VDDA
*   rst     top-plate reset (cycle 0, with every d = 0)
*   hold    comparators held in reset (the controller's hold: high through cycle 0, changing
*           just after a rising edge, while clk is high): the core's clock is clk OR hold, so
*           no latch evaluates, and kicks the top plate through XRk, while the top plate's
*           reset switch opens (review F2); a cycle of latch energy saved a conversion
*   the rest as in cmp_core. VDDA is the only reference.
.subckt snorad_afe vin clk rst hold d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ fnand fnor dout vdda vssa
* XRk: 5 kOhm of rppd from the top plate to the latches' reference input, the same device as
* the user's source on vin, so both latch inputs see the same impedance and kick (R8); outside
* cmp_core so that a replica channel of an input mux can go in series with it (review E5)
XRk  top vdk vssa rppd w=1u l=18.5u
* the core's clock: clk OR hold; a kit OR2 of drive 2 for the core's clock pin (both latches'
* tails and resets, the detector: about 20 fF) and its wire, edges near those of the clock
* buffer that drives clk
XG   clkc clk hold vdda vssa sg13g2_or2_2
XC   vin vdk top clkc trim4 trim3 trim2 trim1 trim0 fnand fnor dout sel dnand dnor vdda vssa cmp_core
XA   top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 rst vssa cdac
XDRV d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vdda vssa
+ dac_drv
.ends snorad_afe
