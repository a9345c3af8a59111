"""snorad_ctrl through the kit's stock OpenROAD flow (ihp-sg13g2) to a routed design.

Runs  make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN finish  in a
fresh run folder (RUN = $SIGNOFF_DIR/orfs under signoff, else build/flow), then prints from
the flow's own reports, as "name = number" lines:
  route_violations      the detailed router's violations after routing (5_route_drc.rpt),
                        which must agree with the count the flow writes (5_2_route.json)
  setup_slack_slow_ns   worst setup / hold slack of the routed design at the slow corner,
  hold_slack_slow_ns    5 % derate (6_timing_slow.rpt, written in the flow's final step by
                        flow/corner_timing.tcl on that step's extracted parasitics)
  setup_slack_fast_ns   the same at the fast corner (6_timing_fast.rpt)
  hold_slack_fast_ns
It exits non-zero when the flow fails, or when the routed database, a report or a number is
missing or garbled; a figure it could not read is not printed.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN, PLATFORM, VARIANT = "snorad_ctrl", "ihp-sg13g2", "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}


class ReportError(ValueError):
    """A report is missing, garbled, or lacks the number asked for."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def route_violations(drc_text, metrics_text):
    """Violations in the detailed router's DRC report; the flow's own count must agree.

    The report holds one entry a violation ('violation type: ...' then indented 'srcs:' and
    'bbox = ... on Layer ...' lines); no violation leaves it empty. metrics_text is the
    route step's metrics JSON, with detailedroute__route__drc_errors.
    """
    count, bbox = 0, 0
    for n, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and line.strip().startswith("srcs:"):
            pass
        elif line[0].isspace() and re.match(r"\s*bbox = \(.*\) on Layer \S+", line):
            bbox += 1
        else:
            raise ReportError(f"DRC report line {n} not understood: {line!r}")
    if bbox != count:
        raise ReportError(f"DRC report: {count} violations but {bbox} locations")
    try:
        flow_count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as e:
        raise ReportError(f"route metrics: no detailedroute__route__drc_errors ({e})")
    if not isinstance(flow_count, int) or flow_count != count:
        raise ReportError(f"DRC report has {count} violations, the flow counted {flow_count!r}")
    return count


_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slacks(text, corner):
    """Worst setup (max) and hold (min) slack in ns of one corner's path report.

    The report is OpenSTA's report_checks -path_delay max, then min, at one corner, under a
    first line 'snorad_ctrl timing at corner CORNER'. Every path must name that corner and
    end in a slack; the worst is the least slack of each path type.
    """
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"snorad_ctrl timing at corner {corner}":
        raise ReportError(f"timing report: not the report of corner {corner}")
    slacks = {"max": [], "min": []}
    ptype = pcorner = None
    for n, line in enumerate(lines[1:], 2):
        s = line.strip()
        if s.startswith("Startpoint:"):
            if ptype is not None:
                raise ReportError(f"timing report line {n}: the path before has no slack")
            ptype = pcorner = ""
        elif s.startswith("Path Type:"):
            ptype = s.split(":", 1)[1].strip()
            if ptype not in slacks:
                raise ReportError(f"timing report line {n}: path type {ptype!r}")
        elif s.startswith("Corner:"):
            pcorner = s.split(":", 1)[1].strip()
        elif "slack (" in s:
            m = _SLACK.match(line)
            if not m or not ptype:
                raise ReportError(f"timing report line {n} not understood: {line!r}")
            if pcorner != corner:
                raise ReportError(f"timing report line {n}: a path of corner {pcorner!r}")
            value = float(m.group(1))
            if (value > 0 and m.group(2) == "VIOLATED") or (value < 0 and m.group(2) == "MET"):
                raise ReportError(f"timing report line {n}: slack and verdict disagree")
            slacks[ptype].append(value)
            ptype = None
    if ptype is not None:
        raise ReportError("timing report: the last path has no slack")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise ReportError(f"timing report: no {name} path at corner {corner}")
    return min(slacks["max"]), min(slacks["min"])


def sdc_derate(text):
    """The early and late derates that a written SDC sets (set_timing_derate lines)."""
    found = {}
    for m in re.finditer(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", text, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def run_flow(work):
    """The stock flow from RTL to the routed, reported design; the make log in work."""
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(var) or not Path(os.environ[var]).is_dir():
            raise ReportError(f"${var} is not set to a folder")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")  # yosys-abc stalls on a long TMPDIR
    cmd = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
           f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}", "finish"]
    log = work / "make.log"
    with open(log, "w") as f:
        rc = subprocess.call(cmd, cwd=os.environ["FLOW_HOME"], env=env, stdout=f,
                             stderr=subprocess.STDOUT)
    if rc != 0:
        tail = log.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + f"\nflow failed (make exit {rc}); log: {log}\n")
        raise ReportError("the flow failed")


def report(work):
    """Print the figures of the run in work; 0 when all five were read, else 1."""
    sub = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    reports, results, logs = (Path(work) / d / sub for d in ("reports", "results", "logs"))
    try:
        for db in ("5_2_route.odb", "6_final.odb"):
            if not (results / db).is_file() or (results / db).stat().st_size == 0:
                raise ReportError(f"routed database {results / db} missing")
        derate = sdc_derate(_read(results / "6_1_fill.sdc"))  # what the final step read
        if derate != DERATE:
            raise ReportError(f"the final SDC derates {derate}, not {DERATE}")
    except ReportError as e:
        sys.stderr.write(f"flow: {e}\n")
        return 1
    ok = True
    try:
        n = route_violations(_read(reports / "5_route_drc.rpt"), _read(logs / "5_2_route.json"))
        print(f"route_violations = {n}", flush=True)
    except ReportError as e:
        sys.stderr.write(f"flow: route violations: {e}\n")
        ok = False
    for corner in CORNERS:
        try:
            setup, hold = worst_slacks(_read(reports / f"6_timing_{corner}.rpt"), corner)
        except ReportError as e:
            sys.stderr.write(f"flow: {corner} timing: {e}\n")
            ok = False
            continue
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}", flush=True)
    return 0 if ok else 1


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) / "orfs" if base else ROOT / "build" / "flow"
    try:
        run_flow(work)
    except ReportError as e:
        sys.stderr.write(f"flow: {e}\n")
        return 1
    if base:
        # the flow's CPU time (Yosys, OpenROAD and the rest of make's children), summed a
        # bench by .ci/run
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(base, "cpu_seconds.txt"), "a") as f:
            f.write(f"flow {ru.ru_utime + ru.ru_stime:.2f}\n")
    return report(work)


if __name__ == "__main__":
    sys.exit(main())
