# ---------------------------------------------------------------------------
# test_characterise.py    Block measurements against known answers
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from gemlin import characterise as ch
from gemlin.ngspice import SimulationError

VDD    = 1.2
PERIOD = 2e-9


def square(t, edges_up, edges_down, slew=40e-12):
    """Waveform that ramps up at each rising time and down at each falling time."""
    v = np.zeros_like(t)
    for rise in edges_up:
        v += VDD * np.clip((t - rise) / slew + 0.5, 0, 1)
    for fall in edges_down:
        v -= VDD * np.clip((t - fall) / slew + 0.5, 0, 1)
    return v


def line_waves(delays, period=PERIOD, stages=None):
    """Synthetic line: each cycle's edge reaches n_k at k D/4 and tap4 falls 20 ps after n4."""
    t = np.arange(0, ch.FIRST + (len(delays) + 2) * period, 1e-12)
    starts = ch.source_edges(period, len(delays))
    waves = {"time": t}
    for k in range(5):
        rises = starts + 30e-12 + np.array(delays) * k / 4
        falls = rises + period / 2
        waves[ch.LINE_CHAIN[k]] = square(t, rises, falls)
    n4 = starts + 30e-12 + np.array(delays)
    waves["tap4"] = VDD - square(t, n4 + 20e-12, n4 + 20e-12 + period / 2)
    waves["xdut.rref"] = VDD - square(t, starts + 50e-12, starts + 50e-12 + period / 2)
    return waves


# ---------------------------------------------------------------------------
# Edge timing
# ---------------------------------------------------------------------------

def test_line_delay_of_known_cycles():
    delays = [1.9e-9, 2.0e-9, 2.6e-9, 3.5e-9]
    timed = ch.line_cycles(line_waves(delays), VDD, PERIOD, len(delays))
    # tap4 trails n4 by 20 ps and the replica trails n0 by 20 ps
    assert timed["delay"] == pytest.approx(np.array(delays), abs=0.2e-12)


def test_line_delay_shorter_than_half_period():
    delays = [0.4e-9, 0.45e-9]
    timed = ch.line_cycles(line_waves(delays), VDD, PERIOD, len(delays))
    assert timed["delay"] == pytest.approx(np.array(delays), abs=0.2e-12)


def test_chain_gives_nan_for_a_lost_edge():
    steps = ch.chain([0.0, 10.0], [[1.0, 11.0], [2.0]], limit=3.0)
    assert steps[0] == pytest.approx([1.0, 11.0])
    assert steps[1][0] == 2.0 and math.isnan(steps[1][1])


