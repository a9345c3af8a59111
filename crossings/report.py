"""crossings/report.py: doc/crossings.md from the logs of `make crossings`.

Reads, for each crossing, the log of each bench that `signoff sim crossings/crossings.toml`
ran there (one run folder a bench and corner, BUILD/<bench>.<corner>/spec/<bench>/<corner>/):
core_decision's run.log (the decision time over common mode, V_SW, sel at both ends), step3's
and char's command.log (three codes; the held trim's path difference). Sets each figure
against the specification's row: decision_time 10 ns, dc_function 1.5 LSB (judged roughly on
three levels by step3's three-point fit), offset_diff_trimmed 1.5 mV; and lists what no row
judges but the plan asks (sel 0 at 0.1 V and 1 at VDD - 0.1 V, review R3; a code more than a
few LSB off the ideal line; a probe that failed to decide). A missing or garbled log is a
failed run: it is recorded in the file, and the script exits non-zero after writing it.

The file versions come from BUILD: commit.txt (`git log -1 --format=%h`), status.txt
(`git status --short ip/ benches/ crossings/`), start.md5 and end.md5 (md5sum of the blocks
and benches before and after the runs). A file changed during the runs, or a version file
missing, also fails.

    python3 crossings/report.py BUILD OUT.md
"""
import argparse
import math
import os
import re
import sys

TDEC_MAX_NS = 10.0       # decision_time
DC_MAX_LSB = 1.5         # dc_function
DOS_MAX_MV = 1.5         # offset_diff_trimmed
HALF_PERIOD_NS = 20.8    # core_decision counts a failed probe as the half period (20.83 ns)
CORE_LEVELS = 11         # core_decision's vdac levels (six over the range, five about V_SW)

# (corner, conditions); the first six are the crossings, the last three CI's corners, run
# here for comparison with the same file versions
PROCESS = [
    ("ss_cold_bcs", "ss, 1.08 V, -40 C, passives bcs"),
    ("ff_hot_wcs", "ff, 1.08 V, 85 C, passives wcs"),
    ("sf_cold", "sf, 1.08 V, -40 C, passives typical"),
    ("sf_hot", "sf, 1.08 V, 85 C, passives typical"),
    ("fs_cold", "fs, 1.08 V, -40 C, passives typical"),
    ("fs_hot", "fs, 1.08 V, 85 C, passives typical"),
]
REFERENCE = [
    ("tt", "tt, 1.2 V, 27 C (CI corner)"),
    ("slow", "ss, 1.08 V, -40 C, passives wcs (CI corner)"),
    ("fast", "ff, 1.32 V, 85 C, passives bcs (CI corner)"),
]
RSIL = [
    ("rsil_cold", "tt, 1.2 V, -40 C"),
    ("rsil_hot", "tt, 1.2 V, 85 C"),
]
LABEL = {"char": "char (vin through rsil)", "char_rppd": "char (vin through rppd, the control)"}


class LogError(ValueError):
    """A log that is missing, garbled, or tells of a failed run."""


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """'name = number' lines (ngspice's print, the benches' own lines); a name printed
    twice keeps its last value; a value that is not a finite number is an error."""
    out = {}
    for name, val in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if not re.fullmatch(NUM, val):
            raise LogError(f"{name} = {val}: not a number")
        f = float(val)
        if not math.isfinite(f):
            raise LogError(f"{name} = {val}: not finite")
        out[name.lower()] = f
    return out


def need(figs, names, what):
    missing = [n for n in names if n not in figs]
    if missing:
        raise LogError(f"{what}: " + ", ".join(missing) + " not printed")
    return [figs[n] for n in names]


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        raise LogError(f"no log ({os.path.basename(path)} missing)")
    if not text.strip():
        raise LogError(f"{os.path.basename(path)} is empty")
    return text


def parse_core_decision(text):
    """core_decision's log: tdec_ns and the level where it is worst, V_SW, sel at both
    ends, and each level's (vdac V, trip mV, worst ns)."""
    bad = [l for l in text.splitlines() if re.match(r"\s*error\b", l, re.I)
           or "timestep too small" in l.lower()]
    if bad:
        raise LogError("ngspice: " + bad[0].strip())
    levels = []
    for l in text.splitlines():
        if not l.startswith("# level"):
            continue
        m = re.fullmatch(rf"# level ({NUM}) V: trip ({NUM}) mV from vdac, worst ({NUM}) ns\s*", l)
        if not m:
            raise LogError(f"garbled level line: {l.strip()!r}")
        levels.append(tuple(float(x) for x in m.groups()))
    if len(levels) != CORE_LEVELS:
        raise LogError(f"{len(levels)} level lines, not {CORE_LEVELS}")
    tdec, vsw, sbot, stop = need(figures(text), ["tdec_ns", "vsw_mv", "sel_at_bottom",
                                                 "sel_at_top"], "core_decision")
    where = max(levels, key=lambda r: r[2])
    if abs(where[2] - tdec) > 1e-3 * max(1.0, tdec):
        raise LogError(f"tdec_ns {tdec:.4g} is not the worst level's {where[2]:.4g} ns")
    return {"tdec_ns": tdec, "where_v": where[0], "vsw_mv": vsw, "sel_bottom": sbot,
            "sel_top": stop, "levels": levels}


