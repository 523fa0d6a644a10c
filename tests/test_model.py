# ---------------------------------------------------------------------------
# test_model.py    Phase-domain model against known answers
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from gemlin import model
from gemlin.model import Parameters, Plant

PERIOD = 2e-9


@pytest.fixture
def plan():
    return Parameters.plan()


def detector_charge(parameters, offset=0.0, dead_zone=0.0, current=30e-6):
    """Charge curve of a detector with this offset and dead zone."""
    errors = [step * 5e-12 for step in range(-20, 21)]
    skews = [error - offset for error in errors]
    parameters.charge_error = errors
    parameters.charge = [current * math.copysign(max(abs(skew) - dead_zone / 2, 0.0), skew) for skew in skews]


def released(plant, band, cycles):
    return [plant.step(band, preset=0, start=0, en=1) for _ in range(cycles)]


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def test_error_shrinks_by_beta_each_cycle(plan):
    plan.bias_tau = 1e-15
    gain = model.loop_gain(plan, 4, PERIOD)
    assert gain["beta"] == pytest.approx(2 * 30e-6 * gain["kdl"] / 0.9e-12)
    assert gain["kdl"] == pytest.approx(1.96e-9 * 0.25 / 0.30, rel=1e-3)

    plant = Plant(plan, PERIOD)
    plant.vdiff = gain["vdiff"] - 0.1
    errors = [obs.error for obs in released(plant, 4, 12)]
    ratios = [after / before for before, after in zip(errors, errors[1:])]
    for ratio in ratios:
        assert ratio == pytest.approx(1 - gain["beta"], abs=2e-3)
    assert errors[0] < 0


def test_line_too_long_is_shortened(plan):
    plant = Plant(plan, PERIOD)
    plant.vdiff = 0.15
    first = plant.step(4, 0, 0, 1)
    assert first.error > 0
    assert first.vdiff < 0.15
    assert abs(released(plant, 4, 120)[-1].error) < 1e-13


def test_bias_lag_slows_the_first_cycles(plan):
    # the line follows Vdiff through the bias pole, so one cycle after a
    # preset step it has moved 1 - exp(-T / tau) of the way
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = None
    before = plant.delay(4)
    plant.step(4, 1, 1, 1)
    moved = plant.vdiff * (1 - math.exp(-PERIOD / 1.6e-9))
    assert plant.delay(4) == pytest.approx(model.Line(plan).delay(4, moved, 500e6), rel=1e-9)
    assert plant.delay(4) < before


def test_charge_beyond_the_curve(plan):
    # beyond the measured curve the charge follows its end segments
    assert model.charge(plan, 300e-12, 0.0, PERIOD) == pytest.approx(30e-6 * 300e-12)
    assert model.charge(plan, -300e-12, 0.0, PERIOD) == pytest.approx(-30e-6 * 300e-12)
    assert model.charge(plan, 5e-9, 0.0, PERIOD) == pytest.approx(30e-6 * PERIOD)
    # and scales with the pump current where it droops
    assert model.charge(plan, 50e-12, -0.525, PERIOD) == pytest.approx(15e-6 * 50e-12)


def test_charge_follows_small_signal_gain_near_balance(plan):
    plan.small_signal_gain = 60e-6
    assert model.charge(plan, 0.1e-12, 0.0, PERIOD) == pytest.approx(60e-6 * 0.1e-12, rel=0.01)
    assert model.charge(plan, -0.1e-12, 0.0, PERIOD) == pytest.approx(-60e-6 * 0.1e-12, rel=0.01)
    assert model.charge(plan, 80e-12, 0.0, PERIOD) == pytest.approx(30e-6 * 80e-12, rel=0.01)
    assert model.charge(plan, -80e-12, 0.0, PERIOD) == pytest.approx(-30e-6 * 80e-12, rel=0.01)
    # scaled by the pump current where it droops, as the curve is
    assert model.charge(plan, 0.1e-12, -0.525, PERIOD) == pytest.approx(30e-6 * 0.1e-12, rel=0.01)


