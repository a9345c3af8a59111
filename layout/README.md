# layout: the drawn comparator core

`make layout` runs `layout/cmp_core.py`, which writes `build/gds/cmp_core.gds` (never committed)
from the schematic netlists: `ip/cmp_core.spice` and the four subcircuits it uses (cmp_nand3,
cmp_nor3, range_det, mux_tg). It needs `$PDK_ROOT`, KLayout's Python module (in `$PYTHON_EXE`, or
else the running Python) for the kit's PCells, and gdstk. `signoff/cmp_core.toml` judges the GDS
(DRC, LVS, extraction, the core's decision-time row); `doc/cmp_core_layout.png` shows it.

## Scheme
- Devices: the kit's PCells (SG13_dev nmos, pmos, rppd), one cell a size, with ng as the
  PCell's fingers; each cell is checked (gate area W x L, one gate a finger, a contact on every
  source/drain strip; a resistor's body area) before use, since the PCells draw broken devices
  without a word.
- Rows: every row is centred on one vertical axis and its right half is drawn mirrored, so both
  latches are mirror images about that axis. The rows of matched structures are listed in
  `PLACE` (per block, bottom to top): each input pair and each cross-coupled pair in ABBA order
  (`XM3/1` is half of XM3) with a dummy at each end (every terminal on the bulk, so LVS drops it).
  The other devices of a group of blocks (`ORDER`) fill rows of one type and bulk, in netlist
  order, up to 72 um long. A row's bulk is its rail: a ptap1 strip under NMOS and resistors, an
  ntap1 strip (1 um wide) in the row's NWell under PMOS. A PMOS row whose bulk is not vdda gets an
  NWell of its own, 1.8 um from one of another net, with its rail taken up to that net.
- Wiring: source and drain strips on the rail's net drop to it on Metal1. Every other terminal
  rises on Metal2 into the channel above its row; each net has one Metal3 track a channel
  (left-edge algorithm) and, if it is in more than one channel or is a port, one Metal4 trunk.
  vdda and vssa are 2 um Metal2 straps at the left and right edges, fed by every rail and by
  their tracks. vin and vdk are a matched pair: in both input-pair channels, tracks of equal
  length with an empty track and a vssa track on each side (vssa, -, vin, -, vssa, -, vdk, -,
  vssa, their order swapped in the second channel), and Metal4 trunks of equal length at -0.75
  and +0.75 um from the axis between vssa trunks at 0 and +-1.5 um.
- Ports: labelled on their Metal4 trunks (vdda, vssa on the straps), to be reached from Metal5.

## When the netlists change
Rerun `make layout`. Devices not named in `PLACE` are placed and wired without an edit. A name in
`PLACE` that a netlist no longer holds is skipped with a warning: edit that row (for example the
new input pairs' and tail devices' names, or `~` on a device to flip it). A subcircuit other than
the four above is added to `FILES`; an element other than a thin-oxide MOS, an unbent rppd or a
cparasitic (not drawn) stops the script with its name.

## Figures
From `make layout` and `signoff run signoff/cmp_core.toml --only drc,lvs,pex -v` (signoff 1.6c),
on the netlists in ip/ as this file was written (cmp_core with its fnand gate), with their
estimated wire loads (cparasitic) removed, which LVS
needs: 170 devices in 22 rows, 89.2 x 154.5 um (cmp_core.area_um2 = 13774); DRC no violation;
LVS 170 devices and 17 ports match; cmp_core.wiring_fF = 960.3. Wiring capacitance a net, from
`signoff extract` (all of a net's capacitors summed): vin 13.7 fF, vdk 13.4 fF, vdac 33.1 fF,
clk 56.5 fF, dnand 69.1 fF, dnor 43.1 fF, sel 8.7 fF, dout 3.3 fF; latch outputs cmp_nand3
outp 21.0 / outn 20.0 fF, cmp_nor3 outp 33.2 / outn 28.6 fF (not yet balanced: the placement is
mirrored, the routing is not; cmp_nor3's outp couples 8.9 fF to mp, its outn 5.9 fF to clkr).
