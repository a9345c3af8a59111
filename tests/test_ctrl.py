"""rtl/snorad_ctrl.sv in Icarus against an ideal comparator and DAC (tests/tb_ctrl.sv):
valid after reset, DC codes, a falling ramp leaning within its bound, and the channel rule."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_controller_bench(tmp_path):
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "tests/tb_ctrl.sv",
                    "rtl/snorad_ctrl.sv"], cwd=ROOT, check=True)
    r = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    m = re.search(r"^checks (\d+) failed (\d+)$", r.stdout, re.M)
    assert m, r.stdout[-2000:]
    fails = [l for l in r.stdout.splitlines() if " FAIL" in l]
    assert int(m.group(1)) >= 24 and int(m.group(2)) == 0, "\n".join(fails)
