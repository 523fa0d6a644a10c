# ---------------------------------------------------------------------------
# test_loop_analysis.py    Tests of the loop run's lock figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin import loop

VDD     = 1.2
PERIOD  = loop.PERIOD
SLEW    = 30e-12
STEP    = 5e-12
CYCLES  = 200
HELD    = 12
VCM     = 0.35
PS      = 1e-12
MV      = 1e-3

FIRST   = 0.6e-9
RELEASE = FIRST + HELD * PERIOD + 0.9e-9


def wave(falls, stop):
    """Clock at half duty whose falling mid-crossings are the given times."""
    corners_t, corners_v = [0.0], [VDD]
    for fall in falls:
        corners_t += [fall - SLEW / 2, fall + SLEW / 2, fall + PERIOD / 2 - SLEW / 2, fall + PERIOD / 2 + SLEW / 2]
        corners_v += [VDD, 0.0, 0.0, VDD]
    t = np.arange(0.0, stop, STEP)
    return t, np.interp(t, corners_t, corners_v)


def step(t, at, before, after):
    return np.where(t < at, before, after).astype(float)


def synthetic(errors, current=2e-3, common=0.0, locked=True, band=4, lengthen=0.0, step_edge=CYCLES,
              lock_edge=None):
    """Loop waves whose tap4 edge n is late by errors[n]; Vdiff follows the error.

    common is the mean of Vctrl+- against the vcm node, a number or a
    function of time. Every reference period after edge step_edge is longer
    by lengthen. The controller's lock rises 40 periods before the end, or
    just after reference edge lock_edge.
    """
    ref = FIRST + PERIOD * np.arange(CYCLES)
    ref[step_edge + 1:] += lengthen * np.arange(1, CYCLES - step_edge)
    stop = ref[-1] + 2 * PERIOD
    t, rref = wave(ref, stop)
    taps = {}
    for index, share in enumerate((0.25, 0.5, 0.75, 1.0)):
        edges = ref[:-1] + share * (np.diff(ref) + errors[: CYCLES - 1])
        taps["tap%d" % (index + 1)] = wave(edges, stop)[1]
    vdiff = np.interp(t, ref[:-1] + PERIOD, errors[: CYCLES - 1] * 1e9)
    mean = VCM + (common(t) if callable(common) else common)
    levels = {"s1": 0.0, "s2": VDD, "s3": VDD, "s4": 0.0, "near": VDD}
    samples = {name: np.full(t.size, level) for name, level in levels.items()}
    samples.update({"b%d" % bit: np.full(t.size, VDD * ((band >> bit) & 1)) for bit in range(5)})
    return dict(time=t, rref=rref, vctrl_p=mean + vdiff / 2, vctrl_n=mean - vdiff / 2,
                vcm=np.full(t.size, VCM), idd=np.full(t.size, -current),
                en=step(t, 2e-9, 0.0, VDD), preset=step(t, RELEASE, VDD, 0.0),
                start=step(t, 5e-9, 0.0, VDD),
                ctrl_locked=step(t, stop - 40 * PERIOD if lock_edge is None else ref[lock_edge] + PERIOD / 2,
                                 0.0, VDD if locked else 0.0),
                **taps, **samples)


def run_from(start, factor, final):
    """Error held at start until release, then settling by factor a cycle to final."""
    settling = (start - final) * factor ** np.arange(CYCLES - HELD) + final
    return np.concatenate([np.full(HELD, start), settling])


def analyse(waves, step=0.0):
    return loop.analyse(waves, VDD, step)[0]


class Deck:
    vdd = VDD
    processor = {"loop": 123.0}


# ---------------------------------------------------------------------------
# Lock, sign and figures
# ---------------------------------------------------------------------------

def test_settled_loop_is_locked():
    figures = analyse(synthetic(run_from(-500 * PS, 0.88, 3 * PS)))
    assert figures["locked"] == 1
    assert figures["ctrl_locked"] == 1
    assert figures["static_error_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["static_signed_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-6)


def test_release_figures_and_sign():
    short = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0)))
    assert short["release_error_ps"] == pytest.approx(-500, abs=1)
    assert short["release_vdiff_mv"] == pytest.approx(-500, abs=1)
    assert short["release_ns"] == pytest.approx(RELEASE * 1e9, abs=0.01)

    long = analyse(synthetic(run_from(300 * PS, 0.88, -5 * PS)))
    assert long["release_error_ps"] == pytest.approx(300, abs=1)
    assert long["release_vdiff_mv"] == pytest.approx(300, abs=1)
    assert long["static_signed_ps"] == pytest.approx(-5.0, abs=0.2)
    assert long["static_error_ps"] == pytest.approx(5.0, abs=0.2)


