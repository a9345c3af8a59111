"""Known-answer tests of the real-number model (model/snorad_afe_model.sv driven by
rtl/snorad_ctrl.sv through model/tb_model.sv and model/model.py). They run the Verilator build
(make model), as the benches do; the Icarus run of the same sources is compared with it.

The controller's arithmetic: dout = 1 when vin > vdac, and the code is the sum of the decided
weights, so for a static input x = vin * 256 / VDD (ideal array) every decision agrees with
x > T and the code is the largest trial reachable below x: floor(x) (x not an integer), not
round(x). Each level below is chosen where floor and round differ or where a factor of 2 or a
swapped sign would move the code.
"""
import math
import os
import re
import statistics
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import model as rnm  # noqa: E402

VDD = 1.2
LSB_MV = VDD / 256 * 1e3      # 4.6875 mV


def x_of(v, gain=1.0):
    return v * 256 / VDD * gain


def dc_codes(tmp_path, params, levels, n=3, lean=1, name="run"):
    """Codes of each level's n conversions, as a list a level."""
    got = rnm.run(params, {"kind": "dc", "levels": levels, "n": n}, str(tmp_path / name), lean)
    assert len(got) == n * len(levels)
    return [[c for _, c, _, _ in got[i * n:(i + 1) * n]] for i in range(len(levels))]


# x: 21.33, 22.34, 78.93 (round 79), 128.02, 159.79 (round 160), 213.33, 234.45, 234.67 (round 235)
LEVELS = [0.1, 0.1047, 0.37, 0.6001, 0.749, 1.0, 1.099, 1.1]


def test_ideal_dc_codes_are_floor(tmp_path):
    p = rnm.ideal_params()
    for lean in (1, 0):
        codes = dc_codes(tmp_path, p, LEVELS, lean=lean, name=f"lean{lean}")
        for v, cs in zip(LEVELS, codes):
            assert cs == [math.floor(x_of(v))] * 3, (lean, v, cs)
    # floor, not round, where they differ
    assert math.floor(x_of(0.37)) != round(x_of(0.37))


def test_cpar_gain(tmp_path):
    p = rnm.ideal_params()
    ctot = sum(p["c_ff"])
    p["cpar_ff"] = 0.045 * ctot
    lv = [0.2, 0.5, 0.8, 1.1]
    codes = dc_codes(tmp_path, p, lv)
    for v, cs in zip(lv, codes):
        # vdac = VDD T / (256 x 1.045): the codes rise by the gain 1.045
        assert cs == [math.floor(x_of(v, 1.045))] * 3, (v, cs)
    # 1.1 V: 245 with the parasitic, 234 without it
    assert codes[-1][0] - math.floor(x_of(1.1)) == 11


def test_nor_offset_moves_codes_below_vsw_only(tmp_path):
    # +2 LSB on the NOR3 path (the comparator decides 1 only above vdac + 2 LSB): codes below
    # vsw fall by 2, codes above it keep their place; the NAND3 path the other way round
    lv_low, lv_high = [0.2, 0.4, 0.55], [0.7, 0.91, 1.04]     # x never an integer
    for path, moved, kept in (("os_nor", lv_low, lv_high), ("os_nand", lv_high, lv_low)):
        p = rnm.ideal_params()
        p[path] = [0.6, 2 * LSB_MV]
        codes = dc_codes(tmp_path, p, moved + kept, name=path)
        for v, cs in zip(moved, codes[:3]):
            assert cs == [math.floor(x_of(v)) - 2] * 3, (path, v, cs)
        for v, cs in zip(kept, codes[3:]):
            assert cs == [math.floor(x_of(v))] * 3, (path, v, cs)


def test_trim_sign_and_size(tmp_path):
    # trim_code 20, trim_step_mv -1: the NOR3 threshold moves by (20 - 16) x -1 mV = -4 mV,
    # 0.853 LSB down, so a code k + f becomes floor(k + f + 0.853): +1 from f = 0.147 on
    p = rnm.ideal_params()
    p["trim_code"], p["trim_step_mv"] = 20, -1.0
    fracs = [0.05, 0.1, 0.2, 0.5, 0.9]
    k = 60                                        # 0.28 V, the NOR3 path's range
    lv = [(k + f) * VDD / 256 for f in fracs] + [0.9 + 0.3 * VDD / 256]
    codes = dc_codes(tmp_path, p, lv)
    shift = 4.0 / LSB_MV
    for f, cs in zip(fracs, codes):
        assert cs == [math.floor(k + f + shift)] * 3, (f, cs)
    assert [c[0] for c in codes[:5]] == [k, k, k + 1, k + 1, k + 1]
    # the NAND3 path (0.9 V) does not see the trim
    assert codes[5] == [math.floor(x_of(0.9) + 0.3)] * 3


