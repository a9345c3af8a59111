"""char: each comparator path's offset before trim at three points of its own common-mode
range, the switch-over V_SW, the NOR3 trim's step and its search at 1.2 V and 27 C, and the
held trim's residue at the corner (transistors: the schematic).

The circuit is decision's: cmp_core, the real cdac and dac_drv, vin from the bench
sequencer's 14-bit source through 5 kOhm (finding R8), the sequencer
(benches/cosim/blk_seq.sv, program "char") setting the DAC level and the force pins and
bisecting vin, one probe a clock cycle, inside one ngspice session (finding R9). An offset
is the trip point (the lowest vin that decides 1) minus vdac, read on the top plate during
the same bisection. The NAND3 path is forced with fnand, the NOR3 path with fnor.

The trim search runs at 1.2 V and 27 C on the corner's process and the same mismatch sample
(the corner's header with its temperature and supply replaced; the seed and the netlist are
the same, so the draws are): the NOR3 trip at codes 16 and 8 or 24 gives the step, the code
nearest the NAND3 trip is taken. At tt that is this run; at another corner it is a run of
its own before the corner's, whose code is then held. The search uses dout, an inner pin of
snorad_afe: the user's search through the code pins (review case C1) is not built.
"""
import os
import re
import sys

import snorad_bench as sb

# +-300 mV about the ideal trip in 2-code steps (0.15 mV at 1.2 V): NOR3 offsets of -58 mV and
# beyond -150 mV came out of the first tt samples
WIN, NPROBE, GAIN_PPM = 4096, 12, 45000
# reltol 1e-3: against 1e-4 the six offsets of the nominal tt run moved by 0.075 mV at most,
# and a cycle costs about 40 % less
OPTIONS = "reltol=1e-3 method=gear"


def search_header(path, out):
    """The corner's header at 1.2 V and 27 C: the same process, models and seed."""
    with open(path) as f:
        h = f.read()
    n = 0
    for pat, rep in ((r"^\.temp\s+\S+", ".temp 27"), (r"^\.param vdd=\S+", ".param vdd=1.2"),
                     (r"^\.param vddd=\S+", ".param vddd=1.2")):
        h, k = re.subn(pat, rep, h, flags=re.M)
        n += k
    if n != 3:
        raise sb.BenchError(f"header {path}: .temp, vdd and vddd not all found ({n} of 3)")
    with open(out, "w") as f:
        f.write(h)
    return out


def char_run(e, name, vsup, plusargs, held_trim=16):
    """One session of the char program; returns the sequencer's lines and the top plate."""
    def dac_units(v):
        return round(v / vsup * 256 * (1 + GAIN_PPM / 1e6))
    args = ["char", f"win={WIN}", f"nprobe={NPROBE}", f"gain_ppm={GAIN_PPM}",
            f"tbot={dac_units(0.1)}", f"ttop={dac_units(vsup - 0.1)}"] + plusargs
    # the program's length: V_SW (16 cycles), at most five DAC levels (2 each), at most
    # eight bisections; a margin of 10 cycles
    tstop = sb.posedge_ns(2 + 16 + 5 * 2 + 8 * NPROBE + 10)
    body = [f".param vsup={vsup}", sb.seq_bench(args, held_trim=held_trim),
            f".tran 0.5n {tstop:.3f}n uic", ".control", "set num_threads=1", "run",
            "wrdata top.txt v(top)", ".endc"]
    out = sb.run(e, name, sb.deck(e, name, "\n".join(body), options=OPTIONS))
    sb.seq_check(out)
    if "seq edge" in out:
        raise sb.BenchError(f"{name}: a trip point at the edge of the +-{WIN} code window: "
                            + out[out.index("seq edge"):].splitlines()[0])
    top = []
    with open(os.path.join(e["SIGNOFF_DIR"], "top.txt")) as f:
        for line in f:
            p = line.split()
            if len(p) >= 2:
                top.append((float(p[0]), float(p[1])))
    if not top:
        raise sb.BenchError(f"{name}: no top-plate voltage written")
    os.replace(os.path.join(e["SIGNOFF_DIR"], "top.txt"),
               os.path.join(e["SIGNOFF_DIR"], name + "_top.txt"))
    return out, top