# ---------------------------------------------------------------------------
# Small-signal transfer
# ---------------------------------------------------------------------------

def first_order_bandwidth(beta, frequency):
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    return math.acos(cosine) * frequency / (2 * math.pi)


def test_bandwidth_of_sampled_loop():
    assert model.bandwidth(0.01, 500e6) == pytest.approx(0.01 * 500e6 / (2 * math.pi), rel=0.01)
    assert model.bandwidth(0.107, 500e6) == pytest.approx(9.09e6, rel=0.01)
    assert model.bandwidth(0.2, 500e6) > 2 * model.bandwidth(0.1, 500e6)
    with pytest.raises(ValueError):
        model.bandwidth(0.0, 500e6)
    with pytest.raises(ValueError):
        model.bandwidth(-0.1, 500e6, 5e-9)


def test_first_order_loop_without_bias_pole():
    for beta in (0.02, 0.107, 0.3):
        expected = first_order_bandwidth(beta, 500e6)
        assert model.bandwidth(beta, 500e6, 0.0) == pytest.approx(expected, rel=1e-6)
        assert model.bandwidth(beta, 500e6, 1e-15) == pytest.approx(expected, rel=1e-6)
        assert model.bandwidth(beta, 500e6, 1e-12) == pytest.approx(expected, rel=1e-3)
        assert model.settling_cycles(beta, 0.0) == pytest.approx(-1 / math.log(1 - beta))


def test_bias_pole_peaks_the_loop():
    # beta 0.3 with a = exp(-2 ns / 7 ns): complex poles, |z| = sqrt(a)
    pole = math.exp(-2 / 7)
    f = np.linspace(1e5, 250e6, 2000)
    gain = np.abs(model.closed_loop(0.3, pole, np.exp(2j * np.pi * f / 500e6)))
    assert 1.1 < gain.max() < 1.3
    assert abs(model.closed_loop(0.3, pole, 1.0)) == pytest.approx(1.0)
    assert model.settling_cycles(0.3, pole) == pytest.approx(7.0)
    # the plan's beta with a 5 ns bias pole is faster than the first-order loop
    assert model.bandwidth(0.1, 500e6, 5e-9) == pytest.approx(1.23 * first_order_bandwidth(0.1, 500e6), rel=0.01)


def modulated(plan, band, amplitude, frequency, cycles=1500):
    """Line delay of the Plant, cycle by cycle, with the reference period modulated by a cosine."""
    plant = Plant(plan, PERIOD)
    plant.vdiff = model.lock_vdiff(plan, band, PERIOD)
    periods = PERIOD + amplitude * np.cos(2 * np.pi * frequency * PERIOD * np.arange(cycles))
    delays = []
    for period in periods:
        plant.period = float(period)
        delays.append(plant.delay(band))
        plant.step(band, preset=0, start=0, en=1)
    return periods, np.array(delays)


def plant_transfer(plan, frequency):
    """Line delay against period of the Plant at one modulation frequency, after its start has died away."""
    periods, delays = modulated(plan, 4, 0.05e-12, frequency)
    tail = slice(500, None)
    k = np.arange(len(periods))[tail]
    probe = np.exp(-2j * np.pi * frequency * PERIOD * k)
    return np.sum((delays[tail] - np.mean(delays[tail])) * probe) / np.sum((periods[tail] - PERIOD) * probe)


@pytest.mark.parametrize("frequency", [2e6, 9e6, 25e6])
def test_transfer_matches_the_plant(plan, frequency):
    # a 0.05 ps period swing keeps the Plant on its small-signal gain
    plan.small_signal_gain = 45e-6
    gain = model.loop_gain(plan, 4, PERIOD)
    measured = plant_transfer(plan, frequency)

    z = np.exp(2j * np.pi * frequency * PERIOD)
    assert measured == pytest.approx(model.closed_loop(gain["beta"], gain["pole"], z), rel=0.01)
    # a factor of two or a swapped sign in the loop gain reads far off
    for wrong in (2 * gain["beta"], gain["beta"] / 2, -gain["beta"]):
        assert abs(measured - model.closed_loop(wrong, gain["pole"], z)) > 0.05 * abs(measured)


