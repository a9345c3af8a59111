"""plots: the datasheet's curves (doc/*.png) from the run folders that signoff leaves.

    python3 doc/plots.py [--char DIR] [--sndr DIR] [--offsets DIR] [--decision DIR]
                         [--run LABEL] [--out DIR] [--only NAME ...]

model_density.png   the model's code density and DNL from a triangle: the model re-run on the
                    parameter file that a char run left (--char: .../spec/char/CORNER_sample_N,
                    its model_tri/model.params), with the bench's triangle (benches/blocks.py);
                    DNL by measure/density.py
model_spectrum.png  the model's spectrum of 24.8 kHz at -2 dBFS: the model re-run on an sndr
                    run's parameter file (--sndr: .../spec/sndr/CORNER, its model_sine/
                    model.params) with the bench's sine (benches/sndr.py); SNDR by
                    measure/sndr.py; dBFS against a full-scale sine on the ideal code scale,
                    128 (VDD - 0.2 V) / VDD codes peak, so the converter's gain shows
offset_hist.png     each path's offset before trim at its three points: the os_*_mv lines
                    that char printed in each sample's folder (--offsets: .../spec/char), with
                    the sigma of each offset_sigma_* row from the run's spec/values.csv (where
                    signoff keeps the sigma only, not the samples)
decision_time.png   decision time against common mode: the "# level" lines that
                    benches/core_decision.sp prints (--decision: .../spec/core_decision, one
                    folder a corner)

Defaults are the folders that CI's `make test` leaves. Each title names the run (--run;
default `git describe --always --dirty` of this checkout, right only when the folders were made
from it) and what was simulated, from the run's netlists/ folder (extracted layout or
schematic; the model's figures say model). A missing or garbled input stops the script with a
message and exit 1; no value is filled in. The plots read figures and judge none.
"""
import argparse
import csv
import importlib
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, ROOT)

SIGNOFF = os.path.join("build", "signoff")
DEFAULTS = {
    "char": os.path.join(SIGNOFF, "snorad", "spec", "char", "tt_sample_1"),
    "sndr": os.path.join(SIGNOFF, "snorad", "spec", "sndr", "tt"),
    "offsets": os.path.join(SIGNOFF, "snorad", "spec", "char"),
    "decision": os.path.join(SIGNOFF, "cmp_core", "spec", "core_decision"),
}
HEADER = ["row", "where", "value", "unit", "netlist"]
OFFSET_ROWS = [("nand_sw", "NAND3 at V_SW"), ("nand_mid", "NAND3 midway"),
               ("nand_top", "NAND3 at VDD - 0.1 V"), ("nor_bot", "NOR3 at 0.1 V"),
               ("nor_mid", "NOR3 midway"), ("nor_sw", "NOR3 at V_SW")]
CORNERS = ["tt", "slow", "fast"]
SIZE = (6.4, 4.0)                  # inches at 100 dpi: 640 x 400 px

_LEVEL = re.compile(r"^# level (\S+) V: trip (\S+) mV from vdac, worst (\S+) ns\s*$")
_NOTRIP = re.compile(r"^# level (\S+) V: no trip within")


class PlotError(RuntimeError):
    """An input is missing or garbled."""


def _num(tok, where):
    try:
        v = float(tok)
    except ValueError:
        raise PlotError(f"{where}: '{tok}' is not a number") from None
    if not math.isfinite(v):
        raise PlotError(f"{where}: '{tok}' is not finite")
    return v


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e.strerror}") from None


def read_values(path):
    """signoff's spec/values.csv: [(row, where, value, unit, netlist)], every value a number."""
    rows = list(csv.reader(_read(path).splitlines()))
    if not rows or rows[0] != HEADER:
        raise PlotError(f"{path}: the header is not {','.join(HEADER)}")
    out = []
    for i, r in enumerate(rows[1:], 2):
        if len(r) != len(HEADER) or not r[0] or not r[1]:
            raise PlotError(f"{path} line {i}: {','.join(r)!r} is not five fields")
        out.append((r[0], r[1], _num(r[2], f"{path} line {i}"), r[3], r[4]))
    return out


