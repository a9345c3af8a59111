"""char: each comparator path's offset before trim at three points of its own common-mode
range, the switch-over V_SW, the NOR3 trim's step and its search at 1.2 V and 27 C, and the
held trim's residue at the corner (transistors: the netlist signoff gives, schematic or
extracted).

The circuit is the core alone (issue D: the array and the controller cost three times the
core a cycle): cmp_core with XRk; the array as the drivers drive it, one cap_cmim of its
C_tot whose bottom plate a bench source drives through about 250 Ohm of kit poly (the
drivers' settling, tau about 2 ns) and whose top plate (vdac) floats, so the latches' kick
moves it as it moves the real array's; vin from a bench source through 5 kOhm of kit poly
(finding R8); the clock from a kit buffer; dout read through a kit buffer. One ngspice
session runs the whole program: it stops the transient at its first step past 1 ns after
each rising clock edge (a 'stop when time = t' was stepped over on the extracted core and
the run went on to its end), reads the held decision, sets the sources for the next probe
and resumes (ngspice's stop / alter / resume), one probe a clock cycle (finding R9); the
program is written into the deck's control section by this script. The program starts
with the V_SW search (the NOR3 trim's well bias settles from the start meanwhile), gives each new DAC
level one cycle to settle before reading its top plate (and one more after correcting the
source by what the top plate missed its level by), and each trim change two. Each
bisection starts from a coarse estimate and covers a window about it, widened once by 8
when the trip lies at its edge. An offset is the trip point (the lowest vin that decides 1)
minus vdac, read on the top plate 1 ns before the bisection's last evaluating edge. The NAND3
path is forced with fnand, the NOR3 path with fnor.

The trim search runs at 1.2 V and 27 C on the corner's process and the same mismatch sample
(the corner's header with its temperature and supply replaced; the seed and the netlist are
the same, so the draws are), through the force pins and the core's decision (review E1): a
bisection on vin for the NAND3 trip at V_SW, then one forced NOR3 decision a trim bit with
vin half a nominal step above that trip, so the code left is the one whose trip lies within
half a step of the NAND3 trip. At tt that is this run; at another corner it is a session of
its own before the corner's, whose code is then held. The trim's step (mV a code) comes from
the NOR3 trip at code 16 and at code 8 or 24, at the search conditions and at the corner; at
the corner both paths are measured again at the search conditions' V_SW level (review D2).

Command line: `--vin-source rsil` makes the bench's 5 kOhm vin source resistor (XRs) a kit
rsil of 5.0 kOhm at 27 C instead of rppd, for the crossing of a user's source that does not
track XRk (review, lesser points; `make crossings`): the trim is still set at 1.2 V and 27 C,
and the path difference is judged at the corner's temperature. The default is rppd.
"""
import argparse
import os
import re
import sys

import snorad_bench as sb

# trapezoidal at reltol 1e-3: gear stopped with 'timestep too small' at a clock edge after a
# resume (the stop / resume loses the source's breakpoints); trap gave the same trips as gear
# at reltol 1e-4 within 0.06 mV on the nominal tt sample, at 40 % of its cost. At fast, with
# mismatch, trips moved by up to 2.6 mV between reltol 1e-3 and 1e-4 (doc/failures.md 40;
# pending char_accuracy); 1e-4 costs about three times as much, past CI's budget. No retry: a
# run that stops fails its sample (12 of 90 at commit 0f05ef9: pending).
OPTIONS = "reltol=1e-3 method=trap"
VSW_FRAC = 0.52            # coarse V_SW estimate, a fraction of VDD (tt 0.519, ss 0.497, ff 0.552)
VSW_HALF_V = 0.048         # V_SW bisection: +-48 mV about the estimate, 6 probes of 2 cycles
STEP_NOM_V = 0.55e-3       # the trim's nominal step at 1.2 V (scales with VDD): SAR margin
STOP_NS = 1.0              # stops 1 ns after each rising edge of the bench clock
TRIM_SETTLE_CYCLES = 2     # cycles after a trim change before its next probe (the well bias)
INIT_CYCLES = 2            # cycles from the start before the program's first probe (the V_SW
                           # search that follows does not use the trim: its 6 cycles and the
                           # NAND3 bisection's 8 let the NOR3 well bias settle from the start)
