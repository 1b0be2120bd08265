#!/usr/bin/env python3
"""Logic testbenches in Icarus: reset, lock around a behavioural line, sequencer."""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE_DIR = os.path.join(ROOT, "tests", "cases")
TIMEOUT = 600

BENCHES = {
    "reset": "tb_reset",
    "lock": "tb_lock",
    "seq": "tb_seq",
}


def lock_cases():
    """Lock cases as (name, plusargs)."""
    cases = []
    rates = (("fast", 0, 41), ("slow", 1, 100))

    # R17: k near the doubling search's failing band at 60 % duty, also with the
    # intercept that F at mid-scale adds taken out of the line
    for rate, slow, intercept in rates:
        for k in ("0.695", "0.70", "0.745"):
            cases.append((f"r17_{rate}_k{k}", [f"+slow={slow}", f"+factor={k}", "+duty=0.6"]))
            cases.append((f"r17_{rate}_k{k}_c{intercept - 4}",
                          [f"+slow={slow}", f"+factor={k}", "+duty=0.6", f"+intercept={intercept - 4}"]))

    # R11: ends of the corner factor
    for rate, slow, _ in rates:
        for k in ("0.62", "1.7"):
            cases.append((f"r11_{rate}_k{k}", [f"+slow={slow}", f"+factor={k}"]))

    # Ends of the corner factor that the range bench measured on the built cell
    for rate, slow, _ in rates:
        for k in ("0.72", "1.44"):
            cases.append((f"cell_{rate}_k{k}", [f"+slow={slow}", f"+factor={k}"]))
            for sign in ("+", "-"):
                cases.append((f"cell_{rate}_k{k}_drift{sign}",
                              [f"+slow={slow}", f"+factor={k}", f"+drift={sign}0.4", "+hold=6000",
                               "+wakes=1"]))

    # R9: ends of the CLK duty cycle
    for rate, slow, _ in rates:
        for duty in ("0.4", "0.6"):
            cases.append((f"r9_{rate}_duty{duty}", [f"+slow={slow}", "+factor=1.0", f"+duty={duty}"]))

    # Sweeps of k at every duty cycle, and with a lighter and a heavier fixed load
    for rate, slow, intercept in rates:
        for duty in ("0.4", "0.5", "0.6"):
            cases.append((f"sweep_{rate}_duty{duty}",
                          [f"+slow={slow}", "+factor=0.6", "+sweep_to=1.75", "+sweep_step=0.01",
                           f"+duty={duty}", "+hold=40"]))
        for line in (intercept * 3 // 4, intercept * 5 // 4):
            cases.append((f"sweep_{rate}_duty0.6_c{line}",
                          [f"+slow={slow}", "+factor=0.6", "+sweep_to=1.75", "+sweep_step=0.01",
                           "+duty=0.6", "+hold=40", f"+intercept={line}"]))

    # R8: comparator offset band of +-25 ps, some wakes must lock on a split pair
    for rate, slow, _ in rates:
        cases.append((f"r8_{rate}_offset25",
                      [f"+slow={slow}", "+factor=0.6", "+sweep_to=1.75", "+sweep_step=0.01",
                       "+offset=0.025", "+hold=100", "+need_split=1"]))

    # R13: drift after lock until F holds at its end, at 0.4 of the tracking speed at the
    # four-cycle read rate (one unit a pair)
    for rate, slow, _ in rates:
        for k in ("0.62", "1.0", "1.7"):
            for sign in ("+", "-"):
                cases.append((f"r13_{rate}_k{k}_drift{sign}",
                              [f"+slow={slow}", f"+factor={k}", f"+drift={sign}0.4", "+hold=6000",
                               "+wakes=1"]))

    # R32: tracking reads every four cycles while pairs agree and every sixteen after a
    # split, with the offset band of R8 splitting pairs and the drift of R13 moving the
    # target out of the band
    for rate, slow, _ in rates:
        for sign in ("+", "-"):
            cases.append((f"r32_{rate}_offset25_drift{sign}",
                          [f"+slow={slow}", "+factor=1.0", "+offset=0.025", f"+drift={sign}0.4",
                           "+hold=6000", "+wakes=1", "+need_rates=1"]))
    return cases


def seq_cases():
    """Sequencer cases as (name, plusargs), with the sampling margin asked in ns."""
    period = 81.38
    return [
        ("seq_duty0.5", ["+duty=0.5", f"+margin={0.24 * period:.2f}"]),
        ("seq_duty0.4", ["+duty=0.4", f"+margin={0.24 * period:.2f}"]),
        ("seq_duty0.6", ["+duty=0.6", f"+margin={0.14 * period:.2f}"]),
        ("seq_lead1.5", ["+lead=1.5", f"+margin={0.18 * period:.2f}"]),
        ("seq_lead2.5", ["+lead=2.5", f"+margin={0.18 * period:.2f}"]),
    ]


CASES = [("reset", "reset", [])]
CASES += [(name, "lock", args) for name, args in lock_cases()]
CASES += [(name, "seq", args) for name, args in seq_cases()]

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def parse(text):
    """Figures and verdict of one bench's output. Raises ValueError on a missing or garbled end."""
    figures = {}
    results = []
    failed_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("RESULT"):
            results.append(line)
        elif line.startswith("FAIL"):
            failed_lines += 1
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line}") from None
    if len(results) != 1 or results[0] not in ("RESULT PASS", "RESULT FAIL"):
        raise ValueError(f"expected one RESULT PASS or RESULT FAIL line, found {results}")
    if "failures" not in figures:
        raise ValueError("no failures figure")
    failures = figures["failures"]
    if failures != int(failures) or failures < 0:
        raise ValueError(f"garbled failure count {failures}")
    passed = results[0] == "RESULT PASS"
    unknowns = int(figures.get("reset_unknowns", 0))
    counted = failures + unknowns > 0
    if passed == counted or counted != (failed_lines > 0):
        raise ValueError(f"{results[0]} disagrees with {int(failures)} failures, {unknowns} unknowns, "
                         f"{failed_lines} FAIL lines")
    return {"passed": passed, "failures": int(failures), "figures": figures}


