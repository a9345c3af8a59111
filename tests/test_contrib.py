"""Known-answer tests of benches/contrib.py's arithmetic (no simulation)."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import contrib as c  # noqa: E402

# a mismatch model file in the kit's form (values as the lv devices')
MM_TEXT = """* mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
.param sg13g2_lv_pmos_dw_mm      = 4e-9
.param sg13g2_lv_pmos_dl_mm      = 2e-9
"""


def test_sum_in_squares():
    assert c.sum_squares([3e-3, 4e-3]) == pytest.approx(5e-3, rel=1e-12)
    assert c.sum_squares([4e-3, -3e-3]) == pytest.approx(5e-3, rel=1e-12)
    # a linear sum (7 mV) or a doubled term would be caught
    assert c.sum_squares([1e-3] * 4) == pytest.approx(2e-3, rel=1e-12)


def test_shares_in_both_orders():
    s = c.shares({"a": 3.0, "b": -4.0})
    assert s["a"] == pytest.approx(0.36) and s["b"] == pytest.approx(0.64)
    s = c.shares({"b": -4.0, "a": 3.0})
    assert s["a"] == pytest.approx(0.36) and s["b"] == pytest.approx(0.64)
    with pytest.raises(c.ContribError):
        c.shares({"a": 0.0})


def test_sigma_from_w_and_l():
    mm = c.mismatch_constants(MM_TEXT)
    s = c.device_sigmas("nmos", 1e-6, 1e-6, mm)
    assert s["delvto"] == pytest.approx(3.9e-3) and s["factuo"] == pytest.approx(0.005)
    assert s["l"] == pytest.approx(2e-9) and s["w"] == pytest.approx(4e-9)
    # four times the area halves the sigma; dL and dW stay absolute
    s4 = c.device_sigmas("nmos", 4e-6, 1e-6, mm)
    assert s4["delvto"] == pytest.approx(1.95e-3) and s4["w"] == pytest.approx(4e-9)
    sp = c.device_sigmas("pmos", 2e-6, 0.5e-6, mm)
    assert sp["delvto"] == pytest.approx(2.2e-3) and sp["factuo"] == pytest.approx(0.0033)


def test_mismatch_file_missing_a_parameter_fails():
    with pytest.raises(c.ContribError):
        c.mismatch_constants(MM_TEXT.replace("sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dlx"))
    with pytest.raises(c.ContribError):
        c.mismatch_constants("")


NET = """* two cells
.subckt cmp_x vin vdac clk dn vdda vssa
XM1a mp vin tail vssa sg13_lv_nmos w=2u l=0.5u ng=1  $ input
XM2a mn vdac tail vssa sg13_lv_nmos
+ w=2u l=0.5u ng=1
* a comment: XM9 x y z w sg13_lv_pmos w=9u l=9u
XM3 outp outn mp vssa sg13_lv_nmos w=500n l=0.26u
XM9 outp outn vdda vdda sg13_lv_pmos w=1u l=0.13u
XC1 outp vssa cparasitic c=2f
.ends cmp_x
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_devices_read_from_the_netlist():
    ports, devs = c.mos_devices(NET, "cmp_x")
    assert ports[:2] == ["vin", "vdac"]
    names = [d[0] for d in devs]
    assert names == ["xm1a", "xm2a", "xm3", "xm9"]
    d = {x[0]: x for x in devs}
    assert d["xm2a"][2] == pytest.approx(2e-6) and d["xm2a"][3] == pytest.approx(0.5e-6)
    assert d["xm3"][2] == pytest.approx(0.5e-6) and d["xm9"][1] == "pmos"
    assert [x[0] for x in devs if x[4] in ports[:2]] == ["xm1a", "xm2a"]


def test_netlist_faults_fail():
    with pytest.raises(c.ContribError):
        c.mos_devices(NET, "cmp_y")
    with pytest.raises(c.ContribError):
        c.mos_devices(NET.replace("w=1u l=0.13u", "w=1u l=0.13u m=2"), "cmp_x")
    with pytest.raises(c.ContribError):
        c.mos_devices(NET.replace(".ends cmp_x", ""), "cmp_x")


