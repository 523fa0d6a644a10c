# ---------------------------------------------------------------------------
# measure.py    Edge, phase and duty measurements on waveforms
# ---------------------------------------------------------------------------

import numpy as np

EDGES = ("rise", "fall")
TAPS  = 4


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _samples(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _times(name, values):
    array = _samples(name, values)
    backward = np.flatnonzero(np.diff(array) < 0)
    if backward.size:
        raise ValueError(f"{name} goes back in time at index {backward[0] + 1}")
    return array


def _waveform(t, v):
    t = _times("time", t)
    v = _samples("value", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return t, v


def _finite(name, value):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return number


def _following(first, second, names):
    following = np.searchsorted(second, first, side="left")
    paired = following < second.size
    if not np.any(paired):
        raise ValueError(f"no edge of {names[1]} follows an edge of {names[0]}")
    return second[following[paired]] - first[paired]


# ---------------------------------------------------------------------------
# Edges and intervals
# ---------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge ("rise" or "fall").

    A sample exactly at level counts as high. The time is interpolated
    linearly between the two samples around the crossing. The result is
    empty when the waveform never crosses.
    """
    t, v = _waveform(t, v)
    return _crossings(t, v, _finite("level", level), edge)[0]


def _crossings(t, v, level, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index]), index


def intervals(times_a, times_b):
    """Time from each edge of times_a to the next edge of times_b at or after it.

    Edges of times_a with no later edge of times_b are dropped.
    """
    first = _times("times_a", times_a)
    second = _times("times_b", times_b)
    return _following(first, second, ("times_a", "times_b"))


def duty_cycle(t, v, level):
    """High time over period, taken over the whole periods between rising crossings."""
    t, v = _waveform(t, v)
    level = _finite("level", level)
    rises, rise_index = _crossings(t, v, level, "rise")
    falls, fall_index = _crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(
            f"duty cycle needs two rising crossings of {level} V, found {rises.size}")

    # Pair by sample index, not by time, because repeated time points in
    # simulator output can make a fall and the next rise share one time.
    starts = rises[:-1]
    ends = falls[np.searchsorted(fall_index, rise_index[:-1])]
    span = rises[-1] - rises[0]
    if span <= 0:
        raise ValueError("rising crossings span no time")
    return float(np.sum(ends - starts) / span)


# ---------------------------------------------------------------------------
# Phase error and settling
# ---------------------------------------------------------------------------

def static_error(ref_edges, tap_edges, period):
    """Signed error of each tap edge against its nearest reference edge.

    Positive when the tap is late. Wrapped into [-period/2, period/2), so a
    tap edge past the last reference edge is still judged correctly.
    """
    ref = _times("ref_edges", ref_edges)
    tap = _times("tap_edges", tap_edges)
    period = _positive("period", period)

    after = np.searchsorted(ref, tap)
    before = ref[np.clip(after - 1, 0, ref.size - 1)]
    after = ref[np.clip(after, 0, ref.size - 1)]
    nearest = np.where(tap - before <= after - tap, before, after)

    error = tap - nearest
    return (error + period / 2) % period - period / 2


def settle_time(event_times, errors, bound, hold):
    """Time of the first event from which |error| <= bound to the end.

    That final run must last at least hold events, or ValueError is raised.
    """
    times = _times("event_times", event_times)
    errors = _samples("errors", errors)
    if times.size != errors.size:
        raise ValueError(f"{times.size} event times but {errors.size} errors")
    bound = _positive("bound", bound)
    if isinstance(hold, bool) or int(hold) != hold or hold < 1:
        raise ValueError(f"hold must be a whole number of events, not {hold!r}")

    outside = np.flatnonzero(np.abs(errors) > bound)
    start = outside[-1] + 1 if outside.size else 0
    settled = times.size - start
    if settled < int(hold):
        raise ValueError(
            f"error never stays within {bound:g} for {hold} events "
            f"(last {settled} of {times.size} inside)")
    return float(times[start])


def worst(values):
    """Value of largest magnitude and its index (the first one on a tie)."""
    array = _samples("values", values)
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index


# ---------------------------------------------------------------------------
# Tap spacing and duty
# ---------------------------------------------------------------------------

def spacing_errors(tap_edges, period):
    """Mean error of the four adjacent tap intervals against period/4.

    The intervals run tap1 to tap2, tap2 to tap3, tap3 to tap4 and tap4 to
    the next tap1. All taps must be given the same edge.
    """
    if len(tap_edges) != TAPS:
        raise ValueError(f"spacing needs {TAPS} taps, got {len(tap_edges)}")
    period = _positive("period", period)
    taps = [_times(f"tap{number} edges", edges)
            for number, edges in enumerate(tap_edges, 1)]

    errors = []
    for index in range(TAPS):
        following = (index + 1) % TAPS
        names = (f"tap{index + 1}", f"tap{following + 1}")
        gaps = _following(taps[index], taps[following], names)

        # A gap of a whole period or more skipped an edge, and its average would
        # read as a spacing error instead of a missing edge.
        skipped = np.flatnonzero(gaps >= period)
        if skipped.size:
            raise ValueError(f"{names[1]} misses the edge after the {names[0]} "
                             f"edge at {taps[index][skipped[0]]:.4g} s")
        errors.append(np.mean(gaps) - period / TAPS)
    return np.array(errors)


def duty_errors_pct(t, taps, level):
    """Departure of each tap's duty cycle from 50 %, in percent (positive when high longer)."""
    if len(taps) == 0:
        raise ValueError("no taps given")

    errors = []
    for number, values in enumerate(taps, 1):
        try:
            duty = duty_cycle(t, values, level)
        except ValueError as error:
            raise ValueError(f"tap{number}: {error}") from error
        errors.append(100.0 * (duty - 0.5))
    return np.array(errors)
