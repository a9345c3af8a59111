"""vlo: the V_LO gate's threshold and the converter's codes next to it (review F4; `make vlo`,
outside CI).

1. V_LO on the core alone (the netlist signoff gives: extracted unless --schematic): a DC
   sweep of vdac, up and then down, with clk high (the latches in reset; the V_LO gate is
   static logic on vdac); V_LO up and down are where lob crosses VDD / 2. (The sweep's supply
   current is not read: at the Schmitt trigger's snap the DC solution lands on a point between
   its two states, 64 uA at tt, which no transient holds.)
2. Free conversions (the converter, controller in the loop, lean = 1, trim 16) at
   V_LO + (-3, -2, -1, 0, 1, 2, 3) mV (V_LO the mean of up and down), with a level 20 mV
   below and above as anchors: each code against the line fitted on these nine levels, and
   VDDA's mean current over each level's conversion. The SAR parks vdac next to vin, so
   these conversions hold vdac at V_LO for their last decisions.
Prints vlo_up_mv, vlo_dn_mv, the codes and their residues (err_lsb is the worst),
and idda_max_ua (the largest mean current of a conversion).
`forced.py` imports vlo_dc() for its first level, V_LO + 20 mV.
"""
import sys

import snorad_bench as sb
sys.path.insert(0, sb.ROOT)
from measure import fit  # noqa: E402

STEPS_MV = (-20, -3, -2, -1, 0, 1, 2, 3, 20)


def vlo_dc(e, name="vlo_dc"):
    """(V_LO up, V_LO down) in V."""
    body = "\n".join([
        "Vdda vdda 0 {vdd}", "Vclk clk 0 {vdd}", "Vvin vin 0 0.6", "Vvdk vdk 0 0.6",
        "Vdac top 0 0.15", "Vfn fnand 0 0", "Vfr fnor 0 0", "Vt4 tr4 0 {vdd}",
        *[f"Vt{b} tr{b} 0 0" for b in range(4)],
        "XC vin vdk top clk tr4 tr3 tr2 tr1 tr0 fnand fnor dout sel dnand dnor vdda 0 cmp_core",
        ".control", "set num_threads=1",
        "dc vdac 0.15 0.55 0.25m", f"let h = {e['vdd'] / 2:.6f}",
        "meas dc vlo_up when v(xc.lob)=$&h rise=1",
        "dc vdac 0.55 0.15 -0.25m", f"let h = {e['vdd'] / 2:.6f}",
        "meas dc vlo_dn when v(xc.lob)=$&h fall=1",
        ".endc"])
    out = sb.run(e, name, sb.deck(e, name, body))
    m = sb.measures(out)
    try:
        return m["vlo_up"], m["vlo_dn"]
    except KeyError as err:
        raise sb.BenchError(f"{name}: {err} not measured (lob never crossed VDD / 2?)")


def main():
    e = sb.env()
    up, dn = vlo_dc(e)
    print(f"vlo_up_mv = {up * 1e3:.4g}")
    print(f"vlo_dn_mv = {dn * 1e3:.4g}")
    mid = (up + dn) / 2
    lv = [mid + s * 1e-3 for s in STEPS_MV]
    warm = 2
    meas = []
    for i in range(len(lv)):
        t0 = sb.t_start(warm + i)
        meas.append(f"meas tran idda{i} avg i(vdda) from={t0:.3f}n "
                    f"to={t0 + sb.CYCLES * sb.PERIOD_NS:.3f}n")
    res, out = sb.dc_run(e, "vlo_conv", lv, warmup=warm, meas=meas)
    codes = [c for _, c in res]
    m = sb.measures(out)
    gain, offset = fit.fit_line(lv, codes)
    errs = fit.errors_lsb(lv, codes, gain, offset)
    cur = []
    for i, (v, c, er) in enumerate(zip(lv, codes, errs)):
        ia = -m[f"idda{i}"]
        cur.append(ia)
        print(f"# vin V_LO {STEPS_MV[i]:+d} mV ({v:.4f} V): code {c}, residue {er:+.3f} LSB, "
              f"VDDA {ia * 1e6:.2f} uA")
    print(f"idda_max_ua = {max(cur) * 1e6:.4g}")
    print(f"err_lsb = {abs(fit.worst(errs)):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sb.BenchError, fit.FitError) as err:
        print(f"vlo: {err}", file=sys.stderr)
        sys.exit(1)