def test_settle_time_counts_from_release():
    slow = analyse(synthetic(run_from(-500 * PS, 0.94, 0.0)))
    fast = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0)))
    # cycles to fall from 500 ps to 5 ps: ln(100)/-ln(factor)
    assert fast["settle_ns"] == pytest.approx(2 * np.log(100) / -np.log(0.88), abs=4)
    assert slow["settle_ns"] > 1.8 * fast["settle_ns"]


def test_guard_pattern_in_tap_polarity():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    assert analyse(waves)["guard_polarity_ok"] == 1
    waves["s1"], waves["s3"] = waves["s3"].copy(), waves["s1"].copy()
    assert analyse(waves)["guard_polarity_ok"] == 0


def test_wandering_loop_is_not_locked():
    errors = 30 * PS * np.sin(np.arange(CYCLES) * 0.3)
    assert analyse(synthetic(errors))["locked"] == 0


def test_offset_beyond_bound_is_not_locked():
    errors = np.full(CYCLES, 55 * PS)
    assert analyse(synthetic(errors))["locked"] == 0


def test_controller_lock_is_reported_apart():
    locked = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0)))
    lock_at = FIRST + (CYCLES + 1) * PERIOD - 40 * PERIOD
    assert locked["ctrl_lock_ns"] == pytest.approx((lock_at - RELEASE) * 1e9, abs=0.01)
    figures = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0), locked=False))
    assert figures["ctrl_locked"] == 0
    assert np.isnan(figures["ctrl_lock_ns"])
    assert np.isnan(figures["ctrl_lock_error_ps"])
    assert figures["locked"] == 1


def test_phase_error_at_controller_lock():
    errors = run_from(-500 * PS, 0.9, 0.0)
    settled = analyse(synthetic(errors))
    assert abs(settled["ctrl_lock_error_ps"]) < 0.1

    # lock asserted while tap4 is still early: the error of the last tap4 edge before it
    early = analyse(synthetic(errors, lock_edge=HELD + 10))
    assert early["ctrl_lock_error_ps"] == pytest.approx(errors[HELD + 9] * 1e12, abs=1)
    assert early["ctrl_lock_error_ps"] < -100


# ---------------------------------------------------------------------------
# Common mode
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-40 * MV, 40 * MV])
def test_common_mode_offset_unlocks(offset):
    figures = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0), common=offset))
    assert figures["cm_offset_mv"] == pytest.approx(offset / MV, abs=0.1)
    assert figures["locked"] == 0


@pytest.mark.parametrize("offset", [-20 * MV, 20 * MV])
def test_common_mode_within_bound_locks(offset):
    figures = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0), common=offset))
    assert figures["cm_offset_mv"] == pytest.approx(offset / MV, abs=0.1)
    assert figures["cm_drift_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["locked"] == 1


def test_common_mode_drift_unlocks():
    # falls 0.15 mV/ns and passes vcm in the middle of the hold window, so
    # only the drift can show that it has not settled
    middle = FIRST + (CYCLES - 33) * PERIOD
    drifting = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0), common=lambda t: -0.15e6 * (t - middle)))
    hold = (loop.LOCK_CYCLES - 1) * PERIOD
    assert drifting["cm_drift_mv"] == pytest.approx(0.15e6 * hold / MV, rel=0.02)
    assert abs(drifting["cm_offset_mv"]) < loop.CM_BOUND / MV
    assert drifting["locked"] == 0


def test_common_mode_worst_is_taken_in_either_order():
    end = FIRST + (CYCLES - 1) * PERIOD
    for slope in (1e5, -1e5):
        figures = analyse(synthetic(run_from(-500 * PS, 0.88, 0.0), common=lambda t: slope * (t - end) + 0.01))
        hold = (loop.LOCK_CYCLES - 2) * PERIOD
        expected = 10 if slope > 0 else 10 + 1e5 * hold / MV
        assert abs(figures["cm_offset_mv"] - expected) < 1.0, slope


# ---------------------------------------------------------------------------
# Interface for the model bench
# ---------------------------------------------------------------------------

