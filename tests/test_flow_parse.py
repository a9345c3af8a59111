"""Known-answer tests of flow/flow.py's report parsing (route violations, slacks, derate).

Each test writes its own small reports in the flow's formats (the detailed router's DRC
report and route metrics, OpenSTA's report_checks at one corner, a written SDC)."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow  # noqa: E402

DRC_TWO = """violation type: Short
\tsrcs: net:_126_ net:net98
\tbbox = (104.5400, 34.7600) - (104.7400, 34.9600) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_184_ net:_258_
\tbbox = (89.1800, 84.7400) - (89.3800, 84.9400) on Layer Metal3
"""


def metrics(n):
    return json.dumps({"detailedroute__route__wirelength": 4000,
                       "detailedroute__route__drc_errors": n})


def path(ptype, slack, corner="slow", group="clk"):
    """One path of report_checks -format full_clock_expanded, cut to the lines parsed."""
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: bot[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: bot[3] (output port clocked by clk)
Path Group: {group}
Path Type: {ptype}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.3096    0.7451 v bot[3]$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
             1.0136   data arrival time
-------------------------------------------------------------
             5.0000   data required time
            -1.0136   data arrival time
-------------------------------------------------------------
{slack:19.4f}   slack ({verdict})


"""


def report(corner, *paths):
    return f"snorad_ctrl timing at corner {corner}\n" + "".join(paths)


# --- route violations ---------------------------------------------------------------

def test_empty_drc_report_is_zero_violations():
    assert flow.route_violations("", metrics(0)) == 0


def test_two_violations_counted():
    assert flow.route_violations(DRC_TWO, metrics(2)) == 2


@pytest.mark.parametrize("drc,n", [(DRC_TWO, 1), (DRC_TWO, 3), ("", 2), (DRC_TWO, "2")])
def test_report_and_flow_count_must_agree(drc, n):
    with pytest.raises(flow.ReportError):
        flow.route_violations(drc, metrics(n))


@pytest.mark.parametrize("drc", [
    "[INFO DRT-0199]   Number of violations = 0.\n",          # a log, not the report
    "violation type: Short\n\tsrcs: net:a net:b\n",            # entry without its location
    DRC_TWO.replace("on Layer Metal3", "on Layer"),            # location cut short
])
def test_garbled_drc_report_fails(drc):
    with pytest.raises(flow.ReportError):
        flow.route_violations(drc, metrics(DRC_TWO.count("violation type")))


@pytest.mark.parametrize("text", ["", "{}", "not json", json.dumps({"x": 1})])
def test_missing_flow_count_fails(text):
    with pytest.raises(flow.ReportError):
        flow.route_violations("", text)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow._read(tmp_path / "5_route_drc.rpt")


# --- slacks ------------------------------------------------------------------------

def test_known_slacks_read():
    text = report("slow", path("max", 3.9864), path("min", 0.4301))
    assert flow.worst_slacks(text, "slow") == (3.9864, 0.4301)


@pytest.mark.parametrize("a,b", [(3.9864, 18.4635), (18.4635, 3.9864)])
def test_worst_setup_in_either_order(a, b):
    text = report("fast", path("max", a, "fast"), path("max", b, "fast", "asynchronous"),
                  path("min", 0.5, "fast"))
    assert flow.worst_slacks(text, "fast") == (3.9864, 0.5)


@pytest.mark.parametrize("a,b", [(0.585, -0.25), (-0.25, 0.585)])
def test_worst_hold_in_either_order_negative_kept(a, b):
    text = report("slow", path("max", 4.0), path("min", a), path("min", b, group="asynchronous"))
    setup, hold = flow.worst_slacks(text, "slow")
    assert setup == 4.0
    assert hold == -0.25


def test_setup_and_hold_not_swapped():
    text = report("slow", path("min", 0.43), path("max", 3.96))
    assert flow.worst_slacks(text, "slow") == (3.96, 0.43)