@pytest.mark.parametrize("frequency", [2e6, 9e6, 25e6])
def test_transfer_with_bias_delay_matches_the_plant(plan, frequency):
    plan.small_signal_gain = 45e-6
    plan.bias_delay = 4.6e-9
    gain = model.loop_gain(plan, 4, PERIOD)
    assert gain["delay"] == pytest.approx(2.3)
    measured = plant_transfer(plan, frequency)

    z = np.exp(2j * np.pi * frequency * PERIOD)
    assert measured == pytest.approx(model.closed_loop(gain["beta"], gain["pole"], z, gain["delay"]), rel=0.01)
    # the same loop without its delay, or with a whole cycle more, reads off
    # where the loop has gain to spare
    if frequency > 5e6:
        for wrong in (0.0, gain["delay"] + 1):
            assert abs(measured - model.closed_loop(gain["beta"], gain["pole"], z, wrong)) > 0.03 * abs(measured)


def test_bias_delay_holds_the_first_cycles(plan):
    # a step of the period: the delayed bias leaves the first errors where they were
    plain = [Plant(plan, PERIOD + 20e-12) for _ in range(2)]
    plan_delayed = Parameters.plan()
    plan_delayed.bias_delay = 6e-9
    plain[1] = Plant(plan_delayed, PERIOD + 20e-12)
    for plant in plain:
        plant.vdiff = model.lock_vdiff(plan, 4, PERIOD)
    errors = [np.array([plant.step(4, preset=0, start=0, en=1).error for _ in range(6)]) for plant in plain]
    assert abs(errors[1][3] - errors[1][0]) < 0.5 * abs(errors[0][3] - errors[0][0])
    pole = math.exp(-2 / 6)
    assert model.settling_cycles(0.1, pole, 0.0) == pytest.approx(model.settling_cycles(0.1, pole))
    assert model.settling_cycles(0.1, pole, 3.0) != pytest.approx(model.settling_cycles(0.1, pole), rel=0.05)
    # the delay peaks the closed loop, so its -3 dB point moves out
    assert model.bandwidth(0.1, 500e6, 6e-9, 4.6e-9) > model.bandwidth(0.1, 500e6, 6e-9)


# ---------------------------------------------------------------------------
# Detector pairing and harmonic lock
# ---------------------------------------------------------------------------

def test_line_beyond_one_and_a_half_periods_settles_at_two(plan):
    # band 16 is 3.64 ns at Vdiff = 0, 1.82 periods
    plant = Plant(plan, PERIOD)
    first = plant.step(16, 0, 0, 1)
    assert first.error == pytest.approx(3.64e-9 - 2 * PERIOD, rel=1e-6)
    last = released(plant, 16, 200)[-1]
    assert abs(last.error) < 1e-13
    assert plant.delay(16) == pytest.approx(2 * PERIOD, rel=1e-4)
    # at 2T the node edges fall on the sampling instants; neither reading is the guard's
    assert not (last.s[0] == 0 and last.s[2] == 1)


def test_line_below_one_and_a_half_periods_settles_at_one(plan):
    # band 10 is 2.8 ns, 1.4 periods
    plant = Plant(plan, PERIOD)
    assert plant.step(10, 0, 0, 1).error == pytest.approx(0.8e-9, rel=1e-6)
    released(plant, 10, 200)
    assert plant.delay(10) == pytest.approx(PERIOD, rel=1e-4)


def test_quarter_period_short_start_is_lengthened(plan):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = 0.75 * PERIOD
    assert plant.step(4, 0, 0, 1).error == pytest.approx(-0.25 * PERIOD)
    assert plant.vdiff > 0


