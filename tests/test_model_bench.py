# ---------------------------------------------------------------------------
# test_model_bench.py    Settling comparison and loop figures
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gemlin import model, model_bench
from gemlin.model import Parameters


def trajectory(tau, start=-480e-12, final=0.0, cycles=300):
    return final + (start - final) * np.exp(-np.arange(cycles) / tau)


def test_time_constant_of_exponential():
    assert model_bench.settling_constant(trajectory(10.0)) == pytest.approx(10.0, rel=1e-6)
    assert model_bench.settling_constant(trajectory(7.0, start=300e-12, final=5e-12)) == pytest.approx(7.0, rel=1e-3)


def test_settling_error_in_both_orders():
    slow, fast = trajectory(20.0), trajectory(10.0)
    assert model_bench.settling_error_pct(slow, fast)[0] == pytest.approx(100.0, rel=1e-4)
    assert model_bench.settling_error_pct(fast, slow)[0] == pytest.approx(50.0, rel=1e-4)
    assert model_bench.settling_error_pct(fast, fast)[0] == pytest.approx(0.0, abs=1e-6)


def test_settling_needs_a_settled_trajectory():
    with pytest.raises(ValueError):
        model_bench.settling_constant(trajectory(10.0)[:20])
    with pytest.raises(ValueError):
        model_bench.settling_constant(trajectory(200.0))
    broken = trajectory(10.0)
    broken[30] = math.nan
    with pytest.raises(ValueError):
        model_bench.settling_constant(broken)
    with pytest.raises(ValueError):
        model_bench.settling_constant(np.zeros(100))


def test_time_constant_with_a_given_final():
    recovery = trajectory(8.0, start=-18e-12, final=2e-12, cycles=30)
    assert model_bench.settling_constant(recovery, 2e-12) == pytest.approx(8.0, rel=1e-3)
    # a final of the wrong sign reads a different, wrong constant
    assert abs(model_bench.settling_constant(recovery, -2e-12) - 8.0) > 0.5
    with pytest.raises(ValueError):
        model_bench.settling_constant(recovery[:6], 2e-12)
    with pytest.raises(ValueError):
        model_bench.settling_constant(recovery, math.nan)
    with pytest.raises(ValueError):
        model_bench.settling_constant(trajectory(80.0, start=-18e-12, final=2e-12, cycles=30), 2e-12)


def test_model_prediction_settles_at_beta():
    plan = Parameters.plan()
    plan.bias_tau = 1e-15
    gain = model.loop_gain(plan, 4, 2e-9)
    errors = model_bench.predict(plan, 4, 2e-9, gain["vdiff"] - 0.2, 150)
    assert model_bench.settling_constant(errors) == pytest.approx(-1 / math.log(1 - gain["beta"]), rel=1e-3)


def test_settling_lengths_from_the_model():
    plan = Parameters.plan()
    plan.bias_tau = 1e-15
    plan.start_vdiff = model.lock_vdiff(plan, 4, 2e-9) - 0.2
    gain = model.loop_gain(plan, 4, 2e-9)
    tau, start_tau, settle = model_bench.settling_lengths(plan, 4, 2e-9)
    assert tau == pytest.approx(-1 / math.log(1 - gain["beta"]), rel=1e-3)
    errors = model_bench.predict(plan, 4, 2e-9, plan.start_vdiff, 400)
    final = errors[-1]
    assert np.all(np.abs(errors[int(settle):] - final) <= model_bench.SETTLE_WITHIN)
    assert abs(errors[int(settle) - 1] - final) > model_bench.SETTLE_WITHIN
    # the start's constant is the fit that the start comparison makes
    assert start_tau == pytest.approx(model_bench.settling_constant(errors, final), rel=1e-6)
    assert start_tau >= 0.99 * tau

    # twice the gain settles in about half the cycles
    plan.small_signal_gain *= 2
    faster_tau, _, faster_settle = model_bench.settling_lengths(plan, 4, 2e-9)
    assert faster_tau < 0.6 * tau
    assert faster_settle < settle


