# ---------------------------------------------------------------------------
# test_measure.py    Tests of the waveform measurements
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin.measure import (crossings, duty_cycle, duty_errors_pct, intervals,
                            settle_time, spacing_errors, static_error, worst)

VDD    = 1.2
MID    = 0.6
SLEW   = 20e-12
STEP   = 1e-12
PERIOD = 2e-9
PS     = 1e-12
EXACT  = 1e-15


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def trapezoid(rises, falls, stop):
    """Trapezoid wave whose mid-level crossings fall exactly on the given times."""
    edges = sorted([(time, 0.0, VDD) for time in rises] + [(time, VDD, 0.0) for time in falls])
    corners_t = [0.0]
    corners_v = [edges[0][1]]
    for time, start, end in edges:
        corners_t += [time - SLEW / 2, time + SLEW / 2]
        corners_v += [start, end]
    corners_t.append(stop)
    corners_v.append(edges[-1][2])

    t = np.arange(0.0, stop, STEP)
    return t, np.interp(t, corners_t, corners_v)


def clock_edges(delay, duty, cycles):
    rises = delay + PERIOD * np.arange(cycles)
    return rises, rises + duty * PERIOD


def clock(delay, duty, cycles=5):
    rises, falls = clock_edges(delay, duty, cycles)
    return trapezoid(rises, falls, PERIOD * (cycles + 1))


# ---------------------------------------------------------------------------
# Edges and intervals
# ---------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    t, v = clock(0.3e-9, 0.35, cycles=3)
    rises, falls = clock_edges(0.3e-9, 0.35, 3)
    np.testing.assert_allclose(crossings(t, v, MID, "rise"), rises, rtol=0, atol=EXACT)
    np.testing.assert_allclose(crossings(t, v, MID, "fall"), falls, rtol=0, atol=EXACT)


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.4, 1.2, 0.0]
    assert crossings(t, v, MID, "rise") == pytest.approx([1.25])
    assert crossings(t, v, MID, "fall") == pytest.approx([2.5])


def test_crossings_level_between_samples_is_high():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.6, 1.2, 0.6, 0.0]
    assert crossings(t, v, MID, "rise") == pytest.approx([1.0])
    assert crossings(t, v, MID, "fall") == pytest.approx([3.0])


def test_crossings_none():
    t, v = clock(0.3e-9, 0.5)
    assert crossings(t, v, 1.5, "rise").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([],              [],              "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.2],      "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.2, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.2, 0.0], "up"),
])
def test_crossings_reject(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, MID, edge)


def test_intervals_pair_next_edge():
    a = [0.0, 2.0, 4.0, 6.0]
    b = [-1.0, 0.5, 1.0, 2.0, 4.75]
    np.testing.assert_allclose(intervals(a, b), [0.5, 0.0, 0.75])


