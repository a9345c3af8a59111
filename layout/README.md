# layout: the drawn comparator core

`make layout` runs `layout/cmp_core.py`, which writes `build/gds/cmp_core.gds` (never committed)
from the schematic netlists: `ip/cmp_core.spice` and the four subcircuits it uses (cmp_nand3,
cmp_nor3, range_det, mux_tg). It needs `$PDK_ROOT`, KLayout's Python module (in `$PYTHON_EXE`, or
else the running Python) for the kit's PCells, and gdstk. `signoff/cmp_core.toml` judges the GDS
(DRC, LVS, extraction, the core's decision-time row); `doc/cmp_core_layout.png` shows it
(`make layout-png`, layout/png.py).

## Scheme
- Devices: the kit's PCells (SG13_dev nmos, pmos, rppd, rhigh, cmim), one cell a size, with ng
  as the PCell's fingers; each cell is checked (gate area W x L, one gate a finger, a contact on
  every source/drain strip; a resistor's body area; a MIM's area) before use, since the PCells
  draw broken devices without a word. Resistors are drawn straight (b = 0) at any length, ends
  left and right; a MIM sits in a row of its own with its two plates brought up beside each
  other above it (top plate: a TopMetal1 tab, TopVia1 to a Metal5 island; bottom plate: a
  Metal5 tab; each a via stack down to Metal2). A MIM's top plate is its first node, as LVS
  reads it.
