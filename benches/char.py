"""char: each comparator path's offset before trim at three points of its own common-mode
range, the switch-over V_SW, the NOR3 trim's step and its search at 1.2 V and 27 C, and the
held trim's residue at the corner (transistors: the netlist signoff gives, schematic or
extracted); then the real-number model on this sample's block runs (benches/blocks.py): its
code density from a triangle (dnl_lsb, missing_codes, measure/density.py).

The circuit is the core alone (issue D: the array and the controller cost three times the
core a cycle): cmp_core with XRk; the array as the drivers drive it, one cap_cmim of its
C_tot whose bottom plate a bench source drives through about 250 Ohm of kit poly (the
drivers' settling, tau about 2 ns) and whose top plate (vdac) floats, so the latches' kick
moves it as it moves the real array's; vin from a bench source through 5 kOhm of kit poly
(finding R8); the clock from an ideal source on clk; dout read through a kit buffer. One ngspice
session runs the whole program: it stops the transient at its first step past 1 ns after
each rising clock edge (a 'stop when time = t' was stepped over on the extracted core and
the run went on to its end), reads the held decisions, sets the sources for the next probe
and resumes (ngspice's stop / alter / resume), one probe a clock cycle (finding R9); the
program is written into the deck's control section by this script. Both latches evaluate
every cycle, so each path's decision is read on its own held output (dnand, dnor), and at
the switch-over one search on vin narrows both paths' windows at once. The program starts
with the V_SW search (the NOR3 trim's well bias settles from the start meanwhile), gives each new DAC
level one cycle to settle before reading its top plate (and one more after correcting the
source when the top plate missed its level by more than a tolerance), and each trim change
one. Each bisection starts from a coarse estimate and covers a window about it, widened once
by 8 when the trip lies at its edge. An offset is the trip point (the lowest vin that decides
1) minus vdac, read on the top plate 1 ns before the bisection's last evaluating edge. The
trim search forces the NOR3 path with fnor and reads the core's dout, as a user does.

The trim search runs at 1.2 V and 27 C on the corner's process and the same mismatch sample
(the corner's header with its temperature and supply replaced; the seed and the netlist are
the same, so the draws are), through the force pins and the core's decision (review E1): a
bisection on vin for the NAND3 trip at V_SW, then one forced NOR3 decision a trim bit with
vin at that trip, and then the NOR3 trips of the code found and of its neighbour across the
NAND3 trip by bisection, keeping the nearer (review F5: the sample's own step, not a typed
one). At tt that is this run; at another corner it is a session of
its own before the corner's, whose code is then held. With --trim-detail (the bench
char_detail, `make trim-detail`; not in CI, for its CPU budget) the trim's step (mV a code)
comes from the NOR3 trip at code 16 and at code 8 or 24, at 1.2 V and 27 C and at the
corner, and at the corner both paths are measured again at the search conditions' V_SW level
(review D2).

Command line: `--vin-source rsil` makes the bench's 5 kOhm vin source resistor (XRs) a kit
rsil of 5.0 kOhm at 27 C instead of rppd, for the crossing of a user's source that does not
track XRk (review, lesser points; `make crossings`): the trim is still set at 1.2 V and 27 C,
and the path difference is judged at the corner's temperature. The default is rppd.
"""
import argparse
import os
import re
import sys

import blocks
import snorad_bench as sb