def offset_sigmas(values, path="values.csv"):
    """{(point, corner): (sigma_mv, samples)} of the offset_sigma_* rows, whose where is
    'CORNER, sigma of N samples'. No such row, or another form, raises."""
    got = {}
    for row, where, v, unit, _ in values:
        if not row.startswith("offset_sigma_"):
            continue
        m = re.fullmatch(r"(\w+), sigma of (\d+) samples", where)
        if not m or unit != "mV":
            raise PlotError(f"{path}: {row} at {where!r} in {unit!r} is not a sigma in mV")
        key = (row[len("offset_sigma_"):], m.group(1))
        if key in got:
            raise PlotError(f"{path}: {row} at {m.group(1)} given twice")
        got[key] = (v, int(m.group(2)))
    if not got:
        raise PlotError(f"{path}: no offset_sigma_* row")
    return got


def read_printed(path, names):
    """{name: value} of the 'name = number' lines that a bench printed, each of names once."""
    got = {}
    for i, line in enumerate(_read(path).splitlines(), 1):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m and m.group(1) in names:
            if m.group(1) in got:
                raise PlotError(f"{path} line {i}: {m.group(1)} printed twice")
            got[m.group(1)] = _num(m.group(2), f"{path} line {i}")
    missing = [n for n in names if n not in got]
    if missing:
        raise PlotError(f"{path}: {', '.join(missing)} not printed (did the run finish?)")
    return got


def read_decision_log(path):
    """The decision deck's log: ([(level_v, tdec_ns or None)], vsw_mv, tdec_ns); None is a
    level where the deck found no trip (it ends there and counts the half period). A log
    without its levels, vsw_mv or tdec_ns (a stopped run), or a garbled line, raises."""
    levels = []
    for i, line in enumerate(_read(path).splitlines(), 1):
        if not line.startswith("# level"):
            continue
        m, n = _LEVEL.match(line), _NOTRIP.match(line)
        if not (m or n):
            raise PlotError(f"{path} line {i}: garbled level line {line!r}")
        t = _num(m.group(3), f"{path} line {i}") if m else None
        levels.append((_num((m or n).group(1), f"{path} line {i}"), t))
    p = read_printed(path, ["vsw_mv", "tdec_ns"])
    if not levels:
        raise PlotError(f"{path}: no '# level' line")
    timed = [t for _, t in levels if t is not None]
    if len(timed) == len(levels) and abs(max(timed) - p["tdec_ns"]) > 1e-3:
        raise PlotError(f"{path}: the levels' worst {max(timed)} ns is not the printed "
                        f"tdec_ns {p['tdec_ns']}")
    return levels, p["vsw_mv"], p["tdec_ns"]


def spectrum_dbfs(codes, vdd):
    """One-sided bin powers of a coherent record as measure/sndr.py takes them (no window,
    mean removed, P_k = 2 |X_k|^2), in dB against a full-scale sine of the ideal code scale:
    amplitude 128 (VDD - 0.2 V) / VDD codes, whose one bin holds (A N)^2 / 2."""
    a = np.asarray(codes, dtype=float)
    if a.ndim != 1 or a.size < 16:
        raise PlotError("the record is not a list of codes")
    p = 2.0 * np.abs(np.fft.rfft(a - a.mean())) ** 2
    p[0] /= 2.0
    if a.size % 2 == 0:
        p[-1] /= 2.0
    a_fs = 128.0 * (vdd - 0.2) / vdd
    p_fs = (a_fs * a.size) ** 2 / 2.0
    return 10 * np.log10(np.maximum(p, 1e-30) / p_fs)


