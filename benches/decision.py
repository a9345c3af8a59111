"""decision: cmp_core's decision time, mux included, with the DAC held at each level and after
the DAC steps across V_SW (transistors: the core extracted from its layout).

Two plain decks on the same netlist and corner, one ngspice session each, side by side:
- benches/core_decision.sp, the DAC held at each level (also signoff/cmp_core.toml's bench):
  tdec_ns, vsw_mv, sel_at_bottom, sel_at_top;
- benches/decision_step.sp, the decision after falling and rising DAC steps across V_SW, where
  the range detector's sel can be a cycle late (review F1): tdec_step_ns, tstep_fall_ns,
  tstep_rise_ns, late_fall_mv, late_rise_mv.
Each deck's own comment says what it does. This script only runs them with the corner's header
and the netlist, and passes their figures and '#' lines on; a deck that fails, stops or leaves
a figure unprinted fails the bench.
"""
import re
import sys

import snorad_bench as sb

# each deck's judged figure, then the figures it prints when its program runs to the end (a
# level with no trip ends a deck early with the judged figure at the half period alone)
DECKS = [("core_decision", "tdec_ns", ("vsw_mv", "sel_at_bottom", "sel_at_top")),
         ("decision_step", "tdec_step_ns", ("vsw_mv", "tstep_fall_ns", "tstep_rise_ns",
                                            "late_fall_mv", "late_rise_mv"))]


def deck(e, name):
    """The bench deck with the corner's header, the blocks and the kit's cells after its title."""
    text = sb._inline(f"benches/{name}.sp")
    title, rest = text.split("\n", 1)
    return "\n".join([title,
                      f".include {e['SIGNOFF_HEADER']}",
                      f".include {e['SIGNOFF_NETLIST']}",
                      f".include {sb.stdcell()}",
                      rest])


# Where ngspice stops a deck with 'timestep too small' (the redrawn core's core_decision at ss,
# 1.08 V, 85 C stopped at 1.754 us on the clock buffer's inner node, doc/failures.md 59), the
# deck runs once more from the start with its largest step 0.4 ns in place of 0.5 ns, and then
# with rshunt 100 GOhm in place of 1 TOhm; the stop is printed, the figures are the run's that
# finished. (Both passed that stop; at the two levels before it they read within 0.02 ns of
# the stopped run.)
RETRIES = [("retry_tstep", ".tran 0.5n ", ".tran 0.4n "),
           ("retry_rshunt", "rshunt=1e12", "rshunt=1e11")]


def run_deck(e, name):
    """One deck's run, and its retries where ngspice stopped it with 'timestep too small'."""
    text = deck(e, name)
    try:
        return sb.run(e, name, text)
    except sb.BenchError as err:
        if "timestep too small" not in str(err).lower():
            raise
        last = err
    for tag, old, new in RETRIES:
        if old not in text:
            raise sb.BenchError(f"{name}: the retry {tag} finds no '{old.strip()}' in the deck")
        # the stop said in words of this bench's own (signoff voids a run whose command prints
        # ngspice's own messages)
        at = re.search(r"time = ([-+\d.eE]+)", str(last))
        print(f"# {name}: the transient stopped at {at.group(1) if at else 'an unknown time'} s "
              f"(its time step fell below ngspice's least); run again with '{new.strip()}'")
        try:
            return sb.run(e, f"{name}_{tag}", text.replace(old, new))
        except sb.BenchError as err:
            if "timestep too small" not in str(err).lower():
                raise
            last = err
    raise last


def figures(out, judged, others, deck_name):
    """The deck's printed 'name = value' lines: the judged figure (missing: an error), and the
    others where printed (all of them unless the judged figure is the half period)."""
    got = {}
    for k, v in re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$", out, re.M):
        got[k.lower()] = float(v)
    if judged not in got:
        raise sb.BenchError(f"{deck_name}: printed no {judged}")
    missing = [n for n in others if n not in got]
    if missing and got[judged] < sb.PERIOD_NS / 2 - 0.01:
        raise sb.BenchError(f"{deck_name}: printed no " + ", ".join(missing))
    return {n: got[n] for n in (judged,) + others if n in got}


def main():
    e = sb.env()
    # the two decks side by side (each its own ngspice run and log), their lines printed in order
    outs = sb.parallel(*[(lambda n=name: run_deck(e, n)) for name, _, _ in DECKS])
    for (name, judged, others), out in zip(DECKS, outs):
        for line in out.splitlines():
            if line.startswith("# "):
                print(line)
        for k, v in figures(out, judged, others, name).items():
            # the step deck's own V_SW search under a name of its own
            print(f"{'step_' + k if name == 'decision_step' and k == 'vsw_mv' else k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"decision: {err}", file=sys.stderr)
        sys.exit(1)
