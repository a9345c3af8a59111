* mux_tg: SNORAD transmission-gate 2:1 mux with output buffer (dout driver)
* Ports: a b sel y vdda vssa
*   a, b   digital inputs, vssa..vdda (the SR latches' dn outputs)
*   sel    digital input, vssa..vdda (range_det's sel; changes after falling edges)
*   y      digital output, vssa..vdda (dout), sized for a kit buffer input + ~10 fF wire
*   vdda, vssa  supplies (1.08 to 1.32 V)
*
* What it is: two CMOS transmission gates into a common node ym, a local inverter
* making selb from sel, and a two-inverter buffer (non-inverting) driving y.
* y = a (NAND3 path dn) when sel = 1, y = b (NOR3 path dn) when sel = 0.
* Measured figures: README (block figures of the first cut), with their runs.
.subckt mux_tg a b sel y vdda vssa
* selb inverter, min size: drives only the two TG gates
XNs selb sel vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPs selb sel vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* TG a (on when sel = 1): 0.3u devices, into one ~1.5 fF gate, well under 0.1 ns
XNa a sel  ym vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPa a selb ym vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* TG b (on when sel = 0): same as TG a, so both paths see the same delay and load
XNb b selb ym vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPb b sel  ym vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* buffer stage 1, small: keeps the load on ym (and so on the latch through the TG) low
XN1 yb ym vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP1 yb ym vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* buffer stage 2, 3x stage 1: drives a kit buffer input (~2.5 fF) plus ~10 fF of wire
XN2 y yb vssa vssa sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XP2 y yb vdda vdda sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends mux_tg