def _params(folder, sub):
    """The parameter file a bench left and its VDDA (model/model.py reads it)."""
    from model import model as rnm
    path = os.path.join(folder, sub, "model.params")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing: give a run folder of the bench that writes it")
    try:
        prm = rnm.read_params(path)
    except rnm.ModelError as e:
        raise PlotError(str(e)) from None
    if isinstance(prm.get("vdda_v"), bool) or not isinstance(prm.get("vdda_v"), (int, float)):
        raise PlotError(f"{path}: no vdda_v")
    return path, float(prm["vdda_v"])


def _model(path, stim):
    """The model run on a parameter file: [(t_ns, code, valid, vin)]; in a temporary folder."""
    from model import model as rnm
    with tempfile.TemporaryDirectory() as wd:
        try:
            return rnm.run_file(path, stim, wd)
        except rnm.ModelError as e:
            raise PlotError(f"model run on {path}: {e}") from None


def netlists(run_root):
    """What a run simulated, from its netlists/ folder: 'extracted layout: A, B; schematic:
    C' (NAME.schematic.spice is a schematic, NAME.spice one that Magic extracted)."""
    folder = os.path.join(run_root, "netlists")
    try:
        names = sorted(f for f in os.listdir(folder) if f.endswith(".spice"))
    except OSError as e:
        raise PlotError(f"cannot read {folder}: {e.strerror}") from None
    kinds = {"extracted layout": [], "schematic": []}
    for f in names:
        if f.endswith(".schematic.spice"):
            kinds["schematic"].append(f[:-len(".schematic.spice")])
        elif "extracted" in _read(os.path.join(folder, f)).split("\n", 1)[0]:
            kinds["extracted layout"].append(f[:-len(".spice")])
        else:
            raise PlotError(f"{folder}/{f}: neither a schematic nor an extracted netlist")
    if not names:
        raise PlotError(f"{folder}: no netlist")
    return "; ".join(f"{k}: {', '.join(v)}" for k, v in kinds.items() if v)


def _root(folder, up):
    """The run folder `up` levels above a bench's folder (.../RUN/spec/BENCH/CORNER)."""
    return os.path.normpath(os.path.join(folder, *[os.pardir] * up))


def _same(figure, folder, name):
    """The re-run's figure against what the bench printed in its folder (4 digits): the model
    re-run is the run's only while the model's sources and the bench's stimulus are the run's."""
    was = read_printed(os.path.join(folder, "command.log"), [name])[name]
    if float(f"{figure:.4g}") != was:
        raise PlotError(f"the model re-run gives {name} {figure:.4g}, the run printed {was:.4g} "
                        f"in {folder}: the model or the bench changed since that run")


def _name(folder):
    """BENCH CORNER of a run folder .../spec/BENCH/CORNER."""
    return " ".join(os.path.normpath(folder).split(os.sep)[-2:])


def _fig(rows=1, cols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7})
    return plt.subplots(rows, cols, figsize=SIZE, **kw)


def _save(fig, out):
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def _order(corners):
    """tt, slow, fast first, then any other corner by name."""
    return [c for c in CORNERS if c in corners] + sorted(set(corners) - set(CORNERS))


def _bench(name):
    """A module of benches/ (its stimulus and constants), imported as the benches import it."""
    if BENCHES not in sys.path:
        sys.path.insert(0, BENCHES)
    return importlib.import_module(name)


def plot_density(char_dir, out, run):
    blocks = _bench("blocks")
    from measure import density
    path, vdd = _params(char_dir, "model_tri")
    src = netlists(_root(char_dir, 3))
    got = _model(path, blocks.triangle({"vdd": vdd}))
    codes = [c for _, c, v, _ in got if v]
    if not codes:
        raise PlotError(f"model run on {path}: no valid conversion")
    try:
        d = density.code_density(codes, min(codes), max(codes))
    except density.DensityError as e:
        raise PlotError(f"code density: {e}") from None
    _same(d.dnl_lsb, char_dir, "dnl_lsb")
    fig, (ax1, ax2) = _fig(2, 1, sharex=True)
    ax1.step(d.codes, d.hits, where="mid", lw=0.8)
    ax1.set_ylabel("hits a code")
    ax1.set_title(f"SNORAD {_name(char_dir)}, {run}: code density, triangle 0.1 V to VDD - 0.1 V"
                  f", {len(codes)} conversions\nmodel (parameters from block runs on {src})")
    miss = " ".join(str(k) for k in d.missing) or "none"
    ax2.step(d.codes, d.dnl, where="mid", lw=0.8,
             label=f"max |DNL| {d.dnl_lsb:.3f} LSB, missing codes: {miss}")
    ax2.axhline(0, color="k", lw=0.5)
    ax2.set_xlabel("code")
    ax2.set_ylabel("DNL (LSB)")
    ax2.legend(loc="upper right")
    _save(fig, out)


