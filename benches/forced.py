"""forced: conversions with a force pin set give the free-running codes (review D3).

At the search conditions, 1.2 V and 27 C, on each process (`make forced`: tt, and ss and ff
with --at vdd=1.2 --at vddd=1.2 --at temp=27): the converter (real array and drivers, the
controller in the loop) converts five levels from this process's own V_LO + 20 mV (V_LO found first by the DC sweep of
benches/vlo.py on the core: the mean of its up and down thresholds) to V_SW + 50 mV (V_SW
about 0.52 VDD; the top level 0.674 V) three times: free, with fnand = 1 and with fnor = 1. fnand forces
the NAND3 path only while vdac is above V_LO (cmp_core), so each forced code must equal the
free one within one code (the paths differ by their untrimmed offsets, under one LSB).
Prints the codes and forced_code_diff (the largest difference); exits non-zero when a
forced code is further off than one code.
"""
import sys

import snorad_bench as sb
import vlo

TOP_V = 0.674       # V_SW + 50 mV at 1.2 V (V_SW 0.62 V at tt, 0.73 V on ff: both paths work)


def main():
    e = sb.env()
    if abs(e["vdd"] - 1.2) > 1e-9 or abs(e["temp"] - 27) > 1e-9:
        raise sb.BenchError(f"run at 1.2 V and 27 C (got {e['vdd']} V, {e['temp']} C)")
    up, dn = vlo.vlo_dc(e)
    low = (up + dn) / 2 + 0.020
    levels = [low + k * (TOP_V - low) / 4 for k in range(5)]
    print(f"# V_LO {up * 1e3:.1f} mV up, {dn * 1e3:.1f} mV down; levels from {low:.4f} V")
    free, _ = sb.dc_run(e, "forced_free", levels)
    worst, bad = 0, []
    for pin in ("fnand", "fnor"):
        got, _ = sb.dc_run(e, f"forced_{pin}", levels, **{pin: 1})
        for (v, a), (_, b) in zip(free, got):
            print(f"# {v:.3f} V: free {a}, {pin} {b}")
            worst = max(worst, abs(a - b))
            if abs(a - b) > 1:
                bad.append(f"{pin} at {v:.3f} V: {b} against {a}")
    print(f"forced_code_diff = {worst}")
    if bad:
        raise sb.BenchError("; ".join(bad))


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"forced: {err}", file=sys.stderr)
        sys.exit(1)