C_TOT_UM = sb.C_TOT_UM
# the bench's vin source resistor: rppd as XRk (4.82 kOhm at tt, 27 C), or rsil at its least
# width (7 Ohm/sq, +3100 ppm/K against rppd's +170): 5.00 kOhm at tt, 27 C (3.97 at -40 C, 5.90
# at 85 C) and 35 fF to the substrate along it (rppd 2.8 fF)
VIN_SOURCE = {"rppd": "XRs vsrc vin 0 rppd w=1u l=18.5u",
              "rsil": "XRs vsrc vin 0 rsil w=0.5u l=370u"}


# after each resume: a transient that stopped short of its stop ('timestep too small') ends the
# run (exit 3) instead of a resume that starts it again from zero (the stop
# is set from tk printed to six digits: the last step may lie up to 5 ps short of it)
GUARD = ("if time[length(time)-1] < tk - 50p", "  quit 3", "end")
# one clock cycle of the program: the next stop, resume, the guard
ADVANCE = ("let tk = tk + per", "delete all", "stop when time > $&tk", "resume", *GUARD)


class Program:
    """The control-section program: straight-line ngspice control code with runtime
    bisections. Every probe is one clock cycle; cycles counts them (the deck's bound)."""

    def __init__(self, vdd):
        self.vdd, self.half = vdd, vdd / 2
        self.cycles = 0
        self.lines = [f"let per = {sb.PERIOD_NS:.6f}n",
                      f"let tk = {sb.posedge_ns(3) + STOP_NS:.6f}n",
                      "delete all", "stop when time > $&tk", "run"]
        self.cycle(INIT_CYCLES)

    def emit(self, *lines):
        self.lines.extend(lines)

    def statics(self, **pins):
        """fnand, fnor and trim bits (t0..t4) as 0/1, or as runtime vectors (strings)."""
        for pin, v in pins.items():
            src = {"fnand": "vfnand", "fnor": "vfnor"}.get(pin, "vtr" + pin[1:])
            val = f"{v * self.vdd:.6f}" if isinstance(v, int) else f"$&{v}"
            self.emit(f"alter {src} dc = {val}")

    def trim(self, code):
        self.statics(**{f"t{b}": (code >> b) & 1 for b in range(5)})

    def cycle(self, n=1):
        for _ in range(n):
            self.emit(*ADVANCE)
        self.cycles += n

    def level(self, name, src_expr, target=None):
        """A new DAC level: the bottom-plate source to src_expr, one cycle for the array to
        settle (its decision is not used), the top plate read into lt_<name>. With a target
        (a top-plate level), the source is corrected once by what the top plate missed it
        by, and read again after another cycle."""
        self.emit(f"let s_{name} = {src_expr}", f"alter vdac dc = $&s_{name}")
        self.cycle()
        self.read("top", f"lt_{name}")
        if target is not None:
            self.emit(f"let s_{name} = s_{name} + {target} - lt_{name}",
                      f"alter vdac dc = $&s_{name}")
            self.cycle()
            self.read("top", f"lt_{name}")
        self.emit(f'echo "char level {name} $&s_{name} $&lt_{name}"')

    def read(self, node, var):
        self.emit(f"let {var} = v({node})[length(time)-1]")

    def bisect(self, name, src, node, centre, half_v, nprobe, cycles_each=1):
        """The lowest value of source src giving node = 1, about centre (a control-language
        expression) +- half_v, then once more over +- 8 half_v if it lies at the edge.
        Leaves x_<name> and vt_<name> (the top plate at the last probe)."""
        self.emit(f"let c_{name} = {centre}", f"let w_{name} = {half_v:.6e}",
                  f"let edge_{name} = 0")
        for p, (np_, widen) in enumerate(((nprobe, 1), (nprobe + 3, 8))):
            body = [f"let lo0 = c_{name} - {widen} * w_{name}",
                    f"let hi0 = c_{name} + {widen} * w_{name}",
                    "let lo = lo0", "let hi = hi0", f"repeat {np_}",
                    "let mid = (lo + hi) / 2", f"alter {src} dc = $&mid"]
            body += list(ADVANCE) * cycles_each
            body += [f"let d = v({node})[length(time)-1]",
                     f"if d > {self.half:.4f}", "let hi = mid", "else", "let lo = mid", "end",
                     "end",
                     "let atedge = 0", "if lo = lo0", "let atedge = 1", "end",
                     "if hi = hi0", "let atedge = 1", "end"]
            if p == 0:
                self.emit(*body, f"let x_{name} = hi", f"let e_{name} = atedge")
            else:
                # the wide pass runs only when the first trip lay at its window's edge
                self.emit(f"if e_{name} > 0", *body, f"let x_{name} = hi",
                          f"let edge_{name} = atedge", "end")
            self.cycles += np_ * cycles_each
        # vdac 1 ns before the last probe's evaluating edge (the level is static by then)
        self.emit(f"let tfm = tk - {STOP_NS + 1.0:.3f}n - per / 2",
                  f"meas tran vt_{name} find v(top) at=$&tfm")
        self.emit(f'echo "char bisect {name} $&x_{name} $&vt_{name} $&edge_{name}"')

    def sar_trim(self, vin_expr):
        """One forced NOR3 decision a trim bit, MSB first, with vin at vin_expr: a bit stays
        set while the NOR3 trip lies below vin (dout = 1). Leaves b0..b4 and code."""
        self.emit(f"let vsar = {vin_expr}", "alter vvin dc = $&vsar")
        self.statics(fnand=0, fnor=1)
        self.trim(0)
        for b in range(4, -1, -1):
            self.emit(f"let b{b} = 1")
            self.statics(**{f"t{b}": 1})
            self.cycle(1 + TRIM_SETTLE_CYCLES)
            self.read("dout", "d")
            self.emit(f"if d < {self.half:.4f}", f"let b{b} = 0",
                      f"alter vtr{b} dc = 0", "end")
        self.emit("let code = b4 * 16 + b3 * 8 + b2 * 4 + b1 * 2 + b0",
                  'echo "char found $&code"')


