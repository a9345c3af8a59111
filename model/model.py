"""The real-number model run of SNORAD: model/tb_model.sv, model/snorad_afe_model.sv and
rtl/snorad_ctrl.sv, built by Verilator into build/model/tb_model (`make model`), or compiled
by Icarus Verilog on request.

run(params, stimulus, workdir, lean=1) writes the parameter file into workdir, runs the
Verilator build on it and returns one (t_ns, code, valid, vin_last_v) a conversion, from the
first after reset. The build must be there and made from the sources as they are now (make
model writes build/model/sources.sha256 beside it): otherwise ModelError says "run make
model"; no other simulator stands in. simulator="icarus" compiles the same three sources
with iverilog -g2012 into workdir and runs vvp instead (the tests compare the two). Any
failure raises ModelError: a missing or out-of-date build, a compile error, a model $fatal,
no model_done line, a garbled line, fewer conversions than asked.

The parameter file (what snorad_afe_model.sv reads): one "name value [value ...]" a line,
'#' comments. Names: vdda_v, c_ff (c9..c0, dummy), cpar_ff, nl (pairs vlin_v err_v, may be
absent), vsw_v, vlo_v, det_late_mv, os_nand and os_nor (pairs cm_v os_mv), trim_step_mv,
trim_code, noise_nand_mv and noise_nor_mv (each path's rms comparator noise, one gaussian
draw a decision of that path), tdec_nand_ns, tdec_nor_ns, seed. The model, not this module,
checks the names and counts, so a test of a bad file reaches the model's own checks.

stimulus (dict), by kind:
    {"kind": "dc", "levels": [V, ...], "n": conversions a level}
    {"kind": "triangle", "vmin": V, "vmax": V, "period_s": s, "n": conversions}
    {"kind": "sine", "offset": V, "amp": V, "freq_hz": Hz, "phase_deg": deg, "n": conversions}
    {"kind": "ramp", "start": V, "slope": V/s, "n": conversions}
"""
import hashlib
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/tb_model.sv", "model/snorad_afe_model.sv", "rtl/snorad_ctrl.sv"]
MODEL_BIN = os.path.join(ROOT, "build", "model", "tb_model")            # make model
MODEL_STAMP = os.path.join(ROOT, "build", "model", "sources.sha256")    # sha256sum SOURCES
SIMULATORS = ("verilator", "icarus")
UNIT_FF = 29.74
WEIGHTS = (110, 64, 32, 16, 16, 8, 4, 2, 2, 1)   # c9 .. c0; the dummy is one more unit

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_LINE = re.compile(r"^model_code (\S+) (\S+) (\S+) (\S+)$")


class ModelError(RuntimeError):
    pass


def ideal_params(vdda=1.2, unit_ff=UNIT_FF):
    """Ideal-ratio array, no parasitic, no offset, no noise, no detector latency."""
    return {
        "vdda_v": vdda,
        "c_ff": [w * unit_ff for w in WEIGHTS] + [unit_ff],
        "cpar_ff": 0.0,
        "vsw_v": 0.627,
        "vlo_v": 0.40,
        "det_late_mv": 0.0,
        "os_nand": [0.6, 0.0],
        "os_nor": [0.6, 0.0],
        "trim_step_mv": 0.73,
        "trim_code": 16,
        "noise_nand_mv": 0.0,
        "noise_nor_mv": 0.0,
        "tdec_nand_ns": 6.8,
        "tdec_nor_ns": 6.8,
        "seed": 1,
    }


def _fmt(v):
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ModelError(f"parameter value {v!r} is not a number")
    if isinstance(v, int):
        return str(v)
    if not math.isfinite(v):
        raise ModelError(f"parameter value {v!r} is not finite")
    return repr(float(v))


def write_params(params, path):
    """Write a parameter dict (name -> number or list of numbers) as the model's file."""
    lines = ["# SNORAD real-number model parameters (model/model.py)"]
    for name, v in params.items():
        if not isinstance(name, str) or not _NAME.match(name):
            raise ModelError(f"parameter name {name!r} is not a plain lower-case name")
        vals = list(v) if isinstance(v, (list, tuple)) else [v]
        if not vals:
            raise ModelError(f"parameter {name} has no value")
        lines.append(name + " " + " ".join(_fmt(x) for x in vals))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def _num(tok, where):
    try:
        if re.fullmatch(r"[+-]?\d+", tok):
            return int(tok)
        v = float(tok)
    except ValueError:
        raise ModelError(f"{where}: '{tok}' is not a number") from None
    if not math.isfinite(v):
        raise ModelError(f"{where}: '{tok}' is not finite")
    return v


def read_params(path):
    """Read the model's parameter file back: one value gives a number, more give a list."""
    out = {}
    with open(path) as f:
        for i, raw in enumerate(f, 1):
            toks = raw.split("#", 1)[0].split()
            if not toks:
                continue
            name, where = toks[0], f"{path} line {i}"
            if not _NAME.match(name):
                raise ModelError(f"{where}: '{name}' is not a parameter name")
            if name in out:
                raise ModelError(f"{where}: {name} given twice")
            if len(toks) < 2:
                raise ModelError(f"{where}: {name} has no value")
            vals = [_num(t, where) for t in toks[1:]]
            out[name] = vals[0] if len(vals) == 1 else vals
    return out