def test_linear_shift_known_answer_and_sign():
    tau, dv = 0.2e-9, 1e-4
    grid = [i * 1e-11 for i in range(400)]
    g = [-math.exp(t / tau) for t in grid]          # dD/dvin: vin up, outp down
    dp = [x * dv for x in g]
    dm = [-x * dv for x in g]
    d0 = [0.0] * len(grid)
    for s in (1e-3, -1e-3, 2e-3):
        probe = [x * (-s) for x in g]               # a trip shift s acts as vin moved by -s
        got, t = c.linear_shift(grid, d0, dp, dm, dv, probe, 0.05, 3.0)
        assert got == pytest.approx(s, rel=1e-9)
        assert abs(probe[grid.index(t)]) <= 0.05


def test_linear_shift_fails_when_never_linear():
    grid = [i * 1e-11 for i in range(50)]
    g = [-1.0] * 50                                 # no gain: the regeneration never begins
    with pytest.raises(c.ContribError):
        c.linear_shift(grid, [0.0] * 50, [x * 1e-4 for x in g], [-x * 1e-4 for x in g],
                       1e-4, [0.0] * 50, 0.05, 3.0)


def test_summary_input_pair_and_rest():
    rows = []
    for dev, inp, cv in (("xm1a", True, 3e-3), ("xm2a", True, 4e-3), ("xm3", False, 1e-3)):
        r = {"dev": dev, "input": inp, "delvto": 1.0}
        for p in c.PARAMS:
            r[p + "_c"] = cv if p == "delvto" else 0.0
        rows.append(r)
    s = c.summary(rows)
    assert s["input"] == pytest.approx(5e-3)
    assert s["noninput"] == pytest.approx(1e-3)
    assert s["sigma"] == pytest.approx(math.sqrt(26) * 1e-3)
    assert s["input_share"] == pytest.approx(25 / 26)
    assert s["order"][0] == "xm2a"


def test_wave_missing_or_garbled_fails(tmp_path):
    with pytest.raises(c.ContribError):
        c.read_wave(str(tmp_path / "none.txt"))
    good = "".join(f" {i * 1e-11:.6e} {i * 1e-3:.6e}\n" for i in range(20))
    p = tmp_path / "w.txt"
    p.write_text(good)
    ts, vs = c.read_wave(str(p))
    assert len(ts) == 20 and vs[5] == pytest.approx(5e-3)
    p.write_text(good.replace("1.000000e-10", "1.0e-1x"))
    with pytest.raises(c.ContribError):
        c.read_wave(str(p))
    p.write_text(good[: good.index("\n") + 1] * 20)    # time does not increase
    with pytest.raises(c.ContribError):
        c.read_wave(str(p))
    p.write_text("")
    with pytest.raises(c.ContribError):
        c.read_wave(str(p))


def test_trip_line_missing_or_doubled_fails():
    assert c.trips("x\ntrip nom -1e-3 -0.5e-3\n", "nom") == pytest.approx(-0.75e-3)
    with pytest.raises(c.ContribError):
        c.trips("Error: no such vector\n", "nom")
    with pytest.raises(c.ContribError):
        c.trips("trip nom 1 2\ntrip nom 1 2\n", "nom")


def test_circuit_id_ignores_comments_only():
    a = c.circuit_id(NET)
    assert c.circuit_id(NET.replace("$ input", "$ the input finger")) == a
    assert c.circuit_id(NET.replace("* two cells", "* two cells, edited")) == a
    assert c.circuit_id(NET.replace("w=500n", "w=600n")) != a


def test_doc_without_a_run_fails(tmp_path):
    with pytest.raises(c.ContribError):
        c.write_doc([str(tmp_path)], str(tmp_path / "doc.md"))