def test_subckt_ports_with_continuation(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\n.subckt top vdd vss a\n+ b c params: w=1\nr1 a b 1\n.ends\n")
    assert ch.subckt_ports(path, "top") == ["vdd", "vss", "a", "b", "c"]
    with pytest.raises(SimulationError):
        ch.subckt_ports(path, "other")


def test_top_instance_rejects_unknown_pin(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/gemlin_dll.spice").write_text(".subckt gemlin_dll vdd vss ref start mystery\n.ends\n")
    with pytest.raises(SimulationError, match="mystery"):
        ch.top_instance(tmp_path)
    (tmp_path / "spice/gemlin_dll.spice").write_text(".subckt gemlin_dll vdd vss ref band[0] start\n.ends\n")
    assert ch.top_instance(tmp_path) == ("xdut vdd 0 ref b0 start gemlin_dll", True)


# ---------------------------------------------------------------------------
# Band table and edge loss
# ---------------------------------------------------------------------------

def test_band_fit_recovers_bit_weights():
    weights = [1.5e-9, 0.12e-9, 0.25e-9, 0.5e-9, 1.0e-9, 2.0e-9]
    codes = [0, 1, 2, 4, 8, 16, 31]
    delays = [weights[0] + sum(weights[bit + 1] for bit in range(5) if (code >> bit) & 1) for code in codes]
    table, residual = ch.fit_bands(codes, delays)
    assert residual < 1e-15
    assert table[5] == pytest.approx(1.5e-9 + 0.12e-9 + 0.5e-9)
    assert table[31] == pytest.approx(sum(weights))


def test_band_fit_needs_every_bit():
    with pytest.raises(ValueError):
        ch.fit_bands([0, 1, 2, 4, 8, 31], [1, 2, 3, 5, 9, 20])


def test_loss_rows_start_between_ratios():
    rows = ch.loss_rows([(1.0, [None] * 4), (1.5, [None, None, None, 0]), (2.0, [None, None, None, 0]),
                         (3.0, [1, 1, 1, 1])])
    assert rows == [{"ratio": pytest.approx(math.sqrt(1.5)), "levels": [None, None, None, 0]},
                    {"ratio": pytest.approx(math.sqrt(6.0)), "levels": [1, 1, 1, 1]}]


def test_pattern_boundaries_are_avoided():
    assert ch.clear_of_boundaries(0.8 * PERIOD, PERIOD)
    assert not ch.clear_of_boundaries(PERIOD, PERIOD)
    assert not ch.clear_of_boundaries(2 * PERIOD / 3 + 1e-12, PERIOD)


# ---------------------------------------------------------------------------
# Control nodes
# ---------------------------------------------------------------------------

def test_pump_direction_signs():
    vdiff = np.linspace(-0.6, 0.6, 5)
    idle = {"time": vdiff, "i_p": np.full(5, 1e-7), "i_n": np.full(5, -1e-7)}
    # shortening: the source puts 30 uA into vctrl_p and takes 34 uA from vctrl_n
    up = {"time": vdiff, "i_p": idle["i_p"] + 30e-6, "i_n": idle["i_n"] - 34e-6}
    assert ch.pump_direction(up, idle, shortening=True) == pytest.approx([32e-6] * 5)
    with pytest.raises(SimulationError):
        ch.pump_direction(up, idle, shortening=False)


def test_capacitance_from_ac_current():
    frequency = np.logspace(6, 9, 31)
    omega = 2 * math.pi * frequency
    ac = {"frequency": frequency, "i_p": 1j * omega * 1.2e-12 * 0.5, "i_n": -1j * omega * 0.8e-12 * 0.5}
    assert ch.control_capacitance(ac) == pytest.approx(1.0e-12)
    ac["i_p"] = ac["i_n"] = 0 * frequency
    with pytest.raises(SimulationError):
        ch.control_capacitance(ac)


def test_bias_pole():
    frequency = np.logspace(6, 10, 81)
    ac = {"frequency": frequency, "vbn": 0.8 / (1 + 1j * frequency / 50e6)}
    assert ch.bias_time_constant(ac) == pytest.approx(1 / (2 * math.pi * 50e6), rel=0.01)
    ac["vbn"] = 0.8 / (1 + 1j * frequency / 100e6)
    assert ch.bias_time_constant(ac) == pytest.approx(1 / (2 * math.pi * 100e6), rel=0.01)


def test_bias_delay_beyond_the_pole():
    frequency = np.logspace(5, 9, 161)
    pole = 1 / (1 + 1j * frequency / 27e6)
    ac = {"frequency": frequency, "vbn": 0.8 * pole * np.exp(-2j * np.pi * frequency * 4e-9),
          "vbp": -0.5 * pole * np.exp(-2j * np.pi * frequency * 5e-9)}
    assert ch.bias_delay(ac) == pytest.approx(4.5e-9, rel=0.02)
    ac["vbn"], ac["vbp"] = 0.8 * pole, -0.5 * pole
    assert ch.bias_delay(ac) == pytest.approx(0.0, abs=0.05e-9)
    # a lead is no delay
    ac["vbn"] = ac["vbp"] = pole * np.exp(2j * np.pi * frequency * 2e-9)
    assert ch.bias_delay(ac) == 0.0
    with pytest.raises(SimulationError):
        ch.bias_delay({"frequency": frequency, "vbn": 0 * frequency, "vbp": pole})


def test_window_trip_points():
    vdiff = np.linspace(-0.4, 0.4, 81)
    high = np.where(vdiff > 0.27, VDD, 0.0)
    low = np.where(vdiff < -0.25, VDD, 0.0)
    assert ch.trip_point(vdiff, high, VDD, "rise") == pytest.approx(0.275, abs=0.006)
    assert ch.trip_point(vdiff, low, VDD, "fall") == pytest.approx(-0.255, abs=0.006)
    with pytest.raises(SimulationError):
        ch.trip_point(vdiff, high * 0, VDD, "rise")
    with pytest.raises(SimulationError):
        ch.trip_point(vdiff, low, VDD, "rise")


def test_preset_decay_constant():
    t = np.linspace(0, 80e-9, 801)
    assert ch.decay_constant(t, 0.2 * np.exp(-t / 14e-9), 0.0) == pytest.approx(14e-9, rel=0.01)
    assert ch.decay_constant(t, -0.3 + 0.5 * np.exp(-t / 7e-9), -0.3) == pytest.approx(7e-9, rel=0.01)
    with pytest.raises(SimulationError):
        ch.decay_constant(t, np.zeros_like(t), 0.0)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def detector_sweep(gain, offset, pulse=130e-12):
    errors = np.array([-450, -150, -64, -32, -16, -8, 0, 8, 16, 32, 64, 150, 450]) * 1e-12
    skew = gain * (errors - offset)
    return errors, pulse + np.maximum(skew, 0), pulse + np.maximum(-skew, 0)


def test_detector_gain_and_offset():
    figures = ch.detector_figures(*detector_sweep(1.15, 3e-12))
    assert figures["detector_gain"] == pytest.approx(1.15, rel=1e-6)
    assert figures["detector_offset"] == pytest.approx(3e-12, abs=1e-15)
    assert figures["detector_dead_zone"] == 0
    assert figures["detector_pulse"] == pytest.approx(130e-12, abs=3e-12)


def test_detector_swapped_pulses_fail():
    errors, up, down = detector_sweep(1.0, 0.0)
    with pytest.raises(ValueError):
        ch.detector_figures(errors, down, up)


def test_detector_dead_zone():
    errors, up, down = detector_sweep(1.0, 0.0)
    inside = np.abs(errors) <= 8e-12
    up[inside] = down[inside] = 130e-12
    up[errors == 8e-12] += 0.2e-12
    figures = ch.detector_figures(errors, up, down)
    assert figures["detector_dead_zone"] == pytest.approx(16e-12)


# ---------------------------------------------------------------------------
# Charge curve and kicks
# ---------------------------------------------------------------------------

def test_charge_curve_removes_droop():
    nodes = {"pump_vdiff": [-0.6, 0.6], "pump_up": [40e-6, 20e-6], "pump_down": [20e-6, 40e-6]}
    errors = np.array([30e-12, -10e-12, 10e-12, -30e-12])
    held = np.array([0.3, -0.3, -0.3, 0.3])
    charge = np.array([25e-6 * 30e-12, -35e-6 * 10e-12, 35e-6 * 10e-12, -35e-6 * 30e-12])
    curve = ch.charge_curve(errors, charge, held, nodes)
    assert curve["charge_vdiff"] == pytest.approx(0.0)
    assert curve["charge_error"] == pytest.approx([-30e-12, -10e-12, 10e-12, 30e-12])
    # at Vdiff = 0 both tables give 30 uA
    assert curve["charge"] == pytest.approx([-30e-6 * 30e-12 * 35 / 35, -30e-6 * 10e-12 * 35 / 25,
                                             30e-6 * 10e-12 * 35 / 35, 30e-6 * 30e-12 * 25 / 25])


def test_paced_errors_shrink_at_the_plan_pace():
    for start in ch.SMALL_SIDES:
        errors = np.array(ch.paced(start))
        assert errors.size == 29
        assert errors[0] == pytest.approx(start)
        assert errors[1:] / errors[:-1] == pytest.approx(np.full(28, 0.9))
        assert 1e-12 <= abs(errors[-1]) < 1e-12 / 0.9
        assert np.all(np.sign(errors) == np.sign(start))
    assert sorted(np.sign(ch.SMALL_SIDES)) == [-1, 1]


def test_small_signal_deck_steps_from_lock(monkeypatch):
    curve = {"band": 8, "frequency": 500e6, "vdiff": [-0.3, 0.0, 0.3], "delay": [1.7e-9, 1.9e-9, 2.1e-9]}
    taken = {}

    class Taken(Exception):
        pass

    def stepped(deck, curve, nodes, points, held, start, name, title, saved, preset_cycles=1, hold=False):
        taken.update(points=np.asarray(points), held=held, start=start, preset_cycles=preset_cycles, hold=hold)
        raise Taken

    monkeypatch.setattr(ch, "stepped_line", stepped)
    with pytest.raises(Taken):
        ch.small_signal(None, curve, {}, -20e-12)
    lead = ch.LEAD + ch.SMALL_LEAD
    points = taken["points"]
    # 1.9 ns at Vdiff = 0, 0.2 ns/0.3 V around it: lock at +0.15 V, -20 ps at +0.12 V
    assert points[:lead] == pytest.approx(np.full(lead, 0.15), rel=1e-3)
    assert points[lead] == pytest.approx(0.15 - 0.03, rel=1e-2)
    assert points.size == lead + 29 + 1 and points[-1] == points[-2]
    # Vdiff is held at the lock point until preset falls
    assert taken["preset_cycles"] == ch.LEAD and taken["start"] == "0"
    assert taken["hold"] and taken["held"] == pytest.approx(0.15, rel=1e-3)

    # at a slower pace the same span takes more cycles
    with pytest.raises(Taken):
        ch.small_signal(None, curve, {}, -20e-12, pace=0.05)
    assert taken["points"].size == lead + len(ch.paced(-20e-12, pace=0.05)) + 1 > points.size


def test_hold_releases_with_preset():
    text = ch.HOLD.format(release=3.4e-9, off=3.45e-9, conductance=0.1, vdiff=0.15)
    assert "pwl(0 1 3.4e-09 1 3.45e-09 0)" in text
    assert text.count("(v(xdut.vctrl_p) - v(xdut.vctrl_n) - 0.15)") == 2


def step_run(tau, lag, gain=1.3e-9, noise=0.0, period=2e-9):
    from gemlin import model

    ends = np.array([-0.01] * ch.BIAS_LEAD + [0.01] * ch.BIAS_HOLD)
    bias = model.bias_path(-0.01, ends, tau, lag, period)
    delays = 2e-9 + gain * (bias + 0.01) + np.random.default_rng(3).normal(0, noise, bias.size)
    delays[0] = math.nan
    return dict(delays=delays, ends=ends, start=-0.01, period=period)


@pytest.mark.parametrize("tau, lag", [(7.7e-9, 6.6e-9), (4.9e-9, 3.5e-9), (11.7e-9, 0.0)])
def test_bias_fit_recovers_pole_and_delay(tau, lag):
    fit = ch.fit_bias(**step_run(tau, lag, noise=0.1e-12))
    assert fit["bias_tau"] == pytest.approx(tau, rel=0.05)
    assert fit["bias_delay"] == pytest.approx(lag, abs=0.15e-9)
    assert fit["bias_gain"] == pytest.approx(1.3e-9, rel=0.02)
    assert fit["bias_residual"] < 0.2e-12


def test_bias_fit_bad_runs_fail():
    with pytest.raises(ValueError, match="does not rise"):
        ch.fit_bias(**step_run(5e-9, 2e-9, gain=-1.3e-9))
    run = step_run(5e-9, 2e-9)
    run["delays"][12] = math.nan
    with pytest.raises(ValueError, match="finite"):
        ch.fit_bias(**run)


PUMPS = {"pump_vdiff": [-0.6, 0.6], "pump_up": [40e-6, 20e-6], "pump_down": [20e-6, 40e-6]}


def paced_charge(gain, offset=0.0, vdiff=0.0):
    errors = np.concatenate([ch.paced(start) for start in ch.SMALL_SIDES])
    held = np.full(errors.size, vdiff)
    return errors, gain * (errors - offset), held


def test_small_signal_gain_of_a_known_slope():
    figures = ch.small_signal_gain(*paced_charge(45e-6, 0.4e-12), PUMPS, 0.0)
    assert figures["small_signal_gain"] == pytest.approx(45e-6, rel=1e-6)
    assert figures["small_signal_offset"] == pytest.approx(0.4e-12, abs=1e-16)
    assert figures["small_signal_points"] == 44
    assert figures["small_signal_residual"] < 1e-22


def test_small_signal_gain_removes_droop():
    # taken at 0.3 V (25 uA up, 35 uA down) and referred to -0.3 V (35 uA up, 25 uA down)
    errors, charge, held = paced_charge(45e-6, vdiff=0.3)
    figures = ch.small_signal_gain(errors, charge, held, PUMPS, -0.3)
    assert figures["small_signal_gain"] == pytest.approx(45e-6 * (35 / 25 + 25 / 35) / 2, rel=1e-6)
    assert figures["small_signal_vdiff"] == pytest.approx(0.3)


def test_small_signal_gain_ignores_large_errors():
    errors, charge, held = paced_charge(45e-6)
    large = np.abs(errors) > ch.SMALL_SPAN
    charge[large] *= 0.5
    assert ch.small_signal_gain(errors, charge, held, PUMPS, 0.0)["small_signal_gain"] \
        == pytest.approx(45e-6, rel=1e-6)


def test_small_signal_gain_bad_runs_fail():
    errors, charge, held = paced_charge(45e-6)
    with pytest.raises(ValueError):
        ch.small_signal_gain(errors, -charge, held, PUMPS, 0.0)
    with pytest.raises(ValueError):
        late = errors > 0
        ch.small_signal_gain(errors[late], charge[late], held[late], PUMPS, 0.0)
    broken = charge.copy()
    broken[40] = math.nan
    with pytest.raises(ValueError):
        ch.small_signal_gain(errors, broken, held, PUMPS, 0.0)
    with pytest.raises(ValueError):
        ch.small_signal_gain(errors, charge[:-1], held, PUMPS, 0.0)


def test_cycle_charges_from_vdiff_steps():
    # Vdiff falls 2 mV in each cycle's window while a 1 pF node takes 1 fC
    delays = [PERIOD + 10e-12, PERIOD - 5e-12, PERIOD + 2e-12, PERIOD, PERIOD]
    waves = line_waves(delays)
    timed = ch.line_cycles(waves, VDD, PERIOD, len(delays))
    t = waves["time"]
    steps = timed["replica"][1:4]
    vdiff = -2e-3 * sum(np.clip((t - edge) / 50e-12 + 0.5, 0, 1) for edge in steps)
    waves["xdut.vctrl_p"], waves["xdut.vctrl_n"] = 0.35 + vdiff / 2, 0.35 - vdiff / 2
    waves[ch.CORE + "up"] = square(t, steps - 50e-12, steps + 50e-12)
    waves[ch.CORE + "dn"] = np.zeros_like(t)
    errors, up, down, charge, held = ch.cycle_charges(waves, timed, VDD, PERIOD, 1e-12, range(3))
    assert errors == pytest.approx([10e-12, -5e-12, 2e-12], abs=0.1e-12)
    assert charge == pytest.approx([1e-15] * 3, rel=1e-6)
    assert held == pytest.approx([0.0, -2e-3, -4e-3], abs=1e-9)
    assert up == pytest.approx([100e-12] * 3, rel=0.01) and down == pytest.approx([0.0] * 3)


def test_node_edges_follow_the_chain():
    t = np.arange(0, 3e-9, 1e-12)
    waves = {"time": t}
    start = 0.5e-9
    at = start
    expected = {}
    kicked = [(node.format(mid="xs2_mid"),) + tuple(rest) for node, *rest in ch.KICK_NODES]
    for node, edge, *_ in kicked:
        at += 50e-12
        slew = 30e-12 if node != "xdut.xcore.xline.a2" else 200e-12
        ramp = np.clip((t - at) / (slew / 0.6) + 0.5, 0, 1) * VDD
        waves[node] = ramp if edge == "rise" else VDD - ramp
        expected[node] = (at - start, slew)
    edges = ch.node_edges(waves, VDD, start, PERIOD, kicked)
    for node, (crossing, slew) in expected.items():
        assert edges[node][0] == pytest.approx(crossing, abs=0.5e-12)
        assert edges[node][1] == pytest.approx(slew, abs=1e-12)


def test_kick_schedule_one_kick_a_group_each_cycle():
    kicked = [(node.format(mid="xs2.mid"),) + tuple(rest) for node, *rest in ch.KICK_NODES]
    edges = {entry[0]: (100e-12 * index, 50e-12) for index, entry in enumerate(kicked)}
    schedule, cycles = ch.kick_schedule(edges, kicked)
    total = sum(entry[3] for entry in ch.KICK_NODES)
    assert len(schedule) == total
    per_cycle = {}
    for cycle, node, group, offset in schedule:
        assert group not in per_cycle.setdefault(cycle, set())
        per_cycle[cycle].add(group)
        assert cycle >= ch.KICK_LEAD and (cycle - ch.KICK_LEAD) % ch.KICK_BASELINE != ch.KICK_BASELINE - 1
    assert cycles > max(per_cycle) + 1 - 1
    a2 = sorted(offset for _, node, _, offset in schedule if node == "xdut.xcore.xline.a2")
    assert a2[0] == pytest.approx(-1.2 * 50e-12) and a2[-1] == pytest.approx(0.6 * 50e-12)


def test_monotonic_pools_violators():
    assert ch.monotonic([1, 3, 2, 4]) == pytest.approx([1, 2.5, 2.5, 4])
    assert ch.monotonic([-3.2, -3.9, -2.2, -4.2, -4.0]) == pytest.approx([-3.55, -3.55] + [-10.4 / 3] * 3)
    assert ch.monotonic([1, 2, 3]) == [1, 2, 3]


# ---------------------------------------------------------------------------
# Band search, two bits a round
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slowest_fit", [-1, 0, 1, 5, 8, 9, 15, 16, 17, 30, 31])
def test_search_rounds_pick_the_band_of_the_sequence(monkeypatch, slowest_fit):
    period = 2e-9
    delays = {trial: period if trial <= slowest_fit else 1.2 * period for trial in range(32)}
    delays[31] = math.nan if slowest_fit < 31 else period    # band 31 loses its edges
    tried = []

    def trial_delay(deck, frequency, vcm, trial):
        tried.append(trial)
        return delays[trial]

    monkeypatch.setattr(ch, "search_trial", trial_delay)
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if np.isfinite(delays[code | bit]) and delays[code | bit] <= period:
            code |= bit
    assert ch.search_band(None, 1 / period, 0.35) == code
    assert len(tried) == 7 and len(set(tried)) == 7
