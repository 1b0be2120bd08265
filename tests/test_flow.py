"""Flow script parsing on small reports with known answers."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402

REPORT = """\
Startpoint: PD (input port clocked by clk)
figure setup_slack_slow_ns 7.924015445867244
figure hold_slack_fast_ns -0.0125
figure cell_count 933
figure antenna_violations 0
power_json_begin
{
  "Sequential": {"internal": 3.62e-05, "switching": 1.86e-06, "leakage": 3.30e-07, "total": 3.84e-05},
  "Total": {"internal": 7.89e-05, "switching": 3.30e-05, "leakage": 3.33e-07, "total": 1.12e-04}
}
power_json_end
wake_json_begin
[
{
  "name": "wake/count\\[0\\]$_DFFE_PP0N_",
  "internal": 6.26e-07,
  "switching": 2.59e-08,
  "leakage": 3.12e-08,
  "total": 6.83e-07
}
,
{
  "name": "wake/_23_",
  "internal": 2.82e-07,
  "switching": 3.84e-07,
  "leakage": 5.67e-09,
  "total": 6.72e-07
}
]
wake_json_end
"""

DRC = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net7 PIN/A
    bbox = ( 30.0, 40.0 ) - ( 30.1, 40.2 ) on Layer met2
"""


def test_figures_keep_sign_and_name():
    print("checking figure lines")
    figures = run_flow.parse_figures(REPORT)
    assert figures["setup_slack_slow_ns"] == pytest.approx(7.924015)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0125)
    assert figures["cell_count"] == 933
    assert "Startpoint" not in figures


def test_total_power():
    print("checking the design power report")
    report = run_flow.json_block(REPORT, "power")
    assert run_flow.total_power_w(report) == pytest.approx(1.12e-4)


def test_wake_leakage_with_escaped_names():
    print("checking the instance power report")
    report = run_flow.json_block(REPORT, "wake")
    assert report[0]["name"] == "wake/count\\[0\\]$_DFFE_PP0N_"
    assert run_flow.leakage_power_w(report) == pytest.approx(3.687e-8)


def test_missing_or_empty_reports_fail():
    print("checking that a missing report is an error")
    with pytest.raises(run_flow.FlowError):
        run_flow.json_block("figure cell_count 1\n", "power")
    with pytest.raises(run_flow.FlowError):
        run_flow.leakage_power_w([])


def test_drc_count():
    print("checking the router's DRC report")
    assert run_flow.count_drc(DRC) == 2
    assert run_flow.count_drc("") == 0


def test_no_run_folder_fails(tmp_path):
    print("checking that the script stops without a run folder")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run_flow.py")],
                            env=env, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
