"""Known-answer tests of measure/sndr.py (SNDR of a sampled sine in a band)."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import sndr  # noqa: E402

FS, BAND = 2.0e6, 250.0e3
GAIN_DB = 10 * math.log10(FS / (2 * BAND))       # the band's processing gain, 6.02 dB
IDEAL8_DB = 6.02 * 8 + 1.76                      # 49.92 dB over fs / 2


def tone(n, cycles, amp=1.0, phase=0.3):
    t = np.arange(n)
    return amp * np.sin(2 * np.pi * cycles * t / n + phase), cycles * FS / n


def ideal8(v):
    """Ideal 8-bit quantiser over the full range: v in LSB about mid-scale, code = floor."""
    return np.clip(np.floor(128 + v), 0, 255)


def test_processing_gain_is_six_db():
    assert GAIN_DB == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("n,cycles", [(10000, 123), (20000, 247)])
def test_ideal_8_bit_quantiser(n, cycles):
    v, fin = tone(n, cycles, amp=127.999)
    codes = ideal8(v)
    full = sndr.sndr(codes, fin, band=FS / 2)
    assert full.sndr_db == pytest.approx(IDEAL8_DB, abs=0.2)
    r = sndr.sndr(codes, fin)
    assert r.coherent
    assert r.sndr_db == pytest.approx(IDEAL8_DB + GAIN_DB, abs=0.5)


def test_the_projects_record_31_cycles_in_2500():
    # 24.8 kHz at 2 MS/s: the quantisation error of so short a record is not quite white in
    # the band (55.37 dB against 55.94); it still sits within 0.6 dB
    v, fin = tone(2500, 31, amp=127.999)
    assert fin == pytest.approx(24.8e3)
    r = sndr.sndr(ideal8(v), fin)
    assert r.signal_bins == [31]
    assert r.sndr_db == pytest.approx(IDEAL8_DB + GAIN_DB, abs=0.6)


@pytest.mark.parametrize("sigma", [0.01, 0.1])
def test_tone_plus_gaussian_noise(sigma):
    v, fin = tone(10000, 123, amp=1.0)
    rng = np.random.default_rng(7)
    x = v + rng.normal(0.0, sigma, v.size)
    want = 10 * math.log10(0.5 / sigma ** 2) + GAIN_DB
    assert sndr.sndr(x, fin).sndr_db == pytest.approx(want, abs=0.5)
    # volts or codes: the scale does not enter
    assert sndr.sndr(1e-3 * x + 0.6, fin).sndr_db == pytest.approx(want, abs=0.5)


def test_non_coherent_record_uses_the_window():
    v, fin = tone(10000, 123.37, amp=1.0)
    rng = np.random.default_rng(11)
    sigma = 0.01
    r = sndr.sndr(v + rng.normal(0.0, sigma, v.size) + 0.2, fin)
    assert not r.coherent
    assert len(r.signal_bins) == 2 * sndr.LOBE + 1
    want = 10 * math.log10(0.5 / sigma ** 2) + GAIN_DB
    assert r.sndr_db == pytest.approx(want, abs=0.5)


def test_window_counts_the_noise_under_the_lobes():
    # 2500 samples: the fundamental's and DC's lobes hide 12 of 312 band bins (0.17 dB of
    # noise); the mean over 100 noise records must sit within 0.1 dB of the white-noise answer
    n, cycles, sigma = 2500, 31.37, 0.01
    v, fin = tone(n, cycles)
    want = 10 * math.log10(0.5 / sigma ** 2) + GAIN_DB
    got = [sndr.sndr(v + np.random.default_rng(s).normal(0.0, sigma, n), fin).sndr_db
           for s in range(100)]
    assert np.mean(got) == pytest.approx(want, abs=0.1)


@pytest.mark.parametrize("h,inside", [(3, True), (11, False)])
def test_a_harmonic_in_and_out_of_the_band(h, inside):
    # 24.6 kHz: the 3rd at 73.8 kHz is in the band, the 11th at 270.6 kHz is not
    v, fin = tone(10000, 123, amp=1.0)
    rng = np.random.default_rng(3)
    sigma = 0.001                                  # 57 + 6 = 63 dB alone
    x = v + rng.normal(0.0, sigma, v.size)
    base = sndr.sndr(x, fin)
    hd = 0.01                                      # -40 dBc
    xh = x + hd * np.sin(2 * np.pi * h * 123 * np.arange(v.size) / v.size + 1.1)
    r = sndr.sndr(xh, fin)
    assert (h * fin <= BAND) == inside
    if inside:
        want = -10 * math.log10(10 ** (-base.sndr_db / 10) + hd ** 2)
        assert r.sndr_db == pytest.approx(want, abs=0.2)
        assert r.sndr_db < base.sndr_db - 20
        assert r.sfdr_db == pytest.approx(40.0, abs=0.1)
        assert r.thd_db == pytest.approx(-40.0, abs=0.1)
    else:
        assert r.sndr_db == pytest.approx(base.sndr_db, abs=0.05)


def test_twice_the_noise_is_three_db_lower():
    v, fin = tone(10000, 123)
    rng = np.random.default_rng(5)
    e = rng.normal(0.0, 0.01, v.size)
    a = sndr.sndr(v + e, fin).sndr_db
    b = sndr.sndr(v + math.sqrt(2) * e, fin).sndr_db
    assert a - b == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("kw", [dict(fin=50e3), dict(fin=24.6e3 * 2), dict(fin=300e3)])
def test_wrong_frequency_fails(kw):
    v, _ = tone(10000, 123)
    with pytest.raises(sndr.SndrError):
        sndr.sndr(v, **kw)


def test_band_above_half_fs_fails():
    v, fin = tone(10000, 123)
    with pytest.raises(sndr.SndrError):
        sndr.sndr(v, fin, band=1.2e6)


@pytest.mark.parametrize("n,cycles", [(400, 5), (100, 3), (16, 1)])
def test_too_short_a_record_fails(n, cycles):
    v, fin = tone(n, cycles)
    with pytest.raises(sndr.SndrError):
        sndr.sndr(v, fin)


@pytest.mark.parametrize("x", [[], ["0.1", "x"] * 3000, [0.1, float("nan")] * 3000,
                               [[0.1, 0.2]] * 3000])
def test_garbled_or_empty_record_fails(x):
    with pytest.raises(sndr.SndrError):
        sndr.sndr(x, 24.8e3)


def test_command_line(tmp_path):
    def run(path, *extra):
        return subprocess.run([sys.executable, "-m", "measure.sndr", str(path), *extra],
                              cwd=ROOT, capture_output=True, text=True)
    v, fin = tone(10000, 123, amp=127.999)
    good = tmp_path / "codes.txt"
    good.write_text("\n".join(str(int(c)) for c in ideal8(v)) + "\n")
    r = run(good, "--fin", str(fin))
    assert r.returncode == 0, r.stderr
    figs = dict(l.split(" = ") for l in r.stdout.splitlines() if not l.startswith("#"))
    assert float(figs["sndr_db"]) == pytest.approx(IDEAL8_DB + GAIN_DB, abs=0.5)
    assert run(good, "--fin", "50e3").returncode != 0
    assert run(tmp_path / "none.txt", "--fin", str(fin)).returncode != 0
    bad = tmp_path / "bad.txt"
    bad.write_text("1\n2\nthree\n")
    assert run(bad, "--fin", str(fin)).returncode != 0