- Rows: every row is centred on one vertical axis and its right half is drawn mirrored, so both
  latches are mirror images about that axis. The rows of matched structures are listed in
  `PLACE` (per block, bottom to top): each input pair and each cross-coupled pair in ABBA order
  (`XM3/1` is half of XM3) with a dummy at each end (every terminal on the bulk, so LVS drops it;
  a dummy copies its nearer real neighbour, the one nearer the middle on a tie, so the row stays
  its own mirror image), the tails (two halves on the axis, in a row of their own), the
  integration capacitors as a mirrored pair. The other devices of a group of blocks (`ORDER`)
  fill rows of one type and bulk, in netlist order, up to 72 um long (86 um of resistors). A
  row's bulk is its rail: a ptap1 strip under NMOS and resistors, an ntap1 strip (1 um wide) in
  the row's NWell under PMOS.
  A PMOS row whose bulk is not vdda gets an NWell of its own, 1.8 um from one of another net,
  with its rail taken up to that net; a PLACE row may hold two such NWells side by side, 4 um
  apart across the axis, each with its own rail (taken up at the row's outer ends).
- Wiring: source and drain strips on the rail's net drop to it on Metal1. Every other terminal
  rises on Metal2 into the channel above its row; each net has one Metal3 track a channel
  (left-edge algorithm) and, if it is in more than one channel or is a port, one Metal4 trunk.
  vdda and vssa are 2 um Metal2 straps at the left and right edges, fed by every rail and by
  their tracks. vin and vdk are a matched pair: in both input-pair channels, tracks of equal
  length with an empty track and a vssa track on each side (vssa, -, vin, -, vssa, -, vdk, -,
  vssa, their order swapped in the second channel), and Metal4 trunks of equal length at -0.75
  and +0.75 um from the axis between vssa trunks at 0 and +-1.5 um.
- Latch pairs (`PAIRS`: outp/outn, mp/mn, sp/sn, pa/na, pb/nb, wp/wn in each latch): in a
  channel, the two tracks of a pair get mirror-image extents; the pairs whose tracks meet are
  nested as a block (a_2, a_1, [c], b_1, b_2: each side has the mirror image of the other's
  neighbours; [c] is a pair whose extents do not meet, both on one track), between two vssa
  shield tracks one empty track away, and the side that was lower so far goes above. All of a
  pair's stubs rise to the upper of its two tracks, so both sides carry as much Metal2. Their
  Metal4 trunks stand at mirror-image columns, 2.5 um or more from other nets' trunks, and the
  first other net to pass a latch takes the axis. The cross pairs' ABBA order alternates
  between the two rows of a latch (outp's devices outer in one, outn's in the other), and the
  tails sit in rows of their own: beside the inner cross devices a tail's clock gate loaded the
  inner side only.
- The range detector (`XD` in `PLACE`) has two short rows of its own, NMOS and PMOS in signal
  order (stage 1 and the OAI21 with their starvers, the flop, the clock inverters), so that its
  slow, current-starved nodes stay short. Those nodes (`QUIET`: det, g, m, mb and the V_LO
  gate's g2) never take a Metal3 track beside one of a net that switches hard (`LOUD`: clk and
  the clock phases, the latch, SR and mux outputs, sel) where their extents meet, and their
  Metal4 trunks keep 2.5 um from such trunks (doc/failures.md 38: det had 5.8 fF to clk).
- Ports: labelled on their Metal4 trunks (vdda, vssa on the straps), to be reached from Metal5
  (the MIM rows excepted: their Metal5 is the bottom plates).

## What is matched and how
- cmp_nand3: input fingers ABBA with a dummy at each end (XM1a, XM2a, XM2b, XM1b), so each
  side's centroid is on the axis (common-centroid in x); the cross NMOS XM3/XM4 and the cross
  PMOS XM9/XM10 ABBA with dummies, in opposite orders; the tail XM0 as two halves on the axis;
  XCx1/XCx2 a mirrored pair; resets, buffers and the SR latch mirrored (a side each).
- cmp_nor3: the vin fingers XM1a/XM1b in the NWell wp left of the axis, the vdac fingers
  XM2a/XM2b in wn, its mirror image, with a dummy at each end of each well. Each side is
  common-centroid only about its own well's middle: the two sides' centroids are mirror images
  at +-5.0 um, not common, so a gradient along x is not cancelled there (splitting each well
  in two, crossed over two rows, would be; not done). The cross PMOS XM3/XM4 and cross NMOS
  XM9/XM10 ABBA with dummies, in opposite orders; the tail XT as two halves on the axis;
  XCi1/XCi2 and the well capacitors mirrored pairs; resets, buffers and SR latch mirrored.
- Not matched: the trim's bit inverters, tap switches and ladder (rows in netlist order), the V_LO
  gate, range detector and mux; the supply straps (vdda left, vssa right) and the other nets'
  tracks and trunks are not mirror images.

## When the netlists change
Rerun `make layout`. Devices not named in `PLACE` are placed and wired without an edit. A name in
`PLACE` that a netlist no longer holds is skipped with a warning: edit that row (for example the
new input pairs' and tail devices' names, or `~` on a device to flip it). A subcircuit other than
the four above is added to `FILES`; an element other than a thin-oxide MOS, an unbent rppd or
rhigh, a cap_cmim 2.3 um wide or more, or a cparasitic (not drawn) stops the script with its
name.

## Figures
From `make layout` and `signoff run signoff/cmp_core.toml --only drc,lvs,pex -v` (signoff 1.6c),
on the netlists in ip/ as this file was written (cmp_nor3 with the back-gate trim whose ladder
still has four 198 um rhigh pieces, each drawn straight across the whole cell; cmp_nand3 with
XM0 and XCx1/2), with their estimated wire loads (cparasitic) removed, which LVS needs: 193
devices in 24 rows, 208.7 x 228.4 um (cmp_core.area_um2 = 47665, most of it the long ladder
rows and the two 0.6 pF well capacitors); DRC no violation; LVS 193 devices and 17 ports match;
cmp_core.wiring_fF = 1194.3. A ladder of 40 um pieces (the same netlist with the four long
pieces cut into twenty of 39.64 um, in a scratch copy) came out at 209 devices in 30 rows,
91.3 x 263.3 um, DRC and LVS clean. Wiring capacitance a net, from `signoff extract` (all of a net's
capacitors in the extracted netlist summed): vin 15.4 fF, vdk 15.5 fF, vdac 33.1 fF, clk
57.3 fF, dnand 56.0 fF, dnor 50.6 fF, sel 8.7 fF, dout 3.3 fF. Latch pairs: cmp_nand3 outp 20.5
/ outn 20.8 fF, mp 20.5 / mn 20.4 fF, sp 12.7 / sn 12.7 fF; cmp_nor3 outp 15.5 / outn 15.6 fF,
mp 16.5 / mn 16.7 fF, sp 4.1 / sn 4.1 fF, wells wp 27.6 / wn 28.5 fF. The first cut (mirrored
placement, unmirrored routing) had cmp_nor3's outp at 33.2 fF against outn's 28.6 fF.