def tally(outcomes):
    """Unknown outputs of the reset bench, and every other failure, from {case: (bench, parsed)}."""
    if "reset" not in outcomes:
        raise ValueError("no reset bench among the outcomes")
    unknowns = int(outcomes["reset"][1]["figures"].get("reset_unknowns", -1))
    if unknowns < 0:
        raise ValueError("the reset bench printed no reset_unknowns")
    failures = sum(parsed["failures"] for _, parsed in outcomes.values())
    cycles = {}
    for name, (bench, parsed) in outcomes.items():
        if bench != "lock":
            continue
        rate = "slow" if "_slow" in name else "fast"
        value = int(parsed["figures"].get("lock_cycles", 0))
        cycles[rate] = max(cycles.get(rate, 0), value)
    return unknowns, failures, cycles


def sources():
    return sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))


def compile_bench(bench, folder):
    """Compile one testbench with the RTL. Raises RuntimeError when Icarus fails."""
    top = BENCHES[bench]
    target = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", target, "-s", top] + sources()
    command.append(os.path.join(CASE_DIR, f"{top}.sv"))
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    errors = [line for line in done.stderr.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors or not os.path.exists(target):
        raise RuntimeError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return target


def run_case(program, args):
    """Run one compiled testbench. Raises RuntimeError when it does not finish."""
    done = subprocess.run(["vvp", "-n", program] + list(args), capture_output=True, text=True,
                          timeout=TIMEOUT)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "tests")
    os.makedirs(folder, exist_ok=True)

    # Compile each testbench once
    programs = {}
    for bench in BENCHES:
        print(f"compiling {BENCHES[bench]}", flush=True)
        programs[bench] = compile_bench(bench, folder)

    # Run every case, keeping each output beside the programs
    outcomes = {}
    for number, (name, bench, args) in enumerate(CASES, 1):
        text = run_case(programs[bench], args)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            log.write(text)
        parsed = parse(text)
        outcomes[name] = (bench, parsed)
        cycles = parsed["figures"].get("lock_cycles")
        extra = f", lock at cycle {int(cycles)} at worst" if cycles is not None else ""
        print(f"case {number} of {len(CASES)} {name}: {'pass' if parsed['passed'] else 'FAIL'}"
              f"{extra}", flush=True)
        if not parsed["passed"]:
            for line in text.splitlines():
                if line.startswith("FAIL"):
                    print(f"  {name}: {line}", flush=True)

    unknowns, failures, cycles = tally(outcomes)
    for rate in sorted(cycles):
        print(f"lock_cycles_{rate} = {cycles[rate]}")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"logic bench cannot run: {problem}", file=sys.stderr)
        sys.exit(1)
