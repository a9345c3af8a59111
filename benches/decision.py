"""decision: clock edge to decision at 2 mV past the trip point, mux included, detector live,
over the common mode 0.1 V to VDD - 0.1 V, finer around V_SW (transistors: the schematic).

snorad_afe with its real cdac and drivers, vin through 5 kOhm, driven by the bench sequencer
(benches/cosim/blk_seq.sv). V_SW is found first (the lowest DAC level with sel = 1); then at
each level the trip point of dout is found by bisection, and four probes alternate 2 mV
below and above it, so that dout must fall and rise. The delay is timed from the falling
edge of clk at the IP's clock pin (50 %) to dout crossing 50 % in the expected direction
(finding R1); a probe whose dout did not move, or is wrong 19 ns after the edge, counts as
the whole half period. Prints tdec_ns (worst), each level's worst, V_SW, and sel at 0.1 V and VDD - 0.1 V
(finding R3).
"""
import sys

import snorad_bench as sb

NPROBE, WIN, GAIN_PPM = 10, 512, 45000


def main():
    e = sb.env()
    vdd = e["vdd"]
    od = round(0.002 / vdd * 2 ** sb.VBITS)         # 2 mV in vin codes
    volts = [0.1, 0.3, 0.5, 0.7, 0.9, vdd - 0.1]
    coarse = [round(v / vdd * 256 * (1 + GAIN_PPM / 1e6)) for v in volts]
    fine = [-4, -2, -1, 0, 1, 2, 4]
    args = ["decision", f"nt={len(coarse)}", f"nf={len(fine)}", f"nprobe={NPROBE}",
            f"win={WIN}", f"od={od}", f"gain_ppm={GAIN_PPM}"]
    args += [f"t{i}={t}" for i, t in enumerate(coarse)]
    args += [f"f{i}={f}" for i, f in enumerate(fine)]
    per_point = 2 + NPROBE + 4
    first = 2 + 2 + 14                    # posedges before the first point
    npts = len(coarse) + len(fine)
    tstop = sb.posedge_ns(first + npts * per_point + 2)
    meas = []
    for i in range(npts):
        for j in (1, 2, 3):               # j = 0 follows the bisection: direction unknown
            k = first + i * per_point + 2 + NPROBE + j   # posedge after which vcode is set
            tf = sb.posedge_ns(k) + sb.PERIOD_NS / 2      # the evaluating falling edge
            edge = "rise" if j % 2 else "fall"
            meas.append(f"meas tran d_{i}_{j} trig v(clk) val={vdd / 2:.4f} td={tf - 2:.3f}n "
                        f"fall=1 targ v(dout) val={vdd / 2:.4f} td={tf - 0.5:.3f}n {edge}=1")
            meas.append(f"meas tran e_{i}_{j} find v(dout) at={tf + 19:.3f}n")
            meas.append(f"meas tran b_{i}_{j} find v(dout) at={tf - 0.5:.3f}n")
    body = [".param vsup={vdd}", sb.seq_bench(args), f".tran 0.5n {tstop:.3f}n uic",
            ".control", "set num_threads=1", "run"] + meas + [".endc"]
    out = sb.run(e, "decision", sb.deck(e, "decision", "\n".join(body),
                                        options="reltol=1e-4 method=gear"))
    sb.seq_check(out)
    m = sb.measures(out)
    tsw = sb.seq_lines(out, "vsw")[0][0]
    trips = sb.seq_lines(out, "trip")
    timed = sb.seq_lines(out, "timed")
    if len(trips) != npts or len(timed) != 4 * npts:
        raise sb.BenchError(f"{len(trips)} trip points and {len(timed)} timed probes")
    worst = 0.0
    for i, (t, x, _) in enumerate(trips):
        w = 0.0
        for j in (1, 2, 3):
            want = j % 2
            end, before = m.get(f"e_{i}_{j}"), m.get(f"b_{i}_{j}")
            d = m.get(f"d_{i}_{j}")
            if end is None or before is None:
                raise sb.BenchError(f"no level of dout about probe {i}.{j}")
            # right after, and moved in this evaluation (else the delay is not this edge's)
            ok = (end > vdd / 2) == bool(want) and (before > vdd / 2) != bool(want)
            tdec = d * 1e9 if (ok and d is not None and d > 0) else sb.PERIOD_NS / 2
            w = max(w, tdec)
        sel = timed[4 * i + 3][3]
        print(f"# level T={t}: trip {x * vdd / 2 ** sb.VBITS * 1e3:.2f} mV, sel {sel}, "
              f"worst {w:.3f} ns")
        worst = max(worst, w)
    print(f"vsw_mv = {tsw * vdd / 256 / (1 + GAIN_PPM / 1e6) * 1e3:.4g}")
    print(f"sel_at_bottom = {timed[3][3]}")
    print(f"sel_at_top = {timed[4 * (len(coarse) - 1) + 3][3]}")
    print(f"tdec_ns = {worst:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"decision: {err}", file=sys.stderr)
        sys.exit(1)
