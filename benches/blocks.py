"""blocks: the real-number model's parameters from block runs in the calling bench's own
corner and mismatch sample (the netlist that signoff hands the bench: the core extracted, the
DAC and its drivers as schematics), and the model run on them.

The parameters (model/snorad_afe_model.sv reads them; model/model.py writes the file):
- the DAC (dac_run): snorad_afe with its comparators held in reset (clk and hold high), the
  top plate reset once, then the bottom patterns applied through the drivers one after
  another, 25 ns each (the drivers settle to 0.1 LSB in 15 ns at slow), the top plate read at
  the end of each. Each bit alone gives its capacitor's share of the whole top-plate load,
  r_k = (v_k - v_0) / VDDA, which holds the array's mismatch, its parasitic and the
  comparators' gate load at the bottom of the range; ten patterns spread over the range give
  the rest of that load's nonlinearity and the reset's charge injection as a table
  nl(vlin) = v - vlin, vlin = VDDA sum d_k r_k. The comparators' inputs are read in their
  reset state, the state they are in just before each evaluating edge.
- each path's offset against common mode, V_SW, the held trim and each path's decision time:
  from char's program (benches/char.py) at the same corner and sample: the offsets are trip
  minus the top plate at three points of each path's range, the NOR3 path's at code 16 and
  its shift at the held code (trim_step_mv = that shift over the code's distance from 16).
- the comparator noise: an estimate (noise_run), not a transient figure: ngspice's devices
  are silent in transient.
- V_LO (used by the model only with fnand = 1, which no model bench sets) and the detector's
  late window (F1) are design figures named where they are set.
"""
import os
import re
import sys

import snorad_bench as sb

sys.path.insert(0, sb.ROOT)

C_NOM_FF = 256 * 29.74        # the array's drawn total (ip/cdac.spice): scales c_ff only; the
                              # model's vdac uses the ratios r_k, which carry the measurement
PATTERN_NS = 25.0
TRI_CONVERSIONS = 24000       # a triangle's conversions: about 100 hits a code
RESET_NS = 30.0
# the range detector's late window (review F1): sel is a cycle late when vdac stepped and now lies
# within this of V_SW; the larger of the falling and rising windows of `make f1` (f1_sel_step on
# the extracted core of commit dc44c91: falling / rising 113.3 / 77.2 mV at slow, 39.6 / 25.5 mV
# at tt); fast was not run, and its detector is faster than tt's, so tt's window stands in
DET_LATE_MV = {"tt": 39.6, "slow": 113.3, "fast": 39.6}
# V_LO on the schematic (cmp_core's V_LO gate alone, DC sweep of vdac up, this commit's gate):
# the model uses it only with fnand = 1
VLO_V = {"tt": 0.316, "slow": 0.382, "fast": 0.251}


def bits_of(units):
    """The greedy pattern (bot9..bot0 as a list of 0/1) for a trial of `units` units."""
    bits = []
    for w in sb.WEIGHTS:
        b = 1 if w <= units else 0
        units -= w * b
        bits.append(b)
    return bits


def patterns():
    """0, each bit alone, then ten trials spread over the range."""
    pats = [[0] * 10]
    for k in range(10):
        p = [0] * 10
        p[k] = 1
        pats.append(p)
    for u in (13, 38, 64, 90, 115, 141, 166, 192, 218, 243):
        pats.append(bits_of(u))
    return pats


def dac_deck(e, pats, core=True):
    """The DAC block run: snorad_afe held in reset, patterns on d9..d0 (PWL, 0.2 ns edges);
    without the core (core=False), the array and its drivers alone."""
    lines = ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vddd}",
             "Vclk clk 0 {vddd}", "Vhold hold 0 {vddd}",
             f"Vrst rst 0 pwl(0 {{vddd}} {RESET_NS - 10:.1f}n {{vddd}} {RESET_NS - 9.8:.1f}n 0)",
             "Vvin vsrc 0 {vdd / 2}", "XRs vsrc vin 0 rppd w=1u l=18.5u",
             "Vfnand fnand 0 0", "Vfnor fnor 0 0"]
    lines += [f"Vt{b} t{b} 0 0" for b in range(5)]
    for k in range(10):          # d9 is pattern index 0
        pts = ["0 0"]
        for i, p in enumerate(pats):
            t0 = RESET_NS + i * PATTERN_NS
            prev = pts[-1].split()[1]
            lvl = "{vddd}" if p[k] else "0"
            pts += [f"{t0:.2f}n {prev}", f"{t0 + 0.2:.2f}n {lvl}"]
        lines.append(f"Vd{9 - k} d{9 - k} 0 pwl(" + " ".join(pts) + ")")
    if core:
        lines.append("XAFE vin clk rst hold d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 "
                     "fnand fnor dout vdda 0 snorad_afe")
    else:
        # the array and its drivers alone, wired as in snorad_afe
        bots = " ".join(f"bot{k}" for k in range(9, -1, -1))
        lines += [f"XA top {bots} rst 0 cdac",
                  f"XDRV d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 {bots} vdda 0 dac_drv"]
    top = "v(xafe.top)" if core else "v(top)"
    tstop = RESET_NS + len(pats) * PATTERN_NS
    ctl = [f".tran 0.5n {tstop:.2f}n uic", ".control", "set num_threads=1",
           f"save {top}", "run"]
    for i in range(len(pats)):
        t = RESET_NS + (i + 1) * PATTERN_NS - 0.5
        ctl.append(f"meas tran vp{i} find {top} at={t:.2f}n")
    ctl.append(".endc")
    return "\n".join(lines + ctl)