def deck_body(e, vsup, prog, held_trim, vin_source="rppd"):
    v0 = VSW_FRAC * vsup
    lines = [
        f".param vsup={vsup}",
        "Vdda vdda 0 {vsup}", "Vddd vddd 0 {vsup}",
        # the bench clock without corners (a pulse's corners lost their breakpoints after a
        # resume: 'timestep too small' at fast), about 0.35 ns edges, 50 % at the pulse's times
        f"Bclk clksrc 0 V = {{vsup}} / 2 * (1 + tanh(40 * sin(2 * pi * (time - "
        f"{sb.PERIOD_NS / 2:.4f}n) / {sb.PERIOD_NS:.4f}n)))",
        "XBclk clk clksrc vddd 0 sg13g2_buf_4",
        # the clock wire to the core, 20 fF, as in core_decision.sp
        "Cclkw clk 0 20f",
        f"Vvin vsrc 0 dc {v0:.6f}", VIN_SOURCE[vin_source],
        # the array as the drivers drive it: its bottom plate from a source through the
        # drivers' resistance, the top plate floating (its charge moves only with the latches')
        f"Vdac vset 0 dc {v0:.6f}", "XRd vset bot 0 rppd w=4u l=3.6u",
        f"XCt top bot cap_cmim w={C_TOT_UM}u l={C_TOT_UM}u",
        "XRk top vdk 0 rppd w=1u l=18.5u",
        "XC vin vdk top clk tr4 tr3 tr2 tr1 tr0 fnand fnor dout sel dnand dnor vdda 0 cmp_core",
        "XBd doutb dout vddd 0 sg13g2_buf_1",
        "Vfnand fnand 0 dc 0", "Vfnor fnor 0 dc 0"]
    lines += [f"Vtr{b} tr{b} 0 dc {vsup if (held_trim >> b) & 1 else 0}" for b in range(5)]
    # the transient's length bounds the program by count: its cycles and a margin of 4
    tstop = sb.posedge_ns(3 + prog.cycles + 4) + STOP_NS
    lines += [f".tran 0.5n {tstop:.3f}n uic", ".control", "set num_threads=1",
              "save v(dout) v(sel) v(top)", *prog.lines, ".endc"]
    return "\n".join(lines)


