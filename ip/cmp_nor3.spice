* cmp_nor3: SNORAD latch comparator for the lower input range (NOR3 path), with offset trim
*
* What it is: two cross-coupled dynamic NOR3 gates (inputs: clk, the signal, the other gate's
* output). Each gate's PMOS stack is input (at vdda), cross device, clock device (at the
* output); its NMOS are the clk reset device and the cross device. The signal input has no
* NMOS. Two small inverters isolate the latch nodes from a NAND SR latch, which holds dn while
* clk is high. Trim: 31 unit PMOS current sources (gate on vssa, 0.15u x 4u, each through its
* own switch) into the drain node of each input device; on the vin side trim<4:0> switches
* code units on, on the vdac side 16 are always on and 15 always off, so code 16 is the
* symmetric zero. A code above 16 raises the trip point (vin - vdac).
*
* Ports: vin vdac clk trim4 trim3 trim2 trim1 trim0 dn vdda vssa
*   vin, vdac  analog, 0.1 V to vdda - 0.1 V; the range where this path is used: 0.1 V to V_SW
*   clk        digital vssa..vdda; high = reset (both latch nodes low, dn held), low = evaluate
*   trim4..0   static digital vssa..vdda, offset binary, trim4 the MSB, 10000 = no correction
*   dn         digital vssa..vdda; 1 when vin > vdac, valid after the falling edge of clk and
*              held until the next falling edge
*   vdda, vssa supplies (1.2 V nominal)
*
* Measured first-cut figures, from this schematic (kit devices, estimated wire loads), plain
* ngspice decks written by /work/scratch/latch/bench.py (run folder /work/scratch/latch, decks
* and logs in runs/). Bench as for cmp_nand3: vin through 5 kOhm rppd, vdac on a 7.6 pF
* cap_cmim through a matching 5 kOhm rppd unless named "plan", clk through sg13g2_buf_4, dn 4 fF.
*   trip point at code 16, tt: -2.14 mV at CM 0.1 V, -1.61 mV at 0.3 V, -0.85 mV at 0.6 V
*     (os_nor_tt_cm*_sNone_t16_5k_match_p0.sp); CM 0.9 V: wrong decisions
*   decision time, +2 / -2 mV about the trip point (dec_nor_*_match.sp): tt 0.72 / 3.41 ns at 0.1 V,
*     0.84 / 3.22 ns at 0.6 V; slow 1.80 / 8.64 ns at 0.1 V, 2.16 / 8.05 ns at 0.54 V,
*     2.26 / 8.73 ns at 0.6 V. The -2 mV case MISSES 7 ns at slow
*   offset sigma, tt, CM 0.6 V, 10 seeds (os_nor_tt_cm0.6_s1..10_*): 9 of 10 seeds beyond the
*     +-20 mV search window. MISSES the 1.8 mV target
*   trim, tt, CM 0.6 V (os_nor_tt_cm0.6_sNone_t<code>_*): code 0 <= -30 mV (window edge),
*     8: -28.2 mV, 16: -0.85 mV, 24: +25.3 mV, 31: >= +30 mV: about 3.3 mV a code (MISSES
*     0.6 to 0.75 mV); slow CM 0.54 V: 16: -0.72 mV, 24: >= +30 mV; fast (ff, 1.32 V, 85 C)
*     CM 0.66 V: 16: -0.63 mV, 24: >= +30 mV (mV per code at slow and fast not resolved)
*   energy a decision, tt, CM 0.6 V (en_nor_tt_cm0.6.sp): 0.19 pJ from vdda, plus 0.12 pJ in the
*     clk buffer (0.037 pJ of it the buffer's own)
*   vdac pin capacitance, tt, clk high (cap_nor_tt_cm*_rst.sp): 55 fF at 0.1 V, 52 fF at 0.6 V
*   with cmp_nand3 on the same vin and vdac, tt, CM 0.6 V: trip -1.05 mV with the matching
*     5 kOhm on vdac; +33.0 mV with vdac straight on the cap ("plan")
* Not run: mismatch at slow and fast, noise.
.subckt cmp_nor3 vin vdac clk trim4 trim3 trim2 trim1 trim0 dn vdda vssa
* vin side NOR3 gate (output outp): input PMOS at the vdda end, then cross, then clk
XM1a mp vin vdda vdda sg13_lv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ input finger: 2 x 1.5u x 1.5u = 4.5 um^2 >= 4.3 um^2 (sigma budget); long L: saturates early and sets the stack current
XM1b mp vin vdda vdda sg13_lv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ second input finger (own mismatch draw; ABBA in layout)
XM3 xp outn mp vdda sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cross PMOS: W/L 15, well above the input's 1, so the input sets the stack current
XM5 outp clk xp vdda sg13_lv_pmos w=8u l=0.52u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ clock PMOS at the output end: its mismatch dominated the offset at 4u x 0.13u, so 8u x 0.52u
XM7 outp clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ reset: clk high pulls outp low
XM9 outp outn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross NMOS holds the loser low
* vdac side NOR3 gate (output outn), mirror of the vin side
XM2a mn vdac vdda vdda sg13_lv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ input finger, matched to XM1a/b
XM2b mn vdac vdda vdda sg13_lv_pmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ input finger, matched to XM1a/b
XM4 xn outp mn vdda sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XM3
XM6 outn clk xn vdda sg13_lv_pmos w=8u l=0.52u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as XM5
XM8 outn clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XM7
XM10 outn outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XM9
* trim: 31 unit PMOS (w=0.15u l=4u) beside each input device, gate on that input,
* drain on the input's drain node, each through its own series PMOS switch from vdda.
* vin side: code c switches c units on (trim4 16, trim3 8, trim2 4, trim1 2, trim0 1);
* vdac side: 16 units always on, 15 always off, so code 16 is the symmetric zero and both
* inputs carry the same 31 unit gates whatever the code.
XTI0n tb0 trim0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ trim0 inverter (static)
XTI0p tb0 trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI1n tb1 trim1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ trim1 inverter (static)
XTI1p tb1 trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI2n tb2 trim2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ trim2 inverter (static)
XTI2p tb2 trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI3n tb3 trim3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ trim3 inverter (static)
XTI3p tb3 trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTI4n tb4 trim4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ trim4 inverter (static)
XTI4p tb4 trim4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTS0 tsp0 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, bit 4
XTU0 mp vssa tsp0 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trim unit: fixed current into mp (gate at vssa, long L)
XTS1 tsp1 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU1 mp vssa tsp1 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS2 tsp2 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU2 mp vssa tsp2 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS3 tsp3 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU3 mp vssa tsp3 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS4 tsp4 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU4 mp vssa tsp4 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS5 tsp5 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU5 mp vssa tsp5 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS6 tsp6 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU6 mp vssa tsp6 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS7 tsp7 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU7 mp vssa tsp7 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS8 tsp8 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU8 mp vssa tsp8 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS9 tsp9 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU9 mp vssa tsp9 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS10 tsp10 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU10 mp vssa tsp10 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS11 tsp11 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU11 mp vssa tsp11 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS12 tsp12 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU12 mp vssa tsp12 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS13 tsp13 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU13 mp vssa tsp13 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS14 tsp14 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU14 mp vssa tsp14 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS15 tsp15 tb4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU15 mp vssa tsp15 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS16 tsp16 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, bit 3
XTU16 mp vssa tsp16 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trim unit: fixed current into mp (gate at vssa, long L)
XTS17 tsp17 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU17 mp vssa tsp17 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS18 tsp18 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU18 mp vssa tsp18 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS19 tsp19 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU19 mp vssa tsp19 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS20 tsp20 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU20 mp vssa tsp20 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS21 tsp21 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU21 mp vssa tsp21 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS22 tsp22 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU22 mp vssa tsp22 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS23 tsp23 tb3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU23 mp vssa tsp23 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS24 tsp24 tb2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, bit 2
XTU24 mp vssa tsp24 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trim unit: fixed current into mp (gate at vssa, long L)
XTS25 tsp25 tb2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU25 mp vssa tsp25 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS26 tsp26 tb2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU26 mp vssa tsp26 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS27 tsp27 tb2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU27 mp vssa tsp27 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS28 tsp28 tb1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, bit 1
XTU28 mp vssa tsp28 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trim unit: fixed current into mp (gate at vssa, long L)
XTS29 tsp29 tb1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTU29 mp vssa tsp29 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTS30 tsp30 tb0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, bit 0
XTU30 mp vssa tsp30 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ trim unit: fixed current into mp (gate at vssa, long L)
XTSd0 tsn0 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ vdac side switch, on (16 of them)
XTUd0 mn vssa tsn0 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ vdac side trim unit
XTSd1 tsn1 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd1 mn vssa tsn1 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd2 tsn2 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd2 mn vssa tsn2 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd3 tsn3 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd3 mn vssa tsn3 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd4 tsn4 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd4 mn vssa tsn4 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd5 tsn5 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd5 mn vssa tsn5 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd6 tsn6 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd6 mn vssa tsn6 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd7 tsn7 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd7 mn vssa tsn7 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd8 tsn8 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd8 mn vssa tsn8 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd9 tsn9 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd9 mn vssa tsn9 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd10 tsn10 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd10 mn vssa tsn10 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd11 tsn11 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd11 mn vssa tsn11 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd12 tsn12 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd12 mn vssa tsn12 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd13 tsn13 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd13 mn vssa tsn13 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd14 tsn14 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd14 mn vssa tsn14 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd15 tsn15 vssa vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd15 mn vssa tsn15 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd16 tsn16 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ off (15)
XTUd16 mn vssa tsn16 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd17 tsn17 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd17 mn vssa tsn17 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd18 tsn18 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd18 mn vssa tsn18 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd19 tsn19 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd19 mn vssa tsn19 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd20 tsn20 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd20 mn vssa tsn20 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd21 tsn21 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd21 mn vssa tsn21 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd22 tsn22 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd22 mn vssa tsn22 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd23 tsn23 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd23 mn vssa tsn23 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd24 tsn24 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd24 mn vssa tsn24 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd25 tsn25 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd25 mn vssa tsn25 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd26 tsn26 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd26 mn vssa tsn26 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd27 tsn27 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd27 mn vssa tsn27 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd28 tsn28 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd28 mn vssa tsn28 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd29 tsn29 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd29 mn vssa tsn29 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTSd30 tsn30 vdda vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTUd30 mn vssa tsn30 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output inverters: the same load on outp and outn whatever the SR state
XB1 sp outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB2 sp outp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 sn outn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4 sn outn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NAND SR latch: sn low (outn high: vin > vdac) sets dn = 1, sp low sets dn = 0, both high holds
XS1 dn sn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 dn dnb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 dn dnb s1 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 s1 sn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5 dnb sp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6 dnb dn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS7 dnb dn s2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS8 s2 sp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads
XCw1 outp vssa cparasitic c=2f
XCw2 outn vssa cparasitic c=2f
XCw3 sp vssa cparasitic c=1f
XCw4 sn vssa cparasitic c=1f
XCw5 dn vssa cparasitic c=2f
XCw6 dnb vssa cparasitic c=2f
XCw7 clk vssa cparasitic c=2f
.ends cmp_nor3
