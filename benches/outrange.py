"""outrange: inputs outside 0.1 V to VDD - 0.1 V (transistors, controller in the loop).

vin at 0 V and at VDD through the 5 kOhm must give codes 0 and 255, and the conversion after
each must give the code that the same level gave before it (within one code: the lean policy
runs centred after a jump, review R5). One transient: two warm-up conversions at 0.3 V, then
0.3 V, VDD - 0.3 V, 0 V, 0.3 V, VDD, VDD - 0.3 V, one conversion a level. No row judges it; it
exits non-zero on a wrong code, and `make test` runs it at tt.
"""
import sys

import snorad_bench as sb


def main():
    e = sb.env()
    vdd = e["vdd"]
    lo, hi = 0.3, vdd - 0.3
    levels = [lo, hi, 0.0, lo, vdd, hi]
    res, _ = sb.dc_run(e, "outrange", levels)
    codes = [c for _, c in res]
    for (v, c) in res:
        print(f"# vin {v:.3f} V: code {c}")
    bad = []
    if codes[2] != 0:
        bad.append(f"vin 0 V gave code {codes[2]}, not 0")
    if codes[4] != 255:
        bad.append(f"vin VDD gave code {codes[4]}, not 255")
    if abs(codes[3] - codes[0]) > 1:
        bad.append(f"{lo} V after 0 V gave {codes[3]}, before it {codes[0]}")
    if abs(codes[5] - codes[1]) > 1:
        bad.append(f"{hi:.3f} V after VDD gave {codes[5]}, before it {codes[1]}")
    print(f"code_at_0v = {codes[2]}")
    print(f"code_at_vdd = {codes[4]}")
    print(f"recovery_code_diff = {max(abs(codes[3] - codes[0]), abs(codes[5] - codes[1]))}")
    if bad:
        raise sb.BenchError("; ".join(bad))


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"outrange: {err}", file=sys.stderr)
        sys.exit(1)