def stepped(errors, at, size, factor, final):
    """errors until edge at, then a step of -size decaying by factor a cycle to final."""
    after = final + (-size) * factor ** np.arange(CYCLES - at)
    return np.concatenate([errors[:at], after])


def test_closed_loop_returns_figures_and_trace(monkeypatch):
    at = 150
    errors = stepped(run_from(-500 * PS, 0.88, 2 * PS), at, loop.STEP, 0.8, 2 * PS)
    waves = synthetic(errors, lengthen=loop.STEP, step_edge=at)
    monkeypatch.setattr(loop, "run_loop", lambda deck, band, step_edge, cycles: (waves, [2.6e-12]))

    figures, trace = loop.closed_loop(Deck(), 4, 8.0, 5.0, 40.0)
    assert figures["ctrl_band"] == 4
    for name in ("locked", "ctrl_locked", "static_error_ps", "power_mw", "release_vdiff_mv",
                 "release_error_ps", "run_seconds", "cm_offset_mv", "cm_drift_mv"):
        assert name in figures
    assert figures["run_processor_seconds"] == pytest.approx(123.0)
    assert figures["tau_cycles"] == 8.0
    assert figures["start_tau_cycles"] == 5.0
    window = trace["tap_edges"][-loop.LOCK_CYCLES] - trace["release"]
    assert figures["window_start_cycles"] == pytest.approx(window / PERIOD)
    # in the slower of the two constants
    assert figures["window_start_tau"] == pytest.approx(window / PERIOD / 8.0)
    assert figures["cosim_slips"] == 1
    assert figures["cosim_slip_ps"] == pytest.approx(2.6)
    assert trace["release"] == pytest.approx(RELEASE, abs=STEP)
    assert trace["tap_edges"].size == trace["errors"].size == trace["vdiff"].size == trace["common"].size
    assert np.all(trace["tap_edges"] > trace["release"])
    assert trace["errors"][-1] == pytest.approx(2 * PS, abs=0.2 * PS)
    assert trace["vdiff"][-1] == pytest.approx(2e-3, abs=0.2e-3)
    assert np.all(np.abs(trace["common"]) < 1e-9)
    assert trace["step_errors"][0] == pytest.approx(2 * PS - loop.STEP, abs=0.3 * PS)
    assert trace["step_errors"][1] == pytest.approx(2 * PS - 0.8 * loop.STEP, abs=0.3 * PS)
    assert np.all(trace["step_edges"] > trace["tap_edges"][-1])
    assert figures["locked"] == 1


def test_step_is_kept_out_of_the_lock_window():
    at = 150
    quiet = run_from(-500 * PS, 0.88, 2 * PS)
    figures = analyse(synthetic(stepped(quiet, at, 40 * PS, 0.95, 2 * PS), lengthen=40 * PS, step_edge=at), 40 * PS)
    assert figures["locked"] == 1
    assert figures["static_error_ps"] == pytest.approx(2, abs=0.3)


def test_missing_step_fails():
    with pytest.raises(loop.SimulationError, match="lengthened"):
        analyse(synthetic(run_from(-500 * PS, 0.88, 2 * PS)), loop.STEP)


def test_step_too_late_fails():
    at = CYCLES - 10
    errors = stepped(run_from(-500 * PS, 0.88, 2 * PS), at, loop.STEP, 0.8, 2 * PS)
    with pytest.raises(loop.SimulationError, match="after the step"):
        analyse(synthetic(errors, lengthen=loop.STEP, step_edge=at), loop.STEP)


def test_band_not_taken_fails(monkeypatch):
    at = 150
    errors = stepped(run_from(-500 * PS, 0.88, 2 * PS), at, loop.STEP, 0.8, 2 * PS)
    waves = synthetic(errors, band=6, lengthen=loop.STEP, step_edge=at)
    monkeypatch.setattr(loop, "run_loop", lambda deck, band, step_edge, cycles: (waves, []))
    with pytest.raises(loop.SimulationError, match="band 6"):
        loop.closed_loop(Deck(), 4, 8.0, 5.0, 40.0)
    assert analyse(synthetic(run_from(-500 * PS, 0.88, 2 * PS), band=17))["ctrl_band"] == 17


# ---------------------------------------------------------------------------
# Co-simulation log
# ---------------------------------------------------------------------------

def test_slip_within_a_step_is_harmless():
    line = "Error: time reversal (5.3653e-08->5.365040464e-08) in Icarus Shim VPI!"
    assert loop.cosim_slip(line) == pytest.approx(2.5954e-12, rel=1e-3)
    assert loop.harmless(line)


