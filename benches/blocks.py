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
           det_late_mv=0.0):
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
        "det_late_mv": det_late_mv,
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


def noise_deck(e, cm):
    """.noise of the core at the evaluation's balance point: clk low (both latches
    evaluating), vin and vdk equal at cm through their 5 kOhm, the nominal devices (the
    operating point is then the symmetric, metastable one from which a decision starts);
    output the difference of each latch's integrating nodes (mp, mn), input the vin source."""
    lines = ["Vdda vdda 0 {vdd}", f"Vsrc vsrc 0 dc {cm:.6f} ac 1",
             "XRs vsrc vin 0 rppd w=1u l=18.5u", f"Vdac top 0 {cm:.6f}",
             "XRk top vdk 0 rppd w=1u l=18.5u", "Vclk clk 0 0", "Vfn fnand 0 0", "Vfr fnor 0 0",
             "Vt4 tr4 0 {vdd}"] + [f"Vt{b} tr{b} 0 0" for b in range(4)]
    lines.append("XC vin vdk top clk tr4 tr3 tr2 tr1 tr0 fnand fnor dout sel dnand dnor vdda 0 "
                 "cmp_core")
    ctl = [".control", "set num_threads=1", "op"]
    for p in ("n", "r"):
        ctl += [f"let bal_{p} = abs(v(xc.x{p}_mp) - v(xc.x{p}_mn))",
                f'echo "noise balance {p} $&bal_{p}"']
    for p in ("n", "r"):
        ctl += [f"noise v(xc.x{p}_mp, xc.x{p}_mn) vsrc dec 10 1e6 1e9",
                # the white part: the mean density from 10 to 100 MHz (V/sqrt(Hz)); the
                # sweep starts at 1 MHz with 10 points a decade, so points 10 to 20
                "setplot noise1", "let fr = frequency", "let nzw = mean(inoise_spectrum[10,20])",
                "let fa = fr[10]", "let fb = fr[20]", 'echo "noise band $&fa $&fb"',
                f'echo "noise density {p} $&nzw"', "destroy all"]
    return "\n".join(lines + ctl + [".endc"])


def noise_run(e, cm, tdec_ns, name="noise"):
    """Each path's comparator noise (mV rms, NAND3 then NOR3), an estimate: the input-referred
    white density at the balance point (noise_deck) over the noise bandwidth of an integration
    as long as the path's decision time, 1 / (2 t_dec). ngspice's devices are silent in a
    transient, so a clocked latch's noise can only be estimated so; the balance point's
    input stage sits in triode (its drains near the tail), so the estimate is high against a
    decision that starts from drains reset to the far rail."""
    out = sb.run(e, name, sb.deck(e, name, noise_deck(e, cm)))
    band = re.findall(r"^noise band (\S+) (\S+)\s*$", out, re.M)
    if len(band) != 2 or any(abs(float(a) - 1e7) > 1 or abs(float(b) - 1e8) > 1
                             for a, b in band):
        raise sb.BenchError(f"{name}: the white band is not 10 to 100 MHz: {band}")
    bal = dict(re.findall(r"^noise balance (\w) (\S+)\s*$", out, re.M))
    dens = dict(re.findall(r"^noise density (\w) (\S+)\s*$", out, re.M))
    if set(bal) != {"n", "r"} or set(dens) != {"n", "r"}:
        raise sb.BenchError(f"{name}: the balance points or densities were not printed")
    for p, b in bal.items():
        if float(b) > 1e-3:
            raise sb.BenchError(f"{name}: latch {p} is not at its balance point ({b} V apart)")
    res = []
    for p, t in zip(("n", "r"), tdec_ns):
        res.append(float(dens[p]) * (1.0 / (2 * t * 1e-9)) ** 0.5 * 1e3)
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
    """The DAC block run alone (the bench 'dacblk', no row): each capacitor's share, the
    top-plate load p and the nonlinearity table."""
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
