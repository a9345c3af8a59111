"""Known-answer tests of measure/fit.py (gain and offset fit of the DC bench)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import fit  # noqa: E402

# nine levels, 0.1 V to 1.1 V; an ideal 8-bit transfer at 1.2 V: 213.33 codes/V, -0.5 codes
VIN = [0.1 + k * 0.125 for k in range(9)]
G0, O0 = 256 / 1.2, -0.5


def test_known_line_recovered_exactly():
    code = [G0 * v + O0 for v in VIN]
    g, o = fit.fit_line(VIN, code)
    assert g == pytest.approx(G0, rel=1e-12)
    assert o == pytest.approx(O0, abs=1e-9)
    assert max(abs(e) for e in fit.errors_lsb(VIN, code, g, o)) < 1e-9


def test_factor_of_two_and_swapped_sign_are_caught():
    code = [G0 * v + O0 for v in VIN]
    g, _ = fit.fit_line(VIN, code)
    g2, _ = fit.fit_line(VIN, [2 * c for c in code])
    assert g2 == pytest.approx(2 * G0, rel=1e-9)
    gneg, _ = fit.fit_line(VIN, [-c for c in code])
    assert gneg == pytest.approx(-G0, rel=1e-9)
    # errors against the true line, of a transfer with twice the gain, are tens of LSB
    assert abs(fit.worst(fit.errors_lsb(VIN, [2 * c for c in code], G0, O0))) > 20


def test_one_bent_level_is_the_worst_error():
    code = [G0 * v + O0 for v in VIN]
    code[4] += 3.0   # one level 3 codes high
    g, o = fit.fit_line(VIN, code)
    err = fit.errors_lsb(VIN, code, g, o)
    assert max(range(9), key=lambda i: abs(err[i])) == 4
    # the fit spreads the bend: 3 * (1 - 1/9) at the bent level
    assert err[4] == pytest.approx(3.0 * 8 / 9, abs=1e-9)


@pytest.mark.parametrize("vals,expect", [([0.4, -1.2], -1.2), ([-1.2, 0.4], -1.2),
                                         ([1.3, -0.2], 1.3), ([-0.2, 1.3], 1.3)])
def test_worst_picks_largest_magnitude_in_either_order(vals, expect):
    assert fit.worst(vals) == expect


@pytest.mark.parametrize("vin,code", [([0.1, 0.2], [20, 40]),               # too few levels
                                      ([0.1, 0.2, "x"], [20, 40, 60]),      # garbled input
                                      ([0.1, 0.2, 0.3], [20, 40]),          # a code missing
                                      ([0.5, 0.5, 0.5], [1, 2, 3]),         # no spread
                                      ([0.1, 0.2, 0.3], [20, float("nan"), 60])])
def test_bad_input_fails(vin, code):
    with pytest.raises(fit.FitError):
        fit.fit_line(vin, code)


def test_command_line_fails_on_missing_and_garbled_files(tmp_path):
    def run(path):
        return subprocess.run([sys.executable, "-m", "measure.fit", str(path)], cwd=ROOT,
                              capture_output=True, text=True)
    assert run(tmp_path / "none.csv").returncode != 0
    bad = tmp_path / "bad.csv"
    bad.write_text("vin_v,code\n0.1,21\n0.2,oops\n0.3,64\n")
    assert run(bad).returncode != 0
    good = tmp_path / "good.csv"
    good.write_text("vin_v,code\n" + "".join(f"{v},{G0 * v + O0}\n" for v in VIN))
    r = run(good)
    assert r.returncode == 0
    figs = dict(l.split(" = ") for l in r.stdout.splitlines())
    assert float(figs["gain_codes_per_v"]) == pytest.approx(G0, rel=1e-5)
    assert float(figs["err_lsb"]) < 1e-6
