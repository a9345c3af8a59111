#!/usr/bin/env python3
"""cmp_core layout: the kit's PCells in rows, wired in channels, drawn from the schematic netlists.

Usage: python3 layout/cmp_core.py [OUT.gds]   (default build/gds/cmp_core.gds; needs $PDK_ROOT)

Scheme. The netlists (ip/cmp_core.spice and the subcircuits it uses) are flattened. Each block's
devices go in rows: first the rows of PLACE (matched structures), then the block's other devices
in rows of one type and bulk, in netlist order. Every row is centred on one vertical axis and its
right half is mirrored, so both latches are mirror images about that axis. A row has a substrate
tie strip (ptap1; ntap1 in its own NWell for PMOS) as its rail at the bottom; source and drain
fingers on the rail's net drop to it on Metal1. A PMOS row of PLACE may hold two NWells of
different nets side by side (4 um apart at the axis), each with its own rail. MIM capacitors
(cmim) sit in rows of their own, their two plates brought up to Metal2 by a via stack above
the MIM. Every other terminal rises on Metal2 into the routing channel above its row, where each
net has one Metal3 track (left-edge algorithm); nets in more than one channel, and ports, get
one Metal4 trunk. A latch's mirrored pairs of nets (outp/outn, mp/mn, ...) get tracks of
mirror-image extent, nested as a block between two vssa shield tracks, stubs that all rise to
the block's upper track of the two, and Metal4 trunks at mirror-image columns, kept 2.5 um from
other nets' trunks. vdda and vssa run on wide Metal2 straps at the left and right edges. vin and
vdk run as a matched pair: equal Metal3 tracks and Metal4 trunks between vssa shields, symmetric
about the axis. Ports are labelled on their Metal4 trunks.
"""
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "cmp_core"
FILES = ["cmp_core", "cmp_nand3", "cmp_nor3", "range_det", "mux_tg"]
SUPPLY = {"vdda": "pmos", "vssa": "nmos"}  # supply net: the type whose bulk it is
RES = ("rppd", "rhigh")  # straight poly resistors: ends left and right, a ptap1 rail below
MATCHED = ("vin", "vdk")  # routed as a matched pair between vssa shields
# Rows of matched structures, bottom to top in each block. 'XM3/1' is half of XM3 (w or ng
# halved), 'dummy' a copy of its neighbour with every terminal on the bulk (shorted, LVS drops
# it). A row's right half is drawn mirrored. Devices not named here fill rows of their own.
PLACE = {
    "XR": [  # cmp_nor3, under cmp_nand3: its trim and SR latch next to the mux, its input pair on top
        ["others"],  # the trim: bit inverters, tap switches, ladder, well capacitors (a mirrored pair)
        ["XBp1n", "XBp2n", "XBp3n", "XS8", "XS7", "XS3", "XS4", "XBn3n", "XBn2n", "XBn1n"],
        ["XBp1p", "XBp2p", "XBp3p", "XS5", "XS6", "XS2", "XS1", "XBn3p", "XBn2p", "XBn1p"],
        ["XR1", "XM7", "dummy", "XM10/1", "XM9/1", "XM9/2", "XM10/2", "dummy", "XM8", "XR2"],  # outn outer here, outp in the row above
        ["XCi1", "XCi2"],  # integration capacitors, mirrored
        ["dummy", "XM3/1", "XM4/1", "XM4/2", "XM3/2", "dummy"],  # cross PMOS ABBA
        ["XT/1", "XT/2"],  # the tail on the axis, in a row of its own (beside a cross pair it coupled the clock to the inner side)
        # input fingers: the vin pair's NWell (wp) left, the vdac pair's (wn) its mirror image right
        ["dummy", "XM1a", "XM1b", "dummy", "dummy", "XM2b", "XM2a", "dummy"],
    ],
    "XD": [  # range_det in two short rows of its own, in signal order, so that g, det, m and mb stay short:
        # stage 1 and the OAI21 (its starvers at the left end), the flop, the clock inverters
        ["XN2f", "XN2i", "XN2a", "XN2r", "XN1c", "XN1b", "XN1a", "XN2g", "XNt1", "XNt2", "XNi1", "XNf1", "XNi2", "XNf2",
         "XNt3", "XNi3", "XNi4", "XNt4", "XNi5", "XNc1", "XNc2"],
        ["XP2h", "XP2i", "XP2a", "XP2r", "XP1c", "XP1b", "XP1a", "XP2g", "XPt1", "XPt2", "XPi1", "XPf1", "XPi2", "XPf2",
         "XPt3", "XPi3", "XPi4", "XPt4", "XPi5", "XPc1", "XPc2"],
    ],
    "XN": [  # cmp_nand3: its input pair at the bottom, next to cmp_nor3's; its NMOS stack
        ["dummy", "XM1a", "~XM2a", "~XM2b", "XM1b", "dummy"],  # input ABBA, the tail, the cross NMOS
        # the tail on the axis, the regeneration tail's halves beside it, its trigger's NMOS at the ends
        ["XBSn2", "XBT2/1", "XBT1/1", "XM0/1", "XM0/2", "XBT1/2", "XBT2/2", "XBSn1"],
        ["dummy", "XM4/1", "XM3/1", "XM3/2", "XM4/2", "dummy"],  # outn, mn outer (outp, mp in the rows next to it)
        ["XCx1", "XCx2"],  # integration capacitors, mirrored
        ["XBSp1", "XM5", "XM7", "dummy", "XM9/1", "XM10/1", "XM10/2", "XM9/2", "dummy", "XM8", "XM6", "XBSp2"],  # the trigger's PMOS beside the mp / mn resets
        ["XB2", "XB2b", "XB2c", "XS4", "XS3", "XMi2", "XS7", "XS8", "XB4c", "XB4b", "XB4"],
        ["XB1", "XB1b", "XB1c", "XS1", "XS2", "XMi1", "XS6", "XS5", "XB3c", "XB3b", "XB3"],
    ],
}
# Groups of blocks, bottom to top ("" is cmp_core's own devices); a group's other devices share rows
ORDER = [["XM", "XD", ""], ["XR"], ["XN"]]
ROW_MAX = 72_000  # nm: longest automatic row
ROW_MAX_RES = 86_000  # the same, of resistors: two 40 um pieces, within the width the latches need

