* cmp_nor3: SNORAD latch comparator for the lower input range (NOR3 path), with offset trim
*
* What it is: two cross-coupled dynamic NOR3 gates (inputs: clk, the signal, the other gate's
* output). Each gate's PMOS stack is input (at vdda), cross device, clock device (at the
* output); its NMOS are the clk reset device and the cross device. The signal input has no
* NMOS. Two small inverters isolate the latch nodes from a NAND SR latch, which holds dn while
* clk is high. Trim: PMOS current sources (gate on vssa, fingers of 0.15u x 4u) into the drain
* node of each input device, binary weighted (one switched device of 2^k fingers a bit); on
* the vdac side 16 fingers are always on and 15 always off, so code 16 is the symmetric zero.
* A code above 16 raises the trip point (vin - vdac). The trim figures below were taken with
* 31 separately switched unit fingers a side; the one-device-a-bit form that replaced it has
* the same nominal circuit and 110 fewer transistors to simulate (first-cut miss: the step is
* about 5 times the 0.6 to 0.75 mV budget, see docs/failures.md).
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
* The latch-run figures above were taken with one inverter a side before the SR latch; the
* three-inverter buffers (docs/failures.md 20) came later; the benches of signoff/snorad.toml
* (memory, decision, char and the converter benches) judge the present circuit.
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
* inner-node reset, the dual of cmp_nand3's: xp and xn (and through the cross PMOS, mp and
* mn) to vdda in the high half, so that above about 0.9 V, where the inputs are off, the inner
* nodes do not keep the last decision's levels and load vin and vdk unequally while the
* NAND3 path decides (docs/failures.md 23). clkr is clk inverted, for the PMOS gates.
XRi1 clkr clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter: two 0.3u gates to drive
XRi2 clkr clk vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRx1 xp clkr vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, as cmp_nand3's XRx1
XRx2 xn clkr vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as XRx1
XM10 outn outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XM9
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
* output buffers: three minimum inverters from each latch node to the SR latch. With one
* inverter, the SR latch's flip (while both latch nodes still move together, before they
* split) kicked back through the inverter onto the latch node, so the held decision moved
* the next trip point: cmp_nor3 +4.5 mV after a 1, -0.5 mV after a 0 at CM 0.3 V, tt (memory
* set-up of benches/latch_memory.py before the fix, docs/failures.md 20). Three stages put two
* inverters' gain between the SR latch and the latch node: after a 1 against after a 0, at
* most 0.016 mV on every point of the memory bench at tt, slow and fast, with the inner-node
* resets below. The same load on outp and outn whatever the SR state.
XB1 pa outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, so the latch node stays light
XB2 pa outp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1b pb pa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ isolating stage: its input load never changes
XB2b pb pa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1c sp pb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives the SR latch (2 gates, 1 fF)
XB2c sp pb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 na outn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XB1
XB4 na outn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3b nb na vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XB1b
XB4b nb na vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3c sn nb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XB1c
XB4c sn nb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
* trim, binary weighted: bit k is one PMOS current source of 2^k fingers of 0.15u x 4u (gate
* on vssa) into the vin input's drain node mp, through one switch of 2^k x 0.3u driven by the
* inverted bit; one instance a bit, so each bit has its own mismatch draw. The vdac side
* carries 16 fingers always on and 15 always off, so code 16 is the symmetric zero and both
* drain nodes carry the same 31 fingers of trim device whatever the code.
XTS0 tsp0 tb0 vdda vdda sg13_lv_pmos w=0.30u l=0.13u ng=1 as=0.1020p ad=0.1020p ps=1.280u pd=1.280u  $ switch of bit 0: 2^0 x 0.3u, on when trim0 = 1
XTU0 mp vssa tsp0 vdda sg13_lv_pmos w=0.15u l=4u ng=1 as=0.0510p ad=0.0510p ps=0.980u pd=0.980u  $ bit 0 current source: 2^0 fingers of 0.15u x 4u
XTS1 tsp1 tb1 vdda vdda sg13_lv_pmos w=0.60u l=0.13u ng=2 as=0.2040p ad=0.2040p ps=2.560u pd=2.560u  $ switch of bit 1: 2^1 x 0.3u, on when trim1 = 1
XTU1 mp vssa tsp1 vdda sg13_lv_pmos w=0.30u l=4u ng=2 as=0.1020p ad=0.1020p ps=1.960u pd=1.960u  $ bit 1 current source: 2^1 fingers of 0.15u x 4u
XTS2 tsp2 tb2 vdda vdda sg13_lv_pmos w=1.20u l=0.13u ng=4 as=0.4080p ad=0.4080p ps=5.120u pd=5.120u  $ switch of bit 2: 2^2 x 0.3u, on when trim2 = 1
XTU2 mp vssa tsp2 vdda sg13_lv_pmos w=0.60u l=4u ng=4 as=0.2040p ad=0.2040p ps=3.920u pd=3.920u  $ bit 2 current source: 2^2 fingers of 0.15u x 4u
XTS3 tsp3 tb3 vdda vdda sg13_lv_pmos w=2.40u l=0.13u ng=8 as=0.8160p ad=0.8160p ps=10.240u pd=10.240u  $ switch of bit 3: 2^3 x 0.3u, on when trim3 = 1
XTU3 mp vssa tsp3 vdda sg13_lv_pmos w=1.20u l=4u ng=8 as=0.4080p ad=0.4080p ps=7.840u pd=7.840u  $ bit 3 current source: 2^3 fingers of 0.15u x 4u
XTS4 tsp4 tb4 vdda vdda sg13_lv_pmos w=4.80u l=0.13u ng=16 as=1.6320p ad=1.6320p ps=20.480u pd=20.480u  $ switch of bit 4: 2^4 x 0.3u, on when trim4 = 1
XTU4 mp vssa tsp4 vdda sg13_lv_pmos w=2.40u l=4u ng=16 as=0.8160p ad=0.8160p ps=15.680u pd=15.680u  $ bit 4 current source: 2^4 fingers of 0.15u x 4u
XTSon tsnon vssa vdda vdda sg13_lv_pmos w=4.80u l=0.13u ng=16 as=1.6320p ad=1.6320p ps=20.480u pd=20.480u  $ vdac side: switch of the 16 always-on fingers
XTUon mn vssa tsnon vdda sg13_lv_pmos w=2.40u l=4u ng=16 as=0.8160p ad=0.8160p ps=15.680u pd=15.680u  $ vdac side: 16 fingers always on (the code-16 balance)
XTSoff tsnoff vdda vdda vdda sg13_lv_pmos w=4.50u l=0.13u ng=15 as=1.5300p ad=1.5300p ps=19.200u pd=19.200u  $ vdac side: switch held off
XTUoff mn vssa tsnoff vdda sg13_lv_pmos w=2.25u l=4u ng=15 as=0.7650p ad=0.7650p ps=14.700u pd=14.700u  $ vdac side: 15 fingers always off, matching mp's load
.ends cmp_nor3