def test_missing_or_bad_parameter_fails(tmp_path):
    stim = {"kind": "dc", "levels": [0.5], "n": 1}
    p = rnm.ideal_params()
    del p["seed"]
    with pytest.raises(rnm.ModelError, match="seed is missing"):
        rnm.run(p, stim, str(tmp_path / "missing"))
    p = rnm.ideal_params()
    p["vsw_volts"] = 0.6
    with pytest.raises(rnm.ModelError, match="unknown name"):
        rnm.run(p, stim, str(tmp_path / "unknown"))
    # one noise for both paths is no longer a parameter; each path's must be given
    p = rnm.ideal_params()
    del p["noise_nor_mv"]
    with pytest.raises(rnm.ModelError, match="noise_nor_mv is missing"):
        rnm.run(p, stim, str(tmp_path / "nor_noise"))
    p["noise_nor_mv"], p["noise_mv"] = 0.0, 0.0
    with pytest.raises(rnm.ModelError, match="unknown name 'noise_mv'"):
        rnm.run(p, stim, str(tmp_path / "one_noise"))
    p = rnm.ideal_params()
    p["c_ff"] = p["c_ff"][:10]
    with pytest.raises(rnm.ModelError, match="c_ff takes 11"):
        rnm.run(p, stim, str(tmp_path / "count"))
    p = rnm.ideal_params()
    p["os_nor"] = [0.1, 0, 0.2, 0, 0.3, 0, 0.4, 0, 0.5, 0, 0.6, 0]
    with pytest.raises(rnm.ModelError, match="1 to 5 pairs"):
        rnm.run(p, stim, str(tmp_path / "pairs"))
    # a garbled number and an unreadable file reach the model's own checks
    # (0.6.27, 6e and - pass Verilator's $sscanf %f, as 0.6, 6 and 0: the model's own check)
    bad = tmp_path / "garbled.params"
    rnm.write_params(rnm.ideal_params(), str(bad))
    good = bad.read_text()
    for garbled in ("0.6x27", "0.6.27", "6e", "-", "nan"):
        bad.write_text(re.sub(r"^vsw_v .*$", f"vsw_v {garbled}", good, flags=re.M))
        with pytest.raises(rnm.ModelError, match=f"'{re.escape(garbled)}' is not a number"):
            rnm.run_file(str(bad), stim, str(tmp_path / "garbled"))
    with pytest.raises(rnm.ModelError, match="cannot read"):
        rnm.run_file(str(tmp_path / "absent.params"), stim, str(tmp_path / "absent"))


def noisy(nand_lsb, nor_lsb, **kw):
    return dict(rnm.ideal_params(), noise_nand_mv=nand_lsb * LSB_MV,
                noise_nor_mv=nor_lsb * LSB_MV, **kw)


def test_noise_off_is_seed_free_and_noise_spreads_by_its_sigma(tmp_path):
    x = 100.5                                     # a code centre, on the NOR3 path
    stim = {"kind": "dc", "levels": [x * VDD / 256], "n": 300}
    p = rnm.ideal_params()
    a = [c for _, c, _, _ in rnm.run(dict(p, seed=1), stim, str(tmp_path / "s1"))]
    b = [c for _, c, _, _ in rnm.run(dict(p, seed=99), stim, str(tmp_path / "s99"))]
    assert a == b == [100] * 300
    for nz in (1.0, 2.0):                        # sigma in LSB
        got = rnm.run(noisy(nz, nz, seed=7), stim, str(tmp_path / f"n{nz}"))
        sd = statistics.pstdev([c for _, c, _, _ in got])
        assert nz / 1.5 < sd < nz * 1.5, (nz, sd)
    # another seed draws another sequence
    c1 = [c for _, c, _, _ in rnm.run(noisy(1, 1, seed=7), stim, str(tmp_path / "n7"))]
    c2 = [c for _, c, _, _ in rnm.run(noisy(1, 1, seed=8), stim, str(tmp_path / "n8"))]
    assert c1 != c2