def failure_line(text, bench):
    m = re.search(rf"^{bench}: (.*)$", text, re.M)
    return m.group(1).strip() if m else None


def parse_step3(text):
    """step3's log: [(vin V, code, error against the ideal line LSB)], err_fit_lsb, off_line."""
    fail = failure_line(text, "step3")
    if fail:
        raise LogError("step3: " + fail)
    rows = []
    for l in text.splitlines():
        if not l.startswith("# level"):
            continue
        m = re.fullmatch(rf"# level ({NUM}) V: code (\d+), ideal ({NUM}), error ({NUM}) LSB\s*", l)
        if not m:
            raise LogError(f"garbled level line: {l.strip()!r}")
        rows.append((float(m.group(1)), int(m.group(2)), float(m.group(4))))
    if len(rows) != 3:
        raise LogError(f"{len(rows)} level lines, not 3")
    f = figures(text)
    codes = need(f, ["code_lo", "code_mid", "code_hi"], "step3")
    if [int(c) for c in codes] != [r[1] for r in rows]:
        raise LogError("the codes printed as figures differ from the level lines")
    fit, off, gear = need(f, ["err_fit_lsb", "off_line", "gear_stopped"], "step3")
    return {"levels": rows, "err_fit_lsb": fit, "off_line": int(off), "gear_stopped": gear > 0}


def parse_char(text):
    """char's log at a corner other than 1.2 V, 27 C: the held trim's path difference, the
    code found at 1.2 V, 27 C, and the figures beside it."""
    fail = failure_line(text, "char")
    if fail:
        raise LogError("char: " + fail)
    names = ["dos_trim_mv", "trim_code", "dos_untrimmed_mv", "os_nand_sw_mv", "os_nor_sw_mv",
             "trim_step_mv", "trim_step_corner_mv", "vsw_mv", "dos_trim_ttsw_mv"]
    vals = dict(zip(names, need(figures(text), names, "char")))
    m = re.search(r"^# trim search at 1\.2 V, 27 C: code (\d+),", text, re.M)
    if not m:
        raise LogError("char: the trim search at 1.2 V, 27 C printed no code")
    if int(m.group(1)) != int(vals["trim_code"]):
        raise LogError("char: the held code differs from the one the search found")
    return vals


def log_path(build, bench, corner):
    name = "run.log" if bench == "core_decision" else "command.log"
    return os.path.join(build, f"{bench}.{corner}", "spec", bench, corner, name)


def collect(build):
    """{(bench, corner): figures or LogError} for every run the crossings make."""
    res = {}
    jobs = [("core_decision", c) for c, _ in PROCESS + REFERENCE]
    jobs += [("step3", c) for c, _ in PROCESS + REFERENCE]
    jobs += [(b, c) for b in ("char", "char_rppd") for c, _ in RSIL]
    parse = {"core_decision": parse_core_decision, "step3": parse_step3, "char": parse_char,
             "char_rppd": parse_char}
    for bench, corner in jobs:
        try:
            res[bench, corner] = parse[bench](read(log_path(build, bench, corner)))
        except LogError as e:
            res[bench, corner] = e
    return res


def versions(build):
    """(commit, [status lines], [files changed during the runs], {file: md5}) from BUILD's
    version files; a missing or garbled one raises LogError."""
    def text(name):
        try:
            with open(os.path.join(build, name)) as f:
                return f.read()
        except OSError:
            raise LogError(f"version file {name} missing")

    def sums(name):
        out = {}
        for l in text(name).splitlines():
            m = re.fullmatch(r"([0-9a-f]{32})\s+\*?(\S+)\s*", l)
            if not m:
                raise LogError(f"{name}: garbled line {l!r}")
            out[m.group(2)] = m.group(1)
        if not out:
            raise LogError(f"{name} is empty")
        return out

    commit = text("commit.txt").strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}", commit):
        raise LogError(f"commit.txt: {commit!r} is no commit")
    status = [l.rstrip() for l in text("status.txt").splitlines() if l.strip()]
    a, b = sums("start.md5"), sums("end.md5")
    changed = sorted(f for f in set(a) | set(b) if a.get(f) != b.get(f))
    return commit, status, changed, a