def test_settling_lengths_need_a_settling_model():
    plan = Parameters.plan()
    plan.small_signal_gain = 1e-9
    plan.charge = [q * 1e-4 for q in plan.charge]
    plan.start_vdiff = model.lock_vdiff(plan, 4, 2e-9) - 0.2
    with pytest.raises(model_bench.SimulationError, match="does not settle"):
        model_bench.settling_lengths(plan, 4, 2e-9)


def test_bandwidths_pick_both_ends():
    plan = Parameters.plan()
    picks = {frequency: model.search_band(plan, 1 / frequency) for frequency in model_bench.FREQUENCIES}
    figures = model_bench.bandwidths(plan, picks)
    values = [figures["bandwidth_%d_mhz" % round(f / 1e6)] for f in model_bench.FREQUENCIES]
    assert figures["bandwidth_min_mhz"] == min(values) and figures["bandwidth_max_mhz"] == max(values)
    assert len(set(values)) == 3
    # the plan's loop: beta near 0.1 and its 1.6 ns bias pole give about 9.6 MHz at 500 MHz
    assert figures["beta_500"] == pytest.approx(2 * 30e-6 * 1.633e-9 / 0.9e-12, rel=1e-3)
    assert figures["bandwidth_500_mhz"] == pytest.approx(9.62, abs=0.02)
    assert figures["small_signal_gain_500_ua"] == pytest.approx(30.0)


def test_bandwidths_use_the_small_signal_gain():
    plan = Parameters.plan()
    picks = {frequency: model.search_band(plan, 1 / frequency) for frequency in model_bench.FREQUENCIES}
    before = model_bench.bandwidths(plan, picks)
    plan.small_signal_gain *= 2
    after = model_bench.bandwidths(plan, picks)
    assert after["beta_500"] == pytest.approx(2 * before["beta_500"])
    assert after["charge_gain_500_ua"] == pytest.approx(before["charge_gain_500_ua"])
    assert after["bandwidth_500_mhz"] > 1.8 * before["bandwidth_500_mhz"]


@pytest.mark.parametrize("gain, bias_tau", [(30e-6, 1e-15), (30e-6, 1.6e-9), (60e-6, 1.6e-9)])
def test_step_decays_with_the_small_signal_time_constant(gain, bias_tau):
    # the curve stays at 30 uA, so a gain of 60 uA must show in the decay
    plan = Parameters.plan()
    plan.small_signal_gain, plan.bias_tau = gain, bias_tau
    loop = model.loop_gain(plan, 4, 2e-9)
    errors = model_bench.predict_step(plan, 4, 2e-9, 0.2e-12, loop["vdiff"], 200)
    assert errors[0] == pytest.approx(-0.2e-12, rel=1e-3)
    assert abs(errors[-1]) < 1e-17
    tau = model.settling_cycles(loop["beta"], loop["pole"])
    assert model_bench.settling_constant(errors) == pytest.approx(tau, rel=0.05)

    # cycle by cycle, the step response of the tap4 error, H - 1
    from scipy.signal import lfilter

    beta, a = loop["beta"], loop["pole"]
    expected = lfilter([-1, 1 + a, -a], [1, -(1 + a - beta * (1 - a)), a], np.full(200, 0.2e-12))
    assert errors == pytest.approx(expected, abs=0.002e-12)


def test_step_settles_at_the_static_error():
    plan = Parameters.plan()
    plan.charge = [q - 30e-6 * 4e-12 for q in plan.charge]
    errors = model_bench.predict_step(plan, 4, 2e-9, 20e-12, model.lock_vdiff(plan, 4, 2e-9), 300)
    assert errors[0] == pytest.approx(-20e-12, rel=1e-3)
    assert errors[-1] == pytest.approx(4e-12, abs=1e-15)


def test_pick_band():
    delays = [1.4e-9 * (1 + 0.1 * band) for band in range(32)]
    assert model_bench.pick_band(delays, 2e-9) == 4
    assert model_bench.pick_band(delays, 1e-6) == 31
    assert model_bench.pick_band(delays, 1e-9) == 0


# ---------------------------------------------------------------------------
# Recorded transistor trajectory
# ---------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_recorded_trajectory_settles():
    trace = model_bench.read_trace(CASES / "loop_trace_tt_27C_1v20.csv")
    assert trace["errors"][0] < -400e-12
    tau = model_bench.settling_constant(trace["errors"])
    # 11 uA pumps: about a twentieth of the error goes each cycle
    assert 15 < tau < 30