def plot_spectrum(sndr_dir, out, run):
    sb = _bench("sndr")                           # benches/sndr.py: the bench's stimulus
    from measure import sndr as msndr
    path, vdd = _params(sndr_dir, "model_sine")
    src = netlists(_root(sndr_dir, 3))
    n, _ = sb.RECORD[False]
    warm = 2                                      # as benches/sndr.py: two without history
    amp = (vdd - 0.2) / 2 * 10 ** (sb.DBFS / 20)
    got = _model(path, {"kind": "sine", "offset": vdd / 2, "amp": amp, "freq_hz": sb.FIN,
                        "phase_deg": 0.0, "n": n + warm})
    rec = got[warm:warm + n]
    if len(rec) != n or not all(v for _, _, v, _ in rec):
        raise PlotError(f"model run on {path}: {len(rec)} conversions, not all valid")
    codes = [c for _, c, _, _ in rec]
    try:
        s = msndr.sndr(codes, sb.FIN, fs=sb.FS)
    except msndr.SndrError as e:
        raise PlotError(f"sndr: {e}") from None
    if not s.coherent:
        raise PlotError("the record is not coherent")
    _same(s.sndr_db, sndr_dir, "sndr_db")
    db = spectrum_dbfs(codes, vdd)
    fig, ax = _fig()
    ax.plot(np.arange(db.size), db, lw=0.6,
            label=f"SNDR {s.sndr_db:.2f} dB in 250 kHz (measure/sndr.py)")
    edge = msndr.BAND * n / sb.FS
    ax.axvline(edge, color="r", ls="--", lw=0.8, label=f"250 kHz band edge (bin {edge:g})")
    ax.set_xlim(0, db.size - 1)
    ax.set_ylim(-140, 5)
    ax.set_xlabel(f"bin ({sb.FS / n:g} Hz a bin; {sb.FIN / 1e3:g} kHz is bin "
                  f"{sb.FIN * n / sb.FS:g})")
    ax.set_ylabel("power (dBFS, full scale 0.1 V to VDD - 0.1 V on the ideal code scale)")
    ax.set_title(f"SNORAD {_name(sndr_dir)}, {run}: output spectrum, {sb.FIN / 1e3:g} kHz at "
                 f"{sb.DBFS:g} dBFS, {n} samples at {sb.FS / 1e6:g} MS/s\n"
                 f"model (parameters from block runs on {src})")
    ax.legend(loc="upper right")
    _save(fig, out)


