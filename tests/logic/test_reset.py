"""Reset test of the logic in plain Icarus (no cocotb): every output of gigdq_logic is 0 or 1 at
every clk125 and ld edge after reset, in mission mode, through power-down and back
(tests/logic/tb_reset.sv). A missing tool or a failed build fails the test."""
import glob
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_no_x_or_z_after_reset(tmp_path):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    assert sources, "no rtl/*.sv"
    tb = [os.path.join(ROOT, "tests", "logic", f) for f in ("tb_gigdq.sv", "tb_reset.sv")]
    vvp = str(tmp_path / "reset.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", vvp, "-s", "tb_reset"] + sources + tb,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=tmp_path)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "PASS:" in out and "FAIL" not in out, out