# Layers (GDS layer, datatype) and sizes in nm, from the kit's rules
L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0),
         v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), nwell=(31, 0))
LABEL = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
COL = 500          # centre to centre of two terminal columns of different devices
SS = 550           # the same, for two source/drain columns (their Activ 0.21 um apart)
PAD = 145          # half a Via1 landing (0.19 um via, 0.05 um enclosure)
HW = 100           # half a Metal2/3/4 wire
TRACK = 410        # Metal3 track pitch, Metal4 trunk pitch 500
TAP_GAP = {"nmos": 500, "pmos": 800, "rppd": 800, "rhigh": 800, "cmim": 1000}  # tap Activ to device (ntap1's nBuLay to P+: NBL.f)
TAP_W = {"nmos": 600, "pmos": 1000, "rppd": 600, "rhigh": 600, "cmim": 0}    # ntap1 1 um wide (NBL.a); a MIM row has no rail
WELL_GAP = 4000    # between two NWells of different nets in one row: 1.8 um of well space (NW.b1) and the taps
MIM_C = 600        # Metal5 around the MIM (MIM.c)
PAIR_KEEP = 2500   # a trunk of a latch's mirrored pair to one of another net
# The range detector's slow, current-starved nodes (a few uA into tens of fF) and the nets that
# switch hard beside them: never on neighbouring Metal3 tracks, and their Metal4 trunks 2.5 um
# apart. On the first drawing the detector's output det sat beside clk (5.8 fF) and its
# devices were spread over 72 um rows: det settled too late at slow (doc/failures.md).
QUIET = re.compile(r"^XD/(det|g|m|mb)$|^g2$")
LOUD = re.compile(r"(^|/)(clk|clkx|clkn3|ck|ckb|dnand|dnor|dout|sel|selb|outp|outn|y|ym)$")


def net_kind(net):
    """+1 for a quiet net, -1 for a loud one, 0 for the rest."""
    return 1 if QUIET.search(net) else -1 if LOUD.search(net) else 0


PAIRS = [("outp", "outn"), ("mp", "mn"), ("sp", "sn"), ("pa", "na"), ("pb", "nb"), ("wp", "wn")]  # a latch's mirrored nets
STRAP = 2_000      # supply strap width


def die(message):
    sys.exit(f"layout/cmp_core.py: {message}")


# ---------------------------------------------------------------- netlist
def read_netlists():
    subckts = {}
    for name in FILES:
        text = (ROOT / "ip" / f"{name}.spice").read_text()
        text = re.sub(r"\n\+", " ", text)
        body = None
        for line in text.split("\n"):
            line = re.sub(r"\s\$.*", "", line).strip()
            if not line or line[0] == "*":
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                body = subckts.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w], "elements": []})["elements"]
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                nodes = [w for w in words[1:] if "=" not in w]
                values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                body.append((words[0], nodes[:-1], nodes[-1], values))
    return subckts


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(match[1]) * scale.get(match[2][:1], 1.0)


def flatten(subckts, name, prefix="", nets=None):
    """[(device name, type, {d g s b: net}, w nm, l nm, ng)], with nets of the top cell's names."""
    ports, devices = subckts[name]["ports"], []
    nets = nets or {p: p for p in ports}
    net = lambda n: nets.get(n) or (prefix + n)
    for element, nodes, model, values in subckts[name]["elements"]:
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], map(net, nodes)))
            devices += flatten(subckts, model, f"{prefix}{element}/", inner)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l, ng = round(number(values["w"]) * 1e9), round(number(values["l"]) * 1e9), int(values.get("ng", "1"))
            devices.append((prefix + element, model[-4:], dict(zip("dgsb", map(net, nodes))), w, l, ng))
        elif model in RES:  # ends 1 and 2 as drain and source, bn (the substrate) as bulk
            if number(values.get("b", "0")) != 0:
                die(f"{prefix}{element}: a bent {model} (b > 0) is not drawn yet")
            w, l = round(number(values["w"]) * 1e9), round(number(values["l"]) * 1e9)
            devices.append((prefix + element, model, dict(zip("dsb", map(net, nodes))), w, l, 1))
        elif model == "cap_cmim":  # top plate (PLUS, TopMetal1) first, bottom plate (MINUS, Metal5)
            w, l = round(number(values["w"]) * 1e9), round(number(values["l"]) * 1e9)
            devices.append((prefix + element, "cmim", dict(zip("pm", map(net, nodes))), w, l, 1))
        elif model != "cparasitic":  # the schematic's estimated wire loads are not drawn
            die(f"{prefix}{element}: no drawing for {model} yet")
    return devices


# ---------------------------------------------------------------- PCells (KLayout)
def pcell_name(kind, w, l, ng):
    return f"{kind}_w{w}_l{l}_ng{ng}"


