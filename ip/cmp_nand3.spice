* cmp_nand3: SNORAD latch comparator for the upper input range (NAND3 path)
*
* What it is: two cross-coupled dynamic NAND3 gates (inputs: clkb, the signal, the other
* gate's output). Each gate's NMOS stack is input (at vssa), cross device, clock device (at
* the output); its PMOS are the clkb reset device and the cross device. The signal input has
* no PMOS (so no crowbar current with the input at mid-rail and less gate on vdac). clkb is
* made here by one inverter. Two small inverters isolate the latch nodes from a NOR SR latch,
* which holds dn while clk is high.
*
* Ports: vin vdac clk dn vdda vssa
*   vin, vdac  analog, 0.1 V to vdda - 0.1 V; the range where this path is used: V_SW to vdda - 0.1 V
*   clk        digital vssa..vdda; high = reset (both latch nodes high, dn held), low = evaluate
*   dn         digital vssa..vdda; 1 when vin > vdac, valid after the falling edge of clk and
*              held until the next falling edge
*   vdda, vssa supplies (1.2 V nominal)
*
* Measured first-cut figures, from this schematic (kit devices, estimated wire loads), plain
* ngspice decks written by /work/scratch/latch/bench.py (run folder /work/scratch/latch, decks
* and logs in runs/). Bench: vin through 5 kOhm rppd, vdac on a 7.6 pF cap_cmim and, in every
* figure below except where named "plan", through a second 5 kOhm rppd (see note), clk through
* sg13g2_buf_4, dn loaded with 4 fF.
*   trip point (vin - vdac), tt: -0.23 mV at CM 0.6 V, -0.63 mV at 0.9 V, -1.08 mV at 1.1 V
*     (os_nand_tt_cm*_sNone_t16_5k_match_p0.sp); CM 0.3 V and 0.1 V: no valid decision
*   decision time, clk falling (50 %) to dn (50 %), +2 / -2 mV about the trip point
*     (dec_nand_*_match.sp): tt 2.04 / 1.93 ns at 0.6 V, 2.20 / 1.17 ns at 0.9 V, 2.19 / 1.04 ns at 1.1 V;
*     slow (ss, 1.08 V, -40 C) 4.18 / 3.27 ns at 0.54 V, 4.00 / 2.91 ns at 0.6 V, 3.75 / 2.33 ns at 0.98 V
*   offset sigma, tt, CM 0.6 V, 10 mismatch seeds (os_nand_tt_cm0.6_s1..10_*): mean +2.59 mV,
*     sigma 6.8 mV. MISSES the 1.8 mV target (the clock and cross devices, not the input pair,
*     dominate; see the run folder's report)
*   energy a decision, tt, CM 0.6 V, decisions alternating (en_nand_tt_cm0.6.sp): 0.29 pJ from
*     vdda, plus 0.046 pJ in the clk buffer (0.037 pJ of it the buffer's own)
*   vdac pin capacitance, tt, clk high (cap_nand_tt_cm*_rst.sp): 165 fF at 0.6 V, 178 fF at 1.1 V,
*     122 fF at 0.3 V, 28 fF at 0.1 V
*   with cmp_nor3 on the same vin and vdac, tt, CM 0.6 V: trip -0.13 mV with the matching 5 kOhm
*     on vdac; +31.9 mV with vdac straight on the cap ("plan"; os_nand_tt_cm0.6_*_both.sp)
* Note: with vdac straight on the 7.6 pF cap the evaluate edge kicks vin (5 kOhm) by some
* 40 mV but not vdac, and this latch then trips some 30 mV off: the figures above need vdac
* fed to the latches through a 5 kOhm rppd matched to vin's (a cmp_core change, not in here).
* Not run: fast corner, mismatch at slow, noise.
* The latch-run figures above were taken with one inverter a side before the SR latch; the
* three-inverter buffers (docs/failures.md 20) came later; the benches of signoff/snorad.toml
* (memory, decision, char and the converter benches) judge the present circuit.
.subckt cmp_nand3 vin vdac clk dn vdda vssa
XMi1 clkb clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clkb inverter NMOS: drives 2 NMOS + 2 PMOS gates, edge ~50 ps
XMi2 clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clkb inverter PMOS, 2x the NMOS for a balanced edge
* vin side NAND3 gate (output outp): input NMOS at the vssa end, then cross, then clock
XM1a mp vin vssa vssa sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ input finger: 2 x 1.75u x 4u = 14 um^2 >= 13.5 um^2 (sigma budget); long L: it saturates early in the evaluation and sets the stack current
XM1b mp vin vssa vssa sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ second input finger (own mismatch draw; ABBA in layout)
XM3 xp outn mp vssa sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cross NMOS: W/L 15, far above the input's 0.44, so the input sets the stack current
XM5 outp clkb xp vssa sg13_lv_nmos w=8u l=0.52u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ clock NMOS at the output end: 8u x 0.52u, as at 4u x 0.26u its mismatch dominated the offset (seed runs)
XM7 outp clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset PMOS: clkb low pulls the output high in the high half
XM9 outp outn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross PMOS: regenerates and holds the loser high
* vdac side NAND3 gate (output outn): input NMOS at the vssa end, then cross, then clock
XM2a mn vdac vssa vssa sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ input finger, matched to XM1a
XM2b mn vdac vssa vssa sg13_lv_nmos w=1.75u l=4u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ input finger, matched to XM1b
XM4 xn outp mn vssa sg13_lv_nmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XM3
XM6 outn clkb xn vssa sg13_lv_nmos w=8u l=0.52u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as XM5
XM8 outn clkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XM7
* inner-node reset: xp and xn (and through the cross NMOS, mp and mn) to vssa in the high
* half. Below V_SW the inputs are off and cmp_core holds this latch in reset; without these
* the inner nodes floated at the last decision's levels, the input devices' gate charge on vin
* and vdk differed with them, and the NOR3 path's decisions at 0.1 V, fast, depended on the
* NAND3 latch's history (docs/failures.md 23). No static current: in the high half the
* inputs pull mp and mn to vssa anyway.
XRx1 xp clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small: a node of 8u-wide junctions, a whole half period to discharge
XRx2 xn clk vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as XRx1
XM10 outn outp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XM9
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
* NOR SR latch: sp high (outp low: vin > vdac) sets dn = 1, sn high sets dn = 0, both low holds
XS1 dn sn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum NOR2: 4 fF of mux input and wire to drive
XS2 dn dnb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 dn dnb s1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR2 PMOS series pair, 2x W
XS4 s1 sn vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5 dnb sp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6 dnb dn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS7 dnb dn s2 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS8 s2 sp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* estimated wire loads
XCw1 outp vssa cparasitic c=2f
XCw2 outn vssa cparasitic c=2f
XCw3 clkb vssa cparasitic c=2f
XCw4 sp vssa cparasitic c=1f
XCw5 sn vssa cparasitic c=1f
XCw6 dn vssa cparasitic c=2f
XCw7 dnb vssa cparasitic c=2f
.ends cmp_nand3
