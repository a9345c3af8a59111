"""latch_memory: how far one decision moves the next trip point of each latch (transistors:
the schematic). No row judges it; it guards doc/failures.md item 20.

Each latch alone (cmp_nand3, cmp_nor3 at trim code 16), vin and vdac from sources through
5 kOhm of kit poly, 60 fF of input load on each, clk through real edges. Cycle 1 decides with
vin = vdac +- 20 mV, so the SR latch holds a 1 or a 0; cycle 2 decides at vdac + delta. The
trip point (the lowest delta that decides 1) is found by bisection, one short transient a
probe, in one ngspice session (alterparam and reset). Prints, for each path and common
mode, the trip after a 1, after a 0 and their difference (the memory), in mV.
"""
import sys

import snorad_bench as sb

P = sb.PERIOD_NS
NPROBE, SPAN = 10, 8e-3                  # +-8 mV in 10 probes: 16 uV
POINTS = {"nor": [0.1, 0.3, 0.6], "nand": [0.7, 0.9, 1.1]}   # V at 1.2 V, scaled with VDD


def deck(e, path, cms):
    vdd = e["vdd"]
    inst = {"nor": "X1 vin vdk clk vdda 0 0 0 0 dn vdda 0 cmp_nor3",
            "nand": "X1 vin vdk clk dn vdda 0 cmp_nand3"}[path]
    t1 = P + 2.0
    lines = [f"* latch_memory {path}",
             f".include {e['SIGNOFF_HEADER']}", f".include {e['SIGNOFF_NETLIST']}",
             ".option reltol=1e-4 method=gear",
             f".param vsup={vdd} cm=0.5 pre=0.02 dd=0",
             "Vdd vdda 0 {vsup}",
             "Vdac vd0 0 {cm}",
             f"Bvin vi0 0 V = cm + (time < {t1}n ? pre : dd)",
             "XR1 vi0 vin 0 rppd w=1u l=18.5u", "XR2 vd0 vdk 0 rppd w=1u l=18.5u",
             "XCi vin 0 cparasitic c=60f", "XCd vdk 0 cparasitic c=60f",
             f"Vclk clk 0 pulse({{vsup}} 0 {P / 2:.4f}n 0.1n 0.1n {P / 2 - 0.1:.4f}n {P:.4f}n)",
             inst, ".control", "set num_threads=1"]
    for cm in cms:
        for pre in (0.02, -0.02):
            lines += [f"alterparam cm = {cm:.4f}", f"alterparam pre = {pre}",
                      f"let lo = {-SPAN}", f"let hi = {SPAN}", "let k = 0",
                      f"while k < {NPROBE}",
                      "let mid = (lo + hi) / 2", "alterparam dd = $&mid", "reset",
                      f"tran 0.1n {2 * P + 20:.3f}n uic",   # from 0 V: the SR latch has no unique DC state
                      f"meas tran first find v(dn) at={P + 15:.3f}n",
                      f"meas tran second find v(dn) at={2 * P + 15:.3f}n",
                      f"if second > {vdd / 2:.4f}", "let hi = mid", "else", "let lo = mid", "end",
                      "let k = k + 1", "end",
                      f"echo mem_trip {path} {cm:.4f} {1 if pre > 0 else 0} $&hi $&first"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    e = sb.env()
    vdd = e["vdd"]
    for path, cms0 in POINTS.items():
        cms = [c * vdd / 1.2 for c in cms0]
        out = sb.run(e, f"memory_{path}", deck(e, path, cms))
        got = {}
        for line in out.splitlines():
            p = line.split()
            if len(p) == 6 and p[0] == "mem_trip":
                pre_dec = float(p[5]) > vdd / 2
                if pre_dec != (p[3] == "1"):
                    raise sb.BenchError(f"{path} {p[2]}: the first decision went the wrong way")
                got[(float(p[2]), p[3])] = float(p[4])
        for cm in cms:
            a, b = got.get((round(cm, 4), "1")), got.get((round(cm, 4), "0"))
            if a is None or b is None:
                raise sb.BenchError(f"{path} at {cm:.3f} V: no trip printed")
            if max(abs(a), abs(b)) > SPAN * 0.99:
                raise sb.BenchError(f"{path} at {cm:.3f} V: trip at the edge of +-{SPAN * 1e3} mV")
            tag = f"{path}_{round(cm * 1000)}"
            print(f"# {path} CM {cm:.3f} V: trip {a * 1e3:.3f} mV after a 1, {b * 1e3:.3f} mV after a 0")
            print(f"mem_{tag}_mv = {(a - b) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"latch_memory: {err}", file=sys.stderr)
        sys.exit(1)
