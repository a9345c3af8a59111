* dac_drv: SNORAD bottom-plate drivers for the cdac, one non-inverting driver a bit
* Ports: d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vdda vssa
*   d9..d0     digital inputs from the controller (through a kit buffer), vssa..vdda
*   bot9..bot0 bottom plates of cdac, swing vssa..vdda; bot<k> = d<k> (non-inverting)
*   vdda, vssa analog supply (VDDA is the DAC reference)
*
* Each bit: two inverters in cascade (x<k> the inner node), sized by weight.
* Sizing rule: the trial must settle to 0.1 LSB within 15 ns of the rising edge at slow
*   (ss, 1.08 V, -40 C, cap wcs). The largest step is the first trial after reset, up to
*   164 units (128 + 36 helper units), so the error ratio is (164/256) VDDA / (VDDA/2560)
*   = 1640 and ln(1640) = 7.4; with about 1 ns for the input buffer and first stage,
*   tau <= 14 ns / 7.4 = 1.9 ns on every plate. On bot9 (110 units, 3.6 pF at cap wcs)
*   that is R_eff <= 0.53 kOhm for the last stage; the last stage is sized for half of
*   that: Wn 5 um, Wp 13.75 um, from the settling table of sizing/size.py (the first cut
*   had 4 um / 11 um, settling the MSB plate alone in 7.2 ns falling, 8.7 ns rising at slow),
*   and the other bits scale by weight (same tau), floored at the minimum width. The first stage is the last over a taper of about 3.5,
*   so the input (from the controller's buffer) sees a small gate.
* PMOS 2.75 x the NMOS width (ss: equal large-signal settle at 2.5 to 3 x).
* The settling figures below were taken with the first cut's 4 um / 11 um MSB stage.
* L = 0.13 um everywhere (speed; leakage of the drivers does not load the top plate).
* Measured figures: README (block figures of the first cut), with their runs.
.subckt dac_drv d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vdda vssa
* bit 9: plate of 110 units (3271 fF)
XN1_9 x9 d9 vssa vssa sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u ; first stage N, taper 3.5 to the last stage
XP1_9 x9 d9 vdda vdda sg13_lv_pmos w=3.95u l=0.13u ng=1 as=1.343p ad=1.343p ps=8.58u pd=8.58u ; first stage P, taper 3.5 to the last stage
XN2_9 bot9 x9 vssa vssa sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; last stage N, scaled by weight 110/110 from bot9
XP2_9 bot9 x9 vdda vdda sg13_lv_pmos w=13.75u l=0.13u ng=1 as=4.675p ad=4.675p ps=28.18u pd=28.18u ; last stage P, scaled by weight 110/110 from bot9
* bit 8: plate of 64 units (1903 fF)
XN1_8 x8 d8 vssa vssa sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u ; first stage N, taper 3.5 to the last stage
XP1_8 x8 d8 vdda vdda sg13_lv_pmos w=2.3u l=0.13u ng=1 as=0.782p ad=0.782p ps=5.28u pd=5.28u ; first stage P, taper 3.5 to the last stage
XN2_8 bot8 x8 vssa vssa sg13_lv_nmos w=2.91u l=0.13u ng=1 as=0.9894p ad=0.9894p ps=6.5u pd=6.5u ; last stage N, scaled by weight 64/110 from bot9
XP2_8 bot8 x8 vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; last stage P, scaled by weight 64/110 from bot9
* bit 7: plate of 32 units (952 fF)
XN1_7 x7 d7 vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage N, taper 3.5 to the last stage
XP1_7 x7 d7 vdda vdda sg13_lv_pmos w=1.15u l=0.13u ng=1 as=0.391p ad=0.391p ps=2.98u pd=2.98u ; first stage P, taper 3.5 to the last stage
XN2_7 bot7 x7 vssa vssa sg13_lv_nmos w=1.45u l=0.13u ng=1 as=0.493p ad=0.493p ps=3.58u pd=3.58u ; last stage N, scaled by weight 32/110 from bot9
XP2_7 bot7 x7 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; last stage P, scaled by weight 32/110 from bot9
* bit 6: plate of 16 units (476 fF)
XN1_6 x6 d6 vssa vssa sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; first stage N, taper 3.4 to the last stage
XP1_6 x6 d6 vdda vdda sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u ; first stage P, taper 3.4 to the last stage
XN2_6 bot6 x6 vssa vssa sg13_lv_nmos w=0.73u l=0.13u ng=1 as=0.2482p ad=0.2482p ps=2.14u pd=2.14u ; last stage N, scaled by weight 16/110 from bot9
XP2_6 bot6 x6 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; last stage P, scaled by weight 16/110 from bot9
* bit 5: plate of 16 units (476 fF)
XN1_5 x5 d5 vssa vssa sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; first stage N, taper 3.4 to the last stage
XP1_5 x5 d5 vdda vdda sg13_lv_pmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u ; first stage P, taper 3.4 to the last stage
XN2_5 bot5 x5 vssa vssa sg13_lv_nmos w=0.73u l=0.13u ng=1 as=0.2482p ad=0.2482p ps=2.14u pd=2.14u ; last stage N, scaled by weight 16/110 from bot9
XP2_5 bot5 x5 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; last stage P, scaled by weight 16/110 from bot9
* bit 4: plate of 8 units (238 fF)
XN1_4 x4 d4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first stage N, N at minimum width (taper 2)
XP1_4 x4 d4 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage P, N at minimum width (taper 2)
XN2_4 bot4 x4 vssa vssa sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u ; last stage N, scaled by weight 8/110 from bot9
XP2_4 bot4 x4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; last stage P, scaled by weight 8/110 from bot9
* bit 3: plate of 4 units (119 fF)
XN1_3 x3 d3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first stage N, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XP1_3 x3 d3 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage P, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XN2_3 bot3 x3 vssa vssa sg13_lv_nmos w=0.18u l=0.13u ng=1 as=0.0612p ad=0.0612p ps=1.04u pd=1.04u ; last stage N, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
XP2_3 bot3 x3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; last stage P, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
* bit 2: plate of 2 units (59 fF)
XN1_2 x2 d2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first stage N, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XP1_2 x2 d2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage P, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XN2_2 bot2 x2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; last stage N, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
XP2_2 bot2 x2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; last stage P, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
* bit 1: plate of 2 units (59 fF)
XN1_1 x1 d1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first stage N, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XP1_1 x1 d1 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage P, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XN2_1 bot1 x1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; last stage N, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
XP2_1 bot1 x1 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; last stage P, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
* bit 0: plate of 1 unit (30 fF)
XN1_0 x0 d0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first stage N, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XP1_0 x0 d0 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; first stage P, minimum size (N 0.15 um; P 0.4 um for a balanced edge)
XN2_0 bot0 x0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; last stage N, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
XP2_0 bot0 x0 vdda vdda sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; last stage P, minimum size (N 0.15 um; P 0.4 um): faster than this weight needs
.ends dac_drv