# trapezoidal at reltol 1e-4. At 1e-3 the latches' decisions carried up to 3 mV of numerical
# error, and 15 mV once at 0.1 V (nominal tt and fast samples against 3e-5: doc/failures.md 42),
# at 3e-4 about 1 mV; at 1e-4 within 0.3 mV of 3e-5, though a single decision within about 0.6 mV
# of a trip may not repeat from cycle to cycle (doc/failures.md 46). Gear at 1e-4 is closer still
# but takes about a fifth more Newton iterations; a session that stops runs once more under gear
# (char_run). rshunt: 1 TOhm from every node to ground (1 pA at 1 V; it moves the floating top
# plate by under 0.1 uV over a bisection) gave each node a path at DC; with it the six decks
# tried that had stopped with 'timestep too small' at node vin (four at fast, two at tt) ran
# through; 3 of 150 sessions still stopped there in the CI run of 1f6794b, all at slow
# (doc/failures.md 45).
OPTIONS = "reltol=1e-4 method=trap rshunt=1e12"
OPTIONS_RETRY = "reltol=1e-4 method=gear"
VSW_FRAC = 0.52            # coarse V_SW estimate, a fraction of VDD (tt 0.519, ss 0.497, ff 0.552)
VSW_HALF_V = 0.048         # V_SW bisection: +-48 mV about the estimate, 4 probes of 2 cycles
                           # (6 mV steps: the offsets move by a small part of a mV over
                           # that much common mode): the starved detector, stepped 24 mV past V_SW,
                           # missed the next falling edge at tt (a probe of one cycle found
                           # V_SW 24 mV high on some samples: doc/failures.md 42)
STEP_NOM_V = 0.55e-3       # the trim's nominal step at 1.2 V (scales with VDD): the estimate
                           # of the untrimmed NOR3 trip from the held one, and --trim-detail
STOP_NS = 1.0              # stops 1 ns after each rising edge of the bench clock
TRIM_SETTLE_CYCLES = 1     # cycles after a trim change before its next probe: the probe's is
                           # then the second evaluating edge after the change (the well bias
                           # within 0.05 mV there: doc/failures.md 31)
FIRST_EDGE = 1             # the rising edge after which the program's first probe is set: the
                           # V_SW search that follows does not use the trim, and it and the
                           # level's cycle (seven cycles at least) give the NOR3 well bias the
                           # seven edges it needs from uic; the third edge, as before, gave
                           # the same V_SW on tt and fast sample 1 (doc/failures.md 45)
G_TOP = 0.986              # the top plate's share of a bottom-plate step, read 1 ns before the
                           # evaluating edge (the array's parasitic and the latches' gates; 0.985
                           # and 0.987 down and up from V_SW on tt sample 1)
C_TOT_UM = sb.C_TOT_UM
# the bench's vin source resistor: rppd as XRk (4.82 kOhm at tt, 27 C), or rsil at its least
# width (7 Ohm/sq, +3100 ppm/K against rppd's +170): 5.00 kOhm at tt, 27 C (3.97 at -40 C, 5.90
# at 85 C) and 35 fF to the substrate along it (rppd 2.8 fF)
VIN_SOURCE = {"rppd": "XRs vsrc vin 0 rppd w=1u l=18.5u",
              "rsil": "XRs vsrc vin 0 rsil w=0.5u l=370u"}
# each path's held decision (cmp_core's observation outputs): both latches evaluate every cycle
PATH_NODE = {"nand": "dnand", "nor": "dnor"}


# after each resume: a transient that stopped short of its stop ('timestep too small') ends the
# run (exit 3) instead of a resume that starts it again from zero (the stop
# is set from tk printed to six digits: the last step may lie up to 5 ps short of it)
GUARD = ("if time[length(time)-1] < tk - 50p", "  quit 3", "end")
# one clock cycle of the program: the next stop, resume, the guard
ADVANCE = ("let tk = tk + per", "delete all", "stop when time > $&tk", "resume", *GUARD)


