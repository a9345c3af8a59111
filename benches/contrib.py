"""contrib: each MOS device's share of a latch's offset variance (transistors: the schematic,
nominal models). No row judges it; `make contrib` runs it at tt and slow and writes
doc/offset_contributions.md.

Each latch alone (cmp_nand3, cmp_nor3 at trim code 16): vin through 5 kOhm of rppd; vdac from
a source through 5 kOhm of rppd onto 7.6 pF of cap_cmim, then a second 5 kOhm rppd to vdk;
12 fF of wire on vin and vdk; clk through sg13g2_buf_4 (24 MHz half period, own supply); dn
loaded with 4 fF. Each probe is one transient from the operating point with clk high (the
reset state, fully settled), through the falling edge into the evaluation.

At each point of a path's range (NOR3: 0.1 V, midway, V_SW; NAND3: V_SW, midway, VDD - 0.1 V),
in one ngspice session a point:
1. the nominal trip v0 (vin - vdac at which dn turns to 1) by a bisection of NBIS probes;
2. the latch's differential response D(t) = v(outp) - v(outn) at vin = v0 and v0 +- DV: the
   gain g(t) = (D+ - D-) / (2 DV);
3. one probe a device and parameter, at vin = v0, with the device moved through the kit's
   instance parameters (`alter @n.x1.<dev>.nsg13_lv_nmos[delvto|factuo|l|w]`, by STEP):
   its trip shift is -(D_p(t) - D_0(t)) / g(t), read at the latest time at which every
   response is still within DLIN of balance (linear; the regeneration has begun);
4. a check: the trip of the CHECK devices with the largest shares, moved by delvto STEP, by
   bisection, against the linear figure.
Each shift is scaled by the kit's mismatch sigma (read from its mismatch model file: delvto
and factuo over sqrt(W L), absolute dL and dW) and summed in squares. The input pair is the
devices whose gate is the vin or vdac port. Device names come from the netlist.
"""
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import snorad_bench as sb  # noqa: E402

CELLS = ["cmp_nand3", "cmp_nor3"]
LATCH_NODES = ("outp", "outn")        # the regenerating pair's nodes in both latches
# V_SW at each corner (architecture: 0.62 V tt, 0.53 V slow, 0.73 V fast)
V_SW = {"tt": 0.62, "slow": 0.53, "fast": 0.73}
T_EDGE = 2.0                          # ns: clk source's falling edge
T_EVAL = {"tt": 8.0, "slow": 14.0, "fast": 6.0}   # ns of evaluation a probe
NBIS, WIN = 15, 0.04                  # nominal trip: +-40 mV in 15 probes (2.4 uV)
NCHK, CHECK = 13, 3                   # check bisections: 13 probes, the 3 largest devices
DV = 1e-4                             # reference input step (V)
DLIN = 0.05                           # V: the linear limit of the differential response
GMIN = 3.0                            # gain (D over input) past which the regeneration has begun
TSTEP = 20                            # ps: the transient's largest step
RETRY, SHRINK = 2, 8                  # a probe that is not linear: again with a smaller move
STEP_CHK = 2e-3                       # delvto move of the bisection check (as the first cut)
# the moves: parameter, step, unit of the sigma
STEP = {"delvto": 0.5e-3, "factuo": 0.005, "l": 2e-9, "w": 4e-9}
PARAMS = ("delvto", "factuo", "l", "w")
TOP, DOC_TOP = 8, 4                   # devices printed a point, and in the doc


class ContribError(sb.BenchError):
    pass


# ---- arithmetic (tests/test_contrib.py) -------------------------------------------------

def sum_squares(values):
    """sqrt of the sum of squares."""
    return math.sqrt(sum(v * v for v in values))


def shares(contribs):
    """Each contribution's share of the variance (contribs: name -> sigma contribution)."""
    tot = sum(v * v for v in contribs.values())
    if tot <= 0:
        raise ContribError("no variance to share")
    return {k: v * v / tot for k, v in contribs.items()}


