* snorad_tb: SNORAD as a user wires it, for the transistor benches (not part of the IP).
* snorad_afe on VDDA; the controller RTL (rtl/snorad_ctrl.sv, compiled to
* build/rtl/ctrl_cosim.vvp by `make rtl`) runs in ngspice through d_cosim (Icarus); its
* outputs reach the IP through dac bridges at vddd with 200 ps edges; dout is read through a
* kit buffer (sg13g2_buf_1) as the logic's input load. vin comes from vsrc through 5 kOhm of
* kit poly resistor; clk from clksrc through a kit clock buffer; the controller's clock from
* cclksrc through another (the same source, or one shifted to test skew: finding R7).
* Ports: vsrc clksrc cclksrc rstn lean t4 t3 t2 t1 t0 fnand fnor vdda vddd vssa
*        c7 c6 c5 c4 c3 c2 c1 c0 valid  (code and valid as analog levels 0 / vddd)
* Inner nets for probes: vin, clk, top (xafe.top), dout, rsttop, hold, d9..d0.
.subckt snorad_tb vsrc clksrc cclksrc rstn lean t4 t3 t2 t1 t0 fnand fnor vdda vddd vssa
+ c7 c6 c5 c4 c3 c2 c1 c0 valid
* source impedance: 5 kOhm of rppd (260 Ohm/sq: 1 um x 18.5 um plus heads)
XRs vsrc vin vssa rppd w=1u l=18.5u
* clock with real edges from a kit buffer
XBclk clk clksrc vddd vssa sg13g2_buf_4
* the clock wire to the core, about 100 um of Metal2 and Metal3
Cclkw clk vssa 20f
XBcclk cclk cclksrc vddd vssa sg13g2_buf_1
XAFE vin clk rsttop hold d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tr4 tr3 tr2 tr1 tr0 fnand fnor dout vdda vssa
+ snorad_afe
* the logic's input load on dout
XBd doutb dout vddd vssa sg13g2_buf_1
* logic side (order: see benches/cosim/ctrl_cosim.sv). One threshold: an unknown state between
* two thresholds would give Verilog two edges (0-x-1) for each clock edge.
AIN [t4 t3 t2 t1 t0 vssa vssa lean doutb rstn cclk] [gt4 gt3 gt2 gt1 gt0 gch1 gch0 glean gdout grstn gclk] tb_a2d
ACTRL [gt4 gt3 gt2 gt1 gt0 gch1 gch0 glean gdout grstn gclk]
+ [gtr4 gtr3 gtr2 gtr1 gtr0 gvalid gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0 ghold grst gd9 gd8 gd7 gd6 gd5 gd4 gd3 gd2 gd1 gd0]
+ tb_ctrl
AOUT [gtr4 gtr3 gtr2 gtr1 gtr0 gvalid gc7 gc6 gc5 gc4 gc3 gc2 gc1 gc0 ghold grst gd9 gd8 gd7 gd6 gd5 gd4 gd3 gd2 gd1 gd0]
+ [tr4 tr3 tr2 tr1 tr0 valid c7 c6 c5 c4 c3 c2 c1 c0 hold rsttop d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tb_d2a
.model tb_a2d adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p
.model tb_d2a dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=200p t_fall=200p
.model tb_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_cosim.vvp"]
.ends snorad_tb