def program(vsup, search, full, held_trim=16, ttlevel=None):
    """The char program. search: V_SW, the NAND3 trip there, the trim search and the trim's
    step; full: the six offsets, the held trim's residue and the step at this corner (the
    held code from held_trim unless the search ran in this session); ttlevel: a top-plate
    level (V) at which both paths are measured again."""
    P = Program(vsup)
    step = STEP_NOM_V * vsup / 1.2
    # bisection probes: 0.19 mV steps at V_SW and at the four range points, 0.125 mV for the
    # trim's step and the held residue (one probe fewer each than at commit 9b1789b: CI ran
    # 232 CPU-minutes against its 200; the offsets' sigmas are 1.2 mV and up)
    # V_SW: the lowest bottom-plate level with sel = 1, one cycle a probe (sel is captured at
    # the falling edge, 20 ns after the level; within a few mV of V_SW det may be a cycle late
    # at slow, which moves the level found by less than the bisection's 1.5 mV step)
    P.bisect("vsw", "vdac", "sel", f"{VSW_FRAC * vsup:.6f}", VSW_HALF_V, 6)
    P.level("sw", "x_vsw")
    # top-plate level -> bottom source: the offset between them at the switch-over
    P.emit("let dsw = x_vsw - lt_sw")
    # both paths at the switch-over
    P.statics(fnand=1, fnor=0)
    P.bisect("nand_sw", "vvin", "dout", "lt_sw", 0.012, 7)
    if search:
        P.sar_trim(f"x_nand_sw + {step / 2:.6e}")
        held = None
    else:
        held = held_trim
    P.statics(fnand=0, fnor=1)
    P.trim(16)
    P.cycle(TRIM_SETTLE_CYCLES)
    P.bisect("nor_sw", "vvin", "dout", "lt_sw", 0.012, 7)
    # the step: code 8 when the untrimmed NOR3 trip lies above the NAND3 trip, else 24
    P.emit("let t2up = 1", "if x_nor_sw > x_nand_sw", "let t2up = 0", "end")
    P.emit("if t2up > 0")
    P.trim(24)
    P.emit("else")
    P.trim(8)
    P.emit("end")
    P.cycle(TRIM_SETTLE_CYCLES)
    P.bisect("nor_t2", "vvin", "dout", f"x_nor_sw + (t2up * 16 - 8) * {step:.6e}", 0.004, 6)
    if full:
        # the held trim's residue at the switch-over
        if held is None:
            for b in range(5):
                P.emit(f"let vb{b} = b{b} * {vsup:.6f}")
            P.statics(**{f"t{b}": f"vb{b}" for b in range(5)})
        else:
            P.trim(held)
        P.cycle(TRIM_SETTLE_CYCLES)
        P.bisect("nor_held", "vvin", "dout", "x_nand_sw", 0.002, 5)
        if ttlevel is not None:
            P.level("ttsw", f"{ttlevel:.6f} + dsw", f"{ttlevel:.6f}")
            P.statics(fnand=1, fnor=0)
            P.bisect("nand_ttsw", "vvin", "dout", "lt_ttsw + x_nand_sw - vt_nand_sw", 0.003, 5)
            P.statics(fnand=0, fnor=1)
            P.bisect("nor_ttsw", "vvin", "dout", "x_nand_ttsw", 0.003, 5)
        # NAND3 path: midway and top; NOR3 path (trim 16): midway and bottom
        top, bot = vsup - 0.1, 0.1
        P.statics(fnand=1, fnor=0)
        for name, lvl in (("nand_mid", f"(lt_sw + {top:.6f}) / 2"), ("nand_top", f"{top:.6f}")):
            P.level(name, f"{lvl} + dsw", f"({lvl})")
            P.bisect(name, "vvin", "dout", f"lt_{name} + x_nand_sw - vt_nand_sw", 0.006, 6)
        P.statics(fnand=0, fnor=1)
        P.trim(16)
        P.cycle(TRIM_SETTLE_CYCLES)
        for name, lvl in (("nor_mid", f"(lt_sw + {bot:.6f}) / 2"), ("nor_bot", f"{bot:.6f}")):
            P.level(name, f"{lvl} + dsw", f"({lvl})")
            P.bisect(name, "vvin", "dout", f"lt_{name} + x_nor_sw - vt_nor_sw", 0.006, 6)
    P.emit('echo "char done"')
    return P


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


