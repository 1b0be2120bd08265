#!/usr/bin/env python3
"""Wake bench figures from the transient that the wake deck writes."""

import os
import sys

import numpy as np

TAP0 = ("v(xdut.xarray.tp0)", "v(xdut.xarray.tn0)")
TAP8 = ("v(xdut.xarray.tp8)", "v(xdut.xarray.tn8)")
PHASE0 = "v(xdut.ph0)"
PHASE8 = "v(xdut.ph8)"
THERM = tuple("v(xdut.t%d)" % bit for bit in range(7))
FILL_CYCLES = 8
LOCK_LIMIT_PCT = 0.25

# Frames of the bench's top, two cycles each from the first rising CLK after LOCK
FRAME_CODES = (0, 1, 2, 3, 4, 5, 6, 7, 0, 4, 0, 7)
FRAME_CYCLES = 2

# The last frame's pulse ends within a cycle and a half of the frame's end
FRAMES_END_CYCLES = FRAME_CYCLES * len(FRAME_CODES) + 1.5


class MeasureError(Exception):
    pass


def read_raw(path):
    """Read an ngspice binary raw file with one real plot."""
    if not os.path.exists(path):
        raise MeasureError("no raw file at %s" % path)
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError("%s has no binary section" % path)
    header = blob[:marker].decode("ascii", "replace").splitlines()
    names = []
    points = variables = None
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError("%s holds complex data" % path)
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            fields = line.split()
            names.append(fields[1].lower())
    if variables is None or points is None or len(names) != variables:
        raise MeasureError("%s has a garbled header" % path)
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != points * variables:
        raise MeasureError("%s holds %d values, header says %d" % (path, data.size, points * variables))
    table = data.reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def slopes_at(time, value, times):
    """Slope of value at the given times, from the bracketing samples."""
    index = np.clip(np.searchsorted(time, times), 1, len(time) - 1)
    return (value[index] - value[index - 1]) / (time[index] - time[index - 1])


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def pair_delays(time, tap0, tap8, after, period):
    """Total delay of each rising edge: tap 8 against the tap 0 edge that launched it, each
    timed where its signal crosses zero.

    The first tap 8 edge after the line has filled pairs with the latest tap 0 edge before
    it, because the line is shorter than a period at its lowest codes. Later edges pair in
    order, so a line locked to two periods reads as 100 % long, not as locked."""
    t0 = crossings(time, tap0, 0.0)
    t8 = crossings(time, tap8, 0.0)
    t8 = t8[t8 > after]
    if len(t8) < 4:
        raise MeasureError("fewer than four tap 8 edges after the line filled")
    first = np.nonzero(t0 < t8[0])[0]
    if len(first) == 0:
        raise MeasureError("no tap 0 edge before the first tap 8 edge")
    launch = t0[first[-1]:]
    count = min(len(t8), len(launch))
    delays = t8[:count] - launch[:count]
    if np.any(delays <= 0) or np.any(delays > 3 * period):
        raise MeasureError("tap 8 edges do not pair with tap 0 edges")
    return t8[:count], delays


