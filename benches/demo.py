"""demo: SNORAD converting at the typical corner, codes against the input and against the line
fitted on the DC bench's nine levels. Transistors (the extracted core, the schematic DAC and
drivers), controller in the loop. `make demo` runs it through `signoff sim ... demo --corner
tt`. One transient: two warm-up conversions, the nine DC levels of dc9 (0.1 V to VDD - 0.1 V),
then five demo levels; the line code = gain * vin + offset is fitted on the nine (as dc9 does,
measure/fit.py), and each demo code is printed with its error against that line and against
the ideal line vin * 256 / VDD (which the DAC's top-plate load p, about 4.5 %, moves by
design). Figures: demo_err_lsb (worst |code - fitted line| over the five demo levels),
dc_err_lsb (the same over the nine), gain_codes_per_v, codes."""
import sys

import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402


def main():
    e = sb.env()
    vdd = e["vdd"]
    nine = sb.nine_levels(vdd)
    demo = [0.1, 0.35, 0.6, 0.85, 1.1]
    got, _ = sb.dc_run(e, "demo", nine + demo)
    dc, shown = got[:len(nine)], got[len(nine):]
    gain, offset = fit.fit_line([v for v, _ in dc], [c for _, c in dc])
    dc_err = fit.worst(fit.errors_lsb([v for v, _ in dc], [c for _, c in dc], gain, offset))
    err = fit.errors_lsb([v for v, _ in shown], [c for _, c in shown], gain, offset)
    print(f"# line fitted on the nine DC levels: code = {gain:.3f} * vin {offset:+.3f}")
    print(f"# {'vin (V)':>8} {'code':>5} {'fitted line':>12} {'error (LSB)':>12} {'vin*256/VDD':>12}")
    for (v, c), d in zip(shown, err):
        print(f"# {v:8.4f} {c:5d} {gain * v + offset:12.2f} {d:+12.2f} {v * 256 / vdd:12.2f}")
    print(f"codes = {len(got)}")
    print(f"gain_codes_per_v = {gain:.6g}")
    print(f"dc_err_lsb = {abs(dc_err):.3g}")
    print(f"demo_err_lsb = {abs(fit.worst(err)):.3g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"demo: {err}", file=sys.stderr)
        sys.exit(1)