def char_run(e, name, vsup, **kw):
    """One session of the char program; returns {bisection: (trip, top, edge)}, the code."""
    prog = program(vsup, **kw)
    body = deck_body(e, vsup, prog, kw.get("held_trim", 16), e.get("vin_source", "rppd"))
    out = sb.run(e, name, sb.deck(e, name, body, options=OPTIONS))
    if not re.search(r"^char done\s*$", out, re.M):
        raise sb.BenchError(f"{name}: the program did not finish")
    res = {}
    for n, x, vt, edge in re.findall(r"^char bisect (\w+) (\S+) (\S+) (\S+)\s*$", out, re.M):
        res[n] = (float(x), float(vt), float(edge))
    for n, src, top in re.findall(r"^char level (\w+) (\S+) (\S+)\s*$", out, re.M):
        res["level_" + n] = (float(src), float(top), 0.0)
    edges = [n for n, (_, _, ed) in res.items() if ed > 0]
    if edges:
        raise sb.BenchError(f"{name}: a trip at the edge of its widened window: "
                            + ", ".join(edges))
    m = re.search(r"^char found (\S+)\s*$", out, re.M)
    code = int(round(float(m.group(1)))) if m else None
    return res, code


def main():
    ap = argparse.ArgumentParser(description="char: offsets, V_SW and the trim")
    ap.add_argument("--vin-source", choices=sorted(VIN_SOURCE), default="rppd",
                    help="the vin source resistor's kit device (default rppd)")
    e = dict(sb.env(), vin_source=ap.parse_args().vin_source)
    vdd, temp = e["vdd"], e["temp"]
    at_search = abs(vdd - 1.2) < 1e-9 and abs(temp - 27) < 1e-9
    if at_search:
        res, code = char_run(e, "char", vdd, search=True, full=True)
        sres = res
    else:
        hdr = search_header(e["SIGNOFF_HEADER"], os.path.join(e["SIGNOFF_DIR"], "search_header.spice"))
        sres, code = char_run(dict(e, SIGNOFF_HEADER=hdr), "char_search", 1.2, search=True,
                              full=False)
        print(f"# trim search at 1.2 V, 27 C: code {code}, V_SW {sres['level_sw'][1] * 1e3:.2f} mV")
    if code is None:
        raise sb.BenchError("the trim search printed no code")
    if "level_sw" not in sres:
        raise sb.BenchError("the trim search printed no V_SW level")
    lsw_search = sres["level_sw"][1]        # the top plate at V_SW, search conditions
    if not at_search:
        # the search conditions' V_SW level, as the same fraction of this corner's VDD
        res, _ = char_run(e, "char", vdd, search=False, full=True, held_trim=code,
                          ttlevel=lsw_search * vdd / 1.2)
    need = ["vsw", "level_sw", "nand_sw", "nand_mid", "nand_top", "nor_bot", "nor_mid", "nor_sw",
            "nor_held", "nor_t2"] + ([] if at_search else ["nand_ttsw", "nor_ttsw"])
    missing = [n for n in need if n not in res]
    if missing:
        raise sb.BenchError("bisections not printed: " + ", ".join(missing))

    def os_mv(n):
        return (res[n][0] - res[n][1]) * 1e3

    def step_mv(r):
        t2 = 24 if r["nor_t2"][0] > r["nor_sw"][0] else 8
        return (r["nor_t2"][0] - r["nor_sw"][0]) / (t2 - 16) * 1e3

    for n in ("nand_sw", "nand_mid", "nand_top", "nor_bot", "nor_mid", "nor_sw"):
        print(f"os_{n}_mv = {os_mv(n):.4g}")
    print(f"vsw_mv = {res['level_sw'][1] * 1e3:.4g}")
    print(f"trim_code = {code}")
    print(f"trim_step_mv = {step_mv(sres):.4g}")
    print(f"trim_step_corner_mv = {step_mv(res):.4g}")
    print(f"dos_untrimmed_mv = {abs(os_mv('nand_sw') - os_mv('nor_sw')):.4g}")
    print(f"dos_trim_mv = {abs(os_mv('nand_sw') - os_mv('nor_held')):.4g}")
    if not at_search:
        print(f"os_nand_ttsw_mv = {os_mv('nand_ttsw'):.4g}")
        print(f"os_nor_ttsw_held_mv = {os_mv('nor_ttsw'):.4g}")
        print(f"dos_trim_ttsw_mv = {abs(os_mv('nand_ttsw') - os_mv('nor_ttsw')):.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"char: {err}", file=sys.stderr)
        sys.exit(1)
