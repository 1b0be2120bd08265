"""Wake bench measurement on synthetic transients with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wake_measure  # noqa: E402

VDD = 1.8
PERIOD = 81.38e-9
TAP = PERIOD / 8
STEP = 20e-12


def ramp(time, centres, width, low, high):
    """Sum of linear ramps from low to high, centred on each time, each reversed half a period later."""
    value = np.full_like(time, low)
    for centre in centres:
        rise = np.clip((time - centre) / width + 0.5, 0, 1)
        fall = np.clip((time - centre - PERIOD / 2) / width + 0.5, 0, 1)
        value = value + (high - low) * (rise - fall)
    return value


def pulses(time, spans, edge=100e-12):
    value = np.zeros_like(time)
    for start, stop in spans:
        value += VDD * (np.clip((time - start) / edge, 0, 1) - np.clip((time - stop) / edge, 0, 1))
    return value


FRAME_CODES = [0, 1, 2, 3, 4, 5, 6, 7, 0, 4, 0, 7]
SEARCH_CYCLES = 12


def synthetic(delay_errors=None, step_offsets=None, lock_time=2e-6, frames=None, pwm_glitch=0.0,
              phase8_lag=0.0, frames_after_lock=0):
    """A transient with lock at lock_time, total delays T*(1+error) and back-to-back two-cycle frames
    from the first CLK edge after LOCK, or frames_after_lock cycles later."""
    codes = FRAME_CODES if frames is None else frames
    cycles = 70
    time = np.arange(0, cycles * PERIOD, STEP)
    clock_edges = PERIOD / 4 + PERIOD * np.arange(cycles)
    signals = {"time": time}
    signals["v(clk)"] = pulses(time, [(edge, edge + PERIOD / 2) for edge in clock_edges], 200e-12)
    signals["v(pd)"] = VDD * (time < 200e-9)
    signals["v(lock)"] = VDD * (time > lock_time)

    # taps: tap 0 two taps after each CLK edge, tap 8 one total delay later
    tap0_times = clock_edges + 2 * TAP
    errors = np.zeros(cycles) if delay_errors is None else np.resize(delay_errors, cycles)
    # the search starts at the lowest code, where the line is shorter than a period
    errors[:SEARCH_CYCLES] = np.minimum(errors[:SEARCH_CYCLES], -40.0)
    tap8_times = tap0_times + PERIOD * (1 + errors / 100)
    tap0 = ramp(time, tap0_times, 3e-9, -VDD, VDD)
    tap8 = ramp(time, tap8_times, 3e-9, -VDD, VDD)
    signals["v(xdut.xarray.tp0)"] = (tap0 + VDD) / 2
    signals["v(xdut.xarray.tn0)"] = (VDD - tap0) / 2
    signals["v(xdut.xarray.tp8)"] = (tap8 + VDD) / 2
    signals["v(xdut.xarray.tn8)"] = (VDD - tap8) / 2

    # phases: sharp edges from the tap buffers, 150 ps after the ramps cross
    signals["v(xdut.ph0)"] = ramp(time, tap0_times + 150e-12, 250e-12, 0, VDD)
    signals["v(xdut.ph8)"] = ramp(time, tap8_times + 150e-12 + phase8_lag, 250e-12, 0, VDD)

    # frames: START in the first cycle, then THERM loaded and the pulse rising at ph0 of the
    # next, falling CODE taps into the cycle after
    offsets = np.zeros(len(codes)) if step_offsets is None else np.asarray(step_offsets)
    first = int(np.nonzero(clock_edges > lock_time)[0][0]) + frames_after_lock
    therm_code = np.zeros_like(time)
    spans = []
    for frame, code in enumerate(codes):
        cycle = first + 2 * frame + 1
        therm_code[time >= clock_edges[cycle] + 150e-12] = code
        rise = tap0_times[cycle]
        spans.append((rise, rise + PERIOD + code * TAP + offsets[frame]))
    for bit in range(7):
        signals["v(xdut.t%d)" % bit] = VDD * (therm_code > bit)
    signals["v(pwm)"] = pulses(time, spans) + pwm_glitch * (time > 300e-9) * (time < 310e-9)
    signals["i(vvdd)"] = np.full_like(time, -50e-6)
    return signals


def write_raw(path, signals):
    names = list(signals)
    table = np.column_stack([signals[name] for name in names]).astype("<f8")
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % table.shape[0], "Variables:"]
    for index, name in enumerate(names):
        lines.append("\t%d\t%s\t%s" % (index, name, "time" if index == 0 else "voltage"))
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())


def test_known_answers(tmp_path):
    print("synthetic lock at 2 us, every delay 0.1 % long")
    write_raw(tmp_path / "wake.raw", synthetic(delay_errors=[0.1]))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["period_ns"] == pytest.approx(81.38, abs=0.01)
    assert figures["wake_us"] == pytest.approx(1.8, abs=0.001)
    assert figures["lock_error_pct"] == pytest.approx(0.1, abs=0.003)
    assert figures["lock_error_ramps_pct"] == pytest.approx(0.1, abs=0.003)
    assert figures["step_error_max_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["power_uw"] == pytest.approx(90.0, rel=1e-3)
    assert figures["slope_tap0_v_per_ns"] == pytest.approx(1.2, rel=0.02)


def test_lock_is_timed_at_the_phases(tmp_path):
    print("ph8 lagging its ramp by 0.1 % of T more than ph0 lags its own")
    write_raw(tmp_path / "wake.raw", synthetic(phase8_lag=PERIOD * 0.001))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["lock_error_pct"] == pytest.approx(0.1, abs=0.003)
    assert figures["lock_error_ramps_pct"] == pytest.approx(0.0, abs=0.003)


def test_short_line_is_negative(tmp_path):
    write_raw(tmp_path / "wake.raw", synthetic(delay_errors=[-0.2]))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["lock_error_pct"] == pytest.approx(-0.2, abs=0.003)


def test_worst_delay_in_both_orders(tmp_path):
    for pattern, worst in (([0.05, -0.15], -0.15), ([-0.05, 0.15], 0.15), ([0.15, -0.05], 0.15)):
        write_raw(tmp_path / "wake.raw", synthetic(delay_errors=pattern))
        figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
        assert figures["lock_error_pct"] == pytest.approx(worst, abs=0.003), pattern


def test_step_error_picks_the_worst(tmp_path):
    # frame 3 ends 10 % of a tap late: step 3 is 10 % long and step 4 10 % short
    offsets = np.zeros(len(FRAME_CODES))
    offsets[3] = 0.1 * TAP
    write_raw(tmp_path / "wake.raw", synthetic(step_offsets=offsets))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["step_error_max_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["step3_error_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["step4_error_pct"] == pytest.approx(-10.0, abs=0.1)
    offsets[3] = 0.0
    offsets[6] = -0.25 * TAP
    write_raw(tmp_path / "wake.raw", synthetic(step_offsets=offsets))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["step_error_max_pct"] == pytest.approx(25.0, abs=0.1)


def test_back_to_back_pair_error(tmp_path):
    print("the code 0 frame after a code 4 frame ends 30 % of a tap early")
    offsets = np.zeros(len(FRAME_CODES))
    offsets[10] = -0.3 * TAP
    write_raw(tmp_path / "wake.raw", synthetic(step_offsets=offsets))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["step_error_max_pct"] == pytest.approx(30.0, abs=0.1)
    assert figures["step10_error_pct"] == pytest.approx(-30.0, abs=0.1)
    assert figures["step11_error_pct"] == pytest.approx(30.0, abs=0.1)


def test_line_locked_to_two_periods(tmp_path):
    print("a line that starts short and ends two periods long reads 100 % long")
    errors = [-40.0] * 15 + [100.0] * 55
    write_raw(tmp_path / "wake.raw", synthetic(delay_errors=errors))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["lock_error_pct"] == pytest.approx(100.0, abs=0.01)


def test_wake_waits_for_the_limit(tmp_path):
    print("LOCK at 2 us, but the delay is 0.4 % long until cycle 30")
    errors = [0.4] * 30 + [0.1] * 40
    write_raw(tmp_path / "wake.raw", synthetic(delay_errors=errors))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["lock_rise_us"] == pytest.approx(1.8, abs=0.001)
    expected = (PERIOD / 4 + 30 * PERIOD + 2 * TAP + PERIOD * 1.001 - 200e-9) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, abs=0.002)


def test_pwm_before_start(tmp_path):
    write_raw(tmp_path / "wake.raw", synthetic(pwm_glitch=0.7))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["pwm_max_before_start_v"] == pytest.approx(0.7, abs=0.01)


def test_missing_pulse_fails(tmp_path):
    signals = synthetic()
    signals["v(pwm)"] = synthetic(frames=FRAME_CODES[:-1])["v(pwm)"]
    write_raw(tmp_path / "wake.raw", signals)
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_no_lock_fails(tmp_path):
    signals = synthetic()
    signals["v(lock)"] = np.zeros_like(signals["time"])
    write_raw(tmp_path / "wake.raw", signals)
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_frames_follow_a_later_lock(tmp_path):
    print("synthetic lock at 3.1 us, frames from the next CLK edge")
    write_raw(tmp_path / "wake.raw", synthetic(lock_time=3.1e-6))
    figures = wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))
    assert figures["lock_rise_us"] == pytest.approx(2.9, abs=0.001)
    assert figures["frames"] == len(FRAME_CODES)
    assert figures["step_error_max_pct"] == pytest.approx(0.0, abs=0.1)


def test_frames_at_a_fixed_cycle_fail(tmp_path):
    print("frames sixteen cycles after LOCK, as from a fixed cycle, must not be read")
    write_raw(tmp_path / "wake.raw", synthetic(frames_after_lock=16))
    with pytest.raises(wake_measure.MeasureError, match="THERM"):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_wrong_code_fails(tmp_path):
    print("frames 5 and 6 swapped: THERM carries a code the frame does not expect")
    codes = list(FRAME_CODES)
    codes[5], codes[6] = codes[6], codes[5]
    write_raw(tmp_path / "wake.raw", synthetic(frames=codes))
    with pytest.raises(wake_measure.MeasureError, match="frame 6 carries code 6"):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_run_ended_early_fails(tmp_path):
    print("a run stopped in the last frame")
    signals = synthetic()
    first = PERIOD / 4 + 25 * PERIOD
    kept = signals["time"] < first + 24 * PERIOD
    write_raw(tmp_path / "wake.raw", {name: value[kept] for name, value in signals.items()})
    with pytest.raises(wake_measure.MeasureError, match="ended"):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_late_lock_fails(tmp_path):
    print("LOCK too late for the frames to fit in the run")
    write_raw(tmp_path / "wake.raw", synthetic(lock_time=4.0e-6, frames=FRAME_CODES[:8]))
    with pytest.raises(wake_measure.MeasureError, match="ended"):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_missing_therm_fails(tmp_path):
    signals = synthetic()
    del signals["v(xdut.t3)"]
    write_raw(tmp_path / "wake.raw", signals)
    with pytest.raises(wake_measure.MeasureError, match="xdut.t3"):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "wake.raw"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "wake.raw", synthetic())
    blob = (tmp_path / "wake.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-1000])
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.read_raw(tmp_path / "text.raw")
    signals = synthetic()
    del signals["v(pwm)"]
    write_raw(tmp_path / "nopwm.raw", signals)
    with pytest.raises(wake_measure.MeasureError):
        wake_measure.measure(wake_measure.read_raw(tmp_path / "nopwm.raw"))


def test_script_exits_nonzero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wake_measure.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no raw file" in result.stdout