@pytest.mark.parametrize("text", [
    "",                                                           # empty file
    report("fast", path("max", 4.0, "fast"), path("min", 0.2, "fast")),   # other corner's report
    report("slow", path("max", 4.0)),                             # no hold path
    report("slow", path("min", 0.4)),                             # no setup path
    report("slow", "No paths found.\n"),                          # nothing timed
    report("slow", path("max", 4.0), path("min", 0.4, corner="fast")),    # a path of another corner
    report("slow", path("max", 4.0), path("min", 0.4).replace("0.4000", "0.4O00")),  # garbled
    report("slow", path("max", 4.0), path("min", 0.4).replace("Path Type: min", "Path Type: mid")),
    report("slow", path("max", 4.0), path("min", 0.4).replace("(MET)", "(VIOLATED)")),
    report("slow", path("max", 4.0), path("min", 0.4).split("   slack")[0]),  # cut short
    report("slow", path("max", 4.0).split("   slack")[0], path("min", 0.4)),  # a slack missing
])
def test_missing_or_garbled_timing_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text, "slow")


# --- derate ------------------------------------------------------------------------

def test_derate_read_from_written_sdc():
    sdc = ("create_clock -name clk -period 41.6670 [get_ports {clk}]\n"
           "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    assert flow.sdc_derate(sdc) == flow.DERATE


@pytest.mark.parametrize("sdc", [
    "create_clock -name clk -period 41.6670 [get_ports {clk}]\n",      # no derate
    "set_timing_derate -early 0.9500\n",                                # late missing
    "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n",  # swapped
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n",  # twice the derate
])
def test_wrong_or_missing_derate_differs(sdc):
    assert flow.sdc_derate(sdc) != flow.DERATE


# --- a whole run folder --------------------------------------------------------------

SDC = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def fake_run(tmp_path, drop=None, sdc=SDC):
    """A run folder with the files that flow.report reads, one left out by name."""
    sub = "ihp-sg13g2/snorad_ctrl/base"
    files = {
        f"results/{sub}/5_2_route.odb": "odb",
        f"results/{sub}/6_final.odb": "odb",
        f"results/{sub}/6_1_fill.sdc": sdc,
        f"reports/{sub}/5_route_drc.rpt": "",
        f"logs/{sub}/5_2_route.json": metrics(0),
        f"reports/{sub}/6_timing_slow.rpt": report("slow", path("max", 3.96), path("min", 0.43)),
        f"reports/{sub}/6_timing_fast.rpt": report("fast", path("max", 4.58, "fast"),
                                                   path("min", 0.18, "fast")),
    }
    for name, text in files.items():
        if drop and name.endswith(drop):
            continue
        p = tmp_path / name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return tmp_path


def printed(capsys):
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


def test_run_folder_gives_five_figures(tmp_path, capsys):
    assert flow.report(fake_run(tmp_path)) == 0
    assert printed(capsys) == {
        "route_violations": "0", "setup_slack_slow_ns": "3.9600", "hold_slack_slow_ns": "0.4300",
        "setup_slack_fast_ns": "4.5800", "hold_slack_fast_ns": "0.1800"}


def test_missing_corner_report_fails_and_prints_the_rest(tmp_path, capsys):
    assert flow.report(fake_run(tmp_path, drop="6_timing_fast.rpt")) == 1
    got = printed(capsys)
    assert set(got) == {"route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns"}


def test_missing_drc_report_fails(tmp_path, capsys):
    assert flow.report(fake_run(tmp_path, drop="5_route_drc.rpt")) == 1
    assert "route_violations" not in printed(capsys)


@pytest.mark.parametrize("drop", ["6_final.odb", "5_2_route.odb", "6_1_fill.sdc"])
def test_missing_routed_database_or_sdc_prints_nothing(tmp_path, capsys, drop):
    assert flow.report(fake_run(tmp_path, drop=drop)) == 1
    assert printed(capsys) == {}


def test_run_without_the_derate_prints_nothing(tmp_path, capsys):
    assert flow.report(fake_run(tmp_path, sdc="set_timing_derate -early 0.9500\n")) == 1
    assert printed(capsys) == {}