def measure(signals):
    for name in TAP0 + TAP8 + (PHASE0, PHASE8, "v(pwm)", "v(lock)", "v(pd)", "v(clk)", "i(vvdd)") + THERM:
        if name not in signals:
            raise MeasureError("the transient has no %s" % name)
    time = signals.get("time")
    if time is None:
        raise MeasureError("the transient has no time axis")

    # Supply and period from the stimulus
    vdd = float(np.max(signals["v(pd)"]))
    if vdd < 1.0:
        raise MeasureError("PD never went high (%.3f V)" % vdd)
    half = vdd / 2
    clock_edges = crossings(time, signals["v(clk)"], half)
    if len(clock_edges) < 4:
        raise MeasureError("fewer than four CLK edges")
    period = float(np.median(np.diff(clock_edges)))

    # Power-down release and LOCK
    pd_fall = crossings(time, signals["v(pd)"], half, rising=False)
    lock_rise = crossings(time, signals["v(lock)"], half)
    if len(pd_fall) != 1:
        raise MeasureError("PD fell %d times, expected once" % len(pd_fall))
    if len(lock_rise) == 0:
        raise MeasureError("LOCK never rose")
    t_pd, t_lock = float(pd_fall[0]), float(lock_rise[0])
    if t_lock < t_pd:
        raise MeasureError("LOCK rose before PD fell")

    # Total delay error of every edge once the line has filled, timed at the phases, where
    # U8 locks the line and the mux reads it
    phase0 = signals[PHASE0] - half
    phase8 = signals[PHASE8] - half
    t8, delays = pair_delays(time, phase0, phase8, t_pd + FILL_CYCLES * period, period)
    errors = (delays - period) / period * 100
    locked = t8 > t_lock
    if np.count_nonzero(locked) < 4:
        raise MeasureError("fewer than four tap 8 edges after LOCK")
    lock_error = signed_worst(errors[locked])

    # Wake: LOCK high and every later edge within the limit
    bad = np.nonzero(np.abs(errors) > LOCK_LIMIT_PCT)[0]
    if len(bad) and bad[-1] == len(t8) - 1:
        print("wake_measure: the last edge is outside %.2f %%; wake_us is the run's length" % LOCK_LIMIT_PCT)
        t_ready = float(time[-1])
    else:
        t_ready = max(t_lock, float(t8[bad[-1] + 1]) if len(bad) else t_lock)

    # Slopes of the tap ramps at their crossings, after LOCK
    tap0 = signals[TAP0[0]] - signals[TAP0[1]]
    tap8 = signals[TAP8[0]] - signals[TAP8[1]]
    t0_locked = crossings(time, tap0, 0.0)
    t0_locked = t0_locked[t0_locked > t_lock]
    t8_locked = crossings(time, tap8, 0.0)
    t8_locked = t8_locked[t8_locked > t_lock]
    if len(t0_locked) == 0 or len(t8_locked) == 0:
        raise MeasureError("no tap ramp crossing after LOCK")
    slope0 = float(np.mean(slopes_at(time, tap0, t0_locked))) * 1e-9
    slope8 = float(np.mean(slopes_at(time, tap8, t8_locked))) * 1e-9

    # Same total delay error at the ramps' P/N crossings, beside the phases' figure
    ramp_t8, ramp_delays = pair_delays(time, tap0, tap8, t_pd + FILL_CYCLES * period, period)
    ramp_locked = ramp_t8 > t_lock
    if np.count_nonzero(ramp_locked) < 4:
        raise MeasureError("fewer than four tap 8 ramp crossings after LOCK")
    lock_error_ramps = signed_worst((ramp_delays[ramp_locked] - period) / period * 100)

    # Frames from the first rising CLK after LOCK, each checked by the code that THERM carries
    # in its second cycle, and the run long enough for the last one
    later_edges = clock_edges[clock_edges > t_lock]
    if len(later_edges) == 0:
        raise MeasureError("no CLK edge after LOCK")
    first_frame = float(later_edges[0])
    frames_end = first_frame + FRAMES_END_CYCLES * period
    if time[-1] < frames_end:
        raise MeasureError("the run ended at %.3f us, before the last frame's end at %.3f us"
                           % (time[-1] * 1e6, frames_end * 1e6))
    codes = list(FRAME_CODES)
    for frame, code in enumerate(codes):
        read = first_frame + (FRAME_CYCLES * frame + 2) * period
        index = min(np.searchsorted(time, read), len(time) - 1)
        therm = sum(1 for name in THERM if signals[name][index] > half)
        if therm != code:
            raise MeasureError("frame %d carries code %d in THERM, expected %d" % (frame + 1, therm, code))

    # PWM pulse of each frame, rising in the cycle after its START
    pwm = signals["v(pwm)"]
    pwm_rise = crossings(time, pwm, half)
    pwm_fall = crossings(time, pwm, half, rising=False)
    pwm_rise = pwm_rise[pwm_rise > first_frame]
    if len(pwm_rise) != len(codes):
        raise MeasureError("%d PWM pulses after the first frame, expected %d" % (len(pwm_rise), len(codes)))
    widths = []
    for frame, rise in enumerate(pwm_rise):
        opens = first_frame + (FRAME_CYCLES * frame + 1) * period
        later = pwm_fall[pwm_fall > rise]
        if not opens <= rise < opens + period:
            raise MeasureError("frame %d has no PWM pulse rising in its second cycle" % (frame + 1))
        if len(later) == 0:
            raise MeasureError("the PWM pulse of frame %d never fell" % (frame + 1))
        widths.append(later[0] - rise)

    # Step between consecutive frames against its code difference, in % of a tap
    tap = period / 8
    widths = np.asarray(widths)
    steps = np.diff(widths) - np.diff(codes) * tap
    step_errors = steps / tap * 100
    step_error_max = float(np.max(np.abs(step_errors)))

    # Supply power over the frames
    window = (time >= first_frame) & (time <= pwm_fall[pwm_fall > first_frame][-1])
    if np.count_nonzero(window) < 10:
        raise MeasureError("the frame window holds too few points")
    current = -signals["i(vvdd)"][window]
    span = time[window][-1] - time[window][0]
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time[window])))
    power = vdd * charge / span * 1e6

    # Highest PWM level from PD falling to the first frame
    early = (time >= t_pd) & (time <= first_frame)
    pwm_early = float(np.max(pwm[early]))

    figures = {
        "wake_us": (t_ready - t_pd) * 1e6,
        "lock_rise_us": (t_lock - t_pd) * 1e6,
        "wake_cycles": (t_ready - t_pd) / period,
        "lock_error_pct": lock_error,
        "lock_error_ramps_pct": lock_error_ramps,
        "step_error_max_pct": step_error_max,
        "power_uw": power,
        "slope_tap0_v_per_ns": slope0,
        "slope_tap8_v_per_ns": slope8,
        "pwm_max_before_start_v": pwm_early,
        "period_ns": period * 1e9,
        "frames": len(codes),
    }
    for index, error in enumerate(step_errors):
        figures["step%d_error_pct" % (index + 1)] = float(error)
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print("wake_measure: reading %s" % os.path.join(folder, "wake.raw"))
    try:
        figures = measure(read_raw(os.path.join(folder, "wake.raw")))
    except MeasureError as error:
        print("wake_measure: %s" % error)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
