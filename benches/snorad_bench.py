"""Shared pieces of SNORAD's command benches: the deck around the converter, one ngspice run,
the controller's printed codes, and the ideal controller used to place a ramp's start phase.

A command bench runs from the project root under `signoff`, which sets SIGNOFF_HEADER (models,
corner, seed), SIGNOFF_NETLIST (the leaf blocks), SIGNOFF_DIR (its run folder), SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_CORNER. Any failure raises BenchError; the bench exits non-zero.
"""
import os
import re
import subprocess
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD_NS = 1e3 / 24.0          # 24 MHz
CYCLES = 12                     # a conversion
WEIGHTS = [110, 64, 32, 16, 16, 8, 4, 2, 2, 1]


class BenchError(RuntimeError):
    pass


def kit():
    """The IHP SG13G2 kit under $PDK_ROOT; unset or without the kit is an error."""
    root = os.environ.get("PDK_ROOT", "")
    pdk = os.path.join(root, "ihp-sg13g2")
    if not root or not os.path.isdir(pdk):
        raise BenchError(f"PDK_ROOT ({root or 'unset'}) holds no ihp-sg13g2 kit")
    return pdk


def stdcell():
    return os.path.join(kit(), "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def env():
    """The corner's settings from signoff; missing ones are an error."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    e = {k: os.environ[k] for k in need}
    e["vdd"] = float(e["SIGNOFF_VDD"])
    e["temp"] = float(e["SIGNOFF_TEMP"])
    e["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    e["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return e


def _inline(path):
    """A project file for a command deck, with $ROOT made absolute (decks that signoff runs
    get this done by signoff)."""
    with open(os.path.join(ROOT, path)) as f:
        return f.read().replace("$ROOT", ROOT)


# The converter decks' integration: gear at reltol 1e-4. At 1e-3 the step control let the step
# grow across the evaluate edge's kick on vin and vdk (90 mV at 0.1 V, fast) and Newton then
# failed on it ('timestep too small' at node vin, dc9 at fast, 0.92 us into the run, on the core
# redrawn for review F4; the same stop as a search session of the last review's draw); at 1e-4
# the same deck ran through at about the same CPU a simulated ns (doc/failures.md 49).
CONVERTER_OPTIONS = "reltol=1e-4 method=gear"


def deck(e, title, body, options=CONVERTER_OPTIONS):
    """A whole deck: the corner's header, the blocks (cmp_core, cdac, dac_drv from signoff:
    the core extracted from its layout unless --schematic), the parent snorad_afe, the bench
    wiring, body."""
    parts = [f"* {title}",
             f".include {e['SIGNOFF_HEADER']}",
             f".include {e['SIGNOFF_NETLIST']}",
             f".include {stdcell()}",
             _inline("ip/snorad_afe.spice"),
             _inline("benches/common/snorad_tb.spice"),
             f".option {options}",
             body,
             ".end"]
    return "\n".join(parts) + "\n"


_CPU_LOCK = threading.Lock()


def run(e, name, text):
    """Write the deck into the run folder and run ngspice on it; return its output. The
    deck's own length (its cycle count) bounds the run; signoff bounds the bench. Runs of one
    bench may go side by side (parallel()): each run's CPU time is its own process's, from
    wait4, and its output goes to its own log."""
    path = os.path.join(e["SIGNOFF_DIR"], name + ".sp")
    log = os.path.join(e["SIGNOFF_DIR"], name + ".log")
    with open(path, "w") as f:
        f.write(text)
    err_log = log + ".stderr"
    with open(log, "w") as fo, open(err_log, "w") as fe:
        p = subprocess.Popen(["ngspice", "-b", path], cwd=e["SIGNOFF_DIR"], stdout=fo,
                             stderr=fe, stdin=subprocess.DEVNULL)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    # the simulator's own CPU time, summed a bench by .ci/run
    with _CPU_LOCK, open(os.path.join(e["SIGNOFF_DIR"], "cpu_seconds.txt"), "a") as f:
        f.write(f"{name} {cpu:.2f}\n")
    # the log as before: the output, then the error stream
    with open(log) as fo, open(err_log) as fe:
        out = fo.read() + fe.read()
    with open(log, "w") as f:
        f.write(out)
    os.remove(err_log)
    bad = [l for l in out.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix|aborted", l, re.I)
           and "no error" not in l.lower()]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {p.returncode}): " + "; ".join(bad[:3]))
    return out


def parallel(*calls):
    """Run independent calls (each a function of no argument, each its own ngspice run or runs)
    side by side, one thread each; return their results in order. The first error is raised
    once all have ended."""
    res, errs = [None] * len(calls), [None] * len(calls)

    def one(i):
        try:
            res[i] = calls[i]()
        except BaseException as err:  # handed to the caller below
            errs[i] = err
    threads = [threading.Thread(target=one, args=(i,)) for i in range(len(calls))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for err in errs:
        if err is not None:
            raise err
    return res


def codes(out):
    """(time_ns, code, valid) of each conversion, as the controller printed them."""
    res = [(float(t), int(c), int(v)) for t, c, v in
           re.findall(r"^snorad_code\s+([-\d.eE+]+)\s+(\d+)\s+(\d+)\s*$", out, re.M)]
    if not res:
        raise BenchError("the controller printed no code")
    return res


def measures(out):
    """name = value lines of ngspice's meas statements."""
    return {k.lower(): float(v) for k, v in
            re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)(?:\s|$)", out, re.M)}