def vtop_at(top, t_s):
    for (t0, v0), (t1, v1) in zip(top, top[1:]):
        if t0 <= t_s <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t_s - t0) / (t1 - t0)
    raise sb.BenchError(f"no top-plate voltage at {t_s * 1e9:.1f} ns")


def t_level_s(cyc):
    """A time inside the bisection that ended at printed cycle cyc: the falling edge before
    its last probe, less 1 ns (the DAC level is static while the bisection runs)."""
    return (sb.posedge_ns(cyc + 1) - sb.PERIOD_NS / 2 - 1.0) * 1e-9


def offsets(out, top, vsup):
    """{(path, point): offset in V} from the 'seq os' lines: trip minus vdac, vdac read at
    the falling edge before the bisection's last probe (the level is static while it runs)."""
    res = {}
    for line in out.splitlines():
        m = re.match(r"^seq os (nand|nor) (\w+) (\d+) (\d+) (\d+)\s*$", line)
        if not m:
            continue
        path, point, _t, x, cyc = m.group(1), m.group(2), *map(int, m.groups()[2:])
        res[(path, point)] = x * vsup / 2 ** sb.VBITS - vtop_at(top, t_level_s(cyc))
    return res


def found(out):
    m = re.search(r"^seq found (\d+) (-?\d+)\s*$", out, re.M)
    if not m:
        raise sb.BenchError("the trim search printed no code")
    return int(m.group(1)), int(m.group(2))


def main():
    e = sb.env()
    vdd, temp = e["vdd"], e["temp"]
    at_search = abs(vdd - 1.2) < 1e-9 and abs(temp - 27) < 1e-9
    if at_search:
        out, top = char_run(e, "char", vdd, ["search", "full"])
        code, step100 = found(out)
    else:
        hdr = search_header(e["SIGNOFF_HEADER"], os.path.join(e["SIGNOFF_DIR"], "search_header.spice"))
        es = dict(e, SIGNOFF_HEADER=hdr)
        sout, _ = char_run(es, "char_search", 1.2, ["search"])
        code, step100 = found(sout)
        print(f"# trim search at 1.2 V, 27 C: code {code}")
        out, top = char_run(e, "char", vdd, ["full"], held_trim=code)
    os_ = offsets(out, top, vdd)
    need = [("nand", "sw"), ("nand", "mid"), ("nand", "top"), ("nor", "bot"), ("nor", "mid"),
            ("nor", "sw"), ("nor", "held")]
    missing = [f"{p}_{q}" for p, q in need if (p, q) not in os_]
    if missing:
        raise sb.BenchError("offsets not printed: " + ", ".join(missing))
    tsw = sb.seq_lines(out, "vsw")[0][0]
    # V_SW: vdac at the lowest level that gives sel = 1, read during that level's bisection
    cyc = [int(l.split()[6]) for l in out.splitlines() if l.startswith("seq os nand sw ")][0]
    vsw = vtop_at(top, t_level_s(cyc))
    step_mv = step100 / 100 * 1.2 / 2 ** sb.VBITS * 1e3
    for p, q in need[:-1]:
        print(f"os_{p}_{q}_mv = {os_[(p, q)] * 1e3:.4g}")
    print(f"vsw_mv = {vsw * 1e3:.4g}")
    print(f"# V_SW at DAC level {tsw}; trim code {code}, step {step_mv:.3f} mV a code "
          f"(at 1.2 V, 27 C)")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {step_mv:.4g}")
    print(f"dos_untrimmed_mv = {abs(os_[('nand', 'sw')] - os_[('nor', 'sw')]) * 1e3:.4g}")
    print(f"dos_trim_mv = {abs(os_[('nand', 'sw')] - os_[('nor', 'held')]) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"char: {err}", file=sys.stderr)
        sys.exit(1)
