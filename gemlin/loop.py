# ---------------------------------------------------------------------------
# loop.py    Transistor loop run with the controller
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from gemlin import measure, spice_io
from gemlin.ngspice import NICE_LOOP, SimulationError

PERIOD       = 2.0e-9      # 500 MHz reference
STEP         = 20e-12      # each period from the step on is this much longer
LOCK_CYCLES  = 64
STEP_CYCLES  = 24          # least tap4 edges after the step
LOCK_BOUND   = 40e-12      # the specification's static-error limit
LOCK_SPREAD  = 4e-12       # error may wander this much while locked
LOCK_DRIFT   = 2e-3        # Vdiff may move this much while locked
CM_BOUND     = 30e-3       # mean of Vctrl+- against the vcm node
CM_DRIFT     = 2e-3        # the mean may move this much while locked
SETTLE_BOUND = 5e-12       # settled: within this of the final error

# Run lengths, in reference cycles, from two of the model's time constants
# at the corner, which the characterisation before the run gives: tau, the
# small-signal one (the slowest closed-loop pole, with the bias pole and
# delay), and start_tau, the one fitted to its recovery from the start level,
# about three times slower, since the detector's charge a cycle grows far
# less than the error (at ss_125C_1v14 0.31 fC at -9 ps, 2.9 fC at -440 ps,
# CI run at commit f3689d6). After the phase has settled, Vdiff and
# the mean of Vctrl+- still creep for tens of cycles (design notes 6.9), so
# the lock window starts WINDOW_TAU of the slower constant after release,
# and after the model's large-signal settling. The transistors' own start
# constant was up to 1.056 times the model's (CI run at commit 93b8f9e), so
# 6.5 model constants keep the window six of the transistors' after release.
# The recovery after the step is small-signal and runs RECOVERY_TAU tau.
# Both recoveries are fitted over the transistors' own 80 % to 10 % window,
# which ended 38 and 44 edges after the step at ss_125C_1v14 (2.7 of their
# constant, 3.5 of the model's), 25 at tt_27C_1v20 and 24 at ff_m40C_1v26
# (3.6 of the model's 6.6 cycles), so five of the model's cover it.
RELEASE_BY   = 118         # preset falls before this reference edge (about 116.7)
WINDOW_TAU   = 6.5
RECOVERY_TAU = 5
LEAST_WINDOW = 64          # the window never starts sooner after release

LEVELS = ("spice/dll_core.spice", "spice/gemlin_dll.spice")

# controller registers written by the bench's host, in ref/4 cycles
BIAS_COUNT   = 8           # the guard pattern shows 66 to 86 ns after en at ss
SETTLE_COUNT = 8
LOCK_COUNT   = 8
START_COUNT  = 5           # the start level settles with a 7 ns time constant

RESET_END       = 1.0e-9
MAX_STEP        = 10e-12
COMPILE_TIMEOUT = 120
RTL             = "rtl"
BENCH_RTL       = ("benches/loop/loop_cosim.sv", "benches/loop/loop_host.sv")
STDCELLS        = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# ---------------------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------------------

def run_lengths(tau, start_tau, settle):
    """Step edge and cycles of a run whose lock window starts late enough after release.

    tau is the small-signal time constant, start_tau the time constant of
    the recovery from the start level and settle the large-signal settling
    after release, all in cycles. The window starts max(WINDOW_TAU times the
    larger constant, settle, LEAST_WINDOW) cycles after RELEASE_BY, and the
    recovery after the step runs RECOVERY_TAU tau and STEP_CYCLES edges at
    least.
    """
    for name, value in (("tau", tau), ("start_tau", start_tau)):
        if not (math.isfinite(value) and value > 0):
            raise SimulationError("no run length from %s %r cycles" % (name, value))
    if not (math.isfinite(settle) and settle >= 0):
        raise SimulationError("no run length from a settling of %r cycles" % settle)
    window = max(math.ceil(WINDOW_TAU * max(tau, start_tau)), math.ceil(settle), LEAST_WINDOW)
    step_edge = RELEASE_BY + window + LOCK_CYCLES
    return step_edge, step_edge + max(math.ceil(RECOVERY_TAU * tau), STEP_CYCLES) + 2


# ---------------------------------------------------------------------------
# Controller under d_cosim
# ---------------------------------------------------------------------------

def rtl_sources(root, more=()):
    sources = sorted(Path(root, RTL).glob("*.sv"))
    if not sources:
        raise SimulationError("no controller RTL in %s" % Path(root, RTL))
    for name in tuple(more) + BENCH_RTL:
        if not Path(root, name).is_file():
            raise SimulationError("missing bench RTL %s" % Path(root, name))
    return sources + [Path(root, name) for name in tuple(more) + BENCH_RTL]


