"""logic: the controller's self-checking bench and its reset test, in Icarus (no corner applies).

Compiles model/logic_tb.sv and model/reset_tb.sv, each with model/snorad_afe_model.sv and
rtl/snorad_ctrl.sv, in $SIGNOFF_DIR (build/logic when run by hand), and runs:
  logic_tb +phase=main    on tests/cases/logic_tt.params (ramps, DC, channel, reset, timing,
                          a wrong decision at each redundant step)
  logic_tb +phase=offset  on tests/cases/logic_spike.params (step 1 decided wrong by a model
                          offset, recovered)
  reset_tb +start=edge and +start=level on tests/cases/logic_tt.params
Prints each run's lines behind '#', then checks = (checks run), failures = (failed checks of
both logic_tb runs) and x_outputs = (output bits seen x or z, both reset runs). Exits non-zero
when a source fails to compile, a run fails or stops, or a line is missing or garbled.
"""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = ["model/snorad_afe_model.sv", "rtl/snorad_ctrl.sv"]
TT = "tests/cases/logic_tt.params"
SPIKE = "tests/cases/logic_spike.params"
# least checks that each logic_tb phase must run (the bench also fails itself on fewer)
MIN_CHECKS = {"main": 26, "offset": 7}


class BenchError(RuntimeError):
    pass


def compile_tb(top, workdir):
    vvp = os.path.join(workdir, top + ".vvp")
    srcs = [os.path.join(ROOT, "model", top + ".sv")] + [os.path.join(ROOT, s) for s in MODEL]
    p = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", vvp] + srcs,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"iverilog {top} failed: " + (p.stderr or p.stdout).strip()[-1500:])
    return vvp


def run_vvp(vvp, args, workdir, tag):
    p = subprocess.run(["vvp", "-n", vvp] + args, cwd=workdir, capture_output=True, text=True)
    for line in p.stdout.splitlines():
        # behind '#', and with no ' = ', so that only this script's own lines read as figures
        print(f"# {tag}: " + line.replace(" = ", ": "))
    if p.returncode != 0:
        raise BenchError(f"{tag}: vvp failed (exit {p.returncode}): " +
                         (p.stderr + p.stdout).strip()[-1500:])
    return p.stdout


def figure(out, name, tag):
    vals = re.findall(rf"^{name} = (\S+)$", out, re.M)
    if len(vals) != 1:
        raise BenchError(f"{tag}: {len(vals)} lines '{name} = N', not one")
    if not re.fullmatch(r"\d+", vals[0]):
        raise BenchError(f"{tag}: garbled '{name} = {vals[0]}'")
    return int(vals[0])


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(workdir, exist_ok=True)
    ltb = compile_tb("logic_tb", workdir)
    rtb = compile_tb("reset_tb", workdir)
    checks = failures = x_outputs = 0
    for phase, params in (("main", TT), ("offset", SPIKE)):
        tag = f"logic_tb {phase}"
        out = run_vvp(ltb, [f"+params={os.path.join(ROOT, params)}", f"+phase={phase}"],
                      workdir, tag)
        n = figure(out, "checks", tag)
        if n < MIN_CHECKS[phase]:
            raise BenchError(f"{tag}: {n} checks ran, fewer than {MIN_CHECKS[phase]}")
        nfail = figure(out, "failures", tag)
        if nfail != len(re.findall(r"^check \S+ FAIL", out, re.M)):
            raise BenchError(f"{tag}: failures = {nfail} disagrees with its FAIL lines")
        checks += n
        failures += nfail
    for start in ("edge", "level"):
        tag = f"reset_tb {start}"
        out = run_vvp(rtb, [f"+params={os.path.join(ROOT, TT)}", f"+start={start}"], workdir, tag)
        x_outputs += figure(out, "x_outputs", tag)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    # the simulators' CPU time (Icarus: compile and runs), summed a bench by .ci/run
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(workdir, "cpu_seconds.txt"), "a") as f:
        f.write(f"logic {ru.ru_utime + ru.ru_stime:.2f}\n")


if __name__ == "__main__":
    try:
        main()
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        sys.exit(1)
