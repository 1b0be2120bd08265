"""The wake bench's frame source around the real-number line model in Icarus."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("slow", [0, 1])
def test_frames_follow_lock(tmp_path, slow):
    program = str(tmp_path / "tb_wake_frames.vvp")
    rtl = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")))
    sources = rtl + [os.path.join(ROOT, "benches", "bugtick_wake_frames.sv"),
                     os.path.join(ROOT, "model", "bugtick_line.sv"),
                     os.path.join(ROOT, "tests", "cases", "tb_wake_frames.sv")]
    print("compiling tb_wake_frames", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", program, "-s", "tb_wake_frames"] + sources,
                   check=True, timeout=120)
    print("running tb_wake_frames, slow=%d" % slow, flush=True)
    done = subprocess.run(["vvp", "-n", program, "+slow=%d" % slow], capture_output=True, text=True,
                          timeout=120)
    print(done.stdout)
    lines = done.stdout.splitlines()
    assert done.returncode == 0
    assert "RESULT PASS" in lines and "failures = 0" in lines
    assert len([line for line in lines if line.startswith("frame ")]) == 12