def dac_run(e, name="dac", core=True):
    """r_k (bot9..bot0), the nl table [(vlin, err)] and the top plate after reset (V). With
    core=False the array and its drivers alone: each capacitor's share with the array's
    mismatch, without the comparators' load (enough where the gain does not count: code
    density, SNDR's noise and distortion)."""
    pats = patterns()
    out = sb.run(e, name, sb.deck(e, name, dac_deck(e, pats, core)))
    m = sb.measures(out)
    try:
        v = [m[f"vp{i}"] for i in range(len(pats))]
    except KeyError as err:
        raise sb.BenchError(f"{name}: the top plate was not read at pattern {err}")
    vdd = e["vdd"]
    r = [(v[1 + k] - v[0]) / vdd for k in range(10)]
    if not all(x > 0 for x in r) or not 0.9 < sum(r) < 1.0:
        raise sb.BenchError(f"{name}: capacitor shares out of range: {r}")
    nl = [(0.0, v[0])]
    for p, vm in zip(pats[11:], v[11:]):
        vlin = vdd * sum(rk * b for rk, b in zip(r, p))
        nl.append((vlin, vm - vlin))
    return r, nl, v[0]


def params(e, r, nl, char_res, code, tdec_ns=(10.0, 10.0), noise=(0.0, 0.0), seed=1,
           det_late_mv=None):
    """The model's parameter dict from the DAC run and char's results (res as char_run
    returns them: name -> (trip, top, edge)); noise is each path's rms comparator noise in mV,
    (NAND3, NOR3), as noise_run returns it."""
    noise_nand, noise_nor = noise
    def os_pair(n):
        trip, top, _ = char_res[n]
        return (top, (trip - top) * 1e3)

    c = [rk * C_NOM_FF for rk in r]
    dummy = 29.74
    cpar = C_NOM_FF - sum(c) - dummy
    nor16 = os_pair("nor_sw")[1]
    held = os_pair("nor_held")[1]
    step = (held - nor16) / (code - 16) if code != 16 else 0.0
    return {
        "vdda_v": e["vdd"],
        "c_ff": c + [dummy],
        "cpar_ff": cpar,
        "nl": [x for pair in nl for x in pair],
        "vsw_v": char_res["level_sw"][1],
        "vlo_v": VLO_V.get(e["corner"], VLO_V["tt"]),
        "det_late_mv": (DET_LATE_MV.get(e["corner"], DET_LATE_MV["tt"])
                        if det_late_mv is None else det_late_mv),
        "os_nand": [x for n in ("nand_sw", "nand_mid", "nand_top") for x in os_pair(n)],
        "os_nor": [x for n in ("nor_bot", "nor_mid", "nor_sw") for x in os_pair(n)],
        "trim_step_mv": step,
        "trim_code": code,
        "noise_nand_mv": noise_nand,
        "noise_nor_mv": noise_nor,
        "tdec_nand_ns": tdec_ns[0],
        "tdec_nor_ns": tdec_ns[1],
        "seed": seed,
    }


def _device(cell, name):
    """The size part (w= l= ng= as= ad= ps= pd=) of one device of ip/<cell>.spice, so that the
    noise run uses the latch's own input pair and tail."""
    with open(os.path.join(sb.ROOT, "ip", cell + ".spice")) as f:
        for line in f:
            tok = line.split("$")[0].split()
            if tok and tok[0] == name:
                return " ".join(t for t in tok[1:] if "=" in t)
    raise sb.BenchError(f"ip/{cell}.spice has no device {name}")


