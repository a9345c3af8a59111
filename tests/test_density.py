"""Known-answer tests of measure/density.py (code-density DNL, INL, missing codes)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import density  # noqa: E402

# a triangle from 10.3 to 245.7 LSB, two periods, about 100 hits a code on the inner codes
LO, HI, N = 10.3, 245.7, 11800
FIRST, LAST = 10, 245


def triangle():
    u = np.arange(2 * N) / N                       # two periods
    tri = 1 - np.abs(2 * (u % 1.0) - 1)            # 0 .. 1 .. 0
    return LO + (HI - LO) * tri


def quantise(v, moved=None):
    """Code of each input: the number of thresholds t_1 .. t_255 at or below it (t_k = k
    ideally); moved = {k: t_k} moves thresholds."""
    t = np.arange(1, 256, dtype=float)
    for k, tk in (moved or {}).items():
        t[k - 1] = tk
    return np.searchsorted(t, v, side="right")


def at(r, code):
    return int(np.flatnonzero(r.codes == code)[0])


def test_ideal_quantiser_gives_flat_dnl():
    r = density.code_density(quantise(triangle()), FIRST, LAST)
    h_mean = r.hits.mean()
    assert 95 < h_mean < 105
    # each code's count is known to +-1 hit on each of the 4 slopes that cross it
    assert r.dnl_lsb < 4 / h_mean
    assert r.inl_lsb < 4 / h_mean
    assert r.missing == []
    assert list(r.codes) == list(range(FIRST + 1, LAST))


@pytest.mark.parametrize("shift,wide,narrow", [(+0.5, 100, 101), (-0.5, 101, 100)])
def test_a_threshold_moved_half_an_lsb(shift, wide, narrow):
    # t_101 moved up widens code 100 to 1.5 LSB and narrows 101 to 0.5; moved down, the reverse
    r = density.code_density(quantise(triangle(), {101: 101 + shift}), FIRST, LAST)
    tol = 4 / r.hits.mean()
    assert r.dnl[at(r, wide)] == pytest.approx(+0.5, abs=tol)
    assert r.dnl[at(r, narrow)] == pytest.approx(-0.5, abs=tol)
    assert r.dnl_lsb == pytest.approx(0.5, abs=tol)
    # INL: the edge between the two codes sits shift LSB off the line
    assert r.inl[at(r, 100)] == pytest.approx(shift, abs=tol)
    assert r.inl[at(r, 101)] == pytest.approx(0.0, abs=tol)
    assert r.inl_lsb == pytest.approx(0.5, abs=tol)
    assert r.missing == []


def bin_of(code, width):
    """Thresholds that make one code `width` LSB wide about its centre (its neighbours take
    half the difference each)."""
    c = code + 0.5
    return {code: c - width / 2, code + 1: c + width / 2}


@pytest.mark.parametrize("w50,w200,worst,where", [
    (0.4, 1.4, -0.6, 50),      # -0.6 at code 50, +0.4 at code 200
    (1.4, 0.4, -0.6, 200),     # +0.4 at code 50, -0.6 at code 200
    (1.6, 0.6, +0.6, 50),      # +0.6 at code 50, -0.4 at code 200
    (0.6, 1.6, +0.6, 200)])    # -0.4 at code 50, +0.6 at code 200
def test_worst_is_picked_regardless_of_place_and_sign(w50, w200, worst, where):
    r = density.code_density(quantise(triangle(), {**bin_of(50, w50), **bin_of(200, w200)}),
                             FIRST, LAST)
    tol = 4 / r.hits.mean()
    assert r.dnl[at(r, 50)] == pytest.approx(w50 - 1, abs=tol)
    assert r.dnl[at(r, 200)] == pytest.approx(w200 - 1, abs=tol)
    assert r.dnl_lsb == pytest.approx(abs(worst), abs=tol)
    assert r.dnl[at(r, where)] == pytest.approx(worst, abs=tol)


def test_a_removed_code_is_missing_with_dnl_minus_one():
    # t_121 moved down onto t_120: code 120 has no width, code 121 is 2 LSB wide
    r = density.code_density(quantise(triangle(), {121: 120.0}), FIRST, LAST)
    assert r.missing == [120]
    assert r.dnl[at(r, 120)] == -1.0
    assert r.dnl[at(r, 121)] == pytest.approx(1.0, abs=4 / r.hits.mean())
    assert r.dnl_lsb == pytest.approx(1.0, abs=4 / r.hits.mean())


def test_end_codes_are_left_out():
    # piling hits on the open end codes changes nothing inside
    c = list(quantise(triangle()))
    r0 = density.code_density(c, FIRST, LAST)
    r1 = density.code_density(c + [FIRST] * 5000 + [LAST] * 5000 + [3] * 100, FIRST, LAST)
    assert np.array_equal(r0.dnl, r1.dnl)


@pytest.mark.parametrize("codes", [[], ["12", "x"], [12, 12.5], [12, None], [12, True],
                                   [12, float("nan")], [12, 256], [12, -1], ["300"]])
def test_empty_garbled_or_out_of_range_input_fails(codes):
    with pytest.raises(density.DensityError):
        density.code_density(codes * 10000 if codes else codes, FIRST, LAST)


@pytest.mark.parametrize("first,last", [(100, 101), (120, 100), (-1, 200), (10, 256)])
def test_bad_range_fails(first, last):
    with pytest.raises(density.DensityError):
        density.code_density(quantise(triangle()), first, last)


def test_too_few_hits_fails():
    v = triangle()[::6]                            # about 17 hits a code
    with pytest.raises(density.DensityError, match="fewer than 20"):
        density.code_density(quantise(v), FIRST, LAST)
    r = density.code_density(quantise(triangle()[::4]), FIRST, LAST)   # about 25
    assert r.dnl_lsb < 4 / r.hits.mean()


def test_command_line(tmp_path):
    def run(path, *extra):
        return subprocess.run([sys.executable, "-m", "measure.density", str(path),
                               "--first", str(FIRST), "--last", str(LAST), *extra],
                              cwd=ROOT, capture_output=True, text=True)
    assert run(tmp_path / "none.txt").returncode != 0
    bad = tmp_path / "bad.txt"
    bad.write_text("12\n13\noops\n")
    assert run(bad).returncode != 0
    good = tmp_path / "codes.txt"
    good.write_text("\n".join(str(c) for c in quantise(triangle(), {121: 120.0})) + "\n")
    r = run(good)
    assert r.returncode == 0, r.stderr
    figs = dict(l.split(" = ") for l in r.stdout.splitlines() if not l.startswith("#"))
    assert float(figs["dnl_lsb"]) == pytest.approx(1.0, abs=0.04)
    assert int(figs["missing_codes"]) == 1
    assert "# missing: 120" in r.stdout
