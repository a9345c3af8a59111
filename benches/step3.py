"""step3: one short conversion run, three DC levels with a step between them (transistors,
controller in the loop; the crossings' bench for the DAC and its drivers, `make crossings`).

Schematic; lean = 1; trim at its zero code 16. One transient (snorad_bench.dc_run): two
warm-up conversions at the first level after reset, then 0.2 V, VDD/2 and VDD - 0.2 V, one
conversion a level, each level stepped in 2 ns before its conversion starts.

Each code is set against the ideal line  code = 256 (1 + p) vin / VDD - 0.5,  p = 4.50 % (the
top plate's design load, ip/cdac.spice: a trial of T units gives T VDD / (256 (1 + p))); a
code more than OFF_LINE_LSB from it is counted in off_line. The array's corners move p by
about -0.3 to +1.8 points and the trip offsets move the line by about 2 codes, so a few LSB
are allowed; a wrong decision of weight 4 or more is caught. err_fit_lsb is the worst
|code - line fitted through the three codes| (measure/fit.py): a rough stand-in for the
nine-level dc_function row (1.5 LSB), which it judges only roughly (a three-point fit leaves
one degree of freedom).

The run is dc9's (snorad_bench.dc_run: gear, reltol 1e-3). Where ngspice stops it with
'timestep too small', as it did at sf, 1.08 V, 85 C, that is printed (gear_stopped = 1: dc9
would stop there too) and the same transient is run once more with the trapezoidal rule of
char and core_decision; the codes are then that run's.

It prints the codes and exits non-zero only when the run itself fails (a simulation error, a
missing or invalid code); a code off the line is printed as a figure, not an error.
"""
import sys

import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402

P_TOP = 0.045          # the top plate's design load over C_tot (ip/cdac.spice)
OFF_LINE_LSB = 4.0     # "a few LSB" from the ideal line
WARMUP = 2
RETRY_OPTIONS = "reltol=1e-3 method=trap"


def levels(vdd):
    """Three levels spread over the range: 0.2 V, VDD/2, VDD - 0.2 V."""
    return [0.2, vdd / 2, vdd - 0.2]


def ideal_code(vin, vdd, p=P_TOP):
    return 256 * (1 + p) * vin / vdd - 0.5


def dc_run_trap(e, name, lv):
    """dc_run's transient and reading, one conversion a level, with RETRY_OPTIONS."""
    pwl = sb.dc_pwl(lv, 1, WARMUP)
    body = [sb.stimulus(pwl), f".tran 0.5n {sb.t_start(WARMUP + len(lv)) + 5.0:.3f}n uic",
            ".control", "set num_threads=1", "run", ".endc"]
    got = sb.codes(sb.run(e, name, sb.deck(e, name, "\n".join(body), options=RETRY_OPTIONS)))
    res = []
    for i, v in enumerate(lv):
        tc = sb.t_start(WARMUP + i) + 11 * sb.PERIOD_NS
        hit = [c for c in got if abs(c[0] - tc) < sb.PERIOD_NS / 2]
        if len(hit) != 1 or not hit[0][2]:
            raise sb.BenchError(f"{name}: no valid code of conversion {WARMUP + i}")
        res.append((v, hit[0][1]))
    return res


def main():
    e = sb.env()
    vdd = e["vdd"]
    try:
        got, _ = sb.dc_run(e, "step3", levels(vdd), warmup=WARMUP)
        print("gear_stopped = 0")
    except sb.BenchError as err:
        if "timestep too small" not in str(err).lower():
            raise
        print(f"# dc_run (gear, reltol 1e-3, as dc9) stopped: {err}")
        print("gear_stopped = 1")
        got = dc_run_trap(e, "step3_trap", levels(vdd))
    vin, code = [v for v, _ in got], [c for _, c in got]
    err = [c - ideal_code(v, vdd) for v, c in got]
    gain, offset = fit.fit_line(vin, code)
    err_fit = fit.worst(fit.errors_lsb(vin, code, gain, offset))
    for (v, c), d in zip(got, err):
        print(f"# level {v:.4f} V: code {c}, ideal {ideal_code(v, vdd):.2f}, error {d:+.2f} LSB")
    for name, c, d in zip(("lo", "mid", "hi"), code, err):
        print(f"code_{name} = {c}")
        print(f"err_{name}_lsb = {d:.4g}")
    print(f"err_ideal_lsb = {abs(fit.worst(err)):.4g}")
    print(f"off_line = {sum(1 for d in err if abs(d) > OFF_LINE_LSB)}")
    print(f"gain_codes_per_v = {gain:.6g}")
    print(f"err_fit_lsb = {abs(err_fit):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"step3: {err}", file=sys.stderr)
        sys.exit(1)