def test_each_path_has_its_own_noise(tmp_path):
    # 60.5 LSB (0.284 V) is decided by the NOR3 path, 180.5 LSB (0.846 V) by the NAND3 path
    # (vsw 0.627 V = 133.8 LSB): 1.5 LSB of noise on one path spreads that level's codes by
    # about 1.5 LSB and leaves the other level's at its floor
    lv = [60.5 * VDD / 256, 180.5 * VDD / 256]
    stim = {"kind": "dc", "levels": lv, "n": 200}
    for nand, nor in ((0.0, 1.5), (1.5, 0.0)):
        got = rnm.run(noisy(nand, nor, seed=3), stim, str(tmp_path / f"p{nand}_{nor}"))
        low = [c for _, c, _, _ in got[:200]]
        high = [c for _, c, _, _ in got[200:]]
        noisy_codes, quiet = (low, high) if nor else (high, low)
        assert quiet == [quiet[0]] * 200 and quiet[0] in (60, 180), (nand, nor, quiet[:5])
        sd = statistics.pstdev(noisy_codes)
        assert 1.0 < sd < 2.25, (nand, nor, sd)


def test_ramp_and_vin_at_last_decision(tmp_path):
    # a ramp of 1 V/ms from 0.3 V: the input printed at each last decision follows the ramp
    # (10.5 cycles after the conversion's start), and each code is within 1.4 LSB of it
    got = rnm.run(rnm.ideal_params(), {"kind": "ramp", "start": 0.3, "slope": 1000.0, "n": 20},
                  str(tmp_path / "ramp"))
    per = 41.667e-9
    for i, (t, c, v, vin) in enumerate(got):
        # the code appears at the start of cycle 11 of conversion i, 11 cycles after its start
        assert vin == pytest.approx(0.3 + 1000.0 * ((12 * i + 10.5) * per), abs=2e-6)
        assert abs(c + 0.5 - x_of(vin)) < 1.4
    assert [v for _, _, v, _ in got[:3]] == [0, 0, 1]
    assert got[1][0] - got[0][0] == pytest.approx(12 * 41.667, abs=0.01)


def test_triangle_and_sine_follow_their_input(tmp_path):
    p = rnm.ideal_params()
    tri = rnm.run(p, {"kind": "triangle", "vmin": 0.1, "vmax": 1.1, "period_s": 40e-6, "n": 80},
                  str(tmp_path / "tri"))
    sine = rnm.run(p, {"kind": "sine", "offset": 0.6, "amp": 0.4, "freq_hz": 24.8e3,
                       "phase_deg": 90.0, "n": 80}, str(tmp_path / "sine"))
    for got in (tri, sine):
        assert all(abs(c + 0.5 - x_of(vin)) < 2.4 for _, c, v, vin in got if v)
    vins = [vin for _, _, _, vin in tri]
    assert min(vins) < 0.15 and max(vins) > 1.05
    # the sine starts at its top (phase 90 degrees) and swings 0.2 to 1.0 V
    s = [vin for _, _, _, vin in sine]
    assert s[0] > 0.99 and min(s) < 0.21


def test_params_round_trip_and_garbled_file(tmp_path):
    p = rnm.ideal_params()
    p["nl"] = [0.0, 0.0, 0.6, 4e-4, 1.2, 0.0]
    f = tmp_path / "p.params"
    rnm.write_params(p, str(f))
    assert rnm.read_params(str(f)) == p
    f.write_text(f.read_text() + "noise_nor_mv 0.1\n")
    with pytest.raises(rnm.ModelError, match="given twice"):
        rnm.read_params(str(f))
    f.write_text("vdda_v 1.2\nvsw_v abc\n")
    with pytest.raises(rnm.ModelError, match="not a number"):
        rnm.read_params(str(f))
    with pytest.raises(rnm.ModelError):
        rnm.write_params({"vdda_v": float("nan")}, str(f))
    with pytest.raises(rnm.ModelError):
        rnm.write_params({"vdda v": 1.2}, str(f))


def test_parse_refuses_garbled_or_short_output():
    good = "model_code 604.172 21 0 0.100000\nmodel_code 1104.176 22 1 0.103000\nmodel_done 2\n"
    assert rnm.parse(good, 2) == [(604.172, 21, 0, 0.1), (1104.176, 22, 1, 0.103)]
    with pytest.raises(rnm.ModelError, match="no model_done"):
        rnm.parse(good.replace("model_done 2\n", ""), 2)
    with pytest.raises(rnm.ModelError, match="garbled"):
        rnm.parse(good.replace("22 1", "2x 1"), 2)
    with pytest.raises(rnm.ModelError, match="garbled"):
        rnm.parse(good.replace("22 1", "22 3"), 2)
    with pytest.raises(rnm.ModelError, match="3 asked"):
        rnm.parse(good, 3)
    with pytest.raises(rnm.ModelError, match="model_done 3"):
        rnm.parse(good.replace("model_done 2", "model_done 3"), 2)