def t_start(n, t0=PERIOD_NS / 2):
    """Rising edge (ns) that starts conversion n (cycle 0); the first is at t0."""
    return t0 + n * CYCLES * PERIOD_NS


def t_last_decision(n, t0=PERIOD_NS / 2):
    """The falling edge of cycle 10 of conversion n: the tenth decision."""
    return t_start(n, t0) + 10.5 * PERIOD_NS


def stimulus(vsrc_pwl, trim=16, lean=1, fnand=0, fnor=0, skew_ns=0.0):
    """Sources and the converter for a converter run: clock, reset, vin (PWL), statics.
    skew_ns shifts the controller's clock against the IP's (finding R7)."""
    def lvl(b):
        return "{vddd}" if b else "0"
    t = [f"Vdda vdda 0 {{vdd}}", "Vddd vddd 0 {vddd}",
         # 24 MHz, 200 ps edges; first rising edge at half a period
         f"Vclk clksrc 0 pulse(0 {{vddd}} {PERIOD_NS / 2 - 0.1:.4f}n 0.2n 0.2n "
         f"{PERIOD_NS / 2 - 0.2:.4f}n {PERIOD_NS:.4f}n)",
         f"Vcclk cclksrc 0 pulse(0 {{vddd}} {PERIOD_NS / 2 - 0.1 + skew_ns:.4f}n 0.2n 0.2n "
         f"{PERIOD_NS / 2 - 0.2:.4f}n {PERIOD_NS:.4f}n)",
         "Vrst rstn 0 pwl(0 0 5n 0 5.2n {vddd})",
         f"Vlean lean 0 {lvl(lean)}",
         f"Vfnand fnand 0 {lvl(fnand)}", f"Vfnor fnor 0 {lvl(fnor)}"]
    for b in range(5):
        t.append(f"Vt{b} t{b} 0 {lvl((trim >> b) & 1)}")
    t.append("Vin vsrc 0 pwl(" + " ".join(f"{a:.4f}n {v:.6f}" for a, v in vsrc_pwl) + ")")
    t.append("XTB vsrc clksrc cclksrc rstn lean t4 t3 t2 t1 t0 fnand fnor vdda vddd 0 "
             "c7 c6 c5 c4 c3 c2 c1 c0 valid snorad_tb")
    return "\n".join(t)


# ---- the ideal controller (the plan's arithmetic), to place a ramp's start phase ----------

def _redundancy():
    rest = [sum(WEIGHTS[k + 1:]) for k in range(10)]
    return [rest[k] - WEIGHTS[k] + 1 for k in range(10)]


def _helper(k, u):
    bits = [0] * 10
    for j in range(k + 1, 10):
        if WEIGHTS[j] <= u:
            bits[j] = 1
            u -= WEIGHTS[j]
    return bits


