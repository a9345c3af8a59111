"""Tests of doc/plots.py's readers: values.csv rows, the printed figures of a bench, the decision
deck's level lines, the run's netlists, the dBFS scale; each from small inputs written here,
and a missing or garbled input, which must raise."""
import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "doc", "plots.py"))
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

# as signoff writes it: a sigma row for a row with statistic = "sigma", one row a sample else
VALUES = """row,where,value,unit,netlist
offset_sigma_nand_sw,"tt, sigma of 3 samples",0.3071568546090634,mV,schematic
offset_sigma_nor_bot,"tt, sigma of 3 samples",5.2525311993361825,mV,schematic
offset_sigma_nor_bot,"slow, sigma of 2 samples",1.5,mV,schematic
offset_diff_trimmed,tt sample 1,0.323,mV,schematic
model_dnl,tt sample 2,0.05344,LSB,schematic
"""

# as benches/core_decision.sp prints into its log, with ngspice's own lines between
DECISION = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vsw_mv = 6.1504198756e+02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
# level 0.100111 V: trip 13.875 mV from vdac, worst 2.94404 ns
# level 1.09986 V: trip 14.625 mV from vdac, worst 6.77488 ns
# level 0.610213 V: trip 9.75 mV from vdac, worst 4.18841 ns
sel_at_bottom = 1.1644965098e-02
tdec_ns = 6.7748820000e+00
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    return str(path)


def test_values_rows_and_sigmas(tmp_path):
    rows = plots.read_values(write(tmp_path / "values.csv", VALUES))
    assert rows[0] == ("offset_sigma_nand_sw", "tt, sigma of 3 samples", 0.3071568546090634,
                       "mV", "schematic")
    assert rows[3] == ("offset_diff_trimmed", "tt sample 1", 0.323, "mV", "schematic")
    sig = plots.offset_sigmas(rows)
    assert sig == {("nand_sw", "tt"): (0.3071568546090634, 3),
                   ("nor_bot", "tt"): (5.2525311993361825, 3), ("nor_bot", "slow"): (1.5, 2)}


