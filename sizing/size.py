"""SNORAD first-cut sizing: the sizes of the latch input devices, the DAC's unit capacitor and
the bottom-plate drivers, printed from the plan's budgets and from tables drawn from the kit
with ngspice (IHP SG13G2, sg13_lv devices, cap_cmim).

Tables (each a small ngspice run in a scratch folder):
  cox   gate capacitance per um^2 of an sg13_lv device in inversion (tt), from an AC run;
  cmim  cap_cmim capacitance: area and perimeter terms from two plates (tt and cap wcs);
  rdrv  large-signal settling of a 1 um wide sg13_lv NMOS and PMOS driver onto a 1 pF plate
        at slow (ss, 1.08 V, -40 C): the time to 1/1280 of the swing, as ns * um / pF.
The kit's Pelgrom constants are read from its mismatch model file.

Rules (the plan's budgets, architecture.md):
  input devices   pair sigma sqrt(2) A_VT / sqrt(W L) <= 1.48 mV of the 1.8 mV a path (the
                  non-input devices get 1.04 mV, summed in squares: review E2); L is a
                  design choice of the shared-tail latches (short and wide, so that the
                  inputs stay near weak inversion for pre-gain and still conduct at V_SW at
                  slow: NAND3 0.5 um, NOR3 0.25 um); W per finger rounded up to 0.25 um,
                  two fingers a side (ABBA). The latches' other sizes (tail, integration
                  capacitors, cross devices) come from the contribution runs (make contrib)
                  and the latch benches, not from this script;
  unit capacitor  vdac load p <= 4.5 % (5 % less 0.5 % held for extraction): C_tot >=
                  (comparator gates on vdac + estimated top-plate wire) / 0.045, with the
                  gates taken as Cox * gate area of the vdac-side inputs and detectors;
                  square unit, side rounded up to 0.1 um;
  drivers         the worst trial step (164 units, the first trial after reset) settles to
                  0.1 LSB: tau <= 14 ns / ln(1640) on every plate; the MSB's last stage gets
                  half that resistance (R_eff = tau / C_plate at cap wcs); its NMOS width
                  (whole um, rounded up) from the rdrv table, the PMOS 2.75 times it
                  (equal large-signal settling at ss); other bits scaled by weight.
Prints "name = value" lines; `--check` compares them with the netlists in ip/ and exits 1 on
any difference (tests/test_sizing.py runs it).
"""
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = os.path.join(PDK_ROOT, "ihp-sg13g2")
if not PDK_ROOT or not os.path.isdir(PDK):
    sys.exit(f"size.py: PDK_ROOT ({PDK_ROOT or 'unset'}) holds no ihp-sg13g2 kit")
MODELS = os.path.join(PDK, "libs.tech/ngspice/models")
OSDI = os.path.join(PDK, "libs.tech/ngspice/osdi")

SIGMA_PAIR_MV = 1.48
L_NAND_UM, L_NOR_UM = 0.5, 0.25
P_MAX = 0.045
WIRE_TOP_FF = 100.0          # estimated routing over the array's top plate (cdac)
DET_GATE_UM2 = 3 * 0.15 * 1.0 * 2   # range detector and V_LO gate: three 0.15 x 1 um each
T_SETTLE_NS, STEP_UNITS = 14.0, 164


class SizingError(RuntimeError):
    pass


def pelgrom():
    """A_VT (mV um) of sg13_lv NMOS and PMOS from the kit's mismatch file."""
    path = os.path.join(MODELS, "sg13g2_moslv_mismatch.lib")
    txt = open(path).read()
    out = {}
    for dev in ("nmos", "pmos"):
        m = re.search(rf"sg13g2_lv_{dev}_delvto_mm\s*=\s*([\d.eE+-]+)", txt)
        if not m:
            raise SizingError(f"no delvto_mm for {dev} in {path}")
        out[dev] = float(m.group(1)) * 1e3
    return out