def misses(res):
    """(row misses, other findings, failed runs), each a list of lines."""
    rows, other, failed = [], [], []
    names = dict(PROCESS + REFERENCE + RSIL)
    for (bench, corner), r in res.items():
        at = f"{corner} ({names[corner]})"
        if isinstance(r, LogError):
            failed.append(f"{LABEL.get(bench, bench)} at {at}: {r}")
            continue
        if bench == "core_decision":
            if r["tdec_ns"] > TDEC_MAX_NS:
                rows.append(f"decision_time ({TDEC_MAX_NS:g} ns) at {at}: {r['tdec_ns']:.2f} ns, "
                            f"vdac {r['where_v']:.4g} V ({path(r, r['where_v'])})")
            for v, _, w in r["levels"]:
                if w >= HALF_PERIOD_NS:
                    other.append(f"core_decision at {at}: a probe at vdac {v:.4g} V did not "
                                 "decide cleanly (wrong after the half period, unmoved, or "
                                 "crossing more than once)")
            if r["sel_bottom"] > 0.5 or r["sel_top"] < 0.5:
                other.append(f"sel at {at}: {r['sel_bottom']:.2f} VDD at 0.1 V and "
                             f"{r['sel_top']:.2f} VDD at VDD - 0.1 V (R3: 0 and 1)")
        elif bench == "step3":
            if r["err_fit_lsb"] > DC_MAX_LSB:
                rows.append(f"dc_function ({DC_MAX_LSB:g} LSB, judged roughly from three levels) "
                            f"at {at}: {r['err_fit_lsb']:.2f} LSB")
            if r["gear_stopped"]:
                other.append(f"step3 at {at}: dc9's run (gear, reltol 1e-3) stopped with "
                             "'timestep too small'; the codes are from the trapezoidal rerun")
            if r["off_line"] > 0:
                other.append(f"step3 at {at}: {r['off_line']} code(s) more than a few LSB off "
                             "the ideal line: " + ", ".join(
                                 f"{v:.3g} V code {c} ({d:+.1f})" for v, c, d in r["levels"]))
        elif r["dos_trim_mv"] > DOS_MAX_MV:
            rows.append(f"offset_diff_trimmed ({DOS_MAX_MV:g} mV) at {at}, {LABEL[bench]}: "
                        f"{r['dos_trim_mv']:.2f} mV (trim code {int(r['trim_code'])} "
                        "found at 1.2 V, 27 C)")
    return rows, other, failed


def path(r, v):
    """The path that decides at vdac level v: NAND3 at or above V_SW, NOR3 below."""
    return "NAND3" if v * 1e3 >= r["vsw_mv"] - 1e-6 else "NOR3"


def _cell(r, fmt):
    return "run failed" if isinstance(r, LogError) else fmt(r)


def process_table(res, corners):
    head = ["| crossing | decision time, worst (ns) | where (vdac) | V_SW (mV) | "
            "sel at 0.1 V / VDD - 0.1 V | codes at 0.2 V, VDD/2, VDD - 0.2 V "
            "(error against the ideal line, LSB) | three-level fit, worst (LSB) |",
            "|---|---|---|---|---|---|---|"]
    lines = []
    for corner, cond in corners:
        cd, s3 = res["core_decision", corner], res["step3", corner]
        lines.append("| " + " | ".join([
            f"{corner}: {cond}",
            _cell(cd, lambda r: f"{r['tdec_ns']:.2f}"),
            _cell(cd, lambda r: f"{r['where_v']:.4g} V ({path(r, r['where_v'])})"),
            _cell(cd, lambda r: f"{r['vsw_mv']:.1f}"),
            _cell(cd, lambda r: f"{r['sel_bottom']:.2f} / {r['sel_top']:.2f}"),
            _cell(s3, lambda r: ", ".join(f"{c} ({d:+.1f})" for _, c, d in r["levels"])
                  + (" (trapezoidal rerun)" if r["gear_stopped"] else "")),
            _cell(s3, lambda r: f"{r['err_fit_lsb']:.2f}"),
        ]) + " |")
    return head + lines