def mismatch_constants(text):
    """The kit's lv mismatch parameters from its mismatch model file's text:
    {'nmos': {'delvto': V um, 'factuo': um, 'dl': m, 'dw': m}, 'pmos': {...}}."""
    out = {}
    for kind in ("nmos", "pmos"):
        d = {}
        for p in ("delvto", "factuo", "dl", "dw"):
            m = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_{p}_mm\s*=\s*([-+\d.eE]+)\s*$",
                          text, re.M)
            if not m:
                raise ContribError(f"mismatch file: no sg13g2_lv_{kind}_{p}_mm")
            d[p] = float(m.group(1))
        out[kind] = d
    return out


def device_sigmas(kind, w, l, mm):
    """The kit's sigma of each moved parameter for one device of W x L (m): delvto (V) and
    factuo (fraction) over sqrt(W L / um^2), dL and dW absolute (m)."""
    area = w * l * 1e12
    if area <= 0:
        raise ContribError("device of no area")
    c = mm[kind]
    return {"delvto": c["delvto"] / math.sqrt(area), "factuo": c["factuo"] / math.sqrt(area),
            "l": c["dl"], "w": c["dw"]}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_num(s):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", s.strip().lower())
    if not m:
        raise ContribError(f"not a number: {s}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def mos_devices(netlist, cell):
    """The MOS instances of subcircuit `cell`: [(name, kind, w, l, gate, drain, source)],
    with the subcircuit's ports."""
    lines, cont = [], []
    for raw in netlist.splitlines():
        s = raw.split("$")[0].rstrip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.lstrip().startswith("*"):
            lines.append(s.strip())
    start = None
    for i, s in enumerate(lines):
        t = s.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell:
            start = i
            break
    if start is None:
        raise ContribError(f"no subcircuit {cell} in the netlist")
    ports = [p.lower() for p in lines[start].split()[2:] if "=" not in p]
    devs = []
    for s in lines[start + 1:]:
        t = s.split()
        if t[0].lower() == ".ends":
            break
        if t[0].lower() == ".subckt":
            raise ContribError(f"subcircuit {cell} has no .ends")
        if t[0][0].lower() != "x" or len(t) < 6:
            continue
        model = t[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        kv = dict(x.lower().split("=", 1) for x in t[6:] if "=" in x)
        if "m" in kv and spice_num(kv["m"]) != 1:
            raise ContribError(f"{t[0]}: m= is not moved as one device")
        devs.append((t[0].lower(), model[-4:], spice_num(kv["w"]), spice_num(kv["l"]),
                     t[2].lower(), t[1].lower(), t[3].lower()))
    else:
        raise ContribError(f"subcircuit {cell} has no .ends")
    if not devs:
        raise ContribError(f"subcircuit {cell} holds no MOS device")
    return ports, devs


def read_wave(path):
    """A wrdata file of one vector: ([t], [v]); missing, empty or garbled is an error."""
    if not os.path.isfile(path):
        raise ContribError(f"{os.path.basename(path)}: no waveform written")
    ts, vs = [], []
    with open(path) as f:
        for line in f:
            p = line.split()
            if not p:
                continue
            if len(p) != 2:
                raise ContribError(f"{os.path.basename(path)}: garbled line {line.strip()!r}")
            try:
                t, v = float(p[0]), float(p[1])
            except ValueError:
                raise ContribError(f"{os.path.basename(path)}: garbled line {line.strip()!r}")
            if not (math.isfinite(t) and math.isfinite(v)):
                raise ContribError(f"{os.path.basename(path)}: not a number")
            if ts and t <= ts[-1]:
                raise ContribError(f"{os.path.basename(path)}: time does not increase")
            ts.append(t)
            vs.append(v)
    if len(ts) < 10:
        raise ContribError(f"{os.path.basename(path)}: {len(ts)} points")
    return ts, vs


def interp(ts, vs, t):
    """Linear interpolation of (ts, vs) at t (inside the span)."""
    if t < ts[0] or t > ts[-1]:
        raise ContribError(f"time {t:.3e} outside the waveform")
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return vs[lo]
    return vs[lo] + (vs[hi] - vs[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo])


def linear_shift(grid, d0, dp, dm, dv, probe, dlin, gmin):
    """Trip shift (V) of a probe from the differential responses on a common time grid:
    d0 at the trip, dp and dm at trip +- dv, probe with the device moved. Read at the latest
    time at which every response is within dlin of balance, where the gain (D over the
    input) has grown to gmin or more (the regeneration has begun). Returns (shift, time)."""
    best = None
    for i, t in enumerate(grid):
        if max(abs(d0[i]), abs(dp[i]), abs(dm[i]), abs(probe[i] - d0[i])) > dlin:
            break
        g = (dp[i] - dm[i]) / (2 * dv)
        if abs(g) >= gmin:
            best = (-(probe[i] - d0[i]) / g, t)
    if best is None:
        raise ContribError("the response left its linear range before the gain grew")
    return best


# ---- decks ---------------------------------------------------------------------------------

def points(corner, vdd, path):
    vsw = V_SW.get(corner)
    if vsw is None:
        raise ContribError(f"no V_SW for corner {corner}")
    if path == "cmp_nor3":
        return [0.1, (0.1 + vsw) / 2, vsw]
    return [vsw, (vsw + vdd - 0.1) / 2, vdd - 0.1]


def bench_lines(e, cell, cm):
    vdd = e["vdd"]
    half = sb.PERIOD_NS / 2
    inst = {"cmp_nand3": "X1 vin vdk clk dn vdda 0 cmp_nand3",
            "cmp_nor3": "X1 vin vdk clk 0 0 0 0 0 dn vdda 0 cmp_nor3"}[cell]
    if cell == "cmp_nor3":       # trim code 16: trim4 = 1
        inst = "X1 vin vdk clk vdda 0 0 0 0 dn vdda 0 cmp_nor3"
    return [f"* contrib {cell} at {cm:.4f} V",
            f".include {e['SIGNOFF_HEADER']}", f".include {e['SIGNOFF_NETLIST']}",
            f".include {sb.stdcell()}",
            # rshunt 1 TOhm: the second-stage NOR3's operating point at midway needed gmin
            # stepping, which met a singular matrix at XRk's inner node (make contrib at tt,
            # 0.36 V); 1 TOhm against 5 kOhm sources moves no trip
            ".option reltol=1e-4 method=gear rshunt=1e12",
            f"Vdd vdda 0 {vdd}", f"Vck vckdd 0 {vdd}",
            # high (reset) from the operating point, falling at T_EDGE, a half period low
            f"Vclk clksrc 0 pulse({vdd} 0 {T_EDGE}n 0.1n 0.1n {half - 0.1:.4f}n {2 * half:.4f}n)",
            "XBclk clk clksrc vckdd 0 sg13g2_buf_4",
            f"Vin vsrc 0 {cm}", "XRs vsrc vin 0 rppd w=1u l=18.5u",
            f"Vdac vdsrc 0 {cm}", "XRd vdsrc top 0 rppd w=1u l=18.5u",
            "XCt top 0 cap_cmim w=71.2u l=71.2u",          # 7.6 pF
            "XRk top vdk 0 rppd w=1u l=18.5u",
            "XCwi vin 0 cparasitic c=12f", "XCwd vdk 0 cparasitic c=12f",
            "XCdn dn 0 cparasitic c=4f", inst,
            # the held decision's start: dn = 0 in the operating point (an SR latch with
            # both inputs low has no unique DC state)
            ".ic v(dn)=0"]


def tran(e, t_eval):
    return f"tran {TSTEP}p {T_EDGE + t_eval:.3f}n"


def bisect_lines(e, cm, tag, lo, hi, n, t_eval):
    """ngspice lines: bisection of vin - vdac for dn = 1, n probes in [lo, hi]; echoes
    'trip <tag> <value>'."""
    vdd = e["vdd"]
    tread = T_EDGE + t_eval - 0.01
    return [f"let lo = {lo:.7f}", f"let hi = {hi:.7f}", "let k = 0",
            f"while k < {n}", "let mid = (lo + hi) / 2", f"let vv = {cm:.6f} + mid",
            "alter vin dc = $&vv", tran(e, t_eval),
            f"meas tran dnv find v(dn) at={tread:.4f}n",
            f"if dnv > {vdd / 2:.4f}", "let hi = mid", "else", "let lo = mid", "end",
            "let k = k + 1", "end", f"echo trip {tag} $&lo $&hi"]


def wave_lines(name):
    a, b = LATCH_NODES
    return [f"let dd = v(x1.{a}) - v(x1.{b})", f"wrdata {name} dd"]


def dev_path(dev, kind):
    return f"@n.x1.{dev}.nsg13_lv_{kind}"


def nominal_value(p, w, l):
    return {"delvto": 0.0, "factuo": 1.0, "l": l, "w": w}[p]


def run_deck(e, name, body, control):
    text = "\n".join(body + [".control", "set num_threads=1"] + control + [".endc", ".end"])
    return sb.run(e, name, text + "\n")


def trips(out, tag):
    m = re.findall(rf"^trip {re.escape(tag)} ([-+\d.eE]+) ([-+\d.eE]+)\s*$", out, re.M)
    if len(m) != 1:
        raise ContribError(f"{tag}: {len(m)} trip lines printed")
    lo, hi = float(m[0][0]), float(m[0][1])
    return (lo + hi) / 2


# ---- one point -----------------------------------------------------------------------------

def response_grid(ref, tedge, n=2000):
    t1 = min(w[0][-1] for w in ref.values())
    return [tedge + (t1 - tedge) * i / n for i in range(n + 1)]


def run_point(e, cell, cm, devs, ports, mm):
    """The nominal trip and each device's trip shifts at one common mode. Returns
    (trip, rows, checks): rows a dict a device, checks [(dev, linear, bisected)] (V a V)."""
    tag = f"{cell}_{round(cm * 1000)}"
    body = bench_lines(e, cell, cm)
    d = e["SIGNOFF_DIR"]
    # session 1: the nominal trip and the reference responses
    ctl = bisect_lines(e, cm, "nom", -WIN, WIN, NBIS, T_EVAL[e["corner"]])
    ctl += ["let vt = (lo + hi) / 2", "set vtrip = $&vt"]
    waves = {}
    for k, dd in (("ref0", 0.0), ("refp", DV), ("refm", -DV)):
        ctl += [f"let vv = {cm + dd:.7f} + $vtrip", "alter vin dc = $&vv",
                tran(e, T_EVAL[e["corner"]])]
        ctl += wave_lines(f"{tag}_{k}.txt")
        waves[k] = f"{tag}_{k}.txt"
    ctl += [f"meas tran tedge when v(clk)={e['vdd'] / 2:.4f} fall=1"]
    out = run_deck(e, f"contrib_{tag}_nom", body, ctl)
    v0 = trips(out, "nom")
    if abs(v0) > WIN * 0.99:
        raise ContribError(f"{tag}: nominal trip at the edge of +-{WIN * 1e3:.0f} mV")
    m = sb.measures(out)
    if "tedge" not in m:
        raise ContribError(f"{tag}: no clock edge measured")
    tedge = m["tedge"]
    ref = {k: read_wave(os.path.join(d, f)) for k, f in waves.items()}
    # the probes need the response only until the reference leaves its linear range
    grid = response_grid(ref, tedge)
    R = {k: [interp(*ref[k], t) for t in grid] for k in ref}
    tsat = next((t for i, t in enumerate(grid)
                 if max(abs(R[k][i]) for k in R) > 2 * DLIN), None)
    if tsat is None:
        raise ContribError(f"{tag}: the reference responses did not grow past {2 * DLIN} V")
    t_probe = tsat * 1e9 - T_EDGE + 0.2
    # session 2: one probe a device and parameter at the nominal trip; a probe whose
    # response leaves the linear range before the regeneration has begun is repeated with
    # its move divided by SHRINK (at most RETRY times)
    rows = {}
    todo = [(dev, p, STEP[p]) for dev, *_ in devs for p in PARAMS]
    kinds = {dev: (kind, w, l, gate) for dev, kind, w, l, gate, *_ in devs}
    for attempt in range(RETRY + 1):
        ctl = [f"let vv = {cm + v0:.7f}", "alter vin dc = $&vv"]
        for dev, p, step in todo:
            kind, w, l, _ = kinds[dev]
            path = f"{dev_path(dev, kind)}[{p}]"
            nom = nominal_value(p, w, l)
            ctl += [f"alter {path} = {nom + step:.6e}", tran(e, t_probe)]
            ctl += wave_lines(f"{tag}_{dev}_{p}.txt")
            ctl += [f"alter {path} = {nom:.6e}"]
        run_deck(e, f"contrib_{tag}_dev{attempt}", body, ctl)
        again = []
        for dev, p, step in todo:
            tw = read_wave(os.path.join(d, f"{tag}_{dev}_{p}.txt"))
            g2 = [t for t in grid if t <= tw[0][-1]]
            probe = [interp(*tw, t) for t in g2]
            try:
                s, tt = linear_shift(g2, R["ref0"], R["refp"], R["refm"], DV, probe, DLIN,
                                     GMIN)
            except ContribError:
                if attempt == RETRY:
                    raise ContribError(f"{tag} {dev} {p}: not linear at a move of {step:.3g}")
                again.append((dev, p, step / SHRINK))
                continue
            rows[(dev, p)] = (s / step, tt - tedge)
        todo = again
        if not todo:
            break
    res = []
    for dev, kind, w, l, gate, *_ in devs:
        sig = device_sigmas(kind, w, l, mm)
        row = {"dev": dev, "kind": kind, "W": w, "L": l, "input": gate in ports[:2]}
        for p in PARAMS:
            row[p], row[p + "_t"] = rows[(dev, p)]  # trip shift per unit of the parameter
            row[p + "_c"] = row[p] * sig[p]        # contribution (V) at one sigma
        res.append(row)
    rows = res
    # session 3: the check, by bisection, of the devices with the largest delvto terms
    top = sorted(rows, key=lambda r: -abs(r["delvto_c"]))[:CHECK]
    ctl = []
    for r in top:
        path = f"{dev_path(r['dev'], r['kind'])}[delvto]"
        pred = r["delvto"] * STEP_CHK
        half = 0.5 * abs(pred) + 0.5e-3
        ctl += [f"alter {path} = {STEP_CHK:.6e}"]
        ctl += bisect_lines(e, cm, r["dev"], v0 + pred - half, v0 + pred + half, NCHK,
                            T_EVAL[e["corner"]])
        ctl += [f"alter {path} = 0"]
    out = run_deck(e, f"contrib_{tag}_chk", body, ctl)
    checks = []
    for r in top:
        got = trips(out, r["dev"])
        pred = r["delvto"] * STEP_CHK
        half = 0.5 * abs(pred) + 0.5e-3
        if abs(got - (v0 + pred)) > half * 0.99:
            raise ContribError(f"{tag} {r['dev']}: the bisected trip left its window "
                               f"({(got - v0) * 1e3:+.3f} mV against {pred * 1e3:+.3f} mV)")
        checks.append((r["dev"], r["delvto"], (got - v0) / STEP_CHK))
    return v0, rows, checks


def summary(rows):
    """A point's figures from its device rows: sigma, the input pair's and the non-input
    devices' sums in squares (V), the input pair's share, and the devices by share."""
    contribs = {(r["dev"], p): r[p + "_c"] for r in rows for p in PARAMS}
    sh = shares(contribs)
    inputs = {r["dev"] for r in rows if r["input"]}
    if not inputs:
        raise ContribError("no device has its gate on vin or vdac")
    dev_share = {r["dev"]: sum(sh[(r["dev"], p)] for p in PARAMS) for r in rows}
    return {"sigma": sum_squares(contribs.values()),
            "input": sum_squares(v for (d, _), v in contribs.items() if d in inputs),
            "noninput": sum_squares(v for (d, _), v in contribs.items() if d not in inputs),
            "input_share": sum(dev_share[d] for d in inputs),
            "dev_share": dev_share,
            "order": sorted(dev_share, key=lambda d: (-dev_share[d], d))}


def report(e, cell, cm, v0, rows, checks):
    """Print a point's figures and return them for the doc."""
    s = summary(rows)
    tag = f"{cell}_{round(cm * 1000)}"
    print(f"# {cell} {e['corner']} {cm:.3f} V: trip {v0 * 1e3:+.3f} mV, sigma "
          f"{s['sigma'] * 1e3:.2f} mV, input pair {s['input'] * 1e3:.2f} mV "
          f"({s['input_share'] * 100:.1f} %), non-input {s['noninput'] * 1e3:.2f} mV")
    by = {r["dev"]: r for r in rows}
    top = []
    for dev in s["order"][:TOP]:
        r = by[dev]
        top.append({"dev": dev, "kind": r["kind"], "W": r["W"], "L": r["L"],
                    "shift": r["delvto"], "share": s["dev_share"][dev],
                    "terms": {p: r[p + "_c"] for p in PARAMS}})
        print(f"#   {dev:8s} {r['kind']} {r['W'] * 1e6:.2f}/{r['L'] * 1e6:.2f} shift "
              f"{r['delvto']:+.3f} per mV, share {s['dev_share'][dev] * 100:.2f} % (1-sigma "
              + ", ".join(f"{p} {r[p + '_c'] * 1e3:+.3f}" for p in PARAMS) + " mV)")
    for dev, lin, bis in checks:
        print(f"#   check {dev}: {lin:+.3f} per mV linear, {bis:+.3f} per mV bisected "
              f"(delvto +{STEP_CHK * 1e3:g} mV)")
    print(f"sigma_{tag}_mv = {s['sigma'] * 1e3:.4g}")
    print(f"input_{tag}_mv = {s['input'] * 1e3:.4g}")
    print(f"noninput_{tag}_mv = {s['noninput'] * 1e3:.4g}")
    return {"cell": cell, "corner": e["corner"], "cm": cm, "trip": v0, "sigma": s["sigma"],
            "input": s["input"], "noninput": s["noninput"], "input_share": s["input_share"],
            "top": top, "checks": checks,
            "all": [{"dev": r["dev"], "shift": r["delvto"], "share": s["dev_share"][r["dev"]]}
                    for r in rows]}


def circuit_id(text):
    """A short id of a netlist's circuit: its lines without comments, continuation lines
    joined, whitespace normalised (a comment edit keeps the id)."""
    lines = []
    for raw in text.splitlines():
        t = raw.split("$")[0].strip()
        if not t or t.startswith("*"):
            continue
        if t.startswith("+") and lines:
            lines[-1] += " " + t[1:].strip()
        else:
            lines.append(t)
    body = "\n".join(" ".join(l.lower().split()) for l in lines)
    return hashlib.sha1(body.encode()).hexdigest()[:10]


def versions():
    """Each cell's circuit id, and the commit at HEAD when HEAD holds the same circuit."""
    out = {}
    for cell in CELLS:
        with open(os.path.join(sb.ROOT, "ip", cell + ".spice")) as f:
            cid = circuit_id(f.read())
        p = subprocess.run(["git", "show", f"HEAD:ip/{cell}.spice"], cwd=sb.ROOT,
                           capture_output=True, text=True)
        c = subprocess.run(["git", "log", "-1", "--format=%h", "HEAD"], cwd=sb.ROOT,
                           capture_output=True, text=True)
        same = p.returncode == 0 and circuit_id(p.stdout) == cid
        out[cell] = {"id": cid, "commit": c.stdout.strip() if same else ""}
    return out


def main():
    e = sb.env()
    ver = versions()
    mm_path = os.path.join(sb.kit(), "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    if not os.path.isfile(mm_path):
        raise ContribError("the kit's lv mismatch model file is missing")
    with open(mm_path) as f:
        mm = mismatch_constants(f.read())
    with open(e["SIGNOFF_NETLIST"]) as f:
        net = f.read()
    res = []
    for cell in CELLS:
        ports, devs = mos_devices(net, cell)
        nets = {n for dv in devs for n in dv[4:]}
        if not set(LATCH_NODES) <= nets:
            raise ContribError(f"{cell}: no nets {' and '.join(LATCH_NODES)}")
        for cm in points(e["corner"], e["vdd"], cell):
            v0, rows, checks = run_point(e, cell, cm, devs, ports, mm)
            res.append(report(e, cell, cm, v0, rows, checks))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    print(f"# CPU of the simulations at {e['corner']}: {cpu:.0f} s")
    with open(os.path.join(e["SIGNOFF_DIR"], "contrib.json"), "w") as f:
        json.dump({"corner": e["corner"], "vdd": e["vdd"], "temp": e["temp"], "cpu_s": cpu,
                   "versions": ver, "points": res}, f, indent=1)


# ---- the doc (make contrib) -----------------------------------------------------------------

DOC_HEAD = """Generated by `make contrib` (signoff sim signoff/snorad.toml contrib --corner tt,slow
--samples 0, then benches/contrib.py --doc); do not edit. Each section is one run on the
circuits it names (an id of the netlist without its comments); a run on other circuits adds
its own section.

# Offset contributions of the latches (schematic, nominal models)

Method (benches/contrib.py): each latch alone, vin through 5 kOhm of rppd, vdac from a source
through 5 kOhm of rppd onto 7.6 pF of cap_cmim and a second 5 kOhm rppd to vdk, 12 fF of wire
on vin and vdk, clk through sg13g2_buf_4, dn loaded with 4 fF; each probe a transient from the
settled reset state through the falling edge. The nominal trip (vin - vdac at which dn turns
to 1) by bisection; each device's trip shift per move of delvto, factuo, L and W from the
latch's differential response against its response to a known input step (linear), scaled by
the kit's mismatch sigma (delvto and factuo over sqrt(W L), absolute dL and dW, read from its
mismatch model file) and summed in squares. "shift" is the trip's move per mV of the device's
Vt (an input finger of two moves it 0.5); "share" is the device's share of the variance, all
four terms. The check bisects the trip with the largest devices moved by 2 mV of Vt.
"""


def section_key(ver):
    return ", ".join(f"{c} {ver[c]['id']}" for c in CELLS)


def doc_section(runs):
    """Markdown for one netlist version pair from the runs (one a corner)."""
    ver = runs[0]["versions"]
    for r in runs:
        if r["versions"] != ver:
            raise ContribError("the corners' runs are of different netlist versions")
    lines = [f"## {section_key(ver)}", ""]
    for c in CELLS:
        v = ver[c]
        where = (f"the circuit of commit {v['commit']}" if v["commit"]
                 else "a working copy, not committed")
        lines.append(f"- ip/{c}.spice: circuit id {v['id']} ({where})")
    lines.append("- CPU of the simulations: " + ", ".join(
        f"{r['corner']} {r['cpu_s'] / 60:.1f} min" for r in runs))
    lines.append("")
    for cell in CELLS:
        lines += [f"### {cell}", "",
                  "| corner, point | nominal trip | predicted sigma | input pair (share) | "
                  "non-input devices | largest devices (W/L um, shift per mV, share) |",
                  "|---|---|---|---|---|---|"]
        for r in runs:
            for p in r["points"]:
                if p["cell"] != cell:
                    continue
                top = "; ".join(f"{t['dev']} ({t['W'] * 1e6:.2f}/{t['L'] * 1e6:.2f}) "
                                f"{t['shift']:+.2f}, {t['share'] * 100:.1f} %"
                                for t in p["top"][:DOC_TOP])
                lines.append(f"| {r['corner']} ({r['vdd']:g} V, {r['temp']:g} C), "
                             f"{p['cm']:.3f} V | {p['trip'] * 1e3:+.2f} mV | "
                             f"{p['sigma'] * 1e3:.3g} mV | {p['input'] * 1e3:.2f} mV "
                             f"({p['input_share'] * 100:.1f} %) | {p['noninput'] * 1e3:.3g} mV"
                             f" | {top} |")
        lines.append("")
        chk = []
        for r in runs:
            for p in r["points"]:
                if p["cell"] == cell:
                    chk += [f"{r['corner']} {p['cm']:.3f} V {d} {a:+.3f} / {b:+.3f}"
                            for d, a, b in p["checks"]]
        lines += ["Check, shift per mV linear / bisected: " + "; ".join(chk) + ".", ""]
    return "\n".join(lines)


def write_doc(run_dirs, doc):
    runs = []
    for d in run_dirs:
        path = os.path.join(d, "contrib.json")
        if not os.path.isfile(path):
            raise ContribError(f"{path}: no run")
        with open(path) as f:
            runs.append(json.load(f))
    new = doc_section(runs)
    key = new.splitlines()[0]
    kept = []
    if os.path.isfile(doc):
        with open(doc) as f:
            old = f.read()
        parts = re.split(r"^(?=## )", old, flags=re.M)
        kept = [p.rstrip() + "\n" for p in parts[1:] if p.splitlines()[0] != key]
    with open(doc, "w") as f:
        f.write(DOC_HEAD + "\n" + "\n".join(kept + [new]))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--doc":
            write_doc(sys.argv[2:-1], sys.argv[-1])
        else:
            main()
    except sb.BenchError as err:
        print(f"contrib: {err}", file=sys.stderr)
        sys.exit(1)