def ngspice(deck, corner):
    lib = {"tt": ("mos_tt", "cap_typ", 27, 1.2), "slow": ("mos_ss", "cap_wcs", -40, 1.08)}[corner]
    head = (f"* sizing table\n.lib {MODELS}/cornerMOSlv.lib {lib[0]}\n"
            f".lib {MODELS}/cornerCAP.lib {lib[1]}\n.temp {lib[2]}\n.param vdd={lib[3]}\n")
    with tempfile.TemporaryDirectory() as d:
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n" + "".join(
                f"osdi {OSDI}/{o}.osdi\n" for o in ("psp103", "psp103_nqs", "r3_cmc")))
        with open(os.path.join(d, "t.sp"), "w") as f:
            f.write(head + deck + "\n.end\n")
        p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, text=True)
    out = p.stdout + p.stderr
    vals = dict((k.lower(), float(v)) for k, v in
                re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", out, re.M))
    if p.returncode != 0 or re.search(r"\berror\b", out, re.I):
        raise SizingError("ngspice failed:\n" + out[-2000:])
    return vals


def table_cox():
    """fF per um^2 of gate, NMOS 10 x 10 um at Vgs 0.6 V (inversion), from the AC current."""
    deck = ("Vg g 0 dc 0.6 ac 1\nX1 0 g 0 0 sg13_lv_nmos w=10u l=10u\n"
            ".control\nac lin 1 1meg 1meg\nlet cgg = abs(imag(i(Vg)))/(2*3.14159265*1e6)\n"
            "print cgg\n.endc")
    return ngspice(deck, "tt")["cgg"] * 1e15 / 100.0


def table_cmim(corner="tt"):
    """Area (fF/um^2) and perimeter (fF/um) terms of cap_cmim from two square plates."""
    deck = ("Va a 0 dc 0 ac 1\nX1 a 0 cap_cmim w=10u l=10u\nVb b 0 dc 0 ac 1\n"
            "X2 b 0 cap_cmim w=5u l=5u\n.control\nac lin 1 1meg 1meg\n"
            "let c1 = abs(imag(i(Va)))/(2*3.14159265*1e6)\n"
            "let c2 = abs(imag(i(Vb)))/(2*3.14159265*1e6)\n"
            "print c1 c2\n.endc")
    v = ngspice(deck, corner)
    c1, c2 = v["c1"] * 1e15, v["c2"] * 1e15
    # c = a s^2 + 4 p s at s = 10 and 5
    p = (c1 - 4 * c2) / (40 - 80)
    a = (c1 - 40 * p) / 100
    return a, p


def table_rdrv():
    """ns * um / pF to settle a plate to 1/1280 of the swing, 1 um NMOS and PMOS, slow."""
    deck = ("Vdd vdd 0 {vdd}\nVi i 0 pulse({vdd} 0 1n 50p 50p 100n 200n)\n"
            "Vj j 0 pulse(0 {vdd} 1n 50p 50p 100n 200n)\n"
            "XN o j 0 0 sg13_lv_nmos w=1u l=0.13u\nC1 o 0 1p ic={vdd}\n"
            "XP q i vdd vdd sg13_lv_pmos w=1u l=0.13u\nC2 q 0 1p ic=0\n"
            ".tran 10p 100n uic\n.control\nrun\n"
            "meas tran tn when v(o)={1.08/1280} fall=1\n"
            "meas tran tp when v(q)={1.08-1.08/1280} rise=1\n.endc")
    v = ngspice(deck, "slow")
    return (v["tn"] - 1e-9) * 1e9, (v["tp"] - 1e-9) * 1e9


def sizes():
    a_vt = pelgrom()
    out = {}
    for name, dev, l in (("nand3_in", "nmos", L_NAND_UM), ("nor3_in", "pmos", L_NOR_UM)):
        wl = 2 * (a_vt[dev] / SIGMA_PAIR_MV) ** 2
        wf = math.ceil(wl / l / 2 / 0.25 - 1e-9) * 0.25
        out[f"{name}_w_um"] = wf
        out[f"{name}_l_um"] = l
        out[f"{name}_sigma_mv"] = math.sqrt(2) * a_vt[dev] / math.sqrt(2 * wf * l)
    cox = table_cox()
    gate_um2 = 2 * out["nand3_in_w_um"] * L_NAND_UM + 2 * out["nor3_in_w_um"] * L_NOR_UM \
        + DET_GATE_UM2
    c_gate = cox * gate_um2
    c_tot = (c_gate + WIRE_TOP_FF) / P_MAX
    a, p = table_cmim("tt")
    cu = c_tot / 256
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * cu)) / (2 * a)
    side = math.ceil(side / 0.1 - 1e-9) * 0.1
    out["cox_ff_per_um2"] = cox
    out["vdac_gate_ff"] = c_gate
    out["unit_cap_side_um"] = round(side, 2)
    out["unit_cap_ff"] = a * side * side + 4 * p * side
    out["c_tot_pf"] = 256 * out["unit_cap_ff"] / 1e3
    aw, pw = table_cmim("slow")
    c_msb_pf = 110 * (aw * side * side + 4 * pw * side) / 1e3
    tau = T_SETTLE_NS / math.log(STEP_UNITS * 10)
    tn, tp = table_rdrv()
    # the table's settling to 1/1280 is ln(1280) time constants: R*W (kOhm um) of a 1 um driver
    rw_n = tn / math.log(1280)
    r_eff = tau / c_msb_pf                      # kOhm allowed on the MSB plate
    wn = math.ceil(rw_n / (r_eff / 2) - 1e-9)   # the last stage at half of it, whole um
    out["drv_msb_tau_ns"] = tau
    out["drv_msb_r_eff_kohm"] = r_eff
    out["drv_msb_n_w_um"] = float(wn)
    out["drv_msb_p_w_um"] = 2.75 * wn
    out["drv_table_n_ns_um_per_pf"] = tn
    out["drv_table_p_ns_um_per_pf"] = tp
    return out


def netlist_sizes():
    """The same sizes as the netlists carry them."""
    def dev(path, name):
        txt = open(os.path.join(ROOT, path)).read()
        m = re.search(rf"^{name}\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", txt, re.M)
        if not m:
            raise SizingError(f"{path}: no device {name}")
        return float(m.group(1)), float(m.group(2))
    n = dev("ip/cmp_nand3.spice", "XM1a")
    r = dev("ip/cmp_nor3.spice", "XM1a")
    c = re.search(r"cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u",
                  open(os.path.join(ROOT, "ip/cdac.spice")).read())
    dn = dev("ip/dac_drv.spice", "XN2_9")
    dp = dev("ip/dac_drv.spice", "XP2_9")
    return {"nand3_in_w_um": n[0], "nand3_in_l_um": n[1], "nor3_in_w_um": r[0],
            "nor3_in_l_um": r[1], "unit_cap_side_um": float(c.group(1)),
            "drv_msb_n_w_um": dn[0], "drv_msb_p_w_um": dp[0]}


def main(argv):
    try:
        s = sizes()
        for k, v in s.items():
            print(f"{k} = {v:.4g}")
        if "--check" in argv:
            net = netlist_sizes()
            bad = [k for k, v in net.items() if abs(v - s[k]) > 1e-6]
            for k in net:
                print(f"# {k}: sizing {s[k]:.4g}, netlist {net[k]:.4g}"
                      + ("  DIFFERS" if k in bad else ""))
            if bad:
                return 1
    except (SizingError, OSError, subprocess.TimeoutExpired) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
