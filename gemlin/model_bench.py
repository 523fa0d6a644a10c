# ---------------------------------------------------------------------------
# model_bench.py    Model and loop benches at one corner
# ---------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gemlin import characterise, loop, model
from gemlin.characterise import SMALL_PACE
from gemlin.model import Parameters
from gemlin.ngspice import NICE_BESIDE_LOOP, NICE_LOOP, Deck, SimulationError, line_source

FREQUENCIES  = (400e6, 500e6, 560e6)
JITTER_AT    = 500e6
GRID         = np.logspace(math.log10(model.JITTER_BAND[0]), math.log10(model.JITTER_BAND[1]), 400)
STAGES       = 4
WORKERS      = 4         # ngspice runs at once, one thread each

# jitter groups of the printed breakdown, and the path each node's delay takes
GROUPS = {"stage_a": "stage", "stage_b": "stage", "stage_mid": "stage", "stage_out": "stage",
          "in_n1": "receiver", "in_n2": "receiver", "in_m3": "receiver", "in_out": "receiver",
          "tap_out": "tap_buffer"}


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

def provenance(deck, command):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "unknown", ""
    return {"corner": deck.corner if deck else "", "commit": commit + ("+changes" if dirty else ""),
            "command": command}


def pick_band(band_delay, period):
    """Slowest band whose line is not longer than the period at Vdiff = 0, as the search picks.

    With every band longer, the search clears every bit and ends at band 0.
    """
    return max([band for band, delay in enumerate(band_delay) if delay <= period], default=0)


def tuning(deck, frequency, band, nodes):
    """Tuning curve of one band at one reference; the bias steps are taken at JITTER_AT only."""
    return characterise.tuning_curve(deck, band, frequency, nodes, bias_steps=frequency == JITTER_AT)


def tuned_band(deck, frequency, pick, nodes, started=None):
    """Tuning curves at one reference, from the picked band down to one whose line fits the period.

    The table times edges 6 ns apart. A band that the running line shows
    longer than the period at Vdiff = 0 fails the search there, so the band
    below is measured and picked as well, and both curves are kept. started
    maps a band to a run already under way for it. Returns the band, the
    curves, the sampler's mismatches, the bias gains at JITTER_AT and the
    replica's edge after the source edge in the picked band.
    """
    started = dict(started or {})
    curves, mismatches, gains = [], 0, None
    while True:
        run_of = started.pop(pick, None)
        curve, run = run_of.result() if run_of else tuning(deck, frequency, pick, nodes)
        curves.append(curve)
        mismatches += run["mismatches"]
        if frequency == JITTER_AT:
            gains = (run["vbn_gain"], run["vbp_gain"])
        if pick == 0 or np.interp(0.0, curve["vdiff"], curve["delay"]) <= 1 / frequency:
            return pick, curves, mismatches, gains, run["replica"]
        pick -= 1


def lock_point_runs(pool, deck, curve, nodes, replica):
    """Both small-signal sides and the bias step, at the lock point of the curve's band."""
    sides = [pool.submit(characterise.small_signal, deck, curve, nodes, start)
             for start in characterise.SMALL_SIDES]
    return sides, pool.submit(characterise.bias_step, deck, curve, nodes, replica)


def lock_point_figures(sides, step, nodes, curve):
    """Small-signal charge gain and the line bias's pole and delay at the lock point.

    The gain is referred to the lock point's Vdiff, where both sides ran.
    """
    vdiff, error = characterise.error_map(curve)
    lock = float(np.interp(0.0, error, vdiff))
    errors, charge, held = (np.concatenate(part) for part in zip(*[side.result() for side in sides]))
    figures = characterise.small_signal_gain(errors, charge, held, nodes, lock)
    figures.update(characterise.fit_bias(**step.result()), lock_vdiff=lock)
    return figures


def lock_point_printed(small, nodes):
    """Printed figures of the lock-point runs, with the AC run's bias pole and delay for comparison."""
    return {"small_signal_gain_ua": small["small_signal_gain"] * 1e6,
            "small_signal_offset_ps": small["small_signal_offset"] * 1e12,
            "small_signal_residual_fc": small["small_signal_residual"] * 1e15,
            "small_signal_vdiff_mv": small["lock_vdiff"] * 1e3,
            "bias_tau_ns": small["bias_tau"] * 1e9, "bias_delay_ns": small["bias_delay"] * 1e9,
            "bias_step_gain_ns_per_v": small["bias_gain"] * 1e9,
            "bias_step_residual_ps": small["bias_residual"] * 1e12,
            "bias_ac_tau_ns": nodes["bias_tau"] * 1e9, "bias_ac_delay_ns": nodes["bias_delay"] * 1e9}