def test_pairing_holds_past_half_a_period(plan):
    # once released the detector keeps its pairing, so a disturbance past
    # T/2 is still pulled back rather than slipping to the next edge
    plant = Plant(plan, PERIOD)
    plant.vdiff = model.lock_vdiff(plan, 4, PERIOD)
    released(plant, 4, 5)
    plant.vdiff += 0.65
    assert PERIOD / 2 < plant.step(4, 0, 0, 1).error < PERIOD
    released(plant, 4, 200)
    assert plant.delay(4) == pytest.approx(PERIOD, rel=1e-4)


def test_detector_offset_sets_static_error(plan):
    detector_charge(plan, offset=7e-12)
    plant = Plant(plan, PERIOD)
    assert released(plant, 4, 200)[-1].error == pytest.approx(7e-12, abs=1e-14)


def test_dead_zone_holds_small_error(plan):
    # a dead zone leaves next to no small-signal gain either
    detector_charge(plan, dead_zone=20e-12)
    plan.small_signal_gain = 1e-12
    plant = Plant(plan, PERIOD)
    plant.vdiff = model.lock_vdiff(plan, 4, PERIOD) + 0.005
    before = plant.vdiff
    assert 0 < plant.step(4, 0, 0, 1).error < 10e-12
    assert plant.vdiff == pytest.approx(before, abs=1e-9)


# ---------------------------------------------------------------------------
# Sampler patterns
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [
    (0.40, (0, 0, 0, 0)), (0.60, (0, 0, 0, 1)), (0.80, (0, 0, 1, 1)), (1.00 - 1e-6, (0, 0, 1, 1)),
    (1.10, (0, 1, 1, 0)), (1.40, (0, 1, 0, 0)), (1.70, (0, 1, 0, 1)), (1.95, (0, 1, 0, 1))])
def test_patterns_in_sampler_polarity(plan, ratio, expected):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = ratio * PERIOD
    assert plant.step(0, 1, 0, 1).s == expected


def test_lock_reads_s1_low_s3_high(plan):
    plant = Plant(plan, PERIOD)
    plant.vdiff = model.lock_vdiff(plan, 4, PERIOD)
    s = released(plant, 4, 3)[-1].s
    assert s[0] == 0 and s[2] == 1


def test_search_picks_slowest_short_band(plan):
    assert model.search_band(plan, PERIOD) == 4
    assert model.search_band(plan, 2.5e-9) == 7
    assert model.search_band(plan, 1 / 560e6) == 2


# ---------------------------------------------------------------------------
# Sample noise
# ---------------------------------------------------------------------------

def noisy_run(plan, noise, seed, cycles=64, ratio=1.0):
    plant = Plant(plan, PERIOD, noise=noise, seed=seed)
    plant.stuck_delay = ratio * PERIOD
    return [plant.step(0, 1, 0, 1) for _ in range(cycles)]


def test_sample_noise_repeats_with_its_seed(plan):
    first = noisy_run(plan, 3e-12, 11)
    again = noisy_run(plan, 3e-12, 11)
    other = noisy_run(plan, 3e-12, 12)
    assert [obs.s for obs in first] == [obs.s for obs in again]
    assert [obs.near for obs in first] == [obs.near for obs in again]
    assert [obs.s for obs in first] != [obs.s for obs in other]


def test_zero_noise_gives_the_noiseless_pattern(plan):
    for ratio in (0.6, 0.8, 1.0 - 1e-6, 1.1, 1.7):
        quiet = noisy_run(plan, 0.0, 5, cycles=4, ratio=ratio)
        assert all(obs.s == model.pattern(ratio * PERIOD, PERIOD) for obs in quiet)
        assert [obs.s for obs in quiet] == [obs.s for obs in noisy_run(plan, 0.0, 6, cycles=4, ratio=ratio)]


def test_noise_splits_the_samples_at_the_period(plan):
    # a line at T reads 0011 or 0110 with even odds, and near stays high
    samples = noisy_run(plan, 3e-12, 3, cycles=400)
    fast = sum(obs.s == (0, 0, 1, 1) for obs in samples)
    assert {obs.s for obs in samples} == {(0, 0, 1, 1), (0, 1, 1, 0)}
    assert 150 < fast < 250
    assert all(obs.near for obs in samples)