class Program:
    """The control-section program: straight-line ngspice control code with runtime
    bisections. Every probe is one clock cycle; cycles bounds their number (the deck's
    length)."""

    def __init__(self, vdd):
        self.vdd, self.half = vdd, vdd / 2
        self.cycles = 0
        self.lines = [f"let per = {sb.PERIOD_NS:.6f}n",
                      f"let tk = {sb.posedge_ns(FIRST_EDGE) + STOP_NS:.6f}n",
                      "delete all", "stop when time > $&tk", "run"]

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

    def level(self, name, src_expr, target=None, tol=None):
        """A new DAC level: the bottom-plate source to src_expr, one cycle for the array to
        settle (tau about 2 ns; a trim change made with it settles in the same cycle), the top
        plate 1 ns before that cycle's evaluating edge read into lt_<name> (the level the
        latches see; 1 ns after the rising edge it still lies about 5 mV lower, kicked). With a
        target (a top-plate level), a top plate more than tol from it corrects the source once
        by what it missed and reads it after one more cycle."""
        self.emit(f"let s_{name} = {src_expr}", f"alter vdac dc = $&s_{name}")
        self.cycle()
        self.read_top(f"lt_{name}")
        if target is not None:
            self.emit(f"if abs(lt_{name} - ({target})) > {tol:.6e}",
                      f"let s_{name} = s_{name} + {target} - lt_{name}",
                      f"alter vdac dc = $&s_{name}")
            self.cycle()
            self.read_top(f"lt_{name}")
            self.emit("end")
        self.emit(f'echo "char level {name} $&s_{name} $&lt_{name}"')

    def level_at(self, name, target, tol):
        """A new DAC level aimed at a top-plate level target (an expression) by the top
        plate's share of a bottom-plate step from the switch-over (s_sw, lt_sw)."""
        self.level(name, f"s_sw + ({target} - lt_sw) / {G_TOP}", target, tol)

    def read(self, node, var):
        self.emit(f"let {var} = v({node})[length(time)-1]")

    def read_top(self, var):
        """vdac 1 ns before the last cycle's evaluating edge into var."""
        self.emit(f"let tfm = tk - {STOP_NS + 1.0:.3f}n - per / 2",
                  f"meas tran {var} find v(top) at=$&tfm")

    def window_end(self, name):
        """After a bisection: vdac 1 ns before its last probe's evaluating edge (the level is
        static by then) into vt_<name>, and the result line."""
        self.read_top(f"vt_{name}")
        self.emit(f'echo "char bisect {name} $&x_{name} $&vt_{name} $&edge_{name}"')

    def delay(self, name, xref, over=2e-3):
        """The decision time on dout (the path the force pins select) `over` (2 mV) past the trip
        xref: one probe `over` below it (decides 0), one above (decides 1); the time from the
        second probe's falling clock edge to dout's last crossing of VDD / 2 in its low half
        (the model's tdec). Prints 'char delay <name> <ns> <first> <second>'."""
        self.emit(f"let vq = {xref} - {over:.6e}", "alter vvin dc = $&vq")
        self.cycle()
        self.read("dout", "dq0")
        self.emit(f"let vq = {xref} + {over:.6e}", "alter vvin dc = $&vq")
        self.cycle()
        self.read("dout", "dq1")
        self.emit(f"let tfe = tk - {STOP_NS:.3f}n - per / 2",
                  f"meas tran tq_{name} when v(dout)={self.half:.4f} cross=LAST",
                  f"let tq = (tq_{name} - tfe) * 1e9",
                  f'echo "char delay {name} $&tq $&dq0 $&dq1"')

    def bisect(self, name, src, node, centre, half_v, nprobe, wide_only=False,
               cycles_each=1):
        """The lowest value of source src giving node = 1, about centre (a control-language
        expression) +- half_v, then once more over +- 8 half_v if it lies at the edge.
        Leaves x_<name> and vt_<name> (the top plate at the last probe). wide_only: the
        first pass ran elsewhere (bisect2) and left c_, w_, x_ and e_<name>. cycles_each:
        cycles a probe, its decision read at the last."""
        if not wide_only:
            self.emit(f"let c_{name} = {centre}", f"let w_{name} = {half_v:.6e}")
        self.emit(f"let edge_{name} = 0")
        for p, (np_, widen) in enumerate(((nprobe, 1), (nprobe + 3, 8))):
            if p == 0 and wide_only:
                continue
            body = [f"let lo0 = c_{name} - {widen} * w_{name}",
                    f"let hi0 = c_{name} + {widen} * w_{name}",
                    "let lo = lo0", "let hi = hi0", f"repeat {np_}",
                    "let mid = (lo + hi) / 2", f"alter {src} dc = $&mid",
                    *(ADVANCE * cycles_each),
                    f"let d = v({node})[length(time)-1]",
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
        self.window_end(name)

    def bisect2(self, paths, centre, half_v, nprobe):
        """Both paths' trips at one level in one search on vin: paths is ((name, node),
        (name, node)); each probe halves the wider of the two windows (centre +- half_v) and
        narrows both by their own decisions, until both are 2 half_v / 2^nprobe wide (at
        most 2 nprobe probes; about nprobe + 3 when the trips lie within a few mV). A trip
        at its window's edge is searched again alone over +- 8 half_v."""
        (a, na), (b, nb) = paths
        q = 2 * half_v / 2 ** nprobe * 1.001
        for n in (a, b):
            self.emit(f"let c_{n} = {centre}", f"let w_{n} = {half_v:.6e}",
                      f"let lo_{n} = c_{n} - w_{n}", f"let hi_{n} = c_{n} + w_{n}")
        self.emit("let np = 0", f"while np < {2 * nprobe}",
                  f"if hi_{a} - lo_{a} < {q:.6e} and hi_{b} - lo_{b} < {q:.6e}", "break", "end",
                  f"let mid = (lo_{b} + hi_{b}) / 2",
                  f"if hi_{a} - lo_{a} >= hi_{b} - lo_{b}", f"let mid = (lo_{a} + hi_{a}) / 2",
                  "end", "alter vvin dc = $&mid", *ADVANCE)
        for n, node in paths:
            self.emit(f"let d = v({node})[length(time)-1]",
                      f"if mid > lo_{n} and mid < hi_{n}",
                      f"if d > {self.half:.4f}", f"let hi_{n} = mid", "else", f"let lo_{n} = mid",
                      "end", "end")
        self.emit("let np = np + 1", "end")
        self.cycles += 2 * nprobe
        for n in (a, b):
            self.emit(f"let x_{n} = hi_{n}", f"let e_{n} = 0",
                      f"if lo_{n} = c_{n} - w_{n}", f"let e_{n} = 1", "end",
                      f"if hi_{n} = c_{n} + w_{n}", f"let e_{n} = 1", "end")
        # a lone wide pass for a path at its edge, else the window's end at the joint search
        for n, node in paths:
            self.emit(f"if e_{n} > 0")
            self.bisect(n, "vvin", node, None, half_v, nprobe, wide_only=True)
            self.emit("else", f"let edge_{n} = 0")
            self.window_end(n)
            self.emit("end")

    def trim_to(self, var):
        """The trim pins to the code held in the runtime variable var (its bits by floor)."""
        for b in range(5):
            self.emit(f"let vb{b} = (floor({var} / {2 ** b}) - 2 * floor({var} / {2 ** (b + 1)}))"
                      f" * {self.vdd:.6f}")
        self.statics(**{f"t{b}": f"vb{b}" for b in range(5)})

    def sar_trim(self, xref):
        """The trim search at the NAND3 trip xref (a runtime variable): one forced NOR3
        decision a trim bit, MSB first, with vin at xref, read on the core's dout; a bit stays
        set while the NOR3 trip lies below vin (dout = 1), so the SAR leaves code c, the
        largest code whose trip lies below xref. Then (review F5) the NOR3 trips at c and at
        its neighbour across xref (c + 1 if c's trip lies at or below xref, else c - 1: a
        single decision within about 0.6 mV of a trip may go either way, doc/failures.md 46)
        are bisected, and the code whose trip lies nearer xref is kept and set: the
        rounding uses the sample's own step, not a typed one. Leaves code, and the lines
        'char bisect trim_c / trim_n' and 'char trimpair <sar code> <neighbour> <kept>'."""
        self.emit(f"alter vvin dc = $&{xref}")
        self.statics(fnand=0, fnor=1)
        self.trim(0)
        for b in range(4, -1, -1):
            self.emit(f"let b{b} = 1")
            self.statics(**{f"t{b}": 1})
            self.cycle(1 + TRIM_SETTLE_CYCLES)
            self.read("dout", "d")
            self.emit(f"if d < {self.half:.4f}", f"let b{b} = 0",
                      f"alter vtr{b} dc = 0", "end")
        self.emit("let code = b4 * 16 + b3 * 8 + b2 * 4 + b1 * 2 + b0", "let csar = code")
        # the trips of c and its neighbour: 5 probes over +-2.5 mV about xref (0.16 mV; a
        # trip one code further out than the SAR thought is found by the wide pass)
        self.cycle(TRIM_SETTLE_CYCLES)
        self.bisect("trim_c", "vvin", "dnor", xref, 2.5e-3, 5)
        self.emit("let cn = code + 1", f"if x_trim_c > {xref}", "let cn = code - 1", "end",
                  "if cn > 31", "let cn = 30", "end", "if cn < 0", "let cn = 1", "end")
        self.trim_to("cn")
        self.cycle(TRIM_SETTLE_CYCLES)
        self.bisect("trim_n", "vvin", "dnor", xref, 2.5e-3, 5)
        self.emit(f"if abs(x_trim_n - {xref}) < abs(x_trim_c - {xref})", "let code = cn", "end")
        self.trim_to("code")
        self.emit('echo "char trimpair $&csar $&cn $&code"', 'echo "char found $&code"')


def deck_body(e, vsup, prog, held_trim, vin_source="rppd"):
    v0 = VSW_FRAC * vsup
    lines = [
        f".param vsup={vsup}",
        "Vdda vdda 0 {vsup}", "Vddd vddd 0 {vsup}",
        # the bench clock on clk, without corners (a pulse's corners lost their breakpoints
        # after a resume) and without a driver: a kit buffer's inner node and a driven clk
        # node stopped runs with 'timestep too small' (doc/failures.md 42); about 0.35 ns
        # edges, 50 % at the pulse's times
        f"Bclk clk 0 V = {{vsup}} / 2 * (1 + tanh(40 * sin(2 * pi * (time - "
        f"{sb.PERIOD_NS / 2:.4f}n) / {sb.PERIOD_NS:.4f}n)))",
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
    tstop = sb.posedge_ns(FIRST_EDGE + prog.cycles + 4) + STOP_NS
    lines += [f".tran 0.5n {tstop:.3f}n uic", ".control", "set num_threads=1",
              "save v(dout) v(sel) v(top) v(dnand) v(dnor)", *prog.lines, ".endc"]
    return "\n".join(lines)


def program(vsup, search, full, held_trim=16, ttlevel=None, detail=False):
    """The char program. search: V_SW, the NAND3 trip there and the trim search (at tt also
    the untrimmed NOR3 trip); full: the six offsets and the held trim's residue (the held code
    from held_trim unless the search ran in this session, which starts at code 16); detail
    (`--trim-detail`): the trim's step in every session, and in a corner's session with
    ttlevel both paths again at that top-plate level (V) with the held code. Probe steps: 0.19
    mV for the NAND3 trip of the search, 0.375 mV for both paths at tt's switch-over, 0.75
    mV for the untrimmed NOR3 trip at a corner's, 0.25 mV for the corner's NAND3 trip and held residue,
    0.125 mV for the held residue at tt, 0.25 mV for the step, 1.25 mV midway and at VDD - 0.1 V
    and 2 mV at 0.1 V (against sigmas of 1.2 mV and up, 5 mV and up at 0.1 V: 0.36 and 0.58 mV
    rms of quantisation), 6 mV for V_SW (12 mV in a search session alone). Windows: +-6 mV
    about the switch-over for the search's NAND3 trip (its sigma 1.1 to 1.3 mV) and about the
    estimate of the untrimmed NOR3 trip at a corner; a trip outside is found by the wide pass."""
    P = Program(vsup)
    step = STEP_NOM_V * vsup / 1.2
    # V_SW: the lowest bottom-plate level with sel = 1 at the second falling edge after it is
    # set (sel is captured at the falling edge)
    # (a search alone needs only a level where the NAND3 path works: 3 probes, 12 mV)
    P.bisect("vsw", "vdac", "sel", f"{VSW_FRAC * vsup:.6f}", VSW_HALF_V, 4 if full else 3,
             cycles_each=2)
    P.level("sw", "x_vsw")
    P.statics(fnand=1, fnor=0)
    sw = "sw"               # the switch-over level of the NOR3 trip at code 16
    if search and (full or detail):
        # both paths at the switch-over, the trim at 16 (the deck's start)
        P.bisect2((("nand_sw", "dnand"), ("nor_sw", "dnor")), "lt_sw", 0.012, 6)
        if full:
            P.delay("nand", "x_nand_sw")
    elif search:
        P.bisect("nand_sw", "vvin", "dnand", "lt_sw", 0.006, 6)
    else:
        # the held code from the start: the NAND3 path and the held residue together
        P.bisect2((("nand_sw", "dnand"), ("nor_held", "dnor")), "lt_sw", 0.008, 6)
        P.delay("nand", "x_nand_sw")
        if detail and ttlevel is not None:
            P.level_at("ttsw", f"{ttlevel:.6f}", 0.003)
            P.bisect2((("nand_ttsw", "dnand"), ("nor_ttsw", "dnor")),
                      "lt_ttsw + x_nand_sw - vt_nand_sw", 0.006, 5)
            # back to the switch-over, the code to 16 in the same settling cycle
            P.trim(16)
            P.level("sw2", "s_sw")
            sw = "sw2"
        else:
            P.trim(16)
            P.cycle(TRIM_SETTLE_CYCLES)
        # the untrimmed NOR3 trip: the held trip less the held code's steps (nominal)
        P.bisect("nor_sw", "vvin", "dnor", f"lt_{sw} + x_nor_held - vt_nor_held - "
                 f"{(held_trim - 16) * step:.6e}", 0.006, 4)
    if search:
        P.sar_trim("x_nand_sw")
    if detail:
        # the step: code 8 when the untrimmed NOR3 trip lies above the NAND3 trip, else 24
        P.emit("let t2up = 1", "if x_nor_sw > x_nand_sw", "let t2up = 0", "end")
        P.emit("if t2up > 0")
        P.trim(24)
        P.emit("else")
        P.trim(8)
        P.emit("end")
        P.cycle(TRIM_SETTLE_CYCLES)
        P.bisect("nor_t2", "vvin", "dnor", f"x_nor_sw + (t2up * 16 - 8) * {step:.6e}",
                 0.004, 5)
    if full:
        if search:
            # the held trim's residue at the switch-over: the kept code's trip, bisected by
            # the search (trim_c or trim_n); measured again only where --trim-detail moved
            # the code since
            if detail:
                P.trim_to("code")
                P.cycle(TRIM_SETTLE_CYCLES)
                P.bisect("nor_held", "vvin", "dnor", "x_nand_sw", 0.004, 6)
        # NAND3 path: midway and top (the NOR3 trim does not reach it); NOR3 path at code 16:
        # midway and bottom (the code set with the midway level, in the same settling cycle)
        top, bot = vsup - 0.1, 0.1
        P.level_at("nand_mid", f"(lt_sw + {top:.6f}) / 2", 0.010)
        P.bisect("nand_mid", "vvin", "dnand", "lt_nand_mid + x_nand_sw - vt_nand_sw", 0.010, 4)
        P.level_at("nand_top", f"{top:.6f}", 0.003)
        P.bisect("nand_top", "vvin", "dnand", "lt_nand_top + x_nand_sw - vt_nand_sw", 0.010, 4)
        P.trim(16)
        P.statics(fnand=0, fnor=1)
        P.level_at("nor_mid", f"(lt_sw + {bot:.6f}) / 2", 0.010)
        P.bisect("nor_mid", "vvin", "dnor", "lt_nor_mid + x_nor_sw - vt_nor_sw", 0.010, 4)
        P.level_at("nor_bot", f"{bot:.6f}", 0.003)
        P.bisect("nor_bot", "vvin", "dnor", "lt_nor_bot + x_nor_sw - vt_nor_sw", 0.032, 5)
        # the NOR3 path's decision time at the switch-over, its slowest point, last (so that
        # every trip above runs as it did without it): back to V_SW's level, the NOR3 forced
        # and at code 16, 3 mV past its trip there (known to 0.375 or 0.75 mV; at 0.1 V it is
        # known only to 2 mV, too coarse for a probe 2 mV below it)
        P.level("swd", "s_sw")
        P.delay("nor", "lt_swd + x_nor_sw - vt_nor_sw", over=3e-3)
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
    try:
        out = sb.run(e, name, sb.deck(e, name, body, options=OPTIONS))
    except sb.BenchError as err:
        # the trapezoidal rule can ring point to point on a stiff node while a latch
        # regenerates and stop the run (2 of 30 sessions at fast, node vin: doc/failures.md
        # 42); that session alone runs again under gear at the same tolerance (half again the
        # cost, no ringing), and says so; its first log stays in the run folder
        if "timestep too small" not in str(err).lower():
            raise
        print(f"# {name}: the trapezoidal run stopped ({name}.log); run again with "
              f"{OPTIONS_RETRY}")
        out = sb.run(e, name + "_gear", sb.deck(e, name + "_gear", body,
                                                options=OPTIONS_RETRY))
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
    for n, t, d0, d1 in re.findall(r"^char delay (\w+) (\S+) (\S+) (\S+)\s*$", out, re.M):
        # the probe below the trip must decide 0 and the one above 1, and dout cross after
        # the falling edge, else the time is another cycle's
        ok = float(d0) < 0.5 * vsup < float(d1) and 0.0 < float(t) < sb.PERIOD_NS / 2
        res["delay_" + n] = (float(t) if ok else None, 0.0, 0.0)
    m = re.search(r"^char trimpair (\S+) (\S+) (\S+)\s*$", out, re.M)
    if m:
        res["trimpair"] = tuple(int(round(float(v))) for v in m.groups())
    return res, code


def trim_pair(r):
    """The search's result (review F5): the SAR's code, its neighbour, the kept code, the
    kept code's trip less the NAND3 trip (mV: the residue at the search conditions) and the
    sample's own step (mV a code, from the two trips)."""
    if "trimpair" not in r or "trim_c" not in r or "trim_n" not in r:
        raise sb.BenchError("the trim search printed no trip pair")
    csar, cn, kept = r["trimpair"]
    if kept not in (csar, cn) or abs(cn - csar) != 1:
        raise sb.BenchError(f"trim pair garbled: SAR {csar}, neighbour {cn}, kept {kept}")
    x_kept = r["trim_c"][0] if kept == csar else r["trim_n"][0]
    resid = (x_kept - r["nand_sw"][0]) * 1e3
    step = (r["trim_n"][0] - r["trim_c"][0]) / (cn - csar) * 1e3
    return csar, cn, kept, resid, step


def measure(e, detail=False, quiet=False):
    """char's sessions on this corner and sample: the trim search at 1.2 V, 27 C, then the
    corner with the code held. Returns (res, sres, code): the corner's results, the search's,
    the held code. dc9 and sndr call it for the model's block runs."""
    vdd, temp = e["vdd"], e["temp"]
    at_search = abs(vdd - 1.2) < 1e-9 and abs(temp - 27) < 1e-9
    if at_search:
        res, code = char_run(e, "char", vdd, search=True, full=True)
        sres = res
    else:
        hdr = search_header(e["SIGNOFF_HEADER"], os.path.join(e["SIGNOFF_DIR"], "search_header.spice"))
        sres, code = char_run(dict(e, SIGNOFF_HEADER=hdr), "char_search", 1.2, search=True,
                              full=False, detail=detail)
        if not quiet:
            print(f"# trim search at 1.2 V, 27 C: code {code}, "
                  f"V_SW {sres['level_sw'][1] * 1e3:.2f} mV")
    if code is None:
        raise sb.BenchError("the trim search printed no code")
    if "level_sw" not in sres:
        raise sb.BenchError("the trim search printed no V_SW level")
    lsw_search = sres["level_sw"][1]        # the top plate at V_SW, search conditions
    csar, cn, kept, _, _ = trim_pair(sres)
    if at_search and not detail:
        # the held code's trip at the switch-over is the kept one of the search's pair
        res["nor_held"] = res["trim_c"] if kept == csar else res["trim_n"]
    if not at_search:
        # the search conditions' V_SW level, as the same fraction of this corner's VDD
        res, _ = char_run(e, "char", vdd, search=False, full=True, held_trim=code,
                          ttlevel=lsw_search * vdd / 1.2, detail=detail)
    need = ["vsw", "level_sw", "nand_sw", "nand_mid", "nand_top", "nor_bot", "nor_mid", "nor_sw",
            "nor_held"] + (["nor_t2"] if detail else []) + \
        (["nand_ttsw", "nor_ttsw"] if detail and not at_search else [])
    missing = [n for n in need if n not in res]
    if missing:
        raise sb.BenchError("bisections not printed: " + ", ".join(missing))
    return res, sres, code


def main():
    ap = argparse.ArgumentParser(description="char: offsets, V_SW and the trim")
    ap.add_argument("--vin-source", choices=sorted(VIN_SOURCE), default="rppd",
                    help="the vin source resistor's kit device (default rppd)")
    ap.add_argument("--trim-detail", action="store_true",
                    help="away from 1.2 V, 27 C: the trim's step at 1.2 V, 27 C and at the "
                    "corner, and both paths at the search conditions' V_SW level")
    args = ap.parse_args()
    detail = args.trim_detail
    e = dict(sb.env(), vin_source=args.vin_source)
    at_search = abs(e["vdd"] - 1.2) < 1e-9 and abs(e["temp"] - 27) < 1e-9
    res, sres, code = measure(e, detail)
    csar, cn, kept, resid, own_step = trim_pair(sres)

    def os_mv(n):
        return (res[n][0] - res[n][1]) * 1e3

    def step_mv(r):
        t2 = 24 if r["nor_t2"][0] > r["nor_sw"][0] else 8
        return (r["nor_t2"][0] - r["nor_sw"][0]) / (t2 - 16) * 1e3

    for n in ("nand_sw", "nand_mid", "nand_top", "nor_bot", "nor_mid", "nor_sw"):
        print(f"os_{n}_mv = {os_mv(n):.4g}")
    print(f"vsw_mv = {res['level_sw'][1] * 1e3:.4g}")
    print(f"trim_code = {code}")
    print(f"# trim search: SAR code {csar}, neighbour {cn}, kept {kept}")
    print(f"trim_residue_mv = {resid:.4g}")
    print(f"trim_step_own_mv = {own_step:.4g}")
    print(f"trim_residue_half_steps = {abs(resid) / (abs(own_step) / 2):.4g}"
          if own_step else "# trim step: the pair's trips are equal")
    print(f"dos_untrimmed_mv = {abs(os_mv('nand_sw') - os_mv('nor_sw')):.4g}")
    print(f"dos_trim_mv = {abs(os_mv('nand_sw') - os_mv('nor_held')):.4g}")
    if detail:
        print(f"trim_step_mv = {step_mv(sres):.4g}")
        print(f"trim_step_corner_mv = {step_mv(res):.4g}")
    else:
        # CI's CPU budget: the step and the search conditions' V_SW level away from 1.2 V,
        # 27 C run with --trim-detail (the bench char_detail, make trim-detail)
        print("# trim step and the search conditions' V_SW level: not run (--trim-detail)")
    if detail and not at_search:
        print(f"os_nand_ttsw_mv = {os_mv('nand_ttsw'):.4g}")
        print(f"os_nor_ttsw_held_mv = {os_mv('nor_ttsw'):.4g}")
        print(f"dos_trim_ttsw_mv = {abs(os_mv('nand_ttsw') - os_mv('nor_ttsw')):.4g}")
    # the real-number model on this sample's block runs: the DAC run here, the offsets,
    # V_SW, the held trim and the decision times above; a triangle through it after the trim
    tdec = blocks.delays(res)
    print(f"tdec_nand_ns = {tdec[0]:.4g}")
    print(f"tdec_nor_ns = {tdec[1]:.4g}")
    r, nl, _ = blocks.dac_run(e, core=False)
    prm = blocks.params(e, r, nl, res, code, tdec_ns=tdec, seed=blocks.seed(e))
    dens = blocks.model_density(e, prm)
    print("# model (its parameters: model_tri/model.params in the run folder): missing codes "
          + (" ".join(str(c) for c in dens.missing) or "none"))
    print(f"dnl_lsb = {dens.dnl_lsb:.4g}")
    print(f"inl_lsb = {dens.inl_lsb:.4g}")
    print(f"missing_codes = {len(dens.missing)}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"char: {err}", file=sys.stderr)
        sys.exit(1)
