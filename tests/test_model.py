"""Known answers of the real-number line model in Icarus."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_line_model(tmp_path):
    program = str(tmp_path / "tb_model.vvp")
    sources = [os.path.join(ROOT, "model", "bugtick_line.sv"),
               os.path.join(ROOT, "tests", "cases", "tb_model.sv")]
    print("compiling tb_model", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "tb_model"] + sources,
                   check=True, timeout=120)
    print("running tb_model", flush=True)
    done = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert "RESULT PASS" in lines and "failures = 0" in lines
    assert not [line for line in lines if line.startswith("FAIL")]