def test_model_against_recorded_trajectory():
    path = CASES / "model_tt_27C_1v20.json"
    trace = model_bench.read_trace(CASES / "loop_trace_tt_27C_1v20.csv")
    figures, predicted = model_bench.compare(Parameters.load(path), trace["band"], 2e-9, trace["edges"],
                                             trace["errors"], trace["release_vdiff"])
    assert len(predicted) == len(trace["errors"])
    assert math.isfinite(figures["settling_start_error_pct"])


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.csv"
    lines = (CASES / "loop_trace_tt_27C_1v20.csv").read_text().splitlines()
    lines[5] = "x" + lines[5]
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        model_bench.read_trace(path)
    path.write_text("edge_ns,error_ps,vdiff_mv\n1,2,3\n")
    with pytest.raises(ValueError):
        model_bench.read_trace(path)


def test_no_lock_leaves_lock_time_unprinted(monkeypatch, capsys):
    from gemlin import logic

    def never(path, frequency):
        raise logic.NoLock("no lock at %.0f MHz with %s" % (frequency / 1e6, path))

    monkeypatch.setattr(logic, "lock_time", never)
    assert model_bench.lock_time("parameters.json") is None
    assert "lock_time_us is not printed" in capsys.readouterr().out


def test_failed_logic_run_fails_the_bench(monkeypatch):
    from gemlin import logic

    def broken(path, frequency):
        raise logic.LogicError("iverilog: not found")

    monkeypatch.setattr(logic, "lock_time", broken)
    with pytest.raises(model_bench.SimulationError):
        model_bench.lock_time("parameters.json")


def test_unfinished_step_recovery_leaves_agreement_unprinted(capsys):
    plan = Parameters.plan()
    band, period = 4, 2e-9
    lock = model.lock_vdiff(plan, band, period)
    errors = model_bench.predict(plan, band, period, lock - 0.2, 150)[1:]
    trace = dict(tap_edges=2e-9 * np.arange(errors.size), errors=errors,
                 step_errors=-20e-12 * 0.99 ** np.arange(30))
    figures, _, predicted_step = model_bench.comparisons(plan, band, period, trace,
                                                         dict(release_vdiff_mv=(lock - 0.2) * 1e3,
                                                              static_signed_ps=0.0))
    assert "settling_error_pct" not in figures and predicted_step is None
    assert "settling_start_error_pct" in figures
    assert "not printed" in capsys.readouterr().out

    trace["step_errors"] = -20e-12 * 0.8 ** np.arange(30)
    figures, _, predicted_step = model_bench.comparisons(plan, band, period, trace,
                                                         dict(release_vdiff_mv=(lock - 0.2) * 1e3,
                                                              static_signed_ps=0.0))
    assert figures["settling_error_pct"] == max(figures["settling_start_error_pct"],
                                                figures["settling_step_error_pct"])


def test_no_restoring_gain_reads_as_no_bandwidth(monkeypatch, capsys):
    from gemlin import characterise

    def weak(deck, command):
        raise characterise.NoRestoringGain(-8.6e-6)

    monkeypatch.setattr(model_bench.Deck, "from_environment", classmethod(lambda cls, levels, nice=None: None))
    monkeypatch.setattr(model_bench, "characterise_corner", weak)
    assert model_bench.model_bench() == 0
    out = capsys.readouterr().out
    assert "bandwidth_min_mhz = 0" in out and "bandwidth_max_mhz = 0" in out
    assert "small_signal_gain_ua = -8.6" in out

    def broken(deck, command):
        raise model_bench.SimulationError("detector failed")

    monkeypatch.setattr(model_bench, "characterise_corner", broken)
    with pytest.raises(model_bench.SimulationError):
        model_bench.model_bench()


# ---------------------------------------------------------------------------
# Step comparison over the same edges, loop dynamics
# ---------------------------------------------------------------------------

def test_window_and_fit_make_the_settling_constant():
    errors = trajectory(8.0, start=-20e-12, final=0.5e-12, cycles=60)
    final, cycles = model_bench.settling_window(errors, 0.5e-12)
    assert final == 0.5e-12 and cycles[0] == 2 and errors[cycles[-1]] - final >= -2.05e-12
    assert model_bench.fitted_constant(errors, final, cycles) == pytest.approx(8.0, rel=1e-6)
    with pytest.raises(ValueError):
        model_bench.fitted_constant(errors[:10], final, cycles)