def test_intervals_reject():
    with pytest.raises(ValueError, match="follows"):
        intervals([2.0, 3.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        intervals([], [1.0])
    with pytest.raises(ValueError, match="back in time"):
        intervals([0.0, 2.0, 1.0], [3.0])


# ---------------------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------------------

def test_duty_cycle_uneven():
    t, v = clock(0.3e-9, 0.30)
    assert duty_cycle(t, v, MID) == pytest.approx(0.30, abs=1e-9)


def test_duty_cycle_whole_periods():
    # Starts high and ends in a short pulse, both outside whole periods.
    rises = [0.5e-9, 2.5e-9, 4.5e-9, 6.5e-9]
    falls = [0.1e-9, 1.1e-9, 3.1e-9, 5.1e-9, 6.6e-9]
    t, v = trapezoid(rises, falls, 7e-9)
    assert duty_cycle(t, v, MID) == pytest.approx(0.30, abs=1e-9)


def test_duty_cycle_too_few_edges():
    t, v = trapezoid([0.5e-9], [1.5e-9], 3e-9)
    with pytest.raises(ValueError, match="two rising"):
        duty_cycle(t, v, MID)


def test_duty_errors_pct():
    waves = [clock(0.1e-9, duty)[1] for duty in (0.50, 0.47, 0.535, 0.50)]
    t = clock(0.1e-9, 0.5)[0]
    errors = duty_errors_pct(t, waves, MID)
    np.testing.assert_allclose(errors, [0.0, -3.0, 3.5, 0.0], atol=1e-6)


def test_duty_errors_name_tap():
    t, good = clock(0.1e-9, 0.5)
    with pytest.raises(ValueError, match="tap2"):
        duty_errors_pct(t, [good, np.zeros_like(t)], MID)
    with pytest.raises(ValueError):
        duty_errors_pct(t, [], MID)


# ---------------------------------------------------------------------------
# Phase error and settling
# ---------------------------------------------------------------------------

def test_static_error_sign():
    ref = PERIOD * np.arange(5)
    late = static_error(ref, ref + 30 * PS, PERIOD)
    early = static_error(ref, ref[1:] - 30 * PS, PERIOD)
    np.testing.assert_allclose(late, np.full(5, 30 * PS), rtol=0, atol=EXACT)
    np.testing.assert_allclose(early, np.full(4, -30 * PS), rtol=0, atol=EXACT)


def test_static_error_wraps_past_last_reference():
    ref = [0.0, PERIOD]
    tap = [PERIOD - 30 * PS, 2 * PERIOD - 30 * PS]
    np.testing.assert_allclose(static_error(ref, tap, PERIOD), [-30 * PS, -30 * PS],
                               rtol=0, atol=EXACT)


def test_static_error_uses_rising_edge():
    # The tap rises 30 ps late and falls 10 ps early, so the wrong edge gives -10 ps.
    ref_t, ref_v = clock(0.2e-9, 0.5)
    rises, falls = clock_edges(0.2e-9 + 30 * PS, 0.5, 5)
    tap_t, tap_v = trapezoid(rises, falls - 40 * PS, PERIOD * 6)
    errors = static_error(crossings(ref_t, ref_v, MID, "rise"),
                          crossings(tap_t, tap_v, MID, "rise"), PERIOD)
    np.testing.assert_allclose(errors, np.full(5, 30 * PS), rtol=0, atol=EXACT)


def test_static_error_reject():
    with pytest.raises(ValueError):
        static_error([], [1.0], PERIOD)
    with pytest.raises(ValueError):
        static_error([0.0], [1.0], 0.0)
    with pytest.raises(ValueError):
        static_error([0.0], [np.nan], PERIOD)


def test_settle_time():
    times = np.arange(10.0)
    errors = [5.0, -4.0, 3.0, 0.5, -2.0, 0.4, -0.3, 0.2, 0.1, 0.05]
    assert settle_time(times, errors, 1.0, 3) == 5.0
    assert settle_time(times, errors, 1.0, 5) == 5.0
    assert settle_time(times, errors, 6.0, 10) == 0.0
    with pytest.raises(ValueError, match="never stays"):
        settle_time(times, errors, 1.0, 6)


def test_settle_time_leaves_bound_at_end():
    with pytest.raises(ValueError, match="never stays"):
        settle_time([0.0, 1.0, 2.0, 3.0], [0.1, 0.1, 0.1, -1.5], 1.0, 1)


def test_settle_time_reject():
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.1], 1.0, 1)
    with pytest.raises(ValueError):
        settle_time([], [], 1.0, 1)
    with pytest.raises(ValueError):
        settle_time([0.0, 1.0], [0.1, 0.1], 1.0, 0)


@pytest.mark.parametrize("values, expected", [
    ([2.0, -3.0],       (-3.0, 1)),
    ([-3.0, 2.0],       (-3.0, 0)),
    ([3.0, -2.0],       (3.0, 0)),
    ([-2.0, 3.0],       (3.0, 1)),
    ([0.5, -1.0, 4.0],  (4.0, 2)),
])
def test_worst(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_reject(values):
    with pytest.raises(ValueError):
        worst(values)


# ---------------------------------------------------------------------------
# Tap spacing
# ---------------------------------------------------------------------------

def test_spacing_errors():
    start = PERIOD * np.arange(1, 6)
    taps = [start + 0.25 * PERIOD + 10 * PS,
            start + 0.50 * PERIOD - 5 * PS,
            start + 0.75 * PERIOD + 20 * PS,
            start + PERIOD]
    errors = spacing_errors(taps, PERIOD)
    np.testing.assert_allclose(errors, np.array([-15, 25, -20, 10]) * PS, rtol=0, atol=EXACT)


def test_spacing_errors_window_cuts_cycles():
    # The window opens after tap1 of the first cycle and closes after tap1 of the last.
    start = PERIOD * np.arange(6)
    taps = [start[1:] + 0.25 * PERIOD,
            start[:-1] + 0.50 * PERIOD,
            start[:-1] + 0.75 * PERIOD - 8 * PS,
            start[:-1] + PERIOD]
    errors = spacing_errors(taps, PERIOD)
    np.testing.assert_allclose(errors, np.array([0, -8, 8, 0]) * PS, rtol=0, atol=EXACT)


def test_spacing_errors_missing_edge():
    start = PERIOD * np.arange(5)
    taps = [start + 0.25 * PERIOD,
            np.delete(start, 2) + 0.50 * PERIOD,
            start + 0.75 * PERIOD,
            start + PERIOD]
    with pytest.raises(ValueError, match="tap2 misses the edge after the tap1 edge at 4.5e-09"):
        spacing_errors(taps, PERIOD)


def test_spacing_errors_reject():
    start = PERIOD * np.arange(3)
    with pytest.raises(ValueError, match="4 taps"):
        spacing_errors([start, start, start], PERIOD)
    with pytest.raises(ValueError, match="tap3"):
        spacing_errors([start, start, [], start], PERIOD)
    with pytest.raises(ValueError, match="follows"):
        spacing_errors([start + PERIOD * 10, start, start, start], PERIOD)
