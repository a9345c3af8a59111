"""power: analog supply power converting at 2 MS/s, from a transient (transistors: the schematic).

The converter (snorad_tb: snorad_afe with the controller in the loop) converts six inputs
spread over the range, 0.1 V to VDD - 0.1 V (two warm-up conversions after reset, then four
judged); power_uw is VDDA times the average VDDA current over the four judged conversions
(the IP's own clock buffers are on VDDA; the bench's kit buffers and bridges are on vddd and
not counted). Finding R12: in a second deck, a range_det alone has its vdac held at V_SW
(found by a DC sweep of its threshold gate, the 50 % point of its output det) and its average
supply current over two clock cycles is printed as det_park_uw.
"""
import sys

import snorad_bench as sb


def main():
    e = sb.env()
    vdd = e["vdd"]
    levels = [0.1, 0.1, vdd - 0.1, 0.35, 0.85, 0.6]
    pwl = sb.dc_pwl(levels)
    t0, t1 = sb.t_start(2), sb.t_start(6)
    tstop = t1 + 2.0
    out = sb.converter_run(e, "power", pwl, tstop,
                           meas=[f"meas tran idda avg i(Vdda) from={t0:.3f}n to={t1:.3f}n"])
    m = sb.measures(out)
    got = sb.codes(out)
    if sum(1 for c in got if c[2]) < 3:
        raise sb.BenchError("the converter gave fewer than three valid codes")
    for t, c, v in got:
        print(f"# code {c} valid {v} at {t:.1f} ns")
    # R12, its own deck (nominal, so nothing is shared but the corner): the detector alone,
    # V_SW from a DC sweep, then parked there for two cycles (an Icarus controller can run
    # only once in an ngspice session, so the sweep cannot share the converter's run)
    det = ["Vdet vddet 0 {vdd}", "Vpark vpark 0 0.6", "Vz z 0 0",
           f"Vclk clksrc 0 pulse(0 {{vdd}} {sb.PERIOD_NS / 2 - 0.1:.4f}n 0.2n 0.2n "
           f"{sb.PERIOD_NS / 2 - 0.2:.4f}n {sb.PERIOD_NS:.4f}n)",
           "Vddd vddd 0 {vdd}", "XBclk clk clksrc vddd 0 sg13g2_buf_1",
           # range_det's schematic (the drawn core is extracted flat, so it has no subcircuit)
           sb._inline("ip/range_det.spice"),
           "XDP vpark clk z z selp vddet 0 range_det",
           ".control", "set num_threads=1",
           f"dc Vpark {0.35 * vdd:.4f} {0.65 * vdd:.4f} 0.25m",
           f"meas dc vsw_v when v(xdp.det)={vdd / 2:.4f} cross=1",
           "alter Vpark dc = $&vsw_v",
           f"tran 0.1n {3 * sb.PERIOD_NS:.3f}n",
           f"meas tran idet avg i(Vdet) from={sb.PERIOD_NS:.3f}n to={3 * sb.PERIOD_NS:.3f}n",
           ".endc"]
    out2 = sb.run(e, "power_det", sb.deck(e, "power_det", "\n".join(det)))
    m.update(sb.measures(out2))
    for k in ("idda", "idet", "vsw_v"):
        if k not in m:
            raise sb.BenchError(f"measure {k} missing")
    print(f"vsw_mv = {m['vsw_v'] * 1e3:.4g}")
    print(f"det_park_uw = {-m['idet'] * vdd * 1e6:.4g}")
    print(f"power_uw = {-m['idda'] * vdd * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except sb.BenchError as err:
        print(f"power: {err}", file=sys.stderr)
        sys.exit(1)
