#!/usr/bin/env python3
# Bugtick logic flow
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"

FIGURES = [
    "power_uw",
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "route_violations",
    "antenna_violations",
]

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def parse_figures(text):
    """Figures printed by the report script as 'figure NAME VALUE'."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def json_block(text, name):
    """The JSON text between NAME_json_begin and NAME_json_end."""
    match = re.search(rf"^{name}_json_begin$(.*?)^{name}_json_end$", text, re.S | re.M)
    if not match:
        raise FlowError(f"no {name} power report")

    # Keep the backslashes of escaped bus names as text
    return json.loads(match.group(1).replace("\\", "\\\\"))


def total_power_w(report):
    """Total power of a design report, in watts."""
    return float(report["Total"]["total"])


def leakage_power_w(report):
    """Summed leakage of an instance report, in watts."""
    if not report:
        raise FlowError("the instance power report is empty")
    return sum(float(entry["leakage"]) for entry in report)


def count_drc(text):
    """Violations listed in the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def run(command, log, env):
    print(f"flow: {' '.join(str(word) for word in command[:3])} ... (log {log})", file=sys.stderr, flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=log.parent)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with {result.returncode}, see {log}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    if work == ROOT or ROOT in work.parents and "build" not in work.relative_to(ROOT).parts:
        raise FlowError(f"{work} lies in the repository's sources")
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ)
    env.update(
        TMPDIR="/tmp",
        NUM_CORES="2",
        WORK_HOME=str(work / "orfs"),
        DESIGN_CONFIG=str(FLOW / "config.mk"),
    )
    results = work / "orfs/results/sky130hd/bugtick/base"
    reports = work / "orfs/reports/sky130hd/bugtick/base"

    # Run the stock flow from synthesis to the final layout
    start = time.time()
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={env['DESIGN_CONFIG']}"],
        work / "orfs.log", env)
    print(f"flow: finished in {time.time() - start:.0f} s", file=sys.stderr, flush=True)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Time, count and weigh the routed block
    env.update(BUGTICK_RESULTS=str(results), BUGTICK_SDC=str(FLOW / "constraint.sdc"))
    log = work / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")], log, env)
    text = log.read_text()
    figures = parse_figures(text)

    # Convert power to uW and leakage current to uA at 1.95 V
    figures["power_uw"] = total_power_w(json_block(text, "power")) * 1e6
    figures["power_four_cycle_uw"] = total_power_w(json_block(text, "power_four")) * 1e6
    figures["wake_leakage_ua"] = leakage_power_w(json_block(text, "wake")) / 1.95 * 1e6

    # Count what the router left
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"no DRC report {drc}")
    figures["route_violations"] = count_drc(drc.read_text())

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    for name in FIGURES:
        if name.endswith("_ns") and abs(figures[name]) > UNTIMED_NS:
            raise FlowError(f"{name} is {figures[name]}: no path was timed")

    for name in FIGURES + ["power_four_cycle_uw", "wake_leakage_ua", "cell_count", "flop_count"]:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