def noise_deck(e, cm):
    """.noise of each latch's input pair in the evaluation's first instant: its tail on, its
    drains (the integrating nodes mp, mn) at the rail they are reset to, gates at cm; the
    pair's own devices and tail (ip/cmp_nand3.spice, ip/cmp_nor3.spice, schematic sizes; the
    NOR3 pair's wells at VDDA, the trim's code-16 taps lie near it). The drains sit on 100 Ohm
    noiseless loads to their reset rail, so they stay there; output the load difference, input
    the vin-side gate. The cross devices, which act only once the drains have moved, are left
    out: this is the integration's noise, the part the latch's gain does not divide."""
    n = {k: _device("cmp_nand3", k) for k in ("XM1a", "XM1b", "XM2a", "XM2b", "XM0")}
    p = {k: _device("cmp_nor3", k) for k in ("XM1a", "XM1b", "XM2a", "XM2b", "XT")}
    lines = ["Vdda vdda 0 {vdd}", f"Vin vp 0 dc {cm:.6f} ac 1", f"Vcm vm 0 dc {cm:.6f}",
             # NAND3: NMOS pair on a shared tail (clkb high), drains reset to VDDA
             f"XNM1a nmp vp ntail 0 sg13_lv_nmos {n['XM1a']}",
             f"XNM1b nmp vp ntail 0 sg13_lv_nmos {n['XM1b']}",
             f"XNM2a nmn vm ntail 0 sg13_lv_nmos {n['XM2a']}",
             f"XNM2b nmn vm ntail 0 sg13_lv_nmos {n['XM2b']}",
             f"XNM0 ntail vdda 0 0 sg13_lv_nmos {n['XM0']}",
             "RNp nmp vdda 100 noisy=0", "RNn nmn vdda 100 noisy=0",
             # NOR3: PMOS pair on its tail (clk low), drains reset to VSSA
             f"XRT rt 0 vdda vdda sg13_lv_pmos {p['XT']}",
             f"XRM1a rmp vp rt vdda sg13_lv_pmos {p['XM1a']}",
             f"XRM1b rmp vp rt vdda sg13_lv_pmos {p['XM1b']}",
             f"XRM2a rmn vm rt vdda sg13_lv_pmos {p['XM2a']}",
             f"XRM2b rmn vm rt vdda sg13_lv_pmos {p['XM2b']}",
             "RRp rmp 0 100 noisy=0", "RRn rmn 0 100 noisy=0"]
    ctl = [".control", "set num_threads=1", "op",
           'echo "noise current n $&@n.xnm0.nsg13_lv_nmos[ids] r $&@n.xrt.nsg13_lv_pmos[ids]"']
    for q, (a, b) in (("n", ("nmp", "nmn")), ("r", ("rmp", "rmn"))):
        ctl += [f"noise v({a}, {b}) vin dec 10 1e6 1e9",
                # the white part: the mean density from 10 to 100 MHz (V/sqrt(Hz)); the
                # sweep starts at 1 MHz with 10 points a decade, so points 10 to 20
                "setplot noise1", "let fr = frequency", "let nzw = mean(inoise_spectrum[10,20])",
                "let fa = fr[10]", "let fb = fr[20]", 'echo "noise band $&fa $&fb"',
                f'echo "noise density {q} $&nzw"', "destroy all"]
    return "\n".join(lines + ctl + [".endc"])


MIM_FF_UM2 = 1.5      # cap_cmim's area capacitance (the kit's figure)
HANDOVER_V = 0.4      # how far the integrating drains move before the cross devices conduct
                      # and regeneration takes over: about a threshold voltage


def _mim_ff(cell, name):
    """A MIM capacitor's area capacitance (fF) from its w and l in ip/<cell>.spice."""
    size = dict(t.split("=") for t in _device(cell, name).split())
    um = [float(size[k].rstrip("u")) for k in ("w", "l")]
    return MIM_FF_UM2 * um[0] * um[1]


def noise_run(e, cm, name="noise"):
    """Each path's comparator noise (mV rms, NAND3 then NOR3) at common mode cm, an estimate:
    the input pair's input-referred white density in the evaluation's first instant
    (noise_deck) over the noise bandwidth 1 / (2 T) of its integration, T the time in which
    half the tail current (the op's) moves the integration capacitor (the path's MIM, its area
    capacitance only: the shorter T, the more noise) by HANDOVER_V. ngspice's devices are
    silent in a transient, so a clocked latch's noise can only be estimated so; the cross
    devices' noise after the handover, divided by the integration's gain, is left out. (The
    latch's balance point with clk low, tried first, put the NOR3 pair in triode at slow and
    gave 17 mV: doc/failures.md 50.)"""
    out = sb.run(e, name, sb.deck(e, name, noise_deck(e, cm)))
    band = re.findall(r"^noise band (\S+) (\S+)\s*$", out, re.M)
    if len(band) != 2 or any(abs(float(a) - 1e7) > 1 or abs(float(b) - 1e8) > 1
                             for a, b in band):
        raise sb.BenchError(f"{name}: the white band is not 10 to 100 MHz: {band}")
    cur = re.search(r"^noise current n (\S+) r (\S+)\s*$", out, re.M)
    if not cur or not all(abs(float(x)) > 1e-7 for x in cur.groups()):
        raise sb.BenchError(f"{name}: a tail carries no current: {cur.groups() if cur else None}")
    dens = dict(re.findall(r"^noise density (\w) (\S+)\s*$", out, re.M))
    if set(dens) != {"n", "r"}:
        raise sb.BenchError(f"{name}: the densities were not printed")
    cint = (_mim_ff("cmp_nand3", "XCx1"), _mim_ff("cmp_nor3", "XCi1"))
    res = []
    for q, itail, c in zip(("n", "r"), cur.groups(), cint):
        t_int = c * 1e-15 * HANDOVER_V / (abs(float(itail)) / 2)
        res.append(float(dens[q]) * (1.0 / (2 * t_int)) ** 0.5 * 1e3)
    return tuple(res)


