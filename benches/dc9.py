"""dc9: nine DC levels, 0.1 V to VDD - 0.1 V, on transistors with the controller in the loop.

The extracted core, the DAC and its drivers as schematics; lean = 1. The trim is the one char's
search finds at 1.2 V, 27 C on this corner's process (benches/char.py's sessions run first, on
the core alone: they are also the real-number model's block runs). The converter's gain and
offset are fitted at the corner (measure/fit.py); err_lsb is the worst |code - line|. The
levels run as one sequence split in two runs side by side (nine_run). Then the
model (model/, its parameters from char's sessions and the DAC's block run with the core,
benches/blocks.py) converts the same nine levels: model_diff_lsb is the worst |model code -
transistor code|. At slow and fast the same levels are converted again with the
controller's clock shifted by -2 and +2 ns against the IP's (finding R7) when the command line
says --skew (the bench 'skew', `make skew`, at slow and fast, outside CI: the skewed runs cost
20 CPU-minutes of CI's 200 and no row judges them): the number of codes that differ is printed
(skew_code_diffs). top_code is the code of the top level
(finding R4: <= 250 at fast).
"""
import argparse
import sys

import blocks
import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402


def nine_run(e, name, lv, trim, skew_ns=0.0):
    """The nine levels as one sequence (two warm-up conversions at the first, then one a
    level) in two runs side by side (CI's wall time): the first five levels as the sequence
    starts, and the last four after the two levels that come before them in it, converted and
    not read, so that the controller's history at each read conversion is the sequence's
    (snorad_bench.dc_run, lead). Returns [(vin_v, code)] and both runs' outputs."""
    (a, oa), (b, ob) = sb.parallel(
        lambda: sb.dc_run(e, name + "_a", lv[:5], trim=trim, skew_ns=skew_ns),
        lambda: sb.dc_run(e, name + "_b", lv[5:], trim=trim, skew_ns=skew_ns, warmup=0,
                          lead=lv[3:5]))
    return a + b, [oa, ob]


def main():
    ap = argparse.ArgumentParser(description="dc9: nine DC levels")
    ap.add_argument("--skew", action="store_true",
                    help="also convert with the controller's clock shifted by -2 and +2 ns")
    skews = (-2.0, 2.0) if ap.parse_args().skew else ()
    e = sb.env()
    _, trim, prm, _ = blocks.converter_params(e)
    print(f"# trim searched at 1.2 V, 27 C: code {trim}")
    lv = sb.nine_levels(e["vdd"])
    base, outs = nine_run(e, "dc9", lv, trim)
    vin, code = [v for v, _ in base], [c for _, c in base]
    gain, offset = fit.fit_line(vin, code)
    err = fit.worst(fit.errors_lsb(vin, code, gain, offset))
    for v, c in base:
        print(f"# level {v:.4f} V: code {c}, line {gain * v + offset:.3f}")
    differ = 0
    if not skews:
        print("# controller clock skew: not run (dc9.py --skew, make skew)")
    for skew in skews:
        other, _ = nine_run(e, f"dc9_skew{skew:+.0f}", lv, trim, skew_ns=skew)
        d = sum(1 for (_, a), (_, b) in zip(base, other) if a != b)
        print(f"# controller clock {skew:+.0f} ns: codes " + " ".join(str(c) for _, c in other))
        differ += d
    # the model on the same levels
    mcode = blocks.model_dc_codes(e, prm, lv, "model_dc9")
    diff = [mc - c for mc, c in zip(mcode, code)]
    print("# model codes " + " ".join(str(mc) for mc in mcode))
    print("# model - transistor " + " ".join(f"{d:+d}" for d in diff))
    # a code is the converter's LSB, so the code difference is the difference in LSB
    print(f"model_diff_lsb = {max(abs(d) for d in diff)}")
    ms = [sb.measures(out) for out in outs]
    print(f"gain_codes_per_v = {gain:.6g}")
    print(f"offset_codes = {offset:.6g}")
    print(f"top_code = {code[-1]}")
    if skews:
        print(f"skew_code_diffs = {differ}")
    print(f"vdac_min_mv = {min(m['vdac_min_v'] for m in ms) * 1e3:.4g}")
    print(f"vdac_max_mv = {max(m['vdac_max_v'] for m in ms) * 1e3:.4g}")
    print(f"err_lsb = {abs(err):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"dc9: {err}", file=sys.stderr)
        sys.exit(1)
