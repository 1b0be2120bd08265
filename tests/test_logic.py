"""Logic testbenches in Icarus, and the parsing of their output."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic_run  # noqa: E402

PASSING = """line: k 1.000, fast rate
wake 1: LOCK at cycle 56, coarse 22 F 291
lock_cycles = 56
lock_error_pct = -0.0154
failures = 0
RESULT PASS
tests/cases/tb_lock.sv:474: $finish called at 7487460 (1ps)
"""

FAILING = """wake 1: LOCK at cycle 67
FAIL 8464.12 ns: wake 1: LOCK at cycle 67, later than 64
FAIL 9000.00 ns: wake 2: LOCK at cycle 66, later than 64
lock_cycles = 67
failures = 2
RESULT FAIL
"""

RESET = """FAIL 12.00 ns: unknown output 0000000x (poll)
FAIL 80.00 ns: output changed while PD is high
reset_unknowns = 3
failures = 1
RESULT FAIL
"""


# Listed misses: cases that fail and stay in. Around the behavioural line with the delay
# cell's measured tt step and intercept, these corner factors need a slow-rate line that no
# code reaches (shorter than T at code 127 with F at 511, or longer than T at code 0). The
# range bench puts the built cell's corners at about 0.72 to 1.44 of its tt step.
OUT_OF_RANGE = "the slow-rate line is out of the code range at this corner factor"
MISSES = {
    "r17_slow_k0.695": OUT_OF_RANGE,
    "r17_slow_k0.695_c96": OUT_OF_RANGE,
    "r17_slow_k0.70_c96": OUT_OF_RANGE,
    "r11_slow_k0.62": OUT_OF_RANGE,
    "r11_slow_k1.7": OUT_OF_RANGE,
    "r13_slow_k0.62_drift+": OUT_OF_RANGE,
    "r13_slow_k0.62_drift-": OUT_OF_RANGE,
    "r13_slow_k1.7_drift+": OUT_OF_RANGE,
    "r13_slow_k1.7_drift-": OUT_OF_RANGE,
}


def case_params():
    for name, bench, args in logic_run.CASES:
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
        yield pytest.param(name, bench, args, id=name, marks=marks)


@pytest.fixture(scope="session")
def programs(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("logic"))
    return {bench: logic_run.compile_bench(bench, folder) for bench in logic_run.BENCHES}


@pytest.mark.parametrize("name,bench,args", list(case_params()))
def test_case(programs, name, bench, args):
    text = logic_run.run_case(programs[bench], args)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    parsed = logic_run.parse(text)
    assert not failed, f"{name}:\n" + "\n".join(failed[:20])
    assert parsed["passed"] and parsed["failures"] == 0, f"{name}: {parsed}"
    if bench == "reset":
        assert parsed["figures"]["reset_unknowns"] == 0


def test_parse_passing():
    parsed = logic_run.parse(PASSING)
    assert parsed["passed"]
    assert parsed["failures"] == 0
    assert parsed["figures"]["lock_cycles"] == 56
    assert parsed["figures"]["lock_error_pct"] == pytest.approx(-0.0154)


def test_parse_failing():
    parsed = logic_run.parse(FAILING)
    assert not parsed["passed"]
    assert parsed["failures"] == 2
    assert parsed["figures"]["lock_cycles"] == 67


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("RESULT PASS\n", ""),
    PASSING.replace("failures = 0\n", ""),
    PASSING.replace("failures = 0", "failures = none"),
    PASSING.replace("failures = 0", "failures = 1.5"),
    PASSING.replace("RESULT PASS", "RESULT PAS"),
    PASSING + "RESULT PASS\n",
    PASSING.replace("failures = 0", "failures = 3"),
    FAILING.replace("FAIL 8", "NOTE 8").replace("FAIL 9", "NOTE 9"),
    FAILING.replace("RESULT FAIL", "RESULT PASS"),
    FAILING.replace("failures = 2", "failures = 0"),
    RESET.replace("RESULT FAIL", "RESULT PASS"),
], ids=["empty", "no result", "no failures", "word count", "fraction", "garbled result",
        "two results", "pass with failures", "failures unlisted", "pass with fail lines", "fail with none",
        "pass with unknowns"])
def test_parse_rejects(text):
    with pytest.raises(ValueError):
        logic_run.parse(text)


def test_tally_sums_and_takes_worst():
    outcomes = {
        "reset": ("reset", logic_run.parse(RESET)),
        "r11_fast_k1.7": ("lock", logic_run.parse(FAILING)),
        "r11_slow_k1.7": ("lock", logic_run.parse(PASSING)),
        "r9_fast_duty0.4": ("lock", logic_run.parse(PASSING)),
    }
    assert logic_run.tally(outcomes) == (3, 3, {"fast": 67, "slow": 56})
    outcomes["r11_fast_k1.7"], outcomes["r9_fast_duty0.4"] = (
        outcomes["r9_fast_duty0.4"], outcomes["r11_fast_k1.7"])
    assert logic_run.tally(outcomes) == (3, 3, {"fast": 67, "slow": 56})


def test_tally_needs_reset():
    with pytest.raises(ValueError):
        logic_run.tally({"r11_fast_k1.7": ("lock", logic_run.parse(PASSING))})