def ideal_code(vin_at, lean_dir):
    """One conversion of an ideal comparator and DAC. vin_at(k) is the input (in units of
    VDD/256) at decision k (0..9); lean_dir +1 rising, -1 falling, 0 centred."""
    r = _redundancy()
    dec = [0] * 10
    for k in range(10):
        u = {1: 0, -1: r[k], 0: r[k] // 2}[lean_dir]
        trial = [dec[j] if j < k else 0 for j in range(10)]
        trial[k] = 1
        trial = [a | b for a, b in zip(trial, _helper(k, u))]
        level = sum(w for w, b in zip(WEIGHTS, trial) if b)
        dec[k] = 1 if vin_at(k) > level else 0
    return sum(w for w, b in zip(WEIGHTS, dec) if b)


# ---- runs shared by the benches -----------------------------------------------------------

def converter_run(e, name, pwl, tstop_ns, meas=(), **stim):
    """One transient of the converter (snorad_tb) with vin from `pwl`; also measures vdac's
    range after the first reset (finding R2). Returns the run's output."""
    body = [stimulus(pwl, **stim), f".tran 0.5n {tstop_ns:.3f}n uic",
            ".control", "set num_threads=1", "run",
            "meas tran vdac_min_v min v(xtb.xafe.top) from=60n",
            "meas tran vdac_max_v max v(xtb.xafe.top) from=60n", *meas, ".endc"]
    return run(e, name, deck(e, name, "\n".join(body)))


def dc_pwl(levels_v, per_level=1, warmup=0):
    """vin steps: level i from 2 ns before cycle 0 of conversion warmup + per_level * i."""
    pwl = []
    for i, v in enumerate(levels_v):
        ts = t_start(warmup + per_level * i) - 2.0 if i else 0.0
        if pwl:
            pwl.append((ts - 0.5, pwl[-1][1]))
        pwl.append((ts, v))
    return pwl


def dc_run(e, name, levels_v, trim=16, lean=1, per_level=1, warmup=2, skew_ns=0.0, fnand=0,
           fnor=0, meas=(), lead=()):
    """Convert each DC level in one transient: `warmup` conversions at the first level after
    reset, then `per_level` conversions a level; the last conversion of each level is read
    (it must be valid). One conversion a level serves: the step lands 2 ns before cycle 0, and
    the lean policy does not change a DC input's code. lead: levels converted before
    levels_v and not read (a part of a longer sequence run on its own: with warmup=0 and the
    two levels that come before it in the whole sequence, its first read conversion has the
    history that it has there, so the controller makes the same trials). meas: more meas lines
    for the run. Returns [(vin_v, code)], the output."""
    seq = list(lead) + list(levels_v)
    n_conv = warmup + per_level * len(seq)
    pwl = dc_pwl(seq, per_level, warmup)
    out = converter_run(e, name, pwl, t_start(n_conv) + 5.0, meas=meas, trim=trim, lean=lean,
                        skew_ns=skew_ns, fnand=fnand, fnor=fnor)
    got = codes(out)
    res = []
    for i, v in enumerate(levels_v):
        n = warmup + per_level * (len(lead) + i + 1) - 1
        tc = t_start(n) + 11 * PERIOD_NS + skew_ns
        hit = [c for c in got if abs(c[0] - tc) < PERIOD_NS / 2]
        if len(hit) != 1:
            raise BenchError(f"{name}: no code of conversion {n} near {tc:.1f} ns")
        if not hit[0][2]:
            raise BenchError(f"{name}: conversion {n} (level {v:.4f} V) is not valid")
        res.append((v, hit[0][1]))
    return res, out


def nine_levels(vdd):
    """The nine DC levels, 0.1 V to VDD - 0.1 V."""
    return [0.1 + k * (vdd - 0.2) / 8 for k in range(9)]


# ---- block-level runs with the bench sequencer (benches/cosim/blk_seq.sv) -----------------

VBITS = 14     # the sequencer's vin code: VDD / 2^14 a step (73 uV at 1.2 V)

C_TOT_UM = 71.2    # one cap_cmim of the array's C_tot: 1.5 fF/um^2 x 71.2^2 + perimeter ~ 7.61 pF


def seq_bench(plusargs, held_trim=16):
    """snorad_afe's three parts (cmp_core, cdac, dac_drv, wired as in ip/snorad_afe.spice, so
    that sel is a net the sequencer can read: an inner node in a port list would be a new,
    unconnected net) driven by the bench sequencer: vin from a 14-bit code through 5 kOhm,
    the DAC pattern, reset, trim and force pins from the sequencer; dout read through a kit
    buffer. held_trim is the 'hold' input."""
    args = " ".join(f'"+{a}"' for a in plusargs)
    q = " ".join(f"q{b}" for b in range(VBITS - 1, -1, -1))
    gq = " ".join(f"gq{b}" for b in range(VBITS - 1, -1, -1))
    d = " ".join(f"d{b}" for b in range(9, -1, -1))
    gd = " ".join(f"gd{b}" for b in range(9, -1, -1))
    vin = " + ".join(f"v(q{b})*{2 ** b}" for b in range(VBITS))
    lines = [
        "Vdda vdda 0 {vsup}", "Vddd vddd 0 {vsup}",
        f"Vclk clksrc 0 pulse(0 {{vsup}} {PERIOD_NS / 2 - 0.1:.4f}n 0.2n 0.2n "
        f"{PERIOD_NS / 2 - 0.2:.4f}n {PERIOD_NS:.4f}n)",
        "XBclk clk clksrc vddd 0 sg13g2_buf_4",
        "Cclkw clk 0 20f",  # the clock wire to the core, as in core_decision.sp
        # the bench's vin source: VDD * code / 2^14, through 5 kOhm of kit poly
        f"Bvin vsrc 0 V = ({vin}) / {2 ** VBITS}",
        "XRs vsrc vin 0 rppd w=1u l=18.5u",
        "XRk top vdk 0 rppd w=1u l=18.5u",
        "XC vin vdk top clk tr4 tr3 tr2 tr1 tr0 fnand fnor dout sel dnand dnor vdda 0 cmp_core",
        "XBd doutb dout vddd 0 sg13g2_buf_1"]
    lines += ["XA top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 rst 0 cdac",
              f"XDRV {d} bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vdda 0 dac_drv"]
    for b in range(5):
        lines.append(f"Vh{b} h{b} 0 {'{vsup}' if (held_trim >> b) & 1 else '0'}")
    lines += [
        # no operating point: the transient starts from every node at 0 V with the supplies
        # on (UIC, as at power-up; doc/failures.md 21), so no nodeset is needed
        "ASIN [h4 h3 h2 h1 h0 sel doutb clk] [gh4 gh3 gh2 gh1 gh0 gsel gdout gclk] seq_a2d",
        f"ASEQ [gh4 gh3 gh2 gh1 gh0 gsel gdout gclk] [gfnand gfnor gtr4 gtr3 gtr2 gtr1 gtr0 "
        f"grst {gd} {gq}] seq_ctl",
        f"ASOUT [gfnand gfnor gtr4 gtr3 gtr2 gtr1 gtr0 grst {gd} {gq}] "
        f"[fnand fnor tr4 tr3 tr2 tr1 tr0 rst {d} {q}] seq_d2a",
        ".model seq_a2d adc_bridge in_low={0.5*vsup} in_high={0.5*vsup} rise_delay=10p fall_delay=10p",
        ".model seq_d2a dac_bridge out_low=0 out_high={vsup} out_undef=0 t_rise=200p t_fall=200p",
        f'.model seq_ctl d_cosim simulation="ivlng" '
        f'sim_args=["{ROOT}/build/rtl/blk_seq.vvp" {args}]']
    return "\n".join(lines)


def posedge_ns(k):
    """The k-th rising edge of the bench clock (1-based), before the buffer's delay."""
    return PERIOD_NS / 2 + (k - 1) * PERIOD_NS


def seq_lines(out, what):
    """The sequencer's 'seq <what> ...' lines, as lists of ints."""
    rows = [l.split()[2:] for l in out.splitlines() if l.startswith(f"seq {what} ")]
    return [[int(x) for x in r] for r in rows]


def seq_check(out):
    if "seq error" in out:
        raise BenchError("sequencer: " + out[out.index("seq error"):].splitlines()[0])
    if not re.search(r"^seq done ", out, re.M):
        raise BenchError("the sequencer did not finish its program")