def test_step_comparison_fits_the_transistors_window():
    plan = Parameters.plan()
    plan.bias_tau, plan.bias_delay = 6e-9, 4e-9
    band, period = 4, 2e-9
    lock = model.lock_vdiff(plan, band, period)
    own = model_bench.predict_step(plan, band, period, 20e-12, lock, 400)
    # the model's own recovery, 0.5 ps above its final, reads as the model exactly
    errors = own[:80] - own[-1] + 0.5e-12
    figures, predicted = model_bench.compare_step(plan, band, period, 20e-12, errors, 0.5e-12)
    assert figures["settling_step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert predicted == pytest.approx(own[:80] - own[-1])

    # a recovery that holds two cycles less fits from two edges sooner, and
    # the model is fitted over those edges as well, not over its own window
    early = np.concatenate([errors[2:], np.full(2, errors[-1])])
    figures, _ = model_bench.compare_step(plan, band, period, 20e-12, early, 0.5e-12)
    final, cycles = model_bench.settling_window(early, 0.5e-12)
    assert figures["step_fit_first_edge"] == cycles[0] and figures["step_fit_last_edge"] == cycles[-1]
    assert figures["step_model_tau_cycles"] == pytest.approx(
        model_bench.fitted_constant(own, own[-1], cycles), rel=1e-9)
    assert figures["step_model_own_tau_cycles"] == pytest.approx(model_bench.settling_constant(own, own[-1]))


def test_bandwidths_print_peaking_and_dominant_time_constant():
    plan = Parameters.plan()
    plan.bias_tau, plan.bias_delay = 6e-9, 6e-9
    picks = {frequency: model.search_band(plan, 1 / frequency) for frequency in model_bench.FREQUENCIES}
    figures = model_bench.bandwidths(plan, picks)
    for frequency in model_bench.FREQUENCIES:
        mhz = round(frequency / 1e6)
        gain = model.loop_gain(plan, picks[frequency], 1 / frequency)
        cycles = model.settling_cycles(gain["beta"], gain["pole"], gain["delay"])
        assert figures["dominant_tau_%d_cycles" % mhz] == pytest.approx(cycles)
        assert figures["dominant_tau_%d_ns" % mhz] == pytest.approx(cycles / frequency * 1e9)
        assert figures["peaking_%d_db" % mhz] == pytest.approx(
            model.peaking(gain["beta"], frequency, plan.bias_tau, plan.bias_delay)[0])
        assert figures["peaking_%d_db" % mhz] > 0


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_lock_point_figures_refer_the_gain_to_the_lock_point():
    from gemlin import characterise

    curve = {"band": 8, "frequency": 500e6, "vdiff": [-0.3, 0.0, 0.3], "delay": [1.7e-9, 1.9e-9, 2.1e-9]}
    nodes = {"pump_vdiff": [-0.6, 0.6], "pump_up": [40e-6, 20e-6], "pump_down": [20e-6, 40e-6]}
    sides = []
    for start in characterise.SMALL_SIDES:
        errors = np.array(characterise.paced(start))
        sides.append(Done((errors, 25e-6 * errors, np.full(errors.size, 0.15))))
    ends = np.array([0.14] * characterise.BIAS_LEAD + [0.16] * characterise.BIAS_HOLD)
    delays = 2e-9 + 1.3e-9 * (model.bias_path(0.14, ends, 7e-9, 3e-9, 2e-9) - 0.14)
    figures = model_bench.lock_point_figures(sides, Done(dict(delays=delays, ends=ends, start=0.14, period=2e-9)),
                                             nodes, curve)
    # lock at +0.15 V, where both sides ran, so no droop is taken out
    assert figures["lock_vdiff"] == pytest.approx(0.15, rel=1e-3)
    assert figures["small_signal_gain"] == pytest.approx(25e-6, rel=1e-3)
    assert figures["bias_tau"] == pytest.approx(7e-9, rel=0.01)
    assert figures["bias_delay"] == pytest.approx(3e-9, abs=0.05e-9)