def seed(e):
    """The model's noise seed: the sample's mismatch seed (1 for the nominal sample)."""
    try:
        return max(1, int(e.get("seed") or 1))
    except ValueError:
        raise sb.BenchError(f"SIGNOFF_SEED {e.get('seed')!r} is not a number")


def delays(res):
    """(tdec_nand_ns, tdec_nor_ns) from char's delay probes; a probe that did not decide as
    it should is an error."""
    out = []
    for n in ("nand", "nor"):
        t = res.get("delay_" + n, (None,))[0]
        if t is None:
            raise sb.BenchError(f"the {n} path's decision time was not measured")
        out.append(t)
    return tuple(out)


def converter_params(e, noise=False):
    """The model's parameters for the whole converter at this corner and sample: char's
    sessions on the core (benches/char.py), the DAC's run with the core (its load sets the
    gain), and with noise each path's noise estimate (else none). Returns (char's results,
    the trim code, the parameters, the noise pair)."""
    import char
    res, _, trim = char.measure(e, quiet=True)
    r, nl, _ = dac_run(e, core=True)
    nz = noise_run(e, res["level_sw"][1]) if noise else (0.0, 0.0)
    prm = params(e, r, nl, res, trim, tdec_ns=delays(res), noise=nz, seed=seed(e))
    return res, trim, prm, nz


def model_dc_codes(e, prm, levels, name, per_level=3):
    """The model's code for each DC level: per_level conversions a level, the last one read
    (the first two of a run have no history and are not valid); a read code that is not valid
    is an error."""
    got = run_model(e, prm, {"kind": "dc", "levels": levels, "n": per_level}, name)
    last = [got[per_level * (i + 1) - 1] for i in range(len(levels))]
    if not all(v for _, _, v, _ in last):
        raise sb.BenchError(f"{name}: a model conversion read for a level is not valid")
    return [c for _, c, _, _ in last]


def triangle(e, n=TRI_CONVERSIONS):
    """One period of a triangle over the input range, 0.1 V to VDD - 0.1 V, in n conversions
    (about n / 230 hits a code: each code is crossed twice)."""
    return {"kind": "triangle", "vmin": 0.1, "vmax": e["vdd"] - 0.1,
            "period_s": n * sb.CYCLES * sb.PERIOD_NS * 1e-9, "n": n}


def run_model(e, prm, stim, name, lean=1):
    """The model on prm (the Verilator build of make model); its folder in the run folder;
    [(t_ns, code, valid, vin_last)]."""
    from model import model as rnm
    try:
        return rnm.run(prm, stim, os.path.join(e["SIGNOFF_DIR"], name), lean=lean)
    except rnm.ModelError as err:
        raise sb.BenchError(f"model run {name}: {err}")


def model_density(e, prm, name="model_tri"):
    """DNL and missing codes of the model from a triangle (measure/density.py), on the valid
    conversions; the codes at the range's ends are left out (open bins)."""
    from measure import density
    got = run_model(e, prm, triangle(e), name)
    codes = [c for _, c, v, _ in got if v]
    try:
        return density.code_density(codes, min(codes), max(codes))
    except density.DensityError as err:
        raise sb.BenchError(f"code density: {err}")


def main():
    """The DAC block run alone (the bench 'dac', no row; --array: without the core): each
    capacitor's share, the top-plate load p and the nonlinearity table."""
    e = sb.env()
    r, nl, v0 = dac_run(e, core="--array" not in sys.argv)
    units = [x * 256 for x in r]
    for w, u in zip(sb.WEIGHTS, units):
        print(f"# weight {w}: {u:.4f} units of VDDA/256")
    print(f"p_pct = {(256 / sum(units) * (sum(sb.WEIGHTS) / 256) - 1) * 100:.4g}")
    print(f"reset_top_mv = {v0 * 1e3:.4g}")
    print(f"nl_max_lsb = {max(abs(x) for _, x in nl[1:]) / (e['vdd'] / 256) :.4g}")
    for vlin, err in nl:
        print(f"# nl {vlin:.4f} V: {err * 1e3:+.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"blocks: {err}", file=sys.stderr)
        sys.exit(1)
