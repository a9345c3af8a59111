"""The netlists carry the sizes that sizing/size.py prints from the budgets and kit tables."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(*args):
    return subprocess.run([sys.executable, "sizing/size.py", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_netlists_hold_the_sizing_output():
    r = run("--check")
    assert r.returncode == 0, r.stdout + r.stderr
    figs = dict(l.split(" = ") for l in r.stdout.splitlines() if " = " in l and not l.startswith("#"))
    # the input pairs meet their share of the offset budget, and no more than needed
    for k in ("nand3_in_sigma_mv", "nor3_in_sigma_mv"):
        assert 1.3 < float(figs[k]) <= 1.5
    # the unit capacitor gives C_tot inside the plan's 6 to 10 pF
    assert 6.0 <= float(figs["c_tot_pf"]) <= 10.0
    # the table of the kit is of the right order: 10 to 14 fF of gate per um^2
    assert 8.0 < float(figs["cox_ff_per_um2"]) < 16.0


def test_check_catches_a_changed_netlist(tmp_path):
    """A netlist that differs from the sizing output fails the check (copy of the tree)."""
    import shutil
    dst = tmp_path / "p"
    shutil.copytree(os.path.join(ROOT, "ip"), dst / "ip")
    shutil.copytree(os.path.join(ROOT, "sizing"), dst / "sizing")
    f = dst / "ip" / "cmp_nand3.spice"
    txt = f.read_text()
    assert "XM1a mp vin tail vssa sg13_lv_nmos w=14u l=0.5u" in txt
    f.write_text(txt.replace("XM1a mp vin tail vssa sg13_lv_nmos w=14u l=0.5u",
                             "XM1a mp vin tail vssa sg13_lv_nmos w=13.5u l=0.5u"))
    r = subprocess.run([sys.executable, "sizing/size.py", "--check"], cwd=dst,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "DIFFERS" in r.stdout
