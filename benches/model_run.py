#!/usr/bin/env python3
"""Characterize one delay cell, fit the line model, and wake the model with the controller."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIODS = (81.38e-9, 162.76e-9)
TIMEOUT = 1800

# Codes of one cell at each rate: (coarse, fine, vernier). The first five fit the cell's
# affine delay, the last adds the vernier unit to the fourth.
POINTS = ((0, 0, 0), (127, 0, 0), (0, 63, 0), (64, 32, 0), (32, 16, 0), (64, 32, 1))
FIT_POINTS = 5

POINT = re.compile(r"^point (\d) (\d+) (\d+) (\d) delay = (\S+)$")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class BenchError(Exception):
    pass


def cell_circuit():
    """The range bench's circuit: the cell under test driven and loaded as in the array."""
    with open(os.path.join(ROOT, "benches", "range.sp")) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".save"):
            return "\n".join(body)
        if not line.startswith(".options"):
            body.append(line)
    raise BenchError("benches/range.sp has no .save line to end its circuit")


def characterization_deck(header, netlist, vdd):
    """A deck that times the cell at every point, both rates, at the crossing of its P and N."""
    control = ["set num_threads=1", "option num_threads=1"]
    for slow in (0, 1):
        width = 120e-9 * (1 + slow)
        for coarse, fine, vernier in POINTS:
            control += [
                f"alterparam slow = {slow}",
                f"alterparam coarse = {coarse}",
                f"alterparam fine = {fine}",
                f"alterparam width = {width:.4e}",
                "reset",
                f"alter vv1 dc = {vdd * vernier}",
                f"tran 0.2n {2e-9 + 2 * width:.4e}",
                "let din = v(t0p)-v(t0n)",
                "let dout = v(t1p)-v(t1n)",
                "meas tran infirst when din=0 cross=1",
                "meas tran outfirst when dout=0 cross=1",
                "meas tran insecond when din=0 cross=2",
                "meas tran outsecond when dout=0 cross=2",
                "let delay = ((outfirst-infirst)+(outsecond-insecond))/2",
                f"echo point {slow} {coarse} {fine} {vernier} delay = $&delay",
            ]
    return "\n".join(["* bugtick model characterization", f".include {header}", f".include {netlist}",
                      ".options num_threads=1", cell_circuit(), ".control"] + control + [".endc", ".end", ""])


def parse_points(text):
    """Delays by (slow, coarse, fine, vernier). Raises BenchError on a missing or garbled point."""
    delays = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            key = tuple(int(value) for value in match.groups()[:4])
            try:
                delays[key] = float(match.group(5))
            except ValueError:
                raise BenchError(f"garbled delay: {line}") from None
    for slow in (0, 1):
        for coarse, fine, vernier in POINTS:
            key = (slow, coarse, fine, vernier)
            if key not in delays:
                raise BenchError(f"no delay for point {key}")
            if not 0 < delays[key] < 1e-6:
                raise BenchError(f"delay {delays[key]} s at point {key} is not a cell delay")
    return delays


def fit(delays, slow):
    """Intercept, coarse step, fine step and vernier unit (s), and the largest fit error in % of T/8."""
    rows = [(1.0, coarse, fine) for coarse, fine, _ in POINTS[:FIT_POINTS]]
    measured = np.array([delays[(slow, coarse, fine, 0)] for coarse, fine, _ in POINTS[:FIT_POINTS]])
    solution, *_ = np.linalg.lstsq(np.array(rows), measured, rcond=None)
    error = np.max(np.abs(np.array(rows) @ solution - measured)) / (PERIODS[slow] / 8) * 100
    coarse, fine, _ = POINTS[-1]
    vernier = delays[(slow, coarse, fine, 1)] - delays[(slow, coarse, fine, 0)]
    return {"intercept": solution[0], "coarse": solution[1], "fine": solution[2], "vernier": vernier,
            "fit_error_pct": float(error)}


def run(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    with open(os.path.join(folder, log_name), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log_name}")
    return done.stdout


def wake_model(folder, cells, slow):
    """Wake the model with the RTL logic in Icarus; returns its figures."""
    defines = []
    for rate, values in (("FAST", cells[0]), ("SLOW", cells[1])):
        defines += [f"-Pbugtick_model_wake.INTERCEPT_{rate}={values['intercept'] * 1e9:.6f}",
                    f"-Pbugtick_model_wake.COARSE_{rate}={values['coarse'] * 1e9:.6f}",
                    f"-Pbugtick_model_wake.FINE_{rate}={values['fine'] * 1e9:.6f}",
                    f"-Pbugtick_model_wake.VERN_{rate}={values['vernier'] * 1e9:.6f}"]
    program = os.path.join(folder, "model_wake.vvp")
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")))
    sources += [os.path.join(ROOT, "model", "bugtick_line.sv"), os.path.join(ROOT, "benches", "bugtick_model_wake.sv")]
    run(["iverilog", "-g2012", "-o", program, "-s", "bugtick_model_wake"] + defines + sources, folder,
        "iverilog.log")
    text = run(["vvp", "-n", program, f"+slow={slow}"], folder, f"model_wake_{slow}.log")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "wake_us" not in figures or "lock_error_pct" not in figures:
        raise BenchError(f"the model's wake run printed no wake_us or lock_error_pct (slow={slow})")
    return figures


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V", flush=True)

    # Time one cell at every point
    deck = os.path.join(folder, "characterization.sp")
    with open(deck, "w") as handle:
        handle.write(characterization_deck(header, netlist, vdd))
    print("simulating the delay cell at %d points" % (2 * len(POINTS)), flush=True)
    text = run(["ngspice", "-b", deck], folder, "characterization.log")
    delays = parse_points(text)

    # Fit each rate
    cells = [fit(delays, slow) for slow in (0, 1)]
    for slow, values in enumerate(cells):
        rate = ("fast", "slow")[slow]
        print(f"{rate} rate: intercept {values['intercept'] * 1e9:.4f} ns, coarse step "
              f"{values['coarse'] * 1e12:.2f} ps, fine step {values['fine'] * 1e12:.2f} ps, vernier unit "
              f"{values['vernier'] * 1e12:.2f} ps", flush=True)

    # Wake the model at each rate
    figures = {f"fit_error_{('fast', 'slow')[slow]}_pct": cells[slow]["fit_error_pct"] for slow in (0, 1)}
    for slow in (0, 1):
        rate = ("fast", "slow")[slow]
        print(f"waking the model at the {rate} rate", flush=True)
        woken = wake_model(folder, cells, slow)
        figures[f"wake_{rate}_us"] = woken["wake_us"]
        figures[f"lock_error_{rate}_pct"] = woken["lock_error_pct"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as problem:
        print(f"model bench cannot run: {problem}", file=sys.stderr)
        sys.exit(1)