def rsil_table(res):
    head = ["| crossing | vin source | trim code (found at 1.2 V, 27 C) | dos_trim_mv, held trim | "
            "untrimmed difference (mV) | NAND3 / NOR3 offset at V_SW, untrimmed (mV) | "
            "trim step at 1.2 V, 27 C / here (mV a code) | V_SW (mV) |",
            "|---|---|---|---|---|---|---|---|"]
    lines = []
    for (bench, src), (corner, cond) in [(b, c) for b in (("char", "rsil"),
                                                          ("char_rppd", "rppd (control)"))
                                         for c in RSIL]:
        r = res[bench, corner]
        lines.append("| " + " | ".join([
            f"{corner}: {cond}", src,
            _cell(r, lambda r: f"{int(r['trim_code'])}"),
            _cell(r, lambda r: f"{r['dos_trim_mv']:.2f}"),
            _cell(r, lambda r: f"{r['dos_untrimmed_mv']:.2f}"),
            _cell(r, lambda r: f"{r['os_nand_sw_mv']:+.2f} / {r['os_nor_sw_mv']:+.2f}"),
            _cell(r, lambda r: f"{r['trim_step_mv']:.2f} / {r['trim_step_corner_mv']:.2f}"),
            _cell(r, lambda r: f"{r['vsw_mv']:.1f}"),
        ]) + " |")
    return head + lines


def document(res, ver):
    """The document and whether anything failed. ver: versions() or a LogError."""
    rows, other, failed = misses(res)
    if isinstance(ver, LogError):
        failed.append(f"file versions: {ver}")
        stamp = "Files: unknown (" + str(ver) + ")."
    else:
        commit, status, changed, sums = ver
        mods = [l.strip() + (f" (md5 {sums[l.split()[-1]][:8]})" if l.split()[-1] in sums
                             else "") for l in status]
        stamp = (f"Files: commit {commit}; ip/, benches/ and crossings/ against it: "
                 + ("; ".join(mods) if mods else "unchanged") + ".")
        if changed:
            failed.append("files changed during the runs: " + ", ".join(changed)
                          + " (the figures may mix versions)")
    out = ["Generated by `make crossings` (crossings/report.py from the logs of "
           "`signoff sim crossings/crossings.toml`); do not edit.", "",
           "# SNORAD: the crossings", "",
           "Each block's shortest bench, run once outside CI at the crossings of the "
           "specification's ranges (architecture, Benches). Every figure is from cmp_core "
           "extracted from its layout (layout/cmp_core.py; capacitance only) with the DAC and "
           "its drivers as schematics (ip/ as below), nominal sample (no mismatch). The CI corners tt, slow and fast are run here too, with the same files, "
           "for comparison.", "",
           stamp, "",
           "## Comparator core, DAC and drivers", "",
           "core_decision (benches/core_decision.sp): cmp_core alone, falling clock edge to "
           "dout at 2 mV past the trip point, 11 vdac levels: six from 0.1 V to VDD - 0.1 V "
           "and five about V_SW; a probe that fails to decide counts as the half period (20.83 ns). "
           "step3 (benches/step3.py): the converter with the controller in the loop, two "
           "warm-up conversions, then 0.2 V, VDD/2 and VDD - 0.2 V; the ideal line is "
           "256 (1 + p) vin / VDD - 0.5 with p = 4.5 %; the last column is the worst "
           "residual of a line fitted through the three codes, a rough stand-in for the "
           "nine-level dc_function row.", ""]
    out += process_table(res, PROCESS)
    out += ["", "CI corners, same benches and files:", ""]
    out += process_table(res, REFERENCE)
    out += ["", "## A user's source that does not track XRk", "",
            "char (benches/char.py --vin-source rsil): vin through 5.00 kOhm of rsil (at tt, "
            "27 C; 3.97 kOhm at -40 C, 5.90 kOhm at 85 C) instead of rppd, the trim searched "
            "at 1.2 V and 27 C on the same process and held; dos_trim_mv is |NAND3 - NOR3| at "
            "the switch-over (offset_diff_trimmed, 1.5 mV). The same bench with the rppd "
            "source (char_rppd, benches/char.py), at the same conditions, is the control.", ""]
    out += rsil_table(res)
    out += ["", "## Misses", "", "Rows of the specification missed at a crossing:", ""]
    out += [f"- {m}" for m in rows] or ["- none"]
    out += ["", "No row, but asked by the plan:", ""]
    out += [f"- {m}" for m in other] or ["- none"]
    out += ["", "Runs that failed (no figure), and a run that is not one version:", ""]
    out += [f"- {m}" for m in failed] or ["- none"]
    return "\n".join(out) + "\n", bool(failed)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", help="the folder holding one run folder a bench and corner")
    ap.add_argument("out", help="the document to write")
    a = ap.parse_args(argv)
    try:
        ver = versions(a.build)
    except LogError as e:
        ver = e
    text, failed = document(collect(a.build), ver)
    with open(a.out, "w") as f:
        f.write(text)
    if failed:
        print(f"report: some runs failed; they are listed in {a.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