@pytest.mark.parametrize("text", [
    "",                                                           # empty
    "row,where,value,unit\nmodel_dnl,tt,0.1,LSB\n",               # a column short
    "row,where,value,unit,netlist\nmodel_dnl,tt,0.1x,LSB,schematic\n",   # not a number
    "row,where,value,unit,netlist\nmodel_dnl,tt,nan,LSB,schematic\n",    # not finite
    "row,where,value,unit,netlist\nmodel_dnl,tt,0.1,LSB\n",       # a field short
])
def test_values_garbled(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_values(write(tmp_path / "values.csv", text))


def test_values_missing_and_sigma_garbled(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(plots.PlotError):      # a sigma row with a sample's where
        plots.offset_sigmas([("offset_sigma_nand_sw", "tt sample 1", 0.3, "mV", "layout")])
    with pytest.raises(plots.PlotError):      # no offset row
        plots.offset_sigmas([("model_dnl", "tt sample 1", 0.1, "LSB", "layout")])


def test_printed(tmp_path):
    p = write(tmp_path / "command.log", "# a comment = 3\nos_nand_sw_mv = 0.927\n"
                                        "os_nor_bot_mv = -11.01\ndnl_lsb = 0.07174\n")
    assert plots.read_printed(p, ["os_nor_bot_mv", "os_nand_sw_mv"]) == {
        "os_nor_bot_mv": -11.01, "os_nand_sw_mv": 0.927}
    with pytest.raises(plots.PlotError):      # not printed
        plots.read_printed(p, ["os_nand_mid_mv"])
    twice = write(tmp_path / "twice.log", "dnl_lsb = 0.1\ndnl_lsb = 0.2\n")
    with pytest.raises(plots.PlotError):
        plots.read_printed(twice, ["dnl_lsb"])
    # the model re-run's figure must be what the run printed, to the printed digits
    plots._same(0.0717391, str(tmp_path), "dnl_lsb")
    with pytest.raises(plots.PlotError):
        plots._same(0.0726, str(tmp_path), "dnl_lsb")


def test_decision_log(tmp_path):
    levels, vsw, tdec = plots.read_decision_log(write(tmp_path / "run.log", DECISION))
    assert levels == [(0.100111, 2.94404), (1.09986, 6.77488), (0.610213, 4.18841)]
    assert vsw == pytest.approx(615.04198756)
    assert tdec == pytest.approx(6.774882)


def test_decision_log_no_trip(tmp_path):
    text = ("vsw_mv = 615.0\n# level 0.100111 V: trip 13.875 mV from vdac, worst 2.9 ns\n"
            "# level 0.300241 V: no trip within +-96 mV of vdac; the decision counts as the "
            "half period\ntdec_ns = 2.083335e+01\n")
    levels, _, tdec = plots.read_decision_log(write(tmp_path / "run.log", text))
    assert levels == [(0.100111, 2.9), (0.300241, None)]
    assert tdec == pytest.approx(20.83335)


@pytest.mark.parametrize("text", [
    DECISION.replace("tdec_ns = 6.7748820000e+00\n", ""),          # stopped: no tdec_ns
    DECISION.replace("vsw_mv", "vsw"),                              # no vsw_mv
    DECISION.replace("worst 2.94404 ns", "worst 2.9x ns"),          # garbled number
    DECISION.replace("trip 13.875 mV from vdac,", "trip 13.875 mV,"),   # garbled line
    DECISION.replace("6.7748820000e+00", "2.94404"),                # tdec_ns not the worst
    "vsw_mv = 615\ntdec_ns = 6.7\n",                                # no level
])
def test_decision_log_garbled(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_decision_log(write(tmp_path / "run.log", text))


def test_decision_log_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_decision_log(str(tmp_path / "run.log"))


def test_netlists(tmp_path):
    write(tmp_path / "netlists" / "cdac.schematic.spice", "* cdac\n.subckt cdac top\n")
    write(tmp_path / "netlists" / "cmp_core.spice", "* cmp_core, extracted by Magic\n")
    os.makedirs(tmp_path / "netlists" / "kit")
    assert plots.netlists(str(tmp_path)) == "extracted layout: cmp_core; schematic: cdac"
    write(tmp_path / "netlists" / "odd.spice", "* odd\n")
    with pytest.raises(plots.PlotError):
        plots.netlists(str(tmp_path))
    with pytest.raises(plots.PlotError):
        plots.netlists(str(tmp_path / "none"))


def test_dbfs_scale():
    # a sine 2 dB under the ideal full scale (0.1 V to VDD - 0.1 V in codes of VDD / 256),
    # 31 cycles in 2500 samples, on a mid-scale offset: -2 dBFS at bin 31; half of it -8.02
    vdd, n = 1.2, 2500
    a_fs = 128 * (vdd - 0.2) / vdd
    t = np.arange(n)
    for amp, want in ((a_fs * 10 ** (-2 / 20), -2.0), (a_fs * 10 ** (-2 / 20) / 2,
                                                        -2.0 - 20 * math.log10(2))):
        db = plots.spectrum_dbfs(128 + amp * np.sin(2 * np.pi * 31 * t / n), vdd)
        assert db[31] == pytest.approx(want, abs=0.01)
        assert np.argmax(db) == 31
        assert db[0] < -200                   # the mean is taken out
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs([1, 2, 3], vdd)


def test_offsets_plot_counts(tmp_path):
    """The offsets figure from a run folder written here; a sample more than values.csv's sigma
    counts must raise, and so must a sample folder without its printed offsets."""
    run = tmp_path / "run"
    write(run / "netlists" / "cmp_core.spice", "* cmp_core, extracted by Magic\n")
    names = [f"os_{k}_mv" for k, _ in plots.OFFSET_ROWS]
    rows = ["row,where,value,unit,netlist"] + [
        f'offset_sigma_{k},"tt, sigma of 2 samples",1.0,mV,layout' for k, _ in plots.OFFSET_ROWS]
    write(run / "spec" / "values.csv", "\n".join(rows) + "\n")
    for s in (1, 2):
        write(run / "spec" / "char" / f"tt_sample_{s}" / "command.log",
              "".join(f"{n} = {s * 0.5 + i}\n" for i, n in enumerate(names)))
    bench = str(run / "spec" / "char")
    out = str(tmp_path / "offset_hist.png")
    plots.plot_offsets(bench, out, "test run")
    assert os.path.getsize(out) > 0
    write(run / "spec" / "char" / "tt_sample_3" / "command.log",
          "".join(f"{n} = 1\n" for n in names))
    with pytest.raises(plots.PlotError):
        plots.plot_offsets(bench, out, "test run")
    write(run / "spec" / "char" / "tt_sample_3" / "command.log", "os_nand_sw_mv = 1\n")
    with pytest.raises(plots.PlotError):
        plots.plot_offsets(bench, out, "test run")


def test_main_fails_on_missing_input(tmp_path, capsys):
    rc = plots.main(["--decision", str(tmp_path / "none"), "--only", "decision_time",
                     "--out", str(tmp_path)])
    assert rc == 1
    assert "decision_time" in capsys.readouterr().err
    assert not os.path.exists(tmp_path / "decision_time.png")