def _plusargs(stimulus, workdir):
    k = stimulus.get("kind")
    try:
        if k == "dc":
            lv = os.path.join(workdir, "levels.txt")
            with open(lv, "w") as f:
                f.write("".join(f"{float(v)!r}\n" for v in stimulus["levels"]))
            n = int(stimulus["n"])
            return ["+stim=dc", f"+levels={lv}", f"+nconv={n}"], n * len(stimulus["levels"])
        if k == "triangle":
            n = int(stimulus["n"])
            return ["+stim=tri", f"+vmin={stimulus['vmin']!r}", f"+vmax={stimulus['vmax']!r}",
                    f"+period_ns={stimulus['period_s'] * 1e9!r}", f"+nconv={n}"], n
        if k == "sine":
            n = int(stimulus["n"])
            return ["+stim=sine", f"+offset={stimulus['offset']!r}", f"+amp={stimulus['amp']!r}",
                    f"+freq_hz={stimulus['freq_hz']!r}",
                    f"+phase_deg={stimulus.get('phase_deg', 0.0)!r}", f"+nconv={n}"], n
        if k == "ramp":
            n = int(stimulus["n"])
            return ["+stim=ramp", f"+vstart={stimulus['start']!r}",
                    f"+slope={stimulus['slope']!r}", f"+nconv={n}"], n
    except KeyError as e:
        raise ModelError(f"stimulus {k}: {e.args[0]} is missing") from None
    raise ModelError(f"unknown stimulus kind {k!r}")


def parse(text, expected):
    """The conversions in tb_model's output; raises on a garbled line or a short run."""
    res, done = [], None
    for line in text.splitlines():
        if line.startswith("model_code"):
            m = _LINE.match(line.strip())
            if not m:
                raise ModelError(f"garbled line: {line!r}")
            try:
                t, c, v, x = float(m.group(1)), int(m.group(2)), int(m.group(3)), float(m.group(4))
            except ValueError:
                raise ModelError(f"garbled line: {line!r}") from None
            if not (0 <= c <= 255 and v in (0, 1)):
                raise ModelError(f"garbled line: {line!r}")
            res.append((t, c, v, x))
        elif line.startswith("model_done"):
            m = re.match(r"^model_done (\d+)$", line.strip())
            if not m:
                raise ModelError(f"garbled line: {line!r}")
            done = int(m.group(1))
    if done is None:
        raise ModelError("the model run printed no model_done")
    if done != len(res):
        raise ModelError(f"model_done {done} but {len(res)} codes")
    if len(res) < expected:
        raise ModelError(f"{len(res)} conversions, {expected} asked")
    return res


def _check_build():
    """The Verilator build is there and was made from SOURCES as they are now."""
    if not os.access(MODEL_BIN, os.X_OK):
        raise ModelError(f"{MODEL_BIN} is missing: run make model")
    try:
        with open(MODEL_STAMP) as f:
            text = f.read()
    except OSError:
        raise ModelError(f"{MODEL_STAMP} is missing: run make model") from None
    built = {}
    for line in text.splitlines():
        m = re.fullmatch(r"([0-9a-f]{64}) [ *](\S+)", line)
        if not m:
            raise ModelError(f"{MODEL_STAMP}: garbled line {line!r}: run make model")
        built[m.group(2)] = m.group(1)
    if sorted(built) != sorted(SOURCES):
        raise ModelError(f"{MODEL_STAMP} names {sorted(built)}, not {sorted(SOURCES)}: "
                         "run make model")
    for src in SOURCES:
        with open(os.path.join(ROOT, src), "rb") as f:
            if hashlib.sha256(f.read()).hexdigest() != built[src]:
                raise ModelError(f"{MODEL_BIN} was built from another {src}: run make model")


def _icarus(workdir):
    """Compile SOURCES with Icarus into workdir; the command that runs the result."""
    vvp = os.path.join(workdir, "tb_model.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", vvp] +
                       [os.path.join(ROOT, s) for s in SOURCES],
                       capture_output=True, text=True)
    if c.returncode != 0:
        raise ModelError("iverilog failed: " + (c.stderr or c.stdout).strip()[-2000:])
    return ["vvp", "-n", vvp]


def run_file(params_path, stimulus, workdir, lean=1, simulator="verilator"):
    """The model run on an existing parameter file (run() writes one)."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator!r} (one of {', '.join(SIMULATORS)})")
    workdir = os.path.abspath(workdir)         # the run's own folder is its working folder
    os.makedirs(workdir, exist_ok=True)
    args, expected = _plusargs(stimulus, workdir)
    if simulator == "verilator":
        _check_build()
        cmd = [MODEL_BIN]
    else:
        cmd = _icarus(workdir)
    r = subprocess.run(cmd + [f"+params={os.path.abspath(params_path)}", f"+lean={int(lean)}"] +
                       args, cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError(f"{simulator} run failed (exit {r.returncode}): " +
                         (r.stdout + r.stderr).strip()[-2000:])
    return parse(r.stdout, expected)


def run(params, stimulus, workdir, lean=1, simulator="verilator"):
    """Write params into workdir and run the model on them (simulator "verilator": the build
    of make model; "icarus": compiled into workdir); one (t_ns, code, valid, vin_last_v) a
    conversion."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, "model.params")
    write_params(params, path)
    return run_file(path, stimulus, workdir, lean, simulator)
