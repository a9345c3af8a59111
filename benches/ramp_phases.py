"""ramp_phases: the lean policy's worst case over 100 start phases (review R5; the model, `make
ramp-phases`, outside CI).

Block runs at this corner on the netlist signoff gives (char's sessions on the core, the DAC's
run with the core: benches/blocks.py) set the real-number model's parameters; the model's
nine DC levels give its gain and offset line (measure/fit.py). Then a rising and a falling
ramp at the peak slope of a 24.8 kHz sine at -2 dBFS, each from reset, at 100 start phases
(the ramp's start moved by k / 100 of a conversion, k = 0..99): the first ten valid codes of
each run are judged against the line at the input of their last decision, as the ramp bench
judges the transistors. Prints the worst error over all phases (err_lsb), each direction's
worst and the phase that gave it, and how many phases exceed 1.4 LSB (the policy's leaning
bound by construction) and 2.5 LSB (the ramp row).
"""
import math
import sys

import blocks
import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402

FREQ_HZ, DBFS = 24.8e3, -2.0
PHASES = 100
JUDGED, WARM = 10, 2
T_CONV_S = sb.CYCLES * sb.PERIOD_NS * 1e-9


def main():
    e = sb.env()
    vdd = e["vdd"]
    _, trim, prm, _ = blocks.converter_params(e)
    lv = sb.nine_levels(vdd)
    codes = blocks.model_dc_codes(e, prm, lv, "model_dc")
    gain, offset = fit.fit_line(lv, codes)
    amp = 0.5 * (vdd - 0.2) * 10 ** (DBFS / 20)
    slope = 2 * math.pi * FREQ_HZ * amp                     # V/s
    print(f"# model DC line: {gain:.4f} codes/V, offset {offset:.3f} codes; trim {trim}")
    worst = {}
    over14 = over25 = 0
    for name, sign, mid in (("rise", +1, 0.45 * vdd), ("fall", -1, 0.60 * vdd)):
        worst[name] = (0.0, None)
        for k in range(PHASES):
            start = mid + sign * slope * T_CONV_S * k / PHASES
            run = blocks.run_model(e, prm, {"kind": "ramp", "start": start,
                                            "slope": sign * slope, "n": WARM + JUDGED},
                                   f"model_{name}")
            valid = [(c, x) for _, c, v, x in run if v][:JUDGED]
            if len(valid) != JUDGED:
                raise sb.BenchError(f"{name} phase {k}: {len(valid)} valid codes")
            err = max(abs(c - (gain * x + offset)) for c, x in valid)
            over14 += err > 1.4
            over25 += err > 2.5
            if err > worst[name][0]:
                worst[name] = (err, k)
    for name, (err, k) in worst.items():
        print(f"# {name}: worst {err:.3f} LSB at phase {k} / {PHASES}")
        print(f"err_{name}_lsb = {err:.4g}")
    print(f"phases_over_1p4_lsb = {over14}")
    print(f"phases_over_2p5_lsb = {over25}")
    print(f"err_lsb = {max(w for w, _ in worst.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"ramp_phases: {err}", file=sys.stderr)
        sys.exit(1)