def test_noise_leaves_the_loop_alone(plan):
    quiet = Plant(plan, PERIOD)
    noisy = Plant(plan, PERIOD, noise=20e-12, seed=1)
    for plant in (quiet, noisy):
        plant.vdiff = model.lock_vdiff(plan, 4, PERIOD) + 0.05
    for _ in range(40):
        expected, observed = quiet.step(4, 0, 0, 1), noisy.step(4, 0, 0, 1)
        assert observed.error == expected.error and observed.vdiff == expected.vdiff


def test_noise_near_the_window_edge(plan):
    samples = noisy_run(plan, 5e-12, 8, cycles=400, ratio=1 + model.NEAR_WINDOW / PERIOD)
    near = sum(obs.near for obs in samples)
    assert 120 < near < 280


@pytest.mark.parametrize("noise", [-1e-12, math.nan, math.inf, "3e-12", True])
def test_bad_noise_fails(plan, noise):
    with pytest.raises(ValueError, match="sample noise"):
        Plant(plan, PERIOD, noise=noise)


# ---------------------------------------------------------------------------
# Edge loss, window, preset, stopped reference
# ---------------------------------------------------------------------------

def test_edges_lost_tap_by_tap(plan):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = 2.5 * PERIOD
    s = plant.step(0, 1, 0, 1).s
    assert s[:3] == model.pattern(2.5 * PERIOD, PERIOD)[:3] and s[3] == 0
    plant.stuck_delay = 3.5 * PERIOD
    observation = plant.step(0, 1, 0, 1)
    assert observation.s == (1, 1, 1, 1)
    assert math.isnan(observation.error)


def test_lost_edges_hold_up_for_the_whole_cycle(plan):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = 3.5 * PERIOD
    plant.step(0, 0, 0, 1)
    assert plant.vdiff == pytest.approx(-2 * 30e-6 * PERIOD / 0.9e-12, rel=1e-6)
    # the pumps stop where their current collapses
    last = released(plant, 0, 100)[-1]
    assert -0.60 <= last.vdiff < -0.45
    assert last.win_lo == 1 and last.win_hi == 0


def test_window_flags(plan):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = PERIOD
    for vdiff, flags in ((0.28, (1, 0)), (0.26, (0, 0)), (-0.26, (0, 0)), (-0.28, (0, 1))):
        plant.vdiff = vdiff
        observation = plant.step(4, 0, 0, 1)
        assert observation.vdiff == vdiff
        assert (observation.win_hi, observation.win_lo) == flags


def test_preset_levels_and_time_constant(plan):
    plant = Plant(plan, PERIOD)
    plant.vdiff = 0.2
    plant.step(4, 1, 0, 1)
    assert plant.vdiff == pytest.approx(0.2 * math.exp(-PERIOD / 12e-9))
    plant.vdiff = 0.0
    plant.step(4, 1, 1, 1)
    assert plant.vdiff == pytest.approx(-0.30 * (1 - math.exp(-PERIOD / 12e-9)))
    for _ in range(100):
        observation = plant.step(4, 1, 1, 1)
    assert observation.vdiff == pytest.approx(-0.30, abs=1e-4)
    assert math.isfinite(observation.error)


def test_stopped_reference(plan):
    plant = Plant(plan, PERIOD)
    plant.vdiff = model.lock_vdiff(plan, 4, PERIOD)
    locked = released(plant, 4, 3)[-1]
    plant.period = None
    for _ in range(5):
        stopped = plant.step(4, 0, 0, 1)
    assert stopped.ref_ok == 0 and locked.ref_ok == 1
    assert stopped.s == locked.s
    assert math.isnan(stopped.error)
    assert stopped.vdiff == locked.vdiff
    plant.period = PERIOD
    assert plant.step(4, 0, 0, 1).ref_ok == 1