def plot_offsets(char_bench, out, run):
    """Each sample folder's printed offsets (CORNER_sample_N/command.log), with signoff's sigma
    of each row from the run's spec/values.csv; the two must count the same samples."""
    sig = offset_sigmas(read_values(os.path.join(_root(char_bench, 1), "values.csv")))
    src = netlists(_root(char_bench, 2))
    try:
        folders = sorted(os.listdir(char_bench))
    except OSError as e:
        raise PlotError(f"cannot read {char_bench}: {e.strerror}") from None
    names = [f"os_{k}_mv" for k, _ in OFFSET_ROWS]
    got = {}
    for f in folders:
        m = re.fullmatch(r"(\w+?)_sample_\d+", f)
        if m:
            p = read_printed(os.path.join(char_bench, f, "command.log"), names)
            for k, _ in OFFSET_ROWS:
                got.setdefault((k, m.group(1)), []).append(p[f"os_{k}_mv"])
    if not got:
        raise PlotError(f"{char_bench}: no CORNER_sample_N folder")
    if set(got) != set(sig):
        raise PlotError(f"{char_bench}: the samples' corners and values.csv's sigma rows differ")
    fig, axes = _fig(2, 3)
    corners = _order({c for _, c in got})
    for ax, (key, label) in zip(axes.flat, OFFSET_ROWS):
        for c in corners:
            v, (sigma, n) = got[(key, c)], sig[(key, c)]
            if n != len(v):
                raise PlotError(f"values.csv's {key} sigma at {c} is over {n} samples, "
                                f"{char_bench} holds {len(v)}")
            ax.hist(v, bins=10, histtype="step", label=f"{c}: sigma {sigma:.2f} mV ({n})")
        ax.set_title(label)
        ax.set_xlabel("offset before trim (mV)")
        ax.set_ylabel("samples")
        ax.legend(fontsize=6)
    fig.suptitle(f"SNORAD char, {run}: each path's offset, one value a sample; sigma as signoff "
                 f"prints it\n{src}", fontsize=7)
    _save(fig, out)


def plot_decision(dec_dir, out, run):
    src = netlists(_root(dec_dir, 2))
    try:
        found = sorted(d for d in os.listdir(dec_dir)
                       if os.path.isfile(os.path.join(dec_dir, d, "run.log")))
    except OSError as e:
        raise PlotError(f"cannot read {dec_dir}: {e.strerror}") from None
    if not found:
        raise PlotError(f"{dec_dir}: no corner folder with a run.log")
    found = _order(found)
    fig, ax = _fig()
    for corner in found:
        levels, vsw, tdec = read_decision_log(os.path.join(dec_dir, corner, "run.log"))
        pts = sorted((v, t) for v, t in levels if t is not None)
        line, = ax.plot([v for v, _ in pts], [t for _, t in pts], "o-", ms=3, lw=0.8,
                        label=f"{corner}: worst {tdec:.2f} ns, V_SW {vsw:.0f} mV (dotted)")
        ax.axvline(vsw / 1e3, color=line.get_color(), ls=":", lw=0.8)
        for v, t in levels:
            if t is None:
                ax.plot([v], [tdec], "x", color=line.get_color(), ms=6,
                        label=f"{corner}: no trip at {v:.2f} V (the half period)")
    ax.set_xlabel("common mode: DAC top plate (V); NOR3 path below V_SW, NAND3 above")
    ax.set_ylabel("falling clock edge to dout (ns)")
    ax.set_ylim(bottom=0)
    ax.set_title(f"SNORAD {os.path.basename(os.path.normpath(dec_dir))}, {run}: decision time "
                 f"at 2 mV past the trip, mux included\n{src}")
    ax.legend(loc="lower right")
    _save(fig, out)


PLOTS = {"model_density": ("char", plot_density), "model_spectrum": ("sndr", plot_spectrum),
         "offset_hist": ("offsets", plot_offsets), "decision_time": ("decision", plot_decision)}


def _describe():
    r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                       capture_output=True, text=True)
    return "commit " + r.stdout.strip() if r.returncode == 0 else "commit unknown"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the datasheet's curves from run folders")
    for k, v in DEFAULTS.items():
        ap.add_argument("--" + k, default=v, help=f"default {v}")
    ap.add_argument("--run", help="the run's name for the titles (default: git describe)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder of the PNGs")
    ap.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="some plots only")
    a = ap.parse_args(argv)
    run = a.run or _describe()
    for name in a.only or PLOTS:
        arg, fn = PLOTS[name]
        out = os.path.join(a.out, name + ".png")
        try:
            fn(getattr(a, arg), out, run)
        except PlotError as e:
            print(f"plots: {name}: {e}", file=sys.stderr)
            return 1
        print(f"plots: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