@pytest.mark.parametrize("line", [
    "Error: time reversal (5.4e-08->5.3e-08) in Icarus Shim VPI!",
    "Error: time reversal (5.3e-08->5.4e-08) in Icarus Shim VPI!",
    "Error: time reversal (5.3653e-08->) in Icarus Shim VPI!",
    "Error: time reversal in Icarus Shim VPI!",
    "Error: singular matrix",
])
def test_other_failures_are_not_harmless(line):
    assert not loop.harmless(line)


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.rtl_sources(tmp_path)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_dead_tap_fails():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["tap4"] = np.full(waves["time"].size, VDD)
    with pytest.raises((ValueError, loop.SimulationError)):
        analyse(waves)


def test_preset_never_released_fails():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["preset"] = np.full(waves["time"].size, VDD)
    with pytest.raises(loop.SimulationError):
        analyse(waves)


def test_preset_never_set_fails():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["preset"] = np.zeros(waves["time"].size)
    with pytest.raises(loop.SimulationError):
        analyse(waves)


def test_release_before_any_tap_edge_fails():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["preset"] = step(waves["time"], 0.3e-9, VDD, 0.0)
    with pytest.raises(loop.SimulationError):
        analyse(waves)


@pytest.mark.parametrize("name", ["vcm", "preset", "ctrl_locked"])
def test_missing_wave_fails(name):
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    del waves[name]
    with pytest.raises(ValueError, match=name):
        analyse(waves)


def test_garbled_wave_fails():
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["vcm"] = waves["vcm"].copy()
    waves["vcm"][1000] = np.nan
    with pytest.raises(ValueError, match="vcm"):
        analyse(waves)
    waves = synthetic(run_from(-500 * PS, 0.88, 0.0))
    waves["vctrl_p"] = waves["vctrl_p"][:-3]
    with pytest.raises(ValueError, match="vctrl_p"):
        analyse(waves)


# ---------------------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------------------

def test_run_lengths_follow_the_slower_constant():
    step_edge, cycles = loop.run_lengths(10.0, 30.0, 40.0)
    assert step_edge == loop.RELEASE_BY + 30 * loop.WINDOW_TAU + loop.LOCK_CYCLES
    # the recovery after the step is small-signal
    assert cycles == step_edge + 10 * loop.RECOVERY_TAU + 2
    step_edge, _ = loop.run_lengths(20.0, 12.0, 40.0)
    assert step_edge == loop.RELEASE_BY + 20 * loop.WINDOW_TAU + loop.LOCK_CYCLES


def test_run_lengths_take_the_settling_and_the_floors():
    step_edge, cycles = loop.run_lengths(10.0, 25.0, 200.0)
    assert step_edge == loop.RELEASE_BY + 200 + loop.LOCK_CYCLES
    step_edge, cycles = loop.run_lengths(1.0, 2.0, 0.0)
    assert step_edge == loop.RELEASE_BY + loop.LEAST_WINDOW + loop.LOCK_CYCLES
    assert cycles == step_edge + loop.STEP_CYCLES + 2


@pytest.mark.parametrize("tau, start_tau, settle", [(0.0, 20.0, 10.0), (-3.0, 20.0, 10.0),
                                                    (float("nan"), 20.0, 10.0), (5.0, 0.0, 10.0),
                                                    (5.0, float("inf"), 10.0), (5.0, 20.0, float("inf")),
                                                    (5.0, 20.0, -1.0)])
def test_run_lengths_need_time_constants(tau, start_tau, settle):
    with pytest.raises(loop.SimulationError, match="no run length"):
        loop.run_lengths(tau, start_tau, settle)


def test_release_after_the_assumed_edge_fails(monkeypatch):
    at = 150
    errors = stepped(run_from(-500 * PS, 0.88, 2 * PS), at, loop.STEP, 0.8, 2 * PS)
    waves = synthetic(errors, lengthen=loop.STEP, step_edge=at)
    monkeypatch.setattr(loop, "run_loop", lambda deck, band, step_edge, cycles: (waves, []))
    monkeypatch.setattr(loop, "RELEASE_BY", HELD - 2)
    with pytest.raises(loop.SimulationError, match="after reference edge"):
        loop.closed_loop(Deck(), 4, 8.0, 5.0, 40.0)