def characterise_corner(deck, command):
    """Every parameter of the model at this corner, and what the figures and the jitter estimate need.

    Decks that need nothing of each other run side by side, WORKERS at a
    time, and each writes files of its own name.
    """
    with ThreadPoolExecutor(WORKERS) as pool:
        preset_run = pool.submit(characterise.preset_network, deck)
        vcm = characterise.quiescent(deck)["vcm"]
        nodes_run = pool.submit(characterise.loop_nodes, deck, vcm)
        band_delay, fit_error = characterise.band_table(deck, vcm)
        loss_run = pool.submit(characterise.edge_loss, deck, band_delay, vcm)
        nodes = nodes_run.result()

        # The detector waits for the curve at JITTER_AT. The band table's
        # pick can be one whose running line is too long there (band 9 at
        # tt_27C_1v20, signoff sim of this bench at commit d3a03eb, so band
        # 8 was measured after it), so the band below starts beside the
        # pick. Its curve is used only if tuned_band asks for it.
        first = {frequency: pick_band(band_delay, 1 / frequency) for frequency in FREQUENCIES}
        started = {band: pool.submit(tuning, deck, JITTER_AT, band, nodes)
                   for band in sorted({first[JITTER_AT], max(first[JITTER_AT] - 1, 0)}, reverse=True)}
        tuning_runs = {frequency: pool.submit(tuned_band, deck, frequency, first[frequency], nodes)
                       for frequency in FREQUENCIES if frequency != JITTER_AT}
        preset = preset_run.result()
        tuned = {JITTER_AT: tuned_band(deck, JITTER_AT, first[JITTER_AT], nodes, started)}
        at = tuned[JITTER_AT][1][-1]
        detector_run = pool.submit(characterise.detector, deck, at, nodes, preset["start_vdiff"])
        small_runs, step_run = lock_point_runs(pool, deck, at, nodes, tuned[JITTER_AT][4])
        # the line's supply sensitivity in that band at the Vdiff where it spans
        # the period; the supply deck's reference runs at JITTER_AT, 500 MHz
        lock_vdiff = float(np.interp(1 / JITTER_AT, at["delay"], at["vdiff"]))
        supply_run = pool.submit(characterise.supply_sensitivity, deck, at["band"], lock_vdiff, vcm)
        tuned.update({frequency: run.result() for frequency, run in tuning_runs.items()})
        detector = detector_run.result()
        supply_sensitivity = supply_run.result()
        small = lock_point_figures(small_runs, step_run, nodes, at)
        loss = loss_run.result()

    picks = {frequency: tuned[frequency][0] for frequency in FREQUENCIES}
    curves = [curve for frequency in FREQUENCIES for curve in tuned[frequency][1]]
    mismatches = sum(tuned[frequency][2] for frequency in FREQUENCIES)
    bias_gains = tuned[JITTER_AT][3]

    parameters = Parameters(
        corner=deck.corner, run=provenance(deck, command), vdd=deck.vdd,
        capacitance=nodes["capacitance"], pump_vdiff=nodes["pump_vdiff"], pump_up=nodes["pump_up"],
        pump_down=nodes["pump_down"], charge_vdiff=detector["charge_vdiff"],
        charge_error=detector["charge_error"], charge=detector["charge"],
        small_signal_gain=small["small_signal_gain"], small_signal_vdiff=small["lock_vdiff"],
        band_delay=[float(d) for d in band_delay], tuning=curves, loss=loss,
        flag_high=nodes["flag_high"], flag_low=nodes["flag_low"],
        start_vdiff=preset["start_vdiff"], preset_tau=preset["preset_tau"], bias_tau=small["bias_tau"],
        bias_delay=small["bias_delay"], supply_sensitivity=supply_sensitivity)
    parameters.check()

    for frequency in FREQUENCIES:
        if model.search_band(parameters, 1 / frequency) != picks[frequency]:
            raise SimulationError("the model's search picks band %d at %.0f MHz, the band table %d"
                                  % (model.search_band(parameters, 1 / frequency), frequency / 1e6,
                                     picks[frequency]))
    extras = dict(nodes=nodes, detector=detector, small_signal=small, preset=preset, picks=picks,
                  bias_gains=bias_gains, band_fit_error=fit_error, pattern_mismatches=mismatches)
    return parameters, extras


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def jitter_by_source(deck, parameters, extras):
    """Spectra (s^2/Hz on GRID) of the tap4 error by source at JITTER_AT, from device noise and sensitivities."""
    period = 1 / JITTER_AT
    band = extras["picks"][JITTER_AT]
    gain = model.loop_gain(parameters, band, period)
    shaping = model.loop_shaping(gain["beta"], JITTER_AT, GRID)

    vcm, detector = extras["nodes"]["vcm"], extras["detector"]
    with ThreadPoolExecutor(WORKERS) as pool:
        kicks_run = pool.submit(characterise.impulse_sensitivity, deck, band, detector["lock_bias"],
                                detector["edges"], period)
        nodes_run = pool.submit(characterise.node_noise, deck, band, gain["vdiff"], vcm)
        bias_run = pool.submit(characterise.bias_noise, deck, band, gain["vdiff"], vcm, *extras["bias_gains"])
        control_run = pool.submit(characterise.control_noise, deck, gain["vdiff"], vcm)
        nodes, kicks = nodes_run.result(), kicks_run.result()
        (frequency, bias), control = bias_run.result(), control_run.result()

    spectra = {"stage_thermal": 0, "stage_flicker": 0, "receiver": 0, "tap_buffer": 0}
    isf = {}
    for node, _, point, count, _, _ in characterise.kick_nodes(deck):
        if not count:
            continue
        offsets, gamma = kicks[node][:, 0], kicks[node][:, 1]
        integral, squared = np.trapezoid(gamma, offsets), np.trapezoid(gamma ** 2, offsets)
        isf[point] = (integral, squared, np.max(np.abs(gamma)), max(abs(gamma[0]), abs(gamma[-1])))
        white, flicker = model.split_noise(*nodes[point])
        thermal = model.edge_white(white, squared, JITTER_AT) * np.ones_like(GRID)
        slow = model.edge_flicker(model.log_interp(GRID, nodes[point][0], flicker), integral)

        group = GROUPS[point]
        if group == "stage":
            spectra["stage_thermal"] = spectra["stage_thermal"] + STAGES * thermal * shaping["line"]
            spectra["stage_flicker"] = spectra["stage_flicker"] + STAGES * slow * shaping["line"]
        elif group == "receiver":
            spectra["receiver"] = spectra["receiver"] + (thermal + slow) * shaping["direct"]
        else:
            # tap4's buffer and the replica's, which the detector sees as the reference
            spectra["tap_buffer"] = (thermal + slow) * (shaping["line"] + shaping["reference"])

    spectra["bias"] = model.bias_edge(model.log_interp(GRID, frequency, bias), GRID, JITTER_AT) * shaping["line"]

    idle = model.log_interp(GRID, *control["idle"])
    on = np.maximum(model.log_interp(GRID, *control["on"]) - idle, 0)
    duty = extras["detector"]["detector_pulse"] / period
    steps = {"cmfb": idle, "pumps": on * duty}
    for name, current in steps.items():
        spectra[name] = model.control_steps(current, parameters.capacitance, JITTER_AT) \
            * gain["kdl"] ** 2 * shaping["control"]
    return spectra, isf, gain


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def bandwidths(parameters, picks):
    """Loop figures in each picked band from the small-signal transfer with the bias pole and delay.

    Beside the -3 dB bandwidth stand the transfer's peaking and the time
    constant of its slowest pole, which a small step decays with.
    """
    figures = {}
    for frequency in FREQUENCIES:
        gain = model.loop_gain(parameters, picks[frequency], 1 / frequency)
        bandwidth = model.bandwidth(gain["beta"], frequency, parameters.bias_tau, parameters.bias_delay)
        mhz = round(frequency / 1e6)
        figures["band_%d" % mhz] = picks[frequency]
        figures["lock_vdiff_%d_mv" % mhz] = gain["vdiff"] * 1e3
        figures["kdl_%d_ns_per_v" % mhz] = gain["kdl"] * 1e9
        figures["charge_gain_%d_ua" % mhz] = gain["curve_slope"] * 1e6
        figures["small_signal_gain_%d_ua" % mhz] = gain["small_signal_gain"] * 1e6
        figures["beta_%d" % mhz] = gain["beta"]
        dominant = model.settling_cycles(gain["beta"], gain["pole"], gain["delay"])
        figures["bandwidth_%d_mhz" % mhz] = bandwidth / 1e6
        figures["peaking_%d_db" % mhz] = model.peaking(gain["beta"], frequency, parameters.bias_tau,
                                                       parameters.bias_delay)[0]
        figures["dominant_tau_%d_cycles" % mhz] = dominant
        figures["dominant_tau_%d_ns" % mhz] = dominant / frequency * 1e9
    values = [figures["bandwidth_%d_mhz" % round(f / 1e6)] for f in FREQUENCIES]
    figures["bandwidth_min_mhz"] = min(values)
    figures["bandwidth_max_mhz"] = max(values)
    return figures