def compile_controller(deck, band, top="loop_cosim", image="ctrl.vvp", more_rtl=(), more_parameters=None):
    """The controller and the bench's host under top, with the loop run's counts, compiled to image.

    A bench that wraps loop_cosim names its wrapper in more_rtl and the
    wrapper's own parameters in more_parameters (gemlin/supply_steps.py).
    """
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on the path")
    parameters = dict(BAND=band, BIAS_COUNT=BIAS_COUNT, SETTLE_COUNT=SETTLE_COUNT,
                      LOCK_COUNT=LOCK_COUNT, START_COUNT=START_COUNT, **(more_parameters or {}))
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    for name, value in parameters.items():
        command += ["-P", "%s.%s=%d" % (top, name, value)]
    command += [str(path) for path in rtl_sources(deck.root, more_rtl)]

    try:
        done = subprocess.run(command, cwd=deck.folder, capture_output=True, text=True,
                              timeout=COMPILE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("iverilog ran over %d s" % COMPILE_TIMEOUT) from error
    (deck.folder / (image + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (deck.folder / image).is_file():
        raise SimulationError("iverilog failed (exit %d): %s" % (done.returncode,
                              (done.stdout + done.stderr).strip()[-300:]))


def stdcell_library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not path.is_file():
        raise SimulationError("missing standard cells %s" % path)
    return path


# ---------------------------------------------------------------------------
# Closed loop
# ---------------------------------------------------------------------------

# The reference reaches the controller from the receiver's second output
# (xdut.aux), which also clocks the sampler, so the controller sees the edges
# that the macro sees. Its outputs drive the pins through the kit's buffers.
# ngspice cuts trtol to 1 in any deck with XSPICE devices; xtrtol puts back
# the analog default, which moved the tap4 error by 0.2 ps at most and saved
# 13 % of the run. A bench that moves the supply replaces the supply line,
# and one that needs another output of the controller's wrapper names it in
# more_out with its bridge in more_bridges (gemlin/supply_steps.py).
LOOP_DECK = """\
* gemlin loop: {title}
{includes}
.include {stdcells}
{supply}
vclk src 0 pwl({reference})
rs src ref 50
vrst reset 0 pwl(0 0 {reset_end} 0 {reset_rise} {{vdd}})

* controller
abridge_in [reset xdut.aux ref_ok win_hi win_lo near s4 s3 s2 s1]
+ [reset_d ref_d ok_d hi_d lo_d near_d s4_d s3_d s2_d s1_d] bridge_in
actrl [reset_d ref_d ok_d hi_d lo_d near_d s4_d s3_d s2_d s1_d]
+ [en_d preset_d start_d b4_d b3_d b2_d b1_d b0_d locked_d{more_out}] ctrl
abridge_out [en_d preset_d start_d b4_d b3_d b2_d b1_d b0_d locked_d]
+ [en_l preset_l start_l b4_l b3_l b2_l b1_l b0_l ctrl_locked] bridge_out
{more_bridges}.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"] delay=1p
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p

* output drivers
xden en en_l vdd 0 sg13g2_buf_2
xdpre preset preset_l vdd 0 sg13g2_buf_2
xdst start start_l vdd 0 sg13g2_buf_2
xdb4 b4 b4_l vdd 0 sg13g2_buf_2
xdb3 b3 b3_l vdd 0 sg13g2_buf_2
xdb2 b2 b2_l vdd 0 sg13g2_buf_2
xdb1 b1 b1_l vdd 0 sg13g2_buf_2
xdb0 b0 b0_l vdd 0 sg13g2_buf_2

* macro and ADC loads
xdut vdd 0 ref tap1 tap2 tap3 tap4 b4 b3 b2 b1 b0 preset start en
+ s1 s2 s3 s4 win_hi win_lo ref_ok near gemlin_dll
xs1 vdd 0 tap1 vin hold_1 sample_load
xs2 vdd 0 tap2 vin hold_2 sample_load
xs3 vdd 0 tap3 vin hold_3 sample_load
xs4 vdd 0 tap4 vin hold_4 sample_load
vvin vin 0 0.6

.tran {step} {stop}
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {vectors}
echo "loop_done = 1"
.endc
.end
"""

PROBES = [("rref", "v(xdut.rref)"), ("tap1", "v(tap1)"), ("tap2", "v(tap2)"),
          ("tap3", "v(tap3)"), ("tap4", "v(tap4)"), ("vctrl_p", "v(xdut.vctrl_p)"),
          ("vctrl_n", "v(xdut.vctrl_n)"), ("vcm", "v(xdut.xcore.vcm)"), ("idd", "i(vdd)"),
          ("s1", "v(s1)"), ("s2", "v(s2)"), ("s3", "v(s3)"), ("s4", "v(s4)"), ("near", "v(near)"),
          ("en", "v(en)"), ("preset", "v(preset)"), ("start", "v(start)"),
          ("ctrl_locked", "v(ctrl_locked)"), ("b4", "v(b4)"), ("b3", "v(b3)"), ("b2", "v(b2)"),
          ("b1", "v(b1)"), ("b0", "v(b0)")]
WAVES = [name for name, _ in PROBES]


REVERSAL = re.compile(r"time reversal \(({0})->({0})\) in Icarus Shim VPI".format(spice_io.NUMBER))


def cosim_slip(line):
    """Icarus's lead over the analog time in a shim time-reversal line, or None."""
    match = REVERSAL.search(line)
    return float(match.group(1)) - float(match.group(2)) if match else None


# d_cosim cannot take back a digital step, so when ngspice rejects an analog
# step after Icarus has advanced, the shim reports a time reversal and lets the
# analog side catch up. A slip within one time step is accepted; a larger one
# fails the run.
def harmless(line):
    slip = cosim_slip(line)
    return slip is not None and 0 <= slip <= MAX_STEP


def reference_edges(cycles, step_edge, step=STEP, first=0.5e-9):
    """Rising edges of the reference, every period after step_edge longer by step."""
    edges = first + PERIOD * np.arange(cycles, dtype=float)
    later = np.arange(cycles) > step_edge
    edges[later] += step * (np.arange(cycles)[later] - step_edge)
    return edges


def reference_pwl(edges, vdd="{vdd}", ramp=50e-12, high=1.0e-9):
    """PWL corners of a reference whose rising edges start at edges, each high for a fixed time."""
    points = ["0 0"]
    for edge in edges:
        points.append("%.6gp 0 %.6gp %s %.6gp %s %.6gp 0" % (edge * 1e12, (edge + ramp) * 1e12, vdd,
                      (edge + high) * 1e12, vdd, (edge + high + ramp) * 1e12))
    return "\n+ ".join(points)


def loop_text(deck, edges, probes, title="closed loop with the controller", name="loop", image="ctrl.vvp",
              supply="vdd vdd 0 {vdd}", more_out="", more_bridges=""):
    """The loop deck with a reference whose rising edges start at edges, writing probes to name.txt."""
    return LOOP_DECK.format(title=title, includes=deck.includes, stdcells=stdcell_library(), supply=supply,
                            reference=reference_pwl(edges), more_out=more_out, more_bridges=more_bridges,
                            image=image, reset_end="%gn" % (RESET_END * 1e9),
                            reset_rise="%gn" % (RESET_END * 1e9 + 0.05),
                            stop="%gn" % ((edges[-1] + 1.5e-9) * 1e9), step="%gp" % (MAX_STEP * 1e12),
                            name=name, vectors=" ".join(probe for _, probe in probes))


def run_loop(deck, band, step_edge, cycles):
    compile_controller(deck, band)
    edges = reference_edges(cycles, step_edge)
    text = loop_text(deck, edges, PROBES)
    figures = deck.run(text, "loop", accept=harmless, nice=NICE_LOOP)
    spice_io.require(figures, ["loop_done"])
    log = (deck.folder / "loop.log").read_text()
    slips = [slip for slip in map(cosim_slip, log.splitlines()) if slip is not None]
    waves = spice_io.read_wrdata(deck.folder / "loop.txt", WAVES)
    return waves, slips


def release_time(t, preset, vdd):
    """First fall of preset through half the supply after it was high."""
    rises = measure.crossings(t, preset, vdd / 2, "rise")
    falls = measure.crossings(t, preset, vdd / 2, "fall")
    high_from = t[0] if preset[0] >= vdd / 2 else (rises[0] if rises.size else np.inf)
    falls = falls[falls > high_from]
    if falls.size == 0:
        raise SimulationError("preset was never released")
    return float(falls[0])


def check_waves(waves):
    missing = [name for name in ["time"] + WAVES if name not in waves]
    if missing:
        raise ValueError("loop waves lack %s" % ", ".join(missing))
    size = np.asarray(waves["time"]).size
    for name in ["time"] + WAVES:
        values = np.asarray(waves[name], dtype=float)
        if values.shape != (size,):
            raise ValueError("loop wave %s has shape %s, time has %d samples" % (name, values.shape, size))
        if not np.all(np.isfinite(values)):
            raise ValueError("loop wave %s holds NaN or infinite values" % name)


def step_split(ref_edges, step):
    """First reference edge after a period lengthened by step, or None where step is 0."""
    if not step:
        return None
    late = np.flatnonzero(np.diff(ref_edges) > PERIOD + step / 2)
    if late.size == 0:
        raise SimulationError("no reference period was lengthened by %.3g s" % step)
    return float(ref_edges[late[0] + 1])


def analyse(waves, vdd, step=0.0):
    """Lock figures over the LOCK_CYCLES edges before the reference step, and the recovery after it.

    step is the lengthening of every reference period from the step on (0
    for a run without one), so the detector sees a tap4 error step of -step.
    """
    check_waves(waves)
    t = waves["time"]
    level = vdd / 2
    release = release_time(t, waves["preset"], vdd)

    ref_edges = measure.crossings(t, waves["rref"], level, "fall")
    all_edges = measure.crossings(t, waves["tap4"], level, "fall")
    step_at = step_split(ref_edges, step)
    split = step_at - PERIOD / 2 if step_at is not None else np.inf
    held = all_edges[all_edges < release]
    tap_edges = all_edges[(all_edges > release + PERIOD) & (all_edges < split)]
    step_edges = all_edges[all_edges >= split]
    if held.size == 0:
        raise SimulationError("the last tap gave no edge before release")
    if tap_edges.size < LOCK_CYCLES + 8:
        raise SimulationError("the last tap gave %d edges between release and the step" % tap_edges.size)
    if step_at is not None and step_edges.size < STEP_CYCLES:
        raise SimulationError("the last tap gave %d edges after the step" % step_edges.size)

    vdiff_wave = waves["vctrl_p"] - waves["vctrl_n"]
    errors = measure.static_error(ref_edges, tap_edges, PERIOD)
    vdiff = np.interp(tap_edges, t, vdiff_wave)
    common = np.interp(tap_edges, t, (waves["vctrl_p"] + waves["vctrl_n"]) / 2 - waves["vcm"])
    release_error = measure.static_error(ref_edges, held[-1:], PERIOD)[0]
    release_vdiff = float(np.interp(release, t, vdiff_wave))

    # lock on the last tap, and on the common mode beside it
    last = slice(-LOCK_CYCLES, None)
    final = float(np.mean(errors[-32:]))
    cm_offset = measure.worst(common[last])[0]
    cm_drift = float(np.ptp(common[last]))
    phase_locked = (np.max(np.abs(errors[last])) <= LOCK_BOUND
                    and np.ptp(errors[last]) <= LOCK_SPREAD
                    and np.ptp(vdiff[last]) <= LOCK_DRIFT)
    common_locked = abs(cm_offset) <= CM_BOUND and cm_drift <= CM_DRIFT

    try:
        settled_at = measure.settle_time(tap_edges, errors - final, SETTLE_BOUND, LOCK_CYCLES // 2)
        settle = settled_at - release
    except ValueError:
        settle = float("nan")

    lock_rises = measure.crossings(t, waves["ctrl_locked"], level, "rise")
    lock_rises = lock_rises[lock_rises > release]
    ctrl_lock = lock_rises[0] - release if lock_rises.size else float("nan")

    # tap4's error at its last edge before the controller's lock
    before = np.flatnonzero(tap_edges < lock_rises[0]) if lock_rises.size else np.array([], dtype=int)
    ctrl_lock_error = errors[before[-1]] if before.size else float("nan")

    window = (t >= tap_edges[-32]) & (t <= tap_edges[-1])
    power = -float(np.mean(waves["idd"][window])) * vdd

    # tap_sampler gives the line-node level, the complement of the tap: tap1
    # falls a quarter period after the sampling edge and tap3 a quarter period
    # before it, so a line of one period reads s1 low and s3 high
    samples = {name: int(waves[name][-1] > level) for name in ("s1", "s2", "s3", "s4")}
    guard = int(samples["s1"] == 0 and samples["s3"] == 1)

    # each tap's last 33 edges before the step
    falls = []
    for index, name in enumerate(("tap1", "tap2", "tap3", "tap4")):
        edges = measure.crossings(t, waves[name], level, "fall")
        falls.append(edges[edges < split - (3 - index) * PERIOD / 4][-33:])
    spacing = measure.spacing_errors(falls, PERIOD)

    ctrl_band = sum(int(waves["b%d" % bit][-1] > level) << bit for bit in range(5))

    figures = dict(locked=int(phase_locked and common_locked),
                   ctrl_locked=int(waves["ctrl_locked"][-1] > level),
                   static_error_ps=abs(final) * 1e12, static_signed_ps=final * 1e12,
                   release_error_ps=release_error * 1e12, release_vdiff_mv=release_vdiff * 1e3,
                   release_ns=release * 1e9, settle_ns=settle * 1e9, ctrl_lock_ns=ctrl_lock * 1e9,
                   ctrl_lock_error_ps=ctrl_lock_error * 1e12,
                   power_mw=power * 1e3,
                   lock_vdiff_mv=float(np.mean(vdiff[-32:])) * 1e3,
                   cm_offset_mv=cm_offset * 1e3, cm_drift_mv=cm_drift * 1e3,
                   loop_spacing_ps=float(measure.worst(spacing)[0]) * 1e12,
                   sampled_s1=samples["s1"], sampled_s2=samples["s2"], sampled_s3=samples["s3"],
                   sampled_s4=samples["s4"], guard_polarity_ok=guard, ctrl_band=ctrl_band)

    # tap4 sampling edges after release and, at each, the error (s), Vdiff and
    # the mean of Vctrl+- less vcm (V); release is preset's fall at the pin
    trace = dict(tap_edges=tap_edges, errors=errors, vdiff=vdiff, common=common, release=release)
    if step_at is not None:
        trace.update(step_at=step_at, step_edges=step_edges,
                     step_errors=measure.static_error(ref_edges, step_edges, PERIOD + step),
                     step_vdiff=np.interp(step_edges, t, vdiff_wave))
    return figures, trace


def closed_loop(deck, band, tau, start_tau, settle):
    """The transistor loop run in band, with lengths from tau, start_tau and settle (cycles), and its figures."""
    started = time.time()
    step_edge, cycles = run_lengths(tau, start_tau, settle)
    waves, slips = run_loop(deck, band, step_edge, cycles)
    figures, trace = analyse(waves, deck.vdd, STEP)
    if figures["ctrl_band"] != band:
        raise SimulationError("the controller drove band %d, not the override %d"
                              % (figures["ctrl_band"], band))
    if figures["release_ns"] * 1e-9 >= reference_edges(RELEASE_BY + 1, step_edge)[RELEASE_BY]:
        raise SimulationError("preset fell at %.1f ns, after reference edge %d, which the run's lengths assume"
                              % (figures["release_ns"], RELEASE_BY))
    window = trace["tap_edges"][-LOCK_CYCLES] - trace["release"]
    figures.update(tau_cycles=tau, start_tau_cycles=start_tau, settle_cycles=settle, run_cycles=cycles,
                   step_edge=step_edge, window_start_cycles=window / PERIOD,
                   window_start_tau=window / PERIOD / max(tau, start_tau))
    figures["cosim_slips"] = len(slips)
    figures["cosim_slip_ps"] = max(slips, default=0.0) * 1e12
    figures["run_seconds"] = time.time() - started
    figures["run_processor_seconds"] = deck.processor.get("loop", math.nan)
    return figures, trace


def plot(path, trace, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    top.plot(trace["tap_edges"] * 1e9, trace["errors"] * 1e12, ".", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("tap4 error (ps)")
    top.set_title("Gemlin lock after release, %s, band %d" % (figures["corner"], figures["band"]),
                  fontsize=9)
    middle.plot(trace["tap_edges"] * 1e9, trace["vdiff"] * 1e3)
    middle.set_ylabel("Vdiff (mV)")
    bottom.plot(trace["tap_edges"] * 1e9, trace["common"] * 1e3)
    for bound in (-CM_BOUND, CM_BOUND):
        bottom.axhline(bound * 1e3, color="grey", linewidth=0.5, linestyle="--")
    bottom.set_ylabel("mean - vcm (mV)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, middle, bottom):
        axis.axvline(trace["release"] * 1e9, color="grey", linewidth=0.5, linestyle=":")
    fig.text(0.01, 0.01, "generated by gemlin/loop.py (transistor run, %s)" % figures["source"], fontsize=6,
             color="grey")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

PRINTED = ["locked", "ctrl_locked", "ctrl_lock_ns", "ctrl_lock_error_ps", "static_error_ps", "static_signed_ps",
           "release_error_ps", "release_vdiff_mv", "release_ns", "settled", "settle_ns", "cm_offset_mv",
           "cm_drift_mv", "power_mw", "lock_vdiff_mv", "loop_spacing_ps", "sampled_s1", "sampled_s2",
           "sampled_s3", "sampled_s4", "guard_polarity_ok", "cosim_slips", "cosim_slip_ps", "tau_cycles",
           "start_tau_cycles", "settle_cycles", "run_cycles", "window_start_cycles", "window_start_tau",
           "run_seconds", "run_processor_seconds"]