def make_pcells(variants, path):
    """Each variant from the kit's PCell, one at a time, in KLayout's Python; then checked."""
    script = r'''
import json, os, sys
K = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", K)
sys.path += [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib
jobs, out = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout(); layout.dbu = 0.001
for name, pcell, params in jobs:
    one = db.Layout(); one.dbu = 0.001
    cell = one.create_cell(pcell, "SG13_dev", params)
    flat = one.create_cell(name); flat.copy_tree(cell); flat.flatten(True)
    if pcell in ("rppd", "rhigh"):  # its ends left and right, as a transistor's source and drain
        flat.transform(db.Trans(db.Trans.R270))
        box = flat.bbox(); flat.transform(db.Trans(0, -box.bottom))
    target = layout.create_cell(name); target.copy_tree(flat)
layout.write(out)
'''
    python = os.environ.get("PYTHON_EXE") or sys.executable
    jobs = [[name, kind, params] for name, (kind, params) in variants.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    # the kit's PCell library writes and removes fixed names in the temporary folder: a folder
    # of its own a build, so that two builds at once (signoff's faults) do not race
    with tempfile.TemporaryDirectory(prefix="cmp_core_pcells_") as tmp:
        env = dict(os.environ, TMPDIR=tmp)
        subprocess.run([python, "-c", script, json.dumps(jobs), str(path)], check=True, env=env)


def geometry(cell, kind, w, l, ng):
    """Strips (x, bottom, top), finger x ranges and Activ box of a MOS cell, checked against its sizes."""
    boxes = {}
    for polygon in cell.get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = tuple(round(v * 1000) for v in (x0, y0, x1, y1))
        boxes.setdefault((polygon.layer, polygon.datatype), set()).add(box)
    if kind == "cmim":  # MIM (36/0) from (0, 0) to (w, l); two pins above it: top plate (TopMetal1 tab down
        # to a Metal5 island by TopVia1) at the middle, bottom plate (a Metal5 tab) 1.4 um to its left
        mim = boxes[(36, 0)]
        (b,) = mim
        if w < 2300:  # the bottom plate's tab and the top plate's island side by side above it
            die(f"a cmim narrower than 2.3 um (w={w} nm) is not drawn yet")
        if abs((b[2] - b[0]) * (b[3] - b[1]) - w * l) > 0.01 * w * l:
            die(f"the kit's cmim PCell drew a broken capacitor for w={w} l={l} nm")
        y_pin = l + MIM_C + 600 + 310
        return dict(strips=[], fingers=[], pins=[(w // 2, "p"), (w // 2 - 1400, "m")], pin_y=y_pin, top=y_pin + 630,
                    box=(-MIM_C, -MIM_C, w + MIM_C, l + MIM_C), tm1=sorted(boxes[(126, 0)])[0])
    if kind in RES:  # the body (PolyRes) and its two contacted ends on Metal1
        body = boxes[(128, 0)]
        ends = sorted(boxes[L["m1"]])
        (b,) = body
        if len(ends) != 2 or abs((b[2] - b[0]) * (b[3] - b[1]) - w * l) > 0.01 * w * l:
            die(f"the kit's {kind} PCell drew a broken resistor for w={w} l={l} nm")
        return dict(strips=[((e[0] + e[2]) // 2, e[1], e[3]) for e in ends], fingers=[], top=max(e[3] for e in ends),
                    box=(min(e[0] for e in ends) - 400, b[1], max(e[2] for e in ends) + 400, b[3]), via_y=[(e[1] + e[3]) // 2 for e in ends])
    activ = boxes[L["activ"]]
    box = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ), max(b[3] for b in activ))
    fingers = sorted(b for b in boxes[L["poly"]])
    strips = sorted({(b[0], b[1], b[2], b[3]) for b in boxes[L["m1"]]})
    contacts = boxes.get(L["cont"], set())
    overlap = lambda f, a: max(0, min(f[2], a[2]) - max(f[0], a[0])) * max(0, min(f[3], a[3]) - max(f[1], a[1]))
    channel = sum(max(overlap(f, a) for a in activ) for f in fingers)
    if len(fingers) != ng or len(strips) != ng + 1 or abs(channel - w * l) > 0.01 * w * l or any(
            not any(c[0] >= s[0] and c[2] <= s[2] for c in contacts) for s in strips):
        die(f"the kit's {kind} PCell drew a broken device for w={w} l={l} ng={ng} nm")
    top = max(box[3], max(s[3] for s in strips))
    return dict(strips=[((s[0] + s[2]) // 2, s[1], s[3]) for s in strips], fingers=[(f[0], f[2], f[1], f[3]) for f in fingers],
                top=top, box=box, via_y=[top - PAD] * len(strips))


# ---------------------------------------------------------------- placement
def expand(devices):
    """Rows, bottom to top: [(block, kind, bulk, [(name, kind, nets, w, l, ng)])]."""
    by_name = {d[0]: d for d in devices}
    placed, rows = set(), []

    def listed(block, row):
        items = []
        for token in row:
            flip = token.startswith("~")
            base, _, half = token.lstrip("~").partition("/")
            name = f"{block}/{base}" if block else base
            if token == "dummy":
                items.append(None)
            elif name not in by_name:  # a netlist changed: draw the rest, and say so
                print(f"layout/cmp_core.py: warning: PLACE names {token} in {block or TOP}, which is not in its netlist", file=sys.stderr)
            else:
                d = by_name[name]
                if name in placed and not half or f"{name}/{half}" in {i[0] for i in items if i}:
                    die(f"PLACE draws {token} of {block or TOP} twice")
                if half and d[5] > 1 and d[5] % 2:
                    die(f"{name}: an odd ng cannot be halved")
                items.append(((f"{name}/{half}", d[1], d[2], d[3] // 2, d[4], max(1, d[5] // 2)) if half else d) + (flip,))
                placed.add(name)
        real = list(items)
        for i, d in enumerate(items):  # a dummy copies its nearest device (of two, the one nearer the
            if d is None:                # row's middle, so that the row stays its own mirror image), every terminal on the bulk
                near = next(real[j] for j in sorted(range(len(items)), key=lambda j: (abs(j - i), abs(2 * j - len(items) + 1)))
                            if real[j])
                b = near[2]["b"]
                items[i] = (f"dummy{len(rows)}_{i}", near[1], dict(d=b, g=b, s=b, b=b), near[3], near[4], near[5], False)
        kinds = {d[1] for d in items}
        bulks = [b for i, b in enumerate(d[2].get("b") for d in items) if not i or b != items[i - 1][2].get("b")]
        if len(kinds) > 1 or len(bulks) != len(set(bulks)) or len(bulks) > 1 and kinds != {"pmos"}:
            die(f"a PLACE row of {block or TOP} mixes types, or bulks other than PMOS wells side by side: {sorted(kinds)} {bulks}")
        if items:
            rows.append((block, kinds.pop(), bulks[0], items))

    def others(group, named):
        rest = {}
        for d in devices:
            if d[0] not in placed | named and (d[0].rsplit("/", 1)[0] if "/" in d[0] else "") in group:
                rest.setdefault((d[1], d[2].get("b")), []).append(d)
        for (kind, bulk), items in sorted(rest.items(), key=lambda kv: (kv[0][0], kv[0][1] or "")):
            row, width, most = [], 0, ROW_MAX_RES if kind in RES else ROW_MAX
            for d in items + [None]:
                step = ((COL + d[5] * (d[4] + 400) if d[1] in ("nmos", "pmos") else d[4] + 2200 if d[1] in RES
                         else d[3] + 2 * MIM_C + 1000) if d else most)
                if row and width + step > most:
                    rows.append((group[0], kind, bulk, row))
                    placed.update(d[0] for d in row)
                    row, width = [], 0
                row.append(d and d + (False,))
                width += step

    for group in ORDER:
        named = {(f"{b}/" if b else "") + t.lstrip("~").partition("/")[0] for b in group for row in PLACE.get(b, []) for t in row}
        for block in group:
            for row in PLACE.get(block, []):
                if row == ["others"]:  # the group's unlisted devices go here
                    others(group, named)
                else:
                    listed(block, row)
        others(group, named)
    missing = {d[0] for d in devices} - placed
    if missing:
        die(f"devices not placed: {sorted(missing)}")
    return rows


def place_row(items, cells):
    """Columns and device placements of one row, centred on x = 0, its right half mirrored."""
    cursor, placed = 0, []
    for i, (name, kind, nets, w, l, ng, flip) in enumerate(items):
        mirrored = (i >= (len(items) + 1) // 2) != flip
        g = cells[pcell_name(kind, w, l, ng)]["geo"]
        sx = [s[0] for s in g["strips"]]
        if i and items[i - 1][2].get("b") != nets.get("b"):  # two NWells of different nets
            cursor += WELL_GAP
        if kind == "cmim":  # mirrored like a transistor; 1 um of Metal5 space to the next
            ox = cursor - g["box"][0] if not mirrored else cursor + g["box"][2]
            xmap = (lambda x, ox=ox: ox + x) if not mirrored else (lambda x, ox=ox: ox - x)
            placed.append(dict(name=name, kind=kind, nets=nets, cell=pcell_name(kind, w, l, ng), ox=ox, mirrored=mirrored, gx=None,
                               xmap=xmap, geo=g))
            cursor += g["box"][2] - g["box"][0] + 1000
            continue
        if kind in RES:  # no gate column; its ends' Metal1 far from the next one's
            ox = cursor - g["box"][0]
            placed.append(dict(name=name, kind=kind, nets=nets, cell=pcell_name(kind, w, l, ng), ox=ox, mirrored=False, gx=None,
                               xmap=lambda x, ox=ox: ox + x, geo=g))
            cursor = ox + g["box"][2] + COL
            continue
        if not mirrored:
            gx = cursor
            ox = gx + COL - sx[0]
            xmap = lambda x, ox=ox: ox + x
            cursor = ox + sx[-1] + COL
        else:
            cursor += SS - COL if placed and placed[-1]["mirrored"] is False else 0
            ox = cursor + sx[-1]
            xmap = lambda x, ox=ox: ox - x
            gx = ox - sx[0] + COL
            cursor = gx + COL
        placed.append(dict(name=name, kind=kind, nets=nets, cell=pcell_name(kind, w, l, ng), ox=ox, mirrored=mirrored, gx=gx, xmap=xmap, geo=g))
    shift = -(cursor - (COL if placed[-1]["kind"] != "cmim" else 1000)) // 2
    for p in placed:
        p["ox"] += shift
        if p["kind"] == "cmim":
            p["gx"] = p["xmap"]((p["geo"]["box"][0] + p["geo"]["box"][2]) // 2) + shift
        else:
            p["gx"] = p["gx"] + shift if p["gx"] is not None else p["xmap"](p["geo"]["strips"][0][0]) + shift
        p["xmap"] = (lambda f, s: (lambda x: f(x) + s))(p["xmap"], shift)
    return placed


# ---------------------------------------------------------------- routing helpers
def assign_tracks(ivals, pairs, reserved=()):
    """Tracks for {net: (lo, hi)}. The mirrored pairs (a, b) first, nested as a block from the
    lowest free track: a_m .. a_1 [c] b_1 .. b_m, the first pair innermost, so that each side
    has the mirror image of the other's neighbours; [c] is one pair whose extents do not meet
    (both on one track). A vssa shield track, one empty track away, below and above the block
    ('vssa#s0', 'vssa#s1' in ivals; below, a reserved vssa track does), so that the outer two
    see the same. The other nets by the left-edge rule, above."""
    taken, found = {}, {}
    kind = net_kind
    gap = 2 * PAD + 210
    overlap = [(a, b) for a, b in pairs if not (ivals[a][1] + gap <= ivals[b][0] or ivals[b][1] + gap <= ivals[a][0])]
    apart = [(a, b) for a, b in pairs if (a, b) not in overlap]
    m, c = len(overlap), 1 if apart else 0
    block = set()
    if pairs:
        if reserved:
            base = max(reserved) + 2
        else:
            base = 2
            found["vssa#s0"] = 0
        for i, (a, b) in enumerate(overlap):
            found[a], found[b] = base + m - 1 - i, base + m + c + i
        if apart:
            found[apart[0][0]] = found[apart[0][1]] = base + m
        found["vssa#s1"] = base + 2 * m + c + 1
        block = set(range(0 if not reserved else base - 1, base + 2 * m + c + 2))
    for net, t in found.items():
        taken.setdefault(t, []).append(ivals[net] + (net,))
    meets = lambda t, lo, hi: [n for l, h, n in taken.get(t, []) if not (hi + gap <= l or lo >= h + gap)]
    # a quiet net and a loud one never on neighbouring tracks where their extents meet
    apart_q = lambda t, lo, hi, net: kind(net) == 0 or all(kind(n) != -kind(net) for u in (t - 1, t + 1) for n in meets(u, lo, hi))
    fits = lambda t, lo, hi, net: t not in reserved and t not in block and not meets(t, lo, hi) and apart_q(t, lo, hi, net)
    for net, (lo, hi) in sorted(ivals.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        if net in found:
            continue
        t = 0
        while not fits(t, lo, hi, net):
            t += 1
        found[net] = t
        taken.setdefault(t, []).append((lo, hi, net))
    return found


def main():
    if not os.environ.get("PDK_ROOT"):
        die("PDK_ROOT is not set")
    import gdstk

    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/cmp_core.gds"
    subckts = read_netlists()
    devices = flatten(subckts, TOP)
    ports = subckts[TOP]["ports"]
    rows = expand(devices)

    # PCells, one cell a variant
    variants = {pcell_name(d[1], d[3], d[4], d[5]): (d[1], {"w": f"{d[3]}n", "l": f"{d[4]}n", "ng": str(d[5])}
                                                      if d[1] in ("nmos", "pmos") else {"w": f"{d[3]}n", "l": f"{d[4]}n", "b": "0"}
                                                      if d[1] in RES else {"w": f"{d[3]}n", "l": f"{d[4]}n"})
                for r in rows for d in r[3]}
    taps = {}
    lib_path = out.with_name(out.stem + "_devices.gds")
    make_pcells(variants, lib_path)
    lib = gdstk.read_gds(str(lib_path), unit=1e-6)
    cells = {c.name: {"cell": c} for c in lib.cells}
    for name, (kind, params) in variants.items():
        w, l, ng = (int(re.search(f"_{k}(\\d+)", name)[1]) for k in ("w", "l", "ng"))
        cells[name]["geo"] = geometry(cells[name]["cell"], kind, w, l, ng)

    top = gdstk.Cell(TOP)
    um = lambda v: v / 1000

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((um(min(x0, x1)), um(min(y0, y1))), (um(max(x0, x1)), um(max(y0, y1))), layer=layer[0], datatype=layer[1]))

    def via(layer, x, y):  # 0.19 um square
        rect(L[layer], x - 95, y - 95, x + 95, y + 95)

    # place every row: x from place_row, y later
    placed_rows = [(block, kind, bulk, place_row(items, cells)) for block, kind, bulk, items in rows]

    # pins a row: (net, x, source/drain, gate or rail, device); strips on the rail's net drop to it
    def segments(placed):  # runs of devices on one bulk: one rail (and NWell) each
        runs = []
        for p in placed:
            b = p["nets"].get("b")
            if runs and runs[-1][0] == b:
                runs[-1][1].append(p)
            else:
                runs.append((b, [p]))
        return runs

    row_pins = []
    for block, kind, bulk, placed in placed_rows:
        pins = []
        for p in placed:
            g = p["geo"]
            if kind == "cmim":
                p["strip_nets"] = []
                for x, t in g["pins"]:
                    pins.append((p["nets"][t], p["xmap"](x), "cap", p))
                continue
            strips = g["strips"] if not p["mirrored"] else g["strips"][::-1]
            names = ["s", "d"] * (len(g["strips"]) // 2 + 1)
            terminal = names[:len(g["strips"])]
            if p["mirrored"]:
                terminal = terminal[::-1]
            p["strip_nets"] = [p["nets"][t] for t in terminal]
            for (x, y0, y1), net in zip(strips, p["strip_nets"]):
                if net != p["nets"]["b"]:
                    pins.append((net, p["xmap"](x), "sd", p))
            if "g" in p["nets"]:
                pins.append((p["nets"]["g"], p["gx"], "g", p))
        runs = segments(placed)
        for i, (b, run) in enumerate(runs):
            if b is not None and b not in SUPPLY:  # an NWell of its own net: the rail rises at the row's outer end
                right = i == len(runs) - 1 and i > 0
                pins.append((b, max(p["gx"] for p in run) + 2 * COL if right else min(p["gx"] for p in run) - 2 * COL, "rail", None))
        row_pins.append(pins)

    # mirrored pairs of nets: a latch's two sides, each pair within one block
    all_nets = {n for pins in row_pins for n, *_ in pins}
    mate = {}
    for net in all_nets:
        head, _, tail = net.rpartition("/")
        for a, b in PAIRS:
            if tail == a and (head + "/" + b if head else b) in all_nets:
                other = head + "/" + b if head else b
                mate[net], mate[other] = other, net

    # channels and trunks
    nrows = len(placed_rows)
    channels_of = {}
    for k, pins in enumerate(row_pins):
        for net, x, _, _ in pins:
            channels_of.setdefault(net, set()).add(k)
    xs_of = {}
    for k, pins in enumerate(row_pins):
        for net, x, _, _ in pins:
            xs_of.setdefault(net, []).append(x)
    span = {}
    for net, ks in channels_of.items():
        if net in SUPPLY:
            continue
        if len(ks) > 1 or net in ports:
            span[net] = (min(ks), max(ks))
    # trunk columns: the matched pair and shields fixed on the axis, then the rest nearest their pins
    trunk_x, used = {}, []
    lo_m = min(min(channels_of[n]) for n in MATCHED)
    hi_m = max(max(channels_of[n]) for n in MATCHED)
    for i, net in enumerate(MATCHED):
        trunk_x[net] = (-1 if i == 0 else 1) * 750
        span[net] = (lo_m, hi_m)
    shields = [(x, (lo_m, hi_m)) for x in (-1500, 0, 1500)]
    used += [(x, s, True, 0) for x, s in shields] + [(trunk_x[n], span[n], True, 0) for n in MATCHED]
    for k, pins in enumerate(row_pins):  # a MIM's pin stack (Metal4 pad) in its row, under the trunks passing it
        used += [(x, (k - 0.5, k - 0.5), True, 0) for net, x, what, _ in pins if what == "cap"]
    # a trunk of a mirrored pair and one of another net keep 2.5 um apart, so that no net runs
    # close beside one side of a pair only; the first other net to pass a latch takes the axis;
    # a quiet trunk and a loud one keep as far apart
    kind = net_kind
    free_x = lambda x, lo, hi, sym, kd=0: all(abs(x - ux) >= (500 if sym == usym and kd * uk >= 0 else PAIR_KEEP)
                                              or s[1] < lo or s[0] > hi for ux, s, usym, uk in used)
    for net in sorted(span, key=lambda n: (-(span[n][1] - span[n][0]), n)):
        if net in trunk_x:
            continue
        xs = sorted(xs_of[net])
        want = xs[len(xs) // 2]
        lo, hi = span[net]
        other = mate.get(net) if mate.get(net) in span else None
        for step in range(-1, 4000):
            for x in (want + step * 500, want - step * 500) if step >= 0 else (0, 0):
                x = round(x / 250) * 250
                if other:  # the mate's trunk at the mirror image, both free
                    lo2, hi2 = span[other]
                    if abs(x) >= 250 and free_x(x, lo, hi, True, kind(net)) and free_x(-x, lo2, hi2, True, kind(other)):
                        break
                elif free_x(x, lo, hi, False, kind(net)):
                    break
            else:
                continue
            break
        trunk_x[net] = x
        used.append((x, span[net], bool(other), kind(net)))
        if other:
            trunk_x[other] = -x
            used.append((-x, span[other], True, kind(other)))

    xmin = min(min(p["gx"] for p in placed) for *_, placed in placed_rows) - 3 * COL
    xmax = max(max(p["gx"] for p in placed) for *_, placed in placed_rows) + 3 * COL
    for *_, placed in placed_rows:
        for p in placed:
            if p["kind"] == "cmim" or p["kind"] in RES:
                xmin = min(xmin, p["xmap"](p["geo"]["box"][0]) - 1000, p["xmap"](p["geo"]["box"][2]) - 1000)
                xmax = max(xmax, p["xmap"](p["geo"]["box"][0]) + 1000, p["xmap"](p["geo"]["box"][2]) + 1000)
    xmin = min(xmin, min(trunk_x.values()) - 3 * COL)
    xmax = max(xmax, max(trunk_x.values()) + 3 * COL)
    strap_l, strap_r = xmin - 1000 - STRAP, xmax + 1000 + STRAP

    # tracks a channel
    seen_pairs = {}
    tracks = []
    for k, pins in enumerate(row_pins):
        ivals = {}
        for net, x, _, _ in pins:
            lo, hi = ivals.get(net, (x, x))
            ivals[net] = (min(lo, x), max(hi, x))
        for net, (lo_k, hi_k) in span.items():
            if lo_k <= k <= hi_k and net in ivals:
                lo, hi = ivals.get(net, (trunk_x[net], trunk_x[net]))
                ivals[net] = (min(lo, trunk_x[net]), max(hi, trunk_x[net]))
        if "vssa" in ivals:
            ivals["vssa"] = (ivals["vssa"][0], strap_r)
        if "vdda" in ivals:
            ivals["vdda"] = (strap_l, ivals["vdda"][1])
        reserved, fixed = set(), {}
        if any(n in ivals for n in MATCHED):  # the pair's channel: vssa, -, vin, -, vssa, -, vdk, -, vssa
            lo = min(ivals[n][0] for n in MATCHED if n in ivals)
            hi = max(ivals[n][1] for n in MATCHED if n in ivals)
            lo, hi = min(lo, -1500), max(hi, 1500)
            order = list(MATCHED) if sum(1 for r in tracks if r["matched"]) % 2 == 0 else list(MATCHED)[::-1]
            fixed = {"vssa": 0, order[0]: 2, "vssa#": 4, order[1]: 6, "vssa##": 8}  # a free track between
            reserved = set(range(9))
            for n in MATCHED:
                ivals[n] = (lo, hi)
            ivals["vssa"] = (min(lo, ivals.get("vssa", (lo, hi))[0]), strap_r)
            ivals["vssa#"] = ivals["vssa##"] = (lo, strap_r)

        for net, (lo, hi) in list(ivals.items()):
            if hi - lo < 500 and net not in fixed:
                ivals[net] = (lo - 250, hi + 250)
        pairs = []
        for net in sorted(ivals):  # a mirrored pair: tracks of mirror-image extent, taken together
            other = mate.get(net)
            if other in ivals and net.rpartition("/")[2] in dict(PAIRS) and net not in fixed:
                a, b = ivals[net], ivals[other]
                lo, hi = min(a[0], -b[1]), max(a[1], -b[0])
                ivals[net], ivals[other] = (lo, hi), (-hi, -lo)
                pairs.append((net, other))
        rank = lambda n: next(i for i, (a, b) in enumerate(PAIRS) if n.rpartition("/")[2] in (a, b))
        pairs.sort(key=lambda ab: rank(ab[0]))  # outp/outn innermost
        count = {}
        for net, *_ in pins:
            count[net] = count.get(net, 0) + 1
        first = [a for a, _ in pairs]
        for i, (a, b) in enumerate(pairs):  # the side that was the lower one so far (by its pins' track heights) goes above
            if seen_pairs.get(a, 0) < 0:
                pairs[i] = (b, a)
        if pairs:  # the block's shields: as far left as any of it, to the vssa strap
            r = max(max(-ivals[n][0], ivals[n][1]) for ab in pairs for n in ab)
            if not reserved:
                ivals["vssa#s0"] = (-r, strap_r)
            ivals["vssa#s1"] = (-r, strap_r)
        free = assign_tracks({n: v for n, v in ivals.items() if n not in fixed}, pairs, reserved)
        for a in first:  # a's pins' track heights over its mate's, summed over the channels
            seen_pairs[a] = seen_pairs.get(a, 0) + count.get(a, 0) * free[a] - count.get(mate[a], 0) * free[mate[a]]
        tracks.append({"ivals": ivals, "track": {**free, **fixed}, "matched": bool(fixed)})

    # vertical stacking
    y, well = 3000, None
    row_y = []
    for k, (block, kind, bulk, placed) in enumerate(placed_rows):
        bulks = [b for b, _ in segments(placed)]
        if kind == "pmos" and well and (well[1] != bulks or len(bulks) > 1):  # NWells of two nets 1.8 um apart (NW.b1)
            y = max(y, well[0] + 1800 + 240)
        base = y
        yd = base + TAP_W[kind] + TAP_GAP[kind]
        top_dev = max(yd + p["geo"]["top"] for p in placed)
        ch = top_dev + 460 + 600
        n = max(tracks[k]["track"].values(), default=-1) + 1
        row_y.append(dict(base=base, yd=yd, ch=ch))
        y = ch + n * TRACK + 600
        if kind == "pmos":
            y = max(y, top_dev + 310 + 1000)
        well = (top_dev + 620, bulks) if kind == "pmos" else None
    ytop, ybot = y + 1500, 1500

    # draw rows
    for k, (block, kind, bulk, placed) in enumerate(placed_rows):
        ry = row_y[k]
        yd = ry["yd"]
        ymax = max(yd + p["geo"]["top"] for p in placed)
        runs = segments(placed) if kind != "cmim" else []
        for i, (bulk, run) in enumerate(runs):  # a rail (and an NWell) a run of one bulk
            x0 = min(min(p["gx"], p["xmap"](p["geo"]["box"][0]), p["xmap"](p["geo"]["box"][2])) for p in run) - 600
            x1 = max(max(p["gx"], p["xmap"](p["geo"]["box"][0]), p["xmap"](p["geo"]["box"][2])) for p in run) + 600
            if bulk not in SUPPLY:
                if i == len(runs) - 1 and i > 0:
                    x1 = max(x1, max(p["gx"] for p in run) + 2 * COL + 600)
                else:
                    x0 = min(x0, min(p["gx"] for p in run) - 2 * COL - 600)
            # tap strip (kit PCell, rotated): its cell is made below; the rail covers it on Metal1
            length = x1 - x0
            tap = ("ntap1" if kind == "pmos" else "ptap1", TAP_W[kind], length)
            taps.setdefault(tap, []).append((x0, ry["base"]))
            rail_x0 = strap_l if bulk == "vdda" else x0
            rail_x1 = strap_r if bulk == "vssa" else x1
            rect(L["m1"], rail_x0, ry["base"], rail_x1, ry["base"] + TAP_W[kind])
            if bulk in SUPPLY:
                sx = strap_l + STRAP // 2 if bulk == "vdda" else strap_r - STRAP // 2
                for j in (-1, 0, 1):
                    via("v1", sx + j * 480, ry["base"] + TAP_W[kind] // 2)
            if kind == "pmos":
                rect(L["nwell"], x0 - 310, ry["base"] - 240, x1 + 310, ymax + 620)
                rect(L["psd"], x0, yd - 300, x1, ymax + 180)
        for p in placed:
            g = p["geo"]
            ref = gdstk.Reference(cells[p["cell"]]["cell"], (um(p["ox"]), um(yd)), rotation=3.141592653589793 if p["mirrored"] else 0,
                                  x_reflection=p["mirrored"])
            top.add(ref)
            st = yd + g["top"]
            p["st"], p["via_y"] = st, {}
            if kind == "cmim":  # the two pins above the MIM, each a via stack down to Metal2
                py = yd + g["pin_y"]
                (xp, _), (xm, _) = g["pins"]
                xp, xm = p["xmap"](xp), p["xmap"](xm)
                tm = g["tm1"]
                rect(L["tm1"], xp - 820, yd + tm[3] - 1000, xp + 820, py + 630)  # top plate tab (TM1.a 1.64 um)
                rect(L["tv1"], xp - 210, py - 210, xp + 210, py + 210)
                rect(L["m5"], xp - 310, py - 310, xp + 310, py + 310)  # island: 0.6 um from the bottom plate
                rect(L["m5"], xm - 310, yd + g["box"][3] - 10, xm + 310, py + 310)  # bottom plate tab
                for x in (xp, xm):
                    p["via_y"][x] = py
                    via("v4", x, py)
                    rect(L["m4"], x - 150, py - 250, x + 150, py + 250)  # 0.15 um2 (M4.d)
                    via("v3", x, py)
                    rect(L["m3"], x - 150, py - 250, x + 150, py + 250)
                    via("v2", x, py)
                continue
            ends = list(zip(g["strips"], g["via_y"]))
            for ((sx, s0, s1), vy), net in zip(ends if not p["mirrored"] else ends[::-1], p["strip_nets"]):
                x = p["xmap"](sx)
                p["via_y"][x] = yd + vy
                if net == p["nets"]["b"]:
                    rect(L["m1"], x - 80, ry["base"] + TAP_W[kind] - 10, x + 80, yd + s0 + 10)
                else:
                    if kind not in RES:
                        rect(L["m1"], x - PAD, st - 2 * PAD - 70, x + PAD, st)  # 0.1 um2 (M1.d)
                    via("v1", x, yd + vy)
            if not g["fingers"]:
                continue
            # gate: poly bar over the fingers' ends, contacts, Metal1 bar to the gate column
            fx = [(p["xmap"](f[0]), p["xmap"](f[1])) for f in g["fingers"]]
            fx = [(min(a, b), max(a, b)) for a, b in fx]
            for (a, b), f in zip(fx, g["fingers"]):
                rect(L["poly"], a, yd + f[3] - 10, b, st + 170)
                c = (a + b) // 2
                rect(L["cont"], c - 80, st + 230, c + 80, st + 390)
            rect(L["poly"], min(a for a, _ in fx) + (min(b for _, b in fx) - min(a for a, _ in fx)) // 2 - 150, st + 160,
                 max(b for _, b in fx) - (max(b for _, b in fx) - max(a for a, _ in fx)) // 2 + 150, st + 460)
            centres = [(a + b) // 2 for a, b in fx] + [p["gx"]]
            rect(L["m1"], min(centres) - 130, st + 180, max(centres) + 130, st + 440)
            rect(L["m1"], p["gx"] - PAD, st + 310 - PAD, p["gx"] + PAD, st + 310 + PAD)
            via("v1", p["gx"], st + 310)

    # tracks, stubs, trunks
    def track_y(k, t):
        return row_y[k]["ch"] + t * TRACK

    for k, pins in enumerate(row_pins):
        tr = tracks[k]
        for net, (lo, hi) in tr["ivals"].items():
            ty = track_y(k, tr["track"][net])
            rect(L["m3"], lo - PAD, ty - HW, hi + PAD, ty + HW)
            base = net.split("#")[0]
            if base in SUPPLY:
                sx = strap_r - STRAP // 2 if base == "vssa" else strap_l + STRAP // 2
                for i in (-1, 0, 1):
                    via("v2", sx + i * 480, ty)
        for net, x, what, p in pins:
            ty = track_y(k, tr["track"][net])
            if what in ("sd", "cap"):
                y0 = p["via_y"][x]
            elif what == "g":
                y0 = p["st"] + 310
            else:  # a rail of its own net
                y0 = row_y[k]["base"] + TAP_W[placed_rows[k][1]] // 2
                rect(L["m1"], x - PAD, y0 - PAD, x + PAD, y0 + PAD)
                via("v1", x, y0)
            # a pair's stubs all rise to the upper of its two tracks, so that both sides carry as much Metal2
            top_y = max(ty, track_y(k, tr["track"][mate[net]])) if mate.get(net) in tr["track"] else ty
            rect(L["m2"], x - HW, y0 - PAD, x + HW, top_y + PAD)
            via("v2", x, ty)
    for net, (lo, hi) in span.items():
        x = trunk_x[net]
        ys = [track_y(k, tracks[k]["track"][net]) for k in range(nrows) if net in tracks[k]["track"]]
        if net in MATCHED:  # both trunks as long as the pair's longest
            ys = [track_y(k, tracks[k]["track"][n]) for k in range(nrows) for n in MATCHED if n in tracks[k]["track"]]
        y_lo, y_hi = min(ys) - 500, max(ys) + 500  # at least 1 um: a port's landing from above
        rect(L["m4"], x - HW, y_lo, x + HW, y_hi)
        for y in ys if net not in MATCHED else [track_y(k, tracks[k]["track"][net]) for k in range(nrows) if net in tracks[k]["track"]]:
            via("v3", x, y)
        if net in ports:
            top.add(gdstk.Label(net, (um(x), um(y_hi - 200)), layer=LABEL["m4"][0], texttype=LABEL["m4"][1]))
    # shields of the matched trunks: vssa, tied to the vssa shield tracks of the pair's channels
    for x, (lo, hi) in shields:
        ys = [track_y(k, t) for k in range(nrows) for n, t in tracks[k]["track"].items() if n in ("vssa", "vssa#", "vssa##") and tracks[k]["matched"]]
        rect(L["m4"], x - HW, min(ys) - PAD, x + HW, max(ys) + PAD)
        for y in ys:
            via("v3", x, y)

    # supply straps on Metal2, labelled
    rect(L["m2"], strap_l, 1000, strap_l + STRAP, ytop)
    rect(L["m2"], strap_r - STRAP, 1000, strap_r, ytop)
    top.add(gdstk.Label("vdda", (um(strap_l + STRAP / 2), um(ytop - 500)), layer=LABEL["m2"][0], texttype=LABEL["m2"][1]))
    top.add(gdstk.Label("vssa", (um(strap_r - STRAP / 2), um(ytop - 500)), layer=LABEL["m2"][0], texttype=LABEL["m2"][1]))

    # taps from the kit's PCells
    tap_variants = {f"{kind}_w{w}_l{length}": (kind, {"w": f"{w}n", "l": f"{length}n"}) for (kind, w, length) in taps}
    tap_path = out.with_name(out.stem + "_taps.gds")
    make_pcells(tap_variants, tap_path)
    tap_lib = {c.name: c for c in gdstk.read_gds(str(tap_path), unit=1e-6).cells}
    for (kind, w, length), where in taps.items():
        cell = tap_lib[f"{kind}_w{w}_l{length}"]
        for x0, y0 in where:  # the PCell's strip runs along y: turned by 90 degrees
            top.add(gdstk.Reference(cell, (um(x0 + length), um(y0)), rotation=3.141592653589793 / 2))

    missing = set(ports) - set(span) - set(SUPPLY)
    if missing:
        die(f"ports with no metal: {sorted(missing)}")
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    for extra in (lib_path, tap_path):
        extra.unlink()
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {len(devices)} devices in {nrows} rows, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
