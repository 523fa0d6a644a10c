# ---------------------------------------------------------------------------
# test_loop_analysis.py    Tests of the loop run's lock figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin import loop

VDD    = 1.2
PERIOD = loop.PERIOD
SLEW   = 30e-12
STEP   = 5e-12
CYCLES = 200
PS     = 1e-12


def wave(falls, stop):
    """Clock at half duty whose falling mid-crossings are the given times."""
    corners_t, corners_v = [0.0], [VDD]
    for fall in falls:
        corners_t += [fall - SLEW / 2, fall + SLEW / 2, fall + PERIOD / 2 - SLEW / 2, fall + PERIOD / 2 + SLEW / 2]
        corners_v += [VDD, 0.0, 0.0, VDD]
    t = np.arange(0.0, stop, STEP)
    return t, np.interp(t, corners_t, corners_v)


def synthetic(errors, current=2e-3):
    ref = 0.6e-9 + PERIOD * np.arange(CYCLES)
    stop = ref[-1] + 2 * PERIOD
    t, rref = wave(ref, stop)
    taps = {}
    for index, share in enumerate((0.25, 0.5, 0.75, 1.0)):
        edges = ref[:-1] + share * PERIOD + share * errors[: CYCLES - 1]
        taps["tap%d" % (index + 1)] = wave(edges, stop)[1]
    vdiff = np.interp(t, ref[:-1] + PERIOD, errors[: CYCLES - 1] * 1e9)
    levels = {"s1": 0.0, "s2": VDD, "s3": VDD, "s4": 0.0}
    samples = {name: np.full(t.size, level) for name, level in levels.items()}
    return dict(time=t, rref=rref, vctrl_p=0.35 + vdiff / 2, vctrl_n=0.35 - vdiff / 2,
                idd=np.full(t.size, -current), **taps, **samples)


def settling(start, factor, final):
    return start * factor ** np.arange(CYCLES) + final


# ---------------------------------------------------------------------------
# Lock, sign and figures
# ---------------------------------------------------------------------------

def test_settled_loop_is_locked():
    figures = loop.analyse(synthetic(settling(-500 * PS, 0.88, 3 * PS)), VDD)[0]
    assert figures["locked"] == 1
    assert figures["static_error_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["static_signed_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_start_error_and_sign():
    figures = loop.analyse(synthetic(settling(-500 * PS, 0.88, 0.0)), VDD)[0]
    assert figures["start_error_ps"] == pytest.approx(-500 * 0.88 ** 1, rel=0.02)
    late = loop.analyse(synthetic(settling(300 * PS, 0.88, -5 * PS)), VDD)[0]
    assert late["start_error_ps"] > 0
    assert late["static_signed_ps"] == pytest.approx(-5.0, abs=0.2)
    assert late["static_error_ps"] == pytest.approx(5.0, abs=0.2)


def test_settle_time_follows_loop_gain():
    slow = loop.analyse(synthetic(settling(-500 * PS, 0.94, 0.0)), VDD)[0]
    fast = loop.analyse(synthetic(settling(-500 * PS, 0.88, 0.0)), VDD)[0]
    # cycles to fall from 500 ps to 5 ps: ln(100)/-ln(factor)
    assert fast["settle_ns"] == pytest.approx(2 * np.log(100) / -np.log(0.88), abs=4)
    assert slow["settle_ns"] > 1.8 * fast["settle_ns"]


def test_guard_pattern_in_tap_polarity():
    waves = synthetic(settling(-500 * PS, 0.88, 0.0))
    assert loop.analyse(waves, VDD)[0]["guard_polarity_ok"] == 1
    waves["s1"], waves["s3"] = waves["s3"].copy(), waves["s1"].copy()
    assert loop.analyse(waves, VDD)[0]["guard_polarity_ok"] == 0


def test_wandering_loop_is_not_locked():
    errors = 30 * PS * np.sin(np.arange(CYCLES) * 0.3)
    assert loop.analyse(synthetic(errors), VDD)[0]["locked"] == 0


def test_offset_beyond_bound_is_not_locked():
    errors = np.full(CYCLES, 55 * PS)
    assert loop.analyse(synthetic(errors), VDD)[0]["locked"] == 0


# ---------------------------------------------------------------------------
# Missing input
# ---------------------------------------------------------------------------

def test_dead_tap_fails():
    waves = synthetic(settling(-500 * PS, 0.88, 0.0))
    waves["tap4"] = np.full(waves["time"].size, VDD)
    with pytest.raises((ValueError, loop.SimulationError)):
        loop.analyse(waves, VDD)