def test_compile_error_raises(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; this is not verilog\nendmodule\n")
    monkeypatch.setattr(rnm, "SOURCES", rnm.SOURCES + [str(broken)])
    with pytest.raises(rnm.ModelError, match="iverilog failed"):
        rnm.run(rnm.ideal_params(), {"kind": "dc", "levels": [0.5], "n": 1}, str(tmp_path / "c"),
                simulator="icarus")


def test_missing_or_stale_build_raises(tmp_path, monkeypatch):
    stim = {"kind": "dc", "levels": [0.5], "n": 1}
    p = rnm.ideal_params()
    with pytest.raises(rnm.ModelError, match="unknown simulator"):
        rnm.run(p, stim, str(tmp_path / "u"), simulator="vcs")
    # the stamp of make model, with one source's hash changed: built from another source
    stamp = tmp_path / "sources.sha256"
    lines = open(rnm.MODEL_STAMP).read().splitlines()
    assert sorted(line.split()[1] for line in lines) == sorted(rnm.SOURCES)
    lines[1] = ("0" if lines[1][0] != "0" else "1") + lines[1][1:]
    stamp.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(rnm, "MODEL_STAMP", str(stamp))
    with pytest.raises(rnm.ModelError, match="built from another .*run make model"):
        rnm.run(p, stim, str(tmp_path / "stale"))
    stamp.write_text("")
    with pytest.raises(rnm.ModelError, match="run make model"):
        rnm.run(p, stim, str(tmp_path / "empty"))
    monkeypatch.setattr(rnm, "MODEL_STAMP", str(tmp_path / "absent.sha256"))
    with pytest.raises(rnm.ModelError, match="missing: run make model"):
        rnm.run(p, stim, str(tmp_path / "nostamp"))
    # no build: an error, not a run in another simulator
    monkeypatch.setattr(rnm, "MODEL_BIN", str(tmp_path / "absent" / "tb_model"))
    with pytest.raises(rnm.ModelError, match="missing: run make model"):
        rnm.run(p, stim, str(tmp_path / "nobin"))
    assert not (tmp_path / "nobin" / "tb_model.vvp").exists()


def test_verilator_and_icarus_give_the_same_conversions(tmp_path):
    # a parameter set that reaches every equation: the array's parasitic and bow, both paths'
    # offsets against common mode, the trim, the detector a cycle late near vsw, unequal
    # decision times; a rising and falling triangle (lean 1) and DC levels around vsw (lean 0)
    p = dict(rnm.ideal_params(), cpar_ff=228.4, nl=[0.0, 0.0, 0.6, 4e-4, 1.2, 0.0],
             det_late_mv=10.0, os_nand=[0.627, 0.3, 0.85, -0.2, 1.1, 0.6],
             os_nor=[0.1, -1.0, 0.36, -0.5, 0.627, -0.9], trim_code=19, trim_step_mv=0.7,
             tdec_nand_ns=6.8, tdec_nor_ns=9.5, seed=11)
    tri = {"kind": "triangle", "vmin": 0.1, "vmax": 1.1, "period_s": 300 * 12 * 41.667e-9,
           "n": 300}
    dc = {"kind": "dc", "levels": [0.35, 0.61, 0.622, 0.628, 0.635, 0.9], "n": 20}
    for name, prm, stim, lean in (("tri", p, tri, 1), ("dc", p, dc, 0),
                                  ("noisy", dict(p, noise_nand_mv=1.1, noise_nor_mv=2.3), tri, 1)):
        got = {sim: rnm.run(prm, stim, str(tmp_path / f"{name}_{sim}"), lean, simulator=sim)
               for sim in rnm.SIMULATORS}
        assert got["verilator"] == got["icarus"], name
        codes = [c for _, c, _, _ in got["verilator"]]
        assert len(set(codes)) > (100 if stim is tri else 5), name


def test_model_pins_alone(tmp_path):
    # tests/tb_afe_model.sv: the detector a cycle late within 10 mV of vsw (both ways) and not
    # for a far step, the force pins and vlo, the NAND3 latch held below vlo, hold, each path's
    # decision delay to 0.1 ns, and the trim's step (10.95 mV at code 31) to 0.5 mV
    p = dict(rnm.ideal_params(), det_late_mv=10.0, tdec_nand_ns=6.8, tdec_nor_ns=7.5)
    prm = tmp_path / "unit.params"
    rnm.write_params(p, str(prm))
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_afe_model", "-o", str(vvp),
                    "tests/tb_afe_model.sv", "model/snorad_afe_model.sv"], cwd=ROOT, check=True)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+params={prm}"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    fails = [line for line in r.stdout.splitlines() if " FAIL " in line]
    m = [line for line in r.stdout.splitlines() if line.startswith("checks ")]
    assert m == ["checks 22 failed 0"], "\n".join(fails) + "\n" + "\n".join(m)
