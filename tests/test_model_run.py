"""The model bench's parsing, fit and model wake on inputs with known answers."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_run  # noqa: E402

# A cell of 5 ns intercept, 120 ps coarse step, 20 ps fine step and 15 ps vernier unit at the
# fast rate, and twice as slow at the slow rate
CELL = ((5e-9, 120e-12, 20e-12, 15e-12), (10e-9, 240e-12, 40e-12, 30e-12))


def known_delays():
    delays = {}
    for slow, (intercept, coarse_step, fine_step, vernier) in enumerate(CELL):
        for coarse, fine, unit in model_run.POINTS:
            delays[(slow, coarse, fine, unit)] = intercept + coarse * coarse_step + fine * fine_step + unit * vernier
    return delays


def printed(delays):
    return "\n".join(f"point {s} {c} {f} {v} delay = {value:.6E}" for (s, c, f, v), value in delays.items())


def test_fit_recovers_a_known_cell():
    print("fitting an affine cell", flush=True)
    for slow, expected in enumerate(CELL):
        values = model_run.fit(known_delays(), slow)
        assert values["intercept"] == pytest.approx(expected[0], rel=1e-6)
        assert values["coarse"] == pytest.approx(expected[1], rel=1e-6)
        assert values["fine"] == pytest.approx(expected[2], rel=1e-6)
        assert values["vernier"] == pytest.approx(expected[3], rel=1e-6)
        assert values["fit_error_pct"] < 1e-6


def test_fit_error_follows_the_bump_and_the_period():
    print("fitting a cell with one point moved", flush=True)
    errors = {}
    for bump in (10e-12, 20e-12, -20e-12):
        delays = known_delays()
        delays[(0, 0, 0, 0)] += bump
        delays[(1, 0, 0, 0)] += bump
        errors[bump] = (model_run.fit(delays, 0)["fit_error_pct"], model_run.fit(delays, 1)["fit_error_pct"])
    fast, slow = errors[10e-12]
    assert 0 < fast < 10e-12 / (81.38e-9 / 8) * 100
    assert errors[20e-12][0] == pytest.approx(2 * fast, rel=1e-6)
    assert errors[-20e-12][0] == pytest.approx(2 * fast, rel=1e-6)
    assert slow == pytest.approx(fast / 2, rel=1e-6)


def test_parse_reads_every_point():
    delays = known_delays()
    parsed = model_run.parse_points("noise line\n" + printed(delays) + "\n")
    assert parsed.keys() == delays.keys()
    for key, value in delays.items():
        assert parsed[key] == pytest.approx(value, rel=1e-5)


def test_parse_fails_on_a_missing_point():
    delays = known_delays()
    del delays[(1, 127, 0, 0)]
    with pytest.raises(model_run.BenchError):
        model_run.parse_points(printed(delays))


def test_parse_fails_on_a_garbled_or_absurd_delay():
    text = printed(known_delays())
    with pytest.raises(model_run.BenchError):
        model_run.parse_points(text.replace("point 0 0 0 0 delay = ", "point 0 0 0 0 delay = 4.4E-0x9 "))
    with pytest.raises(model_run.BenchError):
        model_run.parse_points(text.replace("point 1 0 63 0 delay = ", "point 1 0 63 0 delay = -"))


def test_model_wake_locks_a_typical_cell(tmp_path):
    print("waking the model around a typical cell", flush=True)
    cell = {"intercept": 4.27e-9, "coarse": 125.8e-12, "fine": 20.8e-12, "vernier": 14.3e-12}
    slow_cell = {"intercept": 12.39e-9, "coarse": 134.8e-12, "fine": 23.4e-12, "vernier": 14.5e-12}
    figures = model_run.wake_model(str(tmp_path), (cell, slow_cell), 0)
    assert 3 < figures["wake_us"] < 10
    assert abs(figures["lock_error_pct"]) < 0.25


def test_model_wake_reports_a_lock_on_three_periods(tmp_path):
    print("waking the model around a line three periods long", flush=True)
    long_cell = {"intercept": 30e-9, "coarse": 125e-12, "fine": 20e-12, "vernier": 15e-12}
    figures = model_run.wake_model(str(tmp_path), (long_cell, long_cell), 0)
    assert figures["lock_error_pct"] > 150