def test_stuck_line_reads_fast(plan):
    plant = Plant(plan, PERIOD)
    plant.stuck_delay = 0.6 * PERIOD
    assert plant.step(31, 1, 0, 1).s in model.FAST_PATTERNS
    plant.stuck_delay = 0.3 * PERIOD
    assert plant.step(31, 1, 0, 1).s not in model.FAST_PATTERNS


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def test_parameters_round_trip(plan, tmp_path):
    path = tmp_path / "set.json"
    plan.save(path)
    assert Parameters.load(path) == plan


def test_parameters_missing_field_fails(plan, tmp_path):
    path = tmp_path / "set.json"
    plan.save(path)
    data = json.loads(path.read_text())
    del data["capacitance"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="capacitance"):
        Parameters.load(path)


def test_parameters_garbled_fails(tmp_path):
    path = tmp_path / "set.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError):
        Parameters.load(path)
    with pytest.raises(ValueError):
        Parameters.load(tmp_path / "absent.json")


def test_parameters_bad_value_fails(plan, tmp_path):
    path = tmp_path / "set.json"
    plan.band_delay = plan.band_delay[:31]
    plan.save(path)
    with pytest.raises(ValueError, match="band_delay"):
        Parameters.load(path)


@pytest.mark.parametrize("value", [None, -30e-6, 0.0, math.nan, "30e-6"])
def test_parameters_need_a_small_signal_gain(plan, tmp_path, value):
    path = tmp_path / "set.json"
    plan.save(path)
    data = json.loads(path.read_text())
    if value is None:
        del data["small_signal_gain"]
    else:
        data["small_signal_gain"] = value
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="small_signal_gain"):
        Parameters.load(path)


def test_nearest_tuning_curve_in_either_order(plan):
    slow = {"band": 7, "frequency": 400e6, "vdiff": [-0.3, 0.0, 0.3], "delay": [2.0e-9, 2.5e-9, 3.0e-9]}
    for order in ([plan.tuning[0], slow], [slow, plan.tuning[0]]):
        plan.tuning = order
        line = model.Line(plan)
        assert line.delay(7, 0.3, 400e6) == pytest.approx(3.0e-9)
        assert line.delay(7, 0.3, 500e6) == pytest.approx(3.0e-9)
        assert line.delay(5, 0.0, 500e6) == pytest.approx(plan.band_delay[5])
        assert line.delay(5, 0.3, 500e6) == pytest.approx(1.25 * plan.band_delay[5])
        assert line.delay(6, 0.3, 500e6) == pytest.approx(1.2 * plan.band_delay[6])


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def test_loop_shaping_limits():
    f = np.array([1e3, 250e6])
    shaping = model.loop_shaping(0.2, 500e6, f)
    assert shaping["line"][0] < 1e-6 and shaping["line"][1] == pytest.approx((2 / 1.8) ** 2)
    assert shaping["reference"][0] == pytest.approx(1.0, abs=1e-6)
    assert shaping["control"][0] == pytest.approx(1 / 0.2 ** 2, rel=1e-5)
    assert shaping["line"][0] + shaping["reference"][0] == pytest.approx(1.0, abs=1e-5)


def test_white_noise_on_a_ramp():
    # a rectangle Gamma = 1/I over the ramp width gives sigma^2 = (S/2) w / I^2
    white, width, current = 1e-23, 200e-12, 50e-6
    spectrum = model.edge_white(white, width / current ** 2, 500e6)
    f = np.linspace(1e3, 250e6, 20001)
    sigma = model.rms_jitter(f, np.full(f.size, spectrum), band=(0, 250e6))
    assert sigma == pytest.approx(math.sqrt(white / 2 * width) / current, rel=1e-3)


def test_split_noise():
    f = np.logspace(3, 10, 71)
    spectrum = 4e-24 * (1 + 1e6 / f)
    white, flicker = model.split_noise(f, spectrum)
    assert white == pytest.approx(4e-24 * (1 + 1e6 / 2e9), rel=1e-6)
    assert flicker[0] == pytest.approx(4e-24 * 1e3, rel=1e-3)
    with pytest.raises(ValueError):
        model.split_noise(f[:20], spectrum[:20])


