"""ramp: the converter tracking a ramp at the peak slope of a 24.8 kHz sine at -2 dBFS.

Transistors (the schematic), controller in the loop, lean = 1, trim at its zero code 16.
1. The nine levels of the DC bench give the gain and offset line (measure/fit.py): three runs
   side by side, three levels each, each from reset with its two warm-up conversions (a DC
   level's code does not depend on the conversions before it).
2. A rising and a falling ramp, twelve conversions each from reset, the first two invalid;
   the ten valid codes of each are judged against the line at the input of their last
   decision (finding R5). Each ramp runs as two runs of seven conversions, the second
   advanced by five conversions, whose first two give the controller the history of one long
   run: the four runs side by side.
   The ramp's start is placed with the ideal controller so that one judged conversion (the
   fifth) meets the worst case by construction of the lean policy (step 5).
Prints err_lsb (worst |code - line(vin at the last decision)| over both ramps, LSB), each
ramp's worst, the DC fit, and vdac's range through the runs (finding R2).
"""
import math
import sys

import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402

FREQ_HZ, DBFS = 24.8e3, -2.0


def main():
    e = sb.env()
    vdd = e["vdd"]
    nine = sb.nine_levels(vdd)
    parts = sb.parallel(*[(lambda k=k: sb.dc_run(e, f"ramp_dc{k}", nine[3 * k:3 * k + 3]))
                          for k in range(3)])
    levels = [lv for got, _ in parts for lv in got]
    gain, offset = fit.fit_line([v for v, _ in levels], [c for _, c in levels])
    dc_err = fit.worst(fit.errors_lsb([v for v, _ in levels], [c for _, c in levels],
                                      gain, offset))
    dcm = [sb.measures(out) for _, out in parts]
    amp = 0.5 * (vdd - 0.2) * 10 ** (DBFS / 20)          # V
    slope = 2 * math.pi * FREQ_HZ * amp * 1e-9           # V/ns
    su = slope * sb.PERIOD_NS * gain                     # codes a cycle
    print(f"slope_mv_per_us = {slope * 1e6:.4g}")
    print(f"slope_lsb_per_cycle = {su:.4g}")
    print(f"dc_gain_codes_per_v = {gain:.6g}")
    print(f"dc_offset_codes = {offset:.6g}")
    print(f"dc_fit_err_lsb = {abs(dc_err):.4g}")
    worst_all = 0.0
    vmin, vmax = min(m["vdac_min_v"] for m in dcm), max(m["vdac_max_v"] for m in dcm)
    judged, n_conv, pick = 10, 12, 6      # conversions 0, 1 invalid; 2..11 judged; 6 = fifth
    ramps = []
    for name, sign, mid in (("rise", +1, 0.45 * vdd), ("fall", -1, 0.60 * vdd)):
        # the worst start level, in codes, near `mid`, for conversion `pick`
        lean_dir = sign
        target = gain * mid + offset + 0.5   # ideal-unit domain of the fitted line
        cands = [target - 4 + i * 0.005 for i in range(1600)]

        def err_ideal(v0):
            c = sb.ideal_code(lambda k: v0 + sign * su * (k + 1.5), lean_dir)
            return c - (v0 + sign * su * 10.5) + 0.5
        v0 = max(cands, key=lambda v: abs(err_ideal(v)))
        # input (V) at cycle 0 of conversion `pick`, and the ramp from t = 0
        v_pick = (v0 - 0.5 - offset) / gain
        t_pick = sb.t_start(pick)
        tstop = sb.t_start(n_conv) + 5.0
        # the ramp of this pass (bound now: the two ramps are read after the loop)
        v_at = (lambda t, v_pick=v_pick, sign=sign, t_pick=t_pick:
                v_pick + sign * slope * (t - t_pick))
        if min(v_at(0.0), v_at(tstop)) < 0.1 or max(v_at(0.0), v_at(tstop)) > vdd - 0.1:
            raise sb.BenchError(f"{name}: the ramp leaves 0.1 V .. VDD-0.1 V")
        ramps.append((name, v_at, abs(err_ideal(v0))))
    # each ramp's twelve conversions as two runs from reset, all four side by side (CI's wall
    # time): 'a' converts the ramp's conversions 0..6 (0, 1 invalid; 2..6 judged, the fifth
    # judged among them); 'b' the same ramp advanced by SHIFT conversions, whose conversions 0
    # and 1 (invalid, at the ramp's 5 and 6) give the controller its two codes of history, so
    # that its 2..6 are the ramp's 7..11 with the trials of one long run (the lean direction
    # comes from the sign of the last two codes' difference, and the ramp moves about
    # 12 x slope_lsb_per_cycle codes a conversion)
    shift, n_part = 5, 7
    t_conv = sb.CYCLES * sb.PERIOD_NS
    t_part = sb.t_start(n_part) + 5.0
    runs = []
    for name, v_at, _ in ramps:
        for part, k0 in (("a", 0), ("b", shift)):
            dt = k0 * t_conv
            runs.append((f"ramp_{name}_{part}", [(0.0, v_at(dt)), (t_part, v_at(t_part + dt))],
                         k0))
    outs = sb.parallel(*[(lambda r=r: sb.converter_run(e, r[0], r[1], t_part)) for r in runs])
    for i, (name, v_at, ideal_worst) in enumerate(ramps):
        errs = []
        for (rname, _, k0), out in zip(runs[2 * i:2 * i + 2], outs[2 * i:2 * i + 2]):
            m = sb.measures(out)
            vmin, vmax = min(vmin, m["vdac_min_v"]), max(vmax, m["vdac_max_v"])
            got = [c for c in sb.codes(out) if c[2] == 1]
            if len(got) < n_part - 2:
                raise sb.BenchError(f"{rname}: {len(got)} valid codes, {n_part - 2} needed")
            for tc, code, _ in got[:n_part - 2]:
                n = k0 + round((tc - sb.t_start(0) - 11 * sb.PERIOD_NS) / t_conv)
                vin = v_at(sb.t_last_decision(n))
                errs.append(code - (gain * vin + offset))
                print(f"# {name} conversion {n} ({rname}): code {code}, vin {vin:.5f} V, "
                      f"error {errs[-1]:+.3f} LSB")
        if len(errs) != judged:
            raise sb.BenchError(f"{name}: {len(errs)} judged conversions, {judged} needed")
        w = abs(fit.worst(errs))
        print(f"err_{name}_lsb = {w:.4g}")
        print(f"ideal_{name}_worst_lsb = {ideal_worst:.4g}")
        worst_all = max(worst_all, w)
    print(f"vdac_min_mv = {vmin * 1e3:.4g}")
    print(f"vdac_max_mv = {vmax * 1e3:.4g}")
    print(f"err_lsb = {worst_all:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"ramp: {err}", file=sys.stderr)
        sys.exit(1)
