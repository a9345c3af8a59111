"""usertrim: the user's trim procedure through the pins alone (review C1), against char's.

Run at the search conditions, 1.2 V and 27 C (`make usertrim`: a few seeds at tt, the nominal
sample of ss and ff with --at vdd=1.2 --at vddd=1.2 --at temp=27). The converter (snorad_afe's
parts with the real array and drivers, the controller in the loop, lean = 0) converts; the
bench sequencer (benches/cosim/blk_seq.sv, program "usertrim") touches only fnand, fnor, the
trim code, vin and the output code: with fnand = 1 it finds the input at which the code steps
from c - 1 to c near V_SW, then with fnor = 1 and vin half a nominal step above it, one
conversion a trim bit, and last the NOR3 path's step at the code found. char's search (the
core alone, force pins and the core's decision, benches/char.py) runs on the same sample.
Prints the two codes and the residue each leaves at the code step (the user's measured by
codes, char's by its own bisection). No row judges it; a code that differs from char's is a
listed miss (doc/design_review.rst, C1), not an error.
"""
import re
import sys

import snorad_bench as sb
import char

GAIN_PPM = 45000
C_STEP = 139            # the code step near V_SW (0.52 VDD) that the procedure measures
WIN, NPROBE = 128, 8    # +-2 LSB in vin codes, 8 conversions: one vin code (73 uV)
RWIN, RPROBE = 32, 6    # the residue: +-0.5 LSB, 6 conversions
HALF_STEP = 4           # half a nominal trim step (0.275 mV) in vin codes


def main():
    e = sb.env()
    vdd, temp = e["vdd"], e["temp"]
    if abs(vdd - 1.2) > 1e-9 or abs(temp - 27) > 1e-9:
        raise sb.BenchError(f"run at the search conditions, 1.2 V and 27 C (got {vdd} V, {temp} C)")
    args = ["usertrim", f"c={C_STEP}", f"nprobe={NPROBE}", f"win={WIN}", f"rprobe={RPROBE}",
            f"rwin={RWIN}", f"hs={HALF_STEP}", f"gain_ppm={GAIN_PPM}"]
    nconv = 2 + NPROBE + 5 + RPROBE
    # a bound by count: the conversions, one to align, and two of margin
    tstop = sb.posedge_ns(2 + (nconv + 3) * sb.CYCLES)
    body = [".param vsup={vdd}", sb.seq_bench(args), f".tran 0.5n {tstop:.3f}n uic",
            ".control", "set num_threads=1", "run", ".endc"]
    out = sb.run(e, "usertrim", sb.deck(e, "usertrim", "\n".join(body)))
    sb.seq_check(out)
    trips = {p: int(x) for p, x in re.findall(r"^seq utrip (nand|nor) \d+ (\d+) \d+\s*$", out, re.M)}
    found = sb.seq_lines(out, "ufound")
    if len(trips) != 2 or not found:
        raise sb.BenchError("the procedure printed no step or no code")
    code_user = found[0][0]
    resid_user = (trips["nor"] - trips["nand"]) * vdd / 2 ** sb.VBITS * 1e3
    res, code_char = char.char_run(e, "char_search", vdd, search=True, full=False)
    print(f"# user's procedure: code step {C_STEP} at vin code {trips['nand']} (NAND3 forced), "
          f"{trips['nor']} (NOR3 forced at trim {code_user})")
    print(f"code_user = {code_user}")
    print(f"code_char = {code_char}")
    print(f"code_diff = {code_user - code_char}")
    print(f"residue_user_mv = {resid_user:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"usertrim: {err}", file=sys.stderr)
        sys.exit(1)
