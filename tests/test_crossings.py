"""Known-answer tests of crossings/report.py (the crossings' figures from small sample logs),
of step3's ideal line, and of char's --vin-source option (no simulation)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import report as rp  # noqa: E402
import step3  # noqa: E402
import char  # noqa: E402

# core_decision's log, shortened: V_SW 537.6 mV, the worst (9.169 ns) at 0.3 V (NOR3 path)
LEVELS = [(0.1, 8.31904), (0.3, 9.169), (0.5, 8.42167), (0.7, 4.00902), (0.9, 3.97783),
          (0.98, 3.97952), (0.5196, 8.66431), (0.5331, 9.01874), (0.5376, 3.50599),
          (0.5421, 4.49223), (0.5556, 4.1)]


def core_log(levels=LEVELS, tdec=None, sel=(-0.000356, 1.0001), extra=""):
    worst = max(w for _, w in levels) if tdec is None else tdec
    lines = ["Circuit: * core_decision", "vsw_mv = 5.3760000000e+02"]
    lines += [f"# level {v} V: trip 1.03125 mV from vdac, worst {w} ns" for v, w in levels]
    lines += [f"sel_at_bottom = {sel[0]:.10e}", f"sel_at_top = {sel[1]:.10e}",
              f"tdec_ns = {worst:.10e}", extra, "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


STEP3 = """gear_stopped = 0
# level 0.2000 V: code 48, ideal 48.99, error -0.99 LSB
# level 0.5400 V: code 132, ideal 133.27, error -1.27 LSB
# level 0.8800 V: code 217, ideal 217.55, error -0.55 LSB
code_lo = 48
err_lo_lsb = -0.99
code_mid = 132
err_mid_lsb = -1.27
code_hi = 217
err_hi_lsb = -0.55
err_ideal_lsb = 1.27
off_line = 0
gain_codes_per_v = 248.529
err_fit_lsb = 0.3333
"""

CHAR = """# trim search at 1.2 V, 27 C: code 12, V_SW 624.00 mV
os_nand_sw_mv = -11.06
os_nand_mid_mv = -2
os_nand_top_mv = -3
os_nor_bot_mv = 4
os_nor_mid_mv = 4.1
os_nor_sw_mv = 1.031
vsw_mv = 634.5
trim_code = 12
trim_step_mv = 3.04
trim_step_corner_mv = 3.3
dos_untrimmed_mv = 12.09
dos_trim_mv = 0.125
os_nand_ttsw_mv = -9.6
os_nor_ttsw_held_mv = -11.4
dos_trim_ttsw_mv = 1.875
"""


def test_core_decision_known_answer():
    r = rp.parse_core_decision(core_log())
    assert r["tdec_ns"] == pytest.approx(9.169)
    assert r["where_v"] == pytest.approx(0.3)
    assert rp.path(r, r["where_v"]) == "NOR3"
    assert rp.path(r, 0.5376) == "NAND3" and rp.path(r, 0.5331) == "NOR3"
    assert r["vsw_mv"] == pytest.approx(537.6)
    assert r["sel_bottom"] < 0.5 < r["sel_top"]


def test_core_decision_worst_in_both_orders():
    a = rp.parse_core_decision(core_log(LEVELS))
    b = rp.parse_core_decision(core_log(list(reversed(LEVELS))))
    assert a["where_v"] == b["where_v"] == pytest.approx(0.3)
    # another level made the worst moves "where" with it
    lv = [(v, 12.5 if v == 0.9 else w) for v, w in LEVELS]
    assert rp.parse_core_decision(core_log(lv))["where_v"] == pytest.approx(0.9)


def test_core_decision_tdec_must_be_the_worst_level():
    # a figure in seconds, or half the worst, is caught
    with pytest.raises(rp.LogError):
        rp.parse_core_decision(core_log(tdec=9.169e-9))
    with pytest.raises(rp.LogError):
        rp.parse_core_decision(core_log(tdec=9.169 / 2))


@pytest.mark.parametrize("text", [
    "",
    core_log().replace("# level 0.3 V: trip 1.03125 mV", "# level  V: trip  mV"),
    core_log().replace("tdec_ns = ", "tdec = "),
    core_log().replace("sel_at_top = 1.0001000000e+00", "sel_at_top = nan"),
    core_log(LEVELS[:10]),
    core_log(extra="Error: measure  b  find(AT) : out of interval"),
    core_log(extra="doAnalyses: TRAN:  Timestep too small; time = 1.69e-06"),
])
def test_core_decision_garbled_fails(text):
    with pytest.raises(rp.LogError):
        rp.parse_core_decision(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(rp.LogError):
        rp.read(str(tmp_path / "run.log"))


def test_step3_known_answer():
    r = rp.parse_step3(STEP3)
    assert [c for _, c, _ in r["levels"]] == [48, 132, 217]
    assert r["levels"][1][2] == pytest.approx(-1.27)
    assert r["err_fit_lsb"] == pytest.approx(0.3333) and r["off_line"] == 0
    assert not r["gear_stopped"]


@pytest.mark.parametrize("text", [
    STEP3.replace("code_mid = 132", "code_mid = 133"),
    STEP3.replace("err_fit_lsb = 0.3333\n", ""),
    STEP3.replace("# level 0.8800 V: code 217, ideal 217.55, error -0.55 LSB\n", ""),
    STEP3.replace("code 217,", "code ,"),
    "step3: step3: ngspice failed (exit 1): Timestep too small\n",
])
def test_step3_garbled_fails(text):
    with pytest.raises(rp.LogError):
        rp.parse_step3(text)


def test_char_known_answer_and_failures():
    r = rp.parse_char(CHAR)
    assert r["dos_trim_mv"] == pytest.approx(0.125) and int(r["trim_code"]) == 12
    with pytest.raises(rp.LogError):
        rp.parse_char(CHAR.replace("code 12,", "code 13,"))
    with pytest.raises(rp.LogError):
        rp.parse_char(CHAR.replace("dos_trim_mv = 0.125\n", ""))
    with pytest.raises(rp.LogError):
        rp.parse_char("# trim search at 1.2 V, 27 C: code 12, V_SW 624.00 mV\n"
                      "char: char: a trip at the edge of its widened window: nand_mid\n")


def test_misses_against_the_rows():
    res = {("core_decision", "ss_cold_bcs"): rp.parse_core_decision(core_log()),
           ("step3", "ss_cold_bcs"): rp.parse_step3(STEP3),
           ("char", "rsil_hot"): rp.parse_char(CHAR)}
    assert rp.misses(res) == ([], [], [])
    lv = [(v, 12.0 if v == 0.7 else w) for v, w in LEVELS]
    res["core_decision", "ss_cold_bcs"] = rp.parse_core_decision(core_log(lv, sel=(1.0, 0.0)))
    res["step3", "ss_cold_bcs"] = rp.parse_step3(STEP3.replace("err_fit_lsb = 0.3333",
                                                               "err_fit_lsb = 1.6"))
    res["char", "rsil_hot"] = rp.parse_char(CHAR.replace("dos_trim_mv = 0.125",
                                                         "dos_trim_mv = 1.6"))
    rows, other, failed = rp.misses(res)
    assert len(rows) == 3 and not failed
    assert any("decision_time" in m and "12.00 ns" in m and "0.7 V (NAND3)" in m for m in rows)
    assert any("dc_function" in m and "1.60 LSB" in m for m in rows)
    assert any("offset_diff_trimmed" in m and "1.60 mV" in m for m in rows)
    assert any("R3" in m for m in other)


def test_failed_probe_and_gear_stop_are_listed():
    lv = [(v, 20.8333 if v == 0.5556 else w) for v, w in LEVELS]
    res = {("core_decision", "sf_hot"): rp.parse_core_decision(core_log(lv)),
           ("step3", "sf_hot"): rp.parse_step3(STEP3.replace("gear_stopped = 0",
                                                              "gear_stopped = 1"))}
    rows, other, _ = rp.misses(res)
    assert any("decision_time" in m for m in rows)
    assert any("0.5556 V did not decide" in m for m in other)
    assert any("timestep too small" in m for m in other)


def write_run(build, bench, corner, text):
    p = rp.log_path(str(build), bench, corner)
    os.makedirs(os.path.dirname(p))
    with open(p, "w") as f:
        f.write(text)


def write_versions(build, end_sum="b" * 32):
    (build / "commit.txt").write_text("5166c7f\n")
    (build / "status.txt").write_text(" M ip/cmp_nand3.spice\n?? crossings/\n")
    (build / "start.md5").write_text("a" * 32 + "  ip/cmp_nand3.spice\n"
                                        + "b" * 32 + "  ip/cdac.spice\n")
    (build / "end.md5").write_text("a" * 32 + "  ip/cmp_nand3.spice\n"
                                      + end_sum + "  ip/cdac.spice\n")


def full_build(build):
    for c, _ in rp.PROCESS + rp.REFERENCE:
        write_run(build, "core_decision", c, core_log())
        write_run(build, "step3", c, STEP3)
    for c, _ in rp.RSIL:
        write_run(build, "char", c, CHAR)
        write_run(build, "char_rppd", c, CHAR)
    write_versions(build)


def test_document_whole_and_with_a_missing_log(tmp_path):
    b = tmp_path / "b"
    full_build(b)
    out = tmp_path / "crossings.md"
    assert rp.main([str(b), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("Generated by `make crossings` (crossings/report.py")
    assert "| ss_cold_bcs: ss, 1.08 V, -40 C, passives bcs | 9.17 | 0.3 V (NOR3) | 537.6 |" in text
    assert "48 (-1.0), 132 (-1.3), 217 (-0.6)" in text
    assert "| rsil_cold: tt, 1.2 V, -40 C | rsil | 12 | 0.12 | 12.09 |" in text
    assert "| rsil_hot: tt, 1.2 V, 85 C | rppd (control) | 12 |" in text
    assert "commit 5166c7f" in text and "M ip/cmp_nand3.spice (md5 aaaaaaaa); ?? crossings/." in text
    os.remove(rp.log_path(str(b), "char", "rsil_cold"))
    assert rp.main([str(b), str(out)]) == 1
    assert "char (vin through rsil) at rsil_cold (tt, 1.2 V, -40 C): no log" in out.read_text()


def test_a_file_changed_during_the_run_fails(tmp_path):
    b = tmp_path / "b"
    full_build(b)
    write_versions(b, end_sum="c" * 32)
    out = tmp_path / "crossings.md"
    assert rp.main([str(b), str(out)]) == 1
    assert "files changed during the runs: ip/cdac.spice" in out.read_text()
    (b / "end.md5").write_text("garbled\n")
    assert rp.main([str(b), str(out)]) == 1


def test_step3_ideal_line():
    # VDD/2 at p = 4.5 %: 128 x 1.045 - 0.5; a factor of 2 or a dropped p is caught
    assert step3.ideal_code(0.6, 1.2) == pytest.approx(133.26, abs=1e-9)
    assert step3.ideal_code(0.54, 1.08) == pytest.approx(133.26, abs=1e-9)
    assert step3.ideal_code(0.2, 1.2, p=0.0) == pytest.approx(42.1667, abs=1e-4)
    assert step3.levels(1.08) == pytest.approx([0.2, 0.54, 0.88])


def test_char_vin_source():
    p = char.program(1.2, search=True, full=False)
    assert "XRs vsrc vin 0 rppd w=1u l=18.5u" in char.deck_body({}, 1.2, p, 16)
    rs = char.deck_body({}, 1.2, p, 16, "rsil")
    assert "XRs vsrc vin 0 rsil w=0.5u l=370u" in rs and "XRs vsrc vin 0 rppd" not in rs
    # XRk stays rppd
    assert "XRk top vdk 0 rppd w=1u l=18.5u" in rs
    with pytest.raises(KeyError):
        char.deck_body({}, 1.2, p, 16, "nokit")
