* cmp_nand3: SNORAD latch comparator for the upper input range (NMOS inputs, shared clocked tails)
*
* Ports: vin vdac clk dn vdda vssa
*   vin, vdac  analog, 0.1 V to vdda - 0.1 V; the range where this path is used: V_SW to vdda - 0.1 V
*   clk        digital vssa..vdda; high = reset, low = evaluate
*   dn         digital vssa..vdda; 1 when vin > vdac, valid after the falling edge of clk and
*              held until the next falling edge
*   vdda, vssa supplies (1.2 V nominal)
*
* What it is: a StrongARM latch with NMOS inputs. One tail NMOS (XM0, on clkb) feeds both input
* pairs; the input drains mp and mn (integration capacitance XCx1/2) and the latch nodes outp
* and outn are reset to vdda while clk is high. When clk falls, the inputs discharge mp and mn;
* the difference they build before the cross NMOS (XM3/XM4) conduct is the pre-gain
* A = (gm/ID) x dV that divides the offset of every device after them; then XM3/XM4 and the
* cross PMOS XM9/XM10 regenerate. Once the integration is over (mp or mn below about half
* VDDA) a NAND2 on mp and mn turns on a second tail (XBT1/XBT2), so that the regeneration is not
* held to the weak integration tail. vin > vdac makes outp fall first. Three small inverters a
* side isolate the latch nodes from a NOR SR latch, which holds dn while clk is high.
* All nodes are reset every high half (no history). Held in reset (clk high) the two sides
* are identical, so vin and vdac see the same load (cmp_core holds this latch in reset while
* vdac is below V_LO).
* Measured figures: README and datasheet, with their runs.
.subckt cmp_nand3 vin vdac clk dn vdda vssa
XMi1 clkb clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clkb inverter NMOS: drives the tail and four reset PMOS gates
XMi2 clkb clk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clkb inverter PMOS, 2x the NMOS for a balanced edge
XM0 tail clkb vssa vssa sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clocked integration tail, shared by both stacks: W/L 0.5 limits the current at the top of the range (inputs near weak inversion, pre-gain); 1.5u would raise the offset at fast, VDD - 0.1 V from 2.47 to 2.93 mV (make contrib), so the regeneration has a tail of its own (XBT1/XBT2)
XM1a mp vin tail vssa sg13_lv_nmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ input finger: 14u x 0.5u = 7 um^2, two a side: 3.9 mV um / sqrt(14 um^2) = 1.04 mV a side, 1.47 mV the pair; W/L 28 a finger keeps it near weak inversion at the tail's current (gm/ID high) and conducting at V_SW slow
XM1b mp vin tail vssa sg13_lv_nmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ second vin finger (own mismatch draw)
XM2a mn vdac tail vssa sg13_lv_nmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ vdac finger, matched to XM1a
XM2b mn vdac tail vssa sg13_lv_nmos w=14u l=0.5u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u  $ vdac finger, matched to XM1b
XCx1 mp vssa cap_cmim w=5.5u l=5.5u  $ integration capacitance on the input drain: 5.5u x 5.5u of MIM, about 46 fF; it lengthens the integration (pre-gain) at the top of the range, where the input drains otherwise fall onto the tail within 0.3 ns; twice as much costs 2.4 ns at slow V_SW, so the cap gave back the time the wider XM3/XM4 cost
XCx2 mn vssa cap_cmim w=5.5u l=5.5u  $ as XCx1 (a MIM of 30 um^2 matches to about 0.2 %)
* regeneration tail, self-timed: bst = NAND(mp, mn) rises once the integration has pulled mp or
* mn below the NAND2's threshold (about half VDDA), after the cross NMOS have turned on
* (mp < VDDA - Vt), so the pre-gain and the offset are the weak tail's; XBT2 on clkb keeps it off
* in the reset half, where bst is still high while XM5/XM6 lift mp and mn
XBSn1 bst mp bs1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND2: about 3.5 fF on mp and on mn, against their 46 fF MIM and 28 fF of wire; series NMOS half the PMOS width keeps its threshold near half VDDA (0.3u tripped as soon as a PMOS conducted and raised the offset at fast, VDD - 0.1 V from 2.45 to 2.69 mV, make contrib)
XBSn2 bs1 mn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBSp1 bst mp vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ wide: its source-gate voltage is only about 0.6 V when mp crosses the threshold at ss, 1.08 V, 85 C, and bst carries about 20 fF of drawn wire (0.9u: the decision 0.4 ns later at VDD - 0.1 V)
XBSp2 bst mn vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBT1 tail bst bt vssa sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 8 times XM0's W/L as a stack of two (1u: about 0.3 ns slower at ss, 1.08 V, 85 C); 0.26u L: the tail is common to both sides, so its mismatch does not count, its leakage does
XBT2 bt clkb vssa vssa sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ off in the reset half (clkb low)
XM3 outp outn mp vssa sg13_lv_nmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ cross NMOS left in the vin stack: its Vt acts after the input drains' integration, divided by the pre-gain; it decides at the top of the range (about 0.7 per mV at fast, make contrib), so 8u x 0.75u = 6 um^2 (1.6 mV): area by width, not by L (a longer L handed the decision to XM9/XM10, doc/failures.md 43); not minimum L (dL)
XM4 outn outp mn vssa sg13_lv_nmos w=8u l=0.75u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as XM3
XM9 outp outn vdda vdda sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cross PMOS: regenerates and holds the loser high; it acts after the split, so small
XM10 outn outp vdda vdda sg13_lv_pmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XM9
XM7 outp clkb vdda vdda sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ outp reset to vdda in the high half; 0.26u L against dL
XM8 outn clkb vdda vdda sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XM7
XM5 mp clkb vdda vdda sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input drain reset to vdda (the far rail) in the high half, so the integration starts from vdda at every common mode
XM6 mn clkb vdda vdda sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XM5
* output buffers: three minimum inverters a side, so that two inverters' gain stands between
* the SR latch and the latch node and the SR latch's flip does not kick the latch node (the
* memory of doc/failures.md 20); outp and outn see the same load whatever the SR state.
XB1 pa outp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small, so the latch node stays light
XB2 pa outp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1b pb pa vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ isolating stage: its input load never changes
XB2b pb pa vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1c sp pb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the SR latch (2 gates, 1 fF)
XB2c sp pb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB3 na outn vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XB1
XB4 na outn vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3b nb na vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XB1b
XB4b nb na vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3c sn nb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XB1c
XB4c sn nb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NOR SR latch: sp high (outp low: vin > vdac) sets dn = 1, sn high sets dn = 0, both low holds
XS1 dn sn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR2 NMOS 1u, PMOS series pair 6u: drives dnand (about 60 fF of extracted wire and the mux) in time at slow (10.5 ns at slow with 0.5u / 1u)
XS2 dn dnb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3 dn dnb s1 vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ NOR2 PMOS series pair, 6x the NMOS: dn rises through two PMOS after dnb falls (3u took 1.1 ns from sp to dout at ss, 1.08 V, 85 C)
XS4 s1 sn vdda vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XS5 dnb sp vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS6 dnb dn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7 dnb dn s2 vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ dnb drives only the latch's own gates: 3u
XS8 s2 sp vdda vdda sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends cmp_nand3