def test_rms_jitter_needs_the_band():
    with pytest.raises(ValueError):
        model.rms_jitter([1e3, 2e3], [1e-30, 1e-30])


def test_charge_keeps_its_sign_beyond_a_noisy_end(plan):
    plan.charge_error = [-380e-12, -379e-12, -200e-12, 0.0, 200e-12]
    plan.charge = [-3.2e-15, -3.9e-15, -2.0e-15, 0.0, 2.0e-15]
    assert model.charge(plan, -600e-12, 0.0, PERIOD) < 0
    assert model.charge(plan, 600e-12, 0.0, PERIOD) == pytest.approx(2e-15 + 1e-5 * 400e-12)


# ---------------------------------------------------------------------------
# Bias path, peaking and the lock point's gain
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bias_delay", [0.0, 2.6e-9, 6.6e-9])
def test_bias_path_is_the_plants(plan, bias_delay):
    plan.bias_tau, plan.bias_delay = 7.7e-9, bias_delay
    plant = Plant(plan, PERIOD)
    plant.vdiff = 0.01
    vdiff, seen = [], []
    for cycle in range(12):
        seen.append(plant._bias)
        plant.step(4, preset=0, start=0, en=1)
        vdiff.append(plant.vdiff)
    path = model.bias_path(0.01, vdiff, plan.bias_tau, plan.bias_delay, PERIOD)
    assert path[:12] == pytest.approx(seen, abs=1e-12)
    assert path.size == 13


def test_peaking_of_the_phase_transfer():
    # complex poles peak the loop; the first-order loop never peaks
    pole = math.exp(-2 / 7)
    f = np.linspace(0, 250e6, 20001)
    largest = np.abs(model.closed_loop(0.3, pole, np.exp(2j * np.pi * f / 500e6))).max()
    decibels, at = model.peaking(0.3, 500e6, 7e-9)
    assert decibels == pytest.approx(20 * math.log10(largest), abs=1e-3)
    assert 0 < at < 50e6
    assert model.peaking(0.1, 500e6) == (0.0, 0.0)
    # a longer bias delay peaks the same loop more
    assert model.peaking(0.1, 500e6, 6e-9, 8e-9)[0] > model.peaking(0.1, 500e6, 6e-9, 4.6e-9)[0]


def test_gain_holds_at_its_own_vdiff(plan):
    # a gain measured where the up pump droops to half is scaled up at Vdiff = 0,
    # and the loop takes the mean of both directions' droop
    plan.small_signal_gain = 15e-6
    plan.small_signal_vdiff = -0.525
    assert plan.gain_vdiff == -0.525
    assert model.charge(plan, 0.1e-12, 0.0, PERIOD) == pytest.approx(30e-6 * 0.1e-12, rel=0.01)
    assert model.loop_gain(plan, 4, PERIOD)["small_signal_gain"] == pytest.approx(15e-6 * 1.5, rel=1e-6)
    plan.small_signal_vdiff = None
    assert plan.gain_vdiff == plan.charge_vdiff


def test_set_without_small_signal_vdiff_loads(plan, tmp_path):
    path = tmp_path / "set.json"
    plan.small_signal_vdiff = 0.05
    plan.save(path)
    data = json.loads(path.read_text())
    del data["small_signal_vdiff"]
    path.write_text(json.dumps(data))
    assert Parameters.load(path).gain_vdiff == plan.charge_vdiff
    data["small_signal_vdiff"] = 0.9
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="small_signal_vdiff"):
        Parameters.load(path)


@pytest.mark.parametrize("corner", ["tt_27C_1v20", "ss_125C_1v14", "ff_m40C_1v26"])
def test_committed_sets_load(corner):
    from pathlib import Path

    parameters = Parameters.load(Path(__file__).parent / "cases" / ("model_%s.json" % corner))
    assert parameters.gain_vdiff == parameters.charge_vdiff or parameters.small_signal_vdiff is not None