def lock_time(path):
    """Slowest lock from reset over the three references, from the controller's RTL around the model.

    None when the controller never locks at one of them. That is a result of
    the corner, not a failed simulation, so the bench prints no lock time
    and its row is left without a value.
    """
    from gemlin.logic import LogicError, NoLock, lock_time as logic_lock_time

    try:
        return max(logic_lock_time(str(path), frequency) for frequency in FREQUENCIES)
    except NoLock as error:
        print("lock time: %s, so lock_time_us is not printed" % error)
        return None
    except LogicError as error:
        raise SimulationError("lock time: %s" % error) from error


def plot_phase_noise(path, spectra, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    to_dbc = lambda spectrum: 10 * np.log10(np.maximum((2 * math.pi * JITTER_AT) ** 2 * spectrum / 2, 1e-30))
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for name, spectrum in spectra.items():
        axis.semilogx(GRID, to_dbc(spectrum), label=name.replace("_", " "), linewidth=1)
    axis.semilogx(GRID, to_dbc(sum(spectra.values())), "k", label="total", linewidth=1.6)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) at tap4 (dBc/Hz)")
    axis.set_title("Gemlin added phase noise by source, %s, 500 MHz (estimate)" % run["corner"], fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    fig.text(0.01, 0.01, "generated by gemlin/model_bench.py (model bench, %s, commit %s), an estimate "
             "from .noise and kick sensitivities" % (run["corner"], run["commit"]), fontsize=5.5, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


def print_figures(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    sys.stdout.flush()


# ---------------------------------------------------------------------------
# Settling against the transistors
# ---------------------------------------------------------------------------

SETTLE_HIGH = 0.8          # the fit starts once the excess error is within 80 % of its start
SETTLE_LOW  = 0.1          # and ends once it is within 10 %
SETTLE_TAIL = 16           # cycles averaged for the final error


def settling_window(errors, final=None):
    """Final value and the cycles over which settling_constant fits a trajectory.

    The cycles run from the first within SETTLE_HIGH of the starting
    distance from the final value to the first within SETTLE_LOW of it.
    Without a final value the mean of the last SETTLE_TAIL cycles serves,
    once they have settled.
    """
    errors = np.asarray(errors, dtype=float)
    least = SETTLE_TAIL + 8 if final is None else 8
    if errors.ndim != 1 or errors.size < least or not np.all(np.isfinite(errors)):
        raise ValueError("a settling trajectory needs %d finite errors, not %d" % (least, errors.size))
    if final is None:
        final = np.mean(errors[-SETTLE_TAIL:])
        if not np.ptp(errors[-SETTLE_TAIL:]) < 0.02 * abs(errors[0] - final):
            raise ValueError("the trajectory has not settled, or starts where it ends")
    elif not math.isfinite(final):
        raise ValueError("final error %r is not a number" % final)
    excess = np.abs(errors - final)
    if not np.any(excess <= SETTLE_LOW * excess[0]):
        raise ValueError("the trajectory never comes within %g of its start" % SETTLE_LOW)
    first = int(np.argmax(excess <= SETTLE_HIGH * excess[0]))
    last = int(np.argmax(excess <= SETTLE_LOW * excess[0]))
    if last - first < 3:
        raise ValueError("only %d cycles between %g and %g of the start" % (last - first, SETTLE_HIGH, SETTLE_LOW))
    return float(final), np.arange(first, last + 1)


def fitted_constant(errors, final, cycles):
    """Time constant in cycles of a straight line through the log of the distance from final over cycles."""
    errors = np.asarray(errors, dtype=float)
    if cycles[-1] >= errors.size or not np.all(np.isfinite(errors[cycles])):
        raise ValueError("the trajectory has no finite error at each of cycles %d to %d" % (cycles[0], cycles[-1]))
    excess = np.abs(errors[cycles] - final)
    if np.any(excess <= 0):
        raise ValueError("the trajectory meets its final value within cycles %d to %d" % (cycles[0], cycles[-1]))
    slope = np.polyfit(cycles, np.log(excess), 1)[0]
    if not slope < 0:
        raise ValueError("the error does not decay")
    return -1.0 / slope


def settling_constant(errors, final=None):
    """Settling time constant in cycles of an error trajectory, fitted over its own settling_window."""
    final, cycles = settling_window(errors, final)
    return fitted_constant(errors, final, cycles)


def settling_error_pct(model_errors, transistor_errors):
    """Error of the model's settling time constant against the transistors', in percent of the latter."""
    model_tau, transistor_tau = settling_constant(model_errors), settling_constant(transistor_errors)
    return 100.0 * abs(model_tau - transistor_tau) / transistor_tau, model_tau, transistor_tau


def predict(parameters, band, period, start_vdiff, cycles):
    """The model's tap4 error over the cycles after release, from the Vdiff held at release."""
    plant = model.Plant(parameters, period)
    plant.vdiff = start_vdiff
    return np.array([plant.step(band, preset=0, start=0, en=1).error for _ in range(cycles)])


def predict_step(parameters, band, period, step, vdiff, cycles):
    """The model's tap4 error over the cycles after every period from one edge on grows by step.

    The line starts from vdiff with its bias there, and the first error is
    that of the first lengthened period.
    """
    plant = model.Plant(parameters, period + step)
    plant.vdiff = vdiff
    return np.array([plant.step(band, preset=0, start=0, en=1).error for _ in range(cycles)])


def plot_settling(path, trace, predicted, predicted_step, corner, source, line="schematic"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (start, step) = plt.subplots(1, 2, figsize=(7.5, 3.2), gridspec_kw=dict(width_ratios=(2, 1)))
    times = trace["tap_edges"] - trace["release"]
    start.plot(times * 1e9, trace["errors"] * 1e12, ".", markersize=3, label="transistors (%s)" % line)
    start.plot(times * 1e9, predicted * 1e12, "-", linewidth=1, label="model, parameters measured in the same run")
    start.set_xlabel("time after release (ns)")
    start.set_ylabel("tap4 error (ps)")
    start.set_title("from the quarter-period start, %s" % corner, fontsize=9)
    start.legend(fontsize=7)

    after = trace["step_edges"] - trace["step_at"]
    final = np.mean(trace["errors"][-32:])
    step.plot(after * 1e9, (trace["step_errors"] - final) * 1e12, ".", markersize=3)
    if predicted_step is not None:
        step.plot(after * 1e9, predicted_step * 1e12, "-", linewidth=1)
    step.set_xlabel("time after the step (ns)")
    step.set_ylabel("tap4 error from its final (ps)")
    step.set_title("after a %.0f ps period step" % (loop.STEP * 1e12), fontsize=9)
    for axis in (start, step):
        axis.axhline(0, color="grey", linewidth=0.5)
    fig.text(0.01, 0.01, "generated by gemlin/model_bench.py from %s" % source, fontsize=5.5, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def model_bench():
    started = time.time()
    # the rows' order starts this bench late, so its decks go ahead of
    # the line bench's (gemlin/ngspice.py)
    deck = Deck.from_environment(characterise.LEVELS, nice=NICE_BESIDE_LOOP)
    try:
        parameters, extras = characterise_corner(deck, "python3 -m gemlin.model_bench model")
    except characterise.NoRestoringGain as error:
        # a measured result of the corner: without a restoring charge near
        # zero error the loop has no small-signal gain, and so no bandwidth
        print("small-signal loop: %s, so the loop has no bandwidth and the model is not run" % error)
        print_figures({"small_signal_gain_ua": error.slope * 1e6, "bandwidth_min_mhz": 0.0,
                       "bandwidth_max_mhz": 0.0})
        return 0
    path = deck.folder / "parameters.json"
    parameters.save(path)

    nodes, detector, preset = extras["nodes"], extras["detector"], extras["preset"]
    middle = int(np.argmin(np.abs(parameters.pump_vdiff)))
    figures = {
        "icp_up_ua": parameters.pump_up[middle] * 1e6,
        "icp_down_ua": parameters.pump_down[middle] * 1e6,
        "loop_cap_pf": parameters.capacitance * 1e12,
        "detector_gain": detector["detector_gain"],
        "detector_offset_ps": detector["detector_offset"] * 1e12,
        "detector_dead_zone_ps": detector["detector_dead_zone"] * 1e12,
        "detector_pulse_ps": detector["detector_pulse"] * 1e12,
        "preset_tau_ns": parameters.preset_tau * 1e9,
        "start_vdiff_mv": parameters.start_vdiff * 1e3,
        "flag_high_mv": parameters.flag_high * 1e3,
        "flag_low_mv": parameters.flag_low * 1e3,
        "band0_ps": parameters.band_delay[0] * 1e12,
        "band31_ps": parameters.band_delay[31] * 1e12,
        "band_fit_error_ps": extras["band_fit_error"] * 1e12,
        "pattern_mismatches": extras["pattern_mismatches"],
        "line_supply_ps_mv": parameters.supply_sensitivity * 1e9,
    }
    figures.update(lock_point_printed(extras["small_signal"], nodes))
    figures.update(bandwidths(parameters, extras["picks"]))
    print_figures(figures)

    print("jitter: an estimate from .noise at the cycle's bias points and kicked-charge sensitivities, "
          "not from a transient, whose devices are silent")
    spectra, isf, gain = jitter_by_source(deck, parameters, extras)
    jitter = {name: model.rms_jitter(GRID, spectrum) for name, spectrum in spectra.items()}
    figures = {"jitter_%s_ps" % name: value * 1e12 for name, value in jitter.items()}
    figures["jitter_ps"] = model.rms_jitter(GRID, sum(spectra.values())) * 1e12
    for point, (integral, squared, peak, edge) in isf.items():
        figures["isf_%s_edge_share" % point] = edge / peak if peak else 0.0
    print_figures(figures)
    plot_phase_noise(deck.folder / "phase_noise.png", spectra, parameters.run)

    simulated = time.time() - started
    seconds = lock_time(path)
    if seconds is not None:
        print_figures({"lock_time_us": seconds * 1e6})
    print_figures({"model_seconds": simulated, "lock_time_seconds": time.time() - started - simulated})
    return 0


def settling_parameters(deck, command, frequency):
    """The searched band, the parameters that its settling needs, measured in this run, and their figures.

    The detector, both small-signal sides and the bias step need only the
    tuning curve, so they run side by side.
    """
    with ThreadPoolExecutor(WORKERS) as pool:
        preset_run = pool.submit(characterise.preset_network, deck)
        vcm = characterise.quiescent(deck)["vcm"]
        nodes_run = pool.submit(characterise.loop_nodes, deck, vcm)
        band = characterise.search_band(deck, frequency, vcm)
        nodes = nodes_run.result()
        curve, tuning_run = characterise.tuning_curve(deck, band, frequency, nodes)
        preset = preset_run.result()
        detector_run = pool.submit(characterise.detector, deck, curve, nodes, preset["start_vdiff"])
        small_runs, step_run = lock_point_runs(pool, deck, curve, nodes, tuning_run["replica"])
        detector = detector_run.result()
        small = lock_point_figures(small_runs, step_run, nodes, curve)
    # only the searched band is measured; the others stay unknown
    delays = [math.nan] * model.BANDS
    delays[band] = float(np.interp(0.0, curve["vdiff"], curve["delay"]))
    parameters = Parameters(
        corner=deck.corner, run=provenance(deck, command), vdd=deck.vdd, capacitance=nodes["capacitance"],
        pump_vdiff=nodes["pump_vdiff"], pump_up=nodes["pump_up"], pump_down=nodes["pump_down"],
        charge_vdiff=detector["charge_vdiff"], charge_error=detector["charge_error"], charge=detector["charge"],
        small_signal_gain=small["small_signal_gain"], small_signal_vdiff=small["lock_vdiff"],
        band_delay=delays, tuning=[curve], loss=[], flag_high=nodes["flag_high"], flag_low=nodes["flag_low"],
        start_vdiff=preset["start_vdiff"], preset_tau=preset["preset_tau"], bias_tau=small["bias_tau"],
        bias_delay=small["bias_delay"], supply_sensitivity=None)
    figures = lock_point_printed(small, nodes)
    return band, parameters, figures


SETTLE_CYCLES = 600        # the model's run from release, long past its settling
SETTLE_WITHIN = 1e-12      # large-signal settling: within this of the final error for good


def settling_lengths(parameters, band, period):
    """Time constants and large-signal settling after release, all in cycles, from the model.

    Returns the small-signal time constant, the time constant fitted to the
    model's recovery from the preset level (as the start comparison fits
    it), and the settling: the first cycle after which that recovery's
    error stays within SETTLE_WITHIN of its final value.
    """
    gain = model.loop_gain(parameters, band, period)
    tau = model.settling_cycles(gain["beta"], gain["pole"], gain["delay"])
    errors = predict(parameters, band, period, parameters.start_vdiff, SETTLE_CYCLES)
    if not np.all(np.isfinite(errors)) or np.ptp(errors[-SETTLE_CYCLES // 4:]) > SETTLE_WITHIN / 20:
        raise SimulationError("the model does not settle within %d cycles of release" % SETTLE_CYCLES)
    try:
        start_tau = settling_constant(errors, errors[-1])
    except ValueError as error:
        raise SimulationError("no time constant of the model's recovery from the preset level: %s" % error)
    outside = np.flatnonzero(np.abs(errors - errors[-1]) > SETTLE_WITHIN)
    return tau, start_tau, float(outside[-1] + 1 if outside.size else 0)


def compare(parameters, band, period, edges, errors, release_vdiff):
    """Start comparison and both trajectories, edge by edge after release.

    The transistor trace starts one period after release, at the second
    comparison, so the model's first cycle is dropped to line the two up.
    """
    predicted = predict(parameters, band, period, release_vdiff, len(errors) + 1)[1:]
    error_pct, model_tau, transistor_tau = settling_error_pct(predicted, errors)
    figures = {"settling_start_error_pct": error_pct, "model_tau_cycles": model_tau,
               "transistor_tau_cycles": transistor_tau}
    return figures, predicted


STEP_MODEL_CYCLES = 400    # the model's recovery runs on to its own final error


def compare_step(parameters, band, period, step, errors, final):
    """Recovery from the reference step on transistors and in the model, and its comparison.

    The transistors' recovery returns to the static error held before the
    step, final. The model starts at its own lock point and runs until it
    has settled, so its final error is its last. Both are fitted over the
    same edges after the step, the settling_window of the transistors'
    recovery, so that a bend of either trajectory weighs alike in both.
    The model's trajectory is returned less its final error.
    """
    predicted = predict_step(parameters, band, period, step, model.lock_vdiff(parameters, band, period),
                             max(STEP_MODEL_CYCLES, len(errors)))
    model_final = predicted[-1]
    final, cycles = settling_window(errors, final)
    transistor_tau = fitted_constant(errors, final, cycles)
    model_tau = fitted_constant(predicted, model_final, cycles)
    error_pct = 100.0 * abs(model_tau - transistor_tau) / transistor_tau
    figures = {"settling_step_error_pct": error_pct, "step_model_tau_cycles": model_tau,
               "step_transistor_tau_cycles": transistor_tau,
               "step_model_own_tau_cycles": settling_constant(predicted, model_final),
               "step_fit_first_edge": float(cycles[0]), "step_fit_last_edge": float(cycles[-1])}
    return figures, predicted[:len(errors)] - model_final


def comparisons(parameters, band, period, trace, figures):
    """Both comparisons with the model; settling_error_pct is the worse.

    A transistor recovery that has not come within SETTLE_LOW of its start
    by the end of the run leaves the step comparison, and so
    settling_error_pct, without a value. That is a figure of the corner,
    so it is reported and the other figures are kept.
    """
    start, predicted = compare(parameters, band, period, trace["tap_edges"], trace["errors"],
                               figures["release_vdiff_mv"] * 1e-3)
    try:
        step, predicted_step = compare_step(parameters, band, period, loop.STEP, trace["step_errors"],
                                            figures["static_signed_ps"] * 1e-12)
    except ValueError as error:
        print("step comparison: %s, so settling_error_pct is not printed" % error)
        return dict(start), predicted, None
    figures = dict(start, **step)
    figures["settling_error_pct"] = max(start["settling_start_error_pct"], step["settling_step_error_pct"])
    return figures, predicted, predicted_step


def loop_bench():
    """The transistor loop at the corner, its figures, and the model's settling against it.

    The run's lengths follow the corner's own time constant, so the
    characterisation comes first.
    """
    started = time.time()
    deck = Deck.from_environment(characterise.LEVELS, nice=NICE_LOOP)
    band, parameters, measured = settling_parameters(deck, "python3 -m gemlin.model_bench loop", JITTER_AT)
    parameters.save(deck.folder / "settling_parameters.json")
    tau, start_tau, settle = settling_lengths(parameters, band, 1 / JITTER_AT)
    characterised = time.time() - started
    # the pace at which the loop's small-signal error shrinks, against that of the small-signal runs
    measured.update(small_signal_pace=SMALL_PACE, loop_pace=1 - math.exp(-1 / tau))
    print_figures(dict(measured, band=band, characterise_seconds=characterised,
                       characterise_processor_seconds=sum(deck.processor.values())))
    figures, trace = loop.closed_loop(deck, band, tau, start_tau, settle)
    figures["settled"] = int(np.isfinite(figures["settle_ns"]))
    print_figures({name: figures[name] for name in loop.PRINTED
                   if name in figures and np.isfinite(figures[name])})
    figures.update(corner=deck.corner, band=band, source=deck.source)
    loop.plot(deck.folder / "lock_transient.png", trace, figures)

    comparison, predicted, predicted_step = comparisons(parameters, band, 1 / JITTER_AT, trace, figures)
    # the window's start in the transistors' own time constant from release
    comparison["window_start_transistor_tau"] = (figures["window_start_cycles"]
                                                 / comparison["transistor_tau_cycles"])
    print_figures(comparison)
    plot_settling(deck.folder / "settling.png", trace, predicted, predicted_step, deck.corner,
                  "the loop bench at %s, commit %s" % (deck.corner, parameters.run["commit"]), deck.source)
    print_figures({"loop_bench_seconds": time.time() - started,
                   "loop_bench_processor_seconds": sum(deck.processor.values())})
    return 0


def loop_run(folder):
    """figures and trace of a loop bench run folder, analysed again from its waveforms."""
    from gemlin import spice_io

    folder = Path(folder)
    found = re.search(r"\.param\s+vdd\s*=\s*([\d.]+)", (folder / "header.spice").read_text())
    if not found:
        raise ValueError("%s names no supply" % (folder / "header.spice"))
    figures = spice_io.require(spice_io.read_figures((folder / "command.log").read_text()), ["band"])
    analysed, trace = loop.analyse(spice_io.read_wrdata(folder / "loop.txt", loop.WAVES), float(found.group(1)),
                                   loop.STEP)
    analysed["band"] = int(figures["band"])
    return analysed, trace


def compare_run(folder, output):
    """settling_error_pct and the settling plot again from a loop bench run folder."""
    figures, trace = loop_run(folder)
    parameters = Parameters.load(Path(folder) / "settling_parameters.json")
    comparison, predicted, predicted_step = comparisons(parameters, figures["band"], 1 / JITTER_AT, trace, figures)
    print_figures(comparison)
    plot_settling(output, trace, predicted, predicted_step, parameters.corner,
                  "the loop bench at %s, commit %s" % (parameters.corner, parameters.run["commit"]),
                  line_source(Path(folder) / "cells.spice"))
    return 0


def write_trace(folder, path):
    """Tap4 edges, errors and Vdiff after release of a loop bench run, as a small CSV for tests."""
    figures, trace = loop_run(folder)
    run = Parameters.load(Path(folder) / "settling_parameters.json").run
    lines = ["# generated by python3 -m gemlin.model_bench trace from the loop bench at %s, commit %s"
             % (run["corner"], run["commit"]),
             "# (transistors, %s, band %d, release Vdiff %.1f mV)"
             % (line_source(Path(folder) / "cells.spice"), figures["band"], figures["release_vdiff_mv"]),
             "edge_ns,error_ps,vdiff_mv"]
    rows = zip(trace["tap_edges"] * 1e9, trace["errors"] * 1e12, trace["vdiff"] * 1e3)
    lines += ["%.4f,%.4f,%.4f" % row for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return 0


def read_trace(path):
    """Rows of a trace CSV as arrays in SI units, and the band and preset Vdiff of its header."""
    text = Path(path).read_text().splitlines()
    header = " ".join(line for line in text if line.startswith("#"))
    found = re.search(r"band (\d+), release Vdiff (-?[\d.]+) mV", header)
    if not found or "edge_ns,error_ps,vdiff_mv" not in text:
        raise ValueError("%s is not a loop trace" % path)
    rows = np.array([[float(field) for field in line.split(",")]
                     for line in text[text.index("edge_ns,error_ps,vdiff_mv") + 1:] if line.strip()])
    if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
        raise ValueError("%s holds a garbled row" % path)
    return dict(band=int(found.group(1)), release_vdiff=float(found.group(2)) * 1e-3,
                edges=rows[:, 0] * 1e-9, errors=rows[:, 1] * 1e-12, vdiff=rows[:, 2] * 1e-3)


def main(argv):
    if argv[1:] == ["model"]:
        return model_bench()
    if argv[1:] == ["loop"]:
        return loop_bench()
    if len(argv) == 4 and argv[1] == "compare":
        return compare_run(*argv[2:])
    if len(argv) == 4 and argv[1] == "trace":
        return write_trace(*argv[2:])
    print("usage: python3 -m gemlin.model_bench model | loop | compare LOOP_RUN PLOT | trace LOOP_RUN CSV",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, ValueError, OSError) as error:
        print("model bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
