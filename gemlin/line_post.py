# ---------------------------------------------------------------------------
# line_post.py    Line bench figures from its waveforms and sweep
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from gemlin import measure, spice_io

PERIOD    = 2e-9
WINDOW    = 0.30
CENTRAL   = 0.25
LOCK_RUNS = 8           # periods averaged at the lock point
SWEEP     = re.compile(r"^sweep\s+(\d+)\s+(\S+)\s+(\S+)\s*$")
OFFSETS   = ("offset_pd_ps", "offset_pump_ps", "offset_cmfb_ps")
SUPPLY    = "supply_slope_ps_mv"


# ---------------------------------------------------------------------------
# Lock point: spacing, reference intervals, duty
# ---------------------------------------------------------------------------

def lock_figures(path, vdd, offset=0.0):
    names = ["rref", "tap1", "tap2", "tap3", "tap4"]
    waves = spice_io.read_wrdata(path, names)
    t = waves["time"]
    falls = {name: measure.crossings(t, waves[name], vdd / 2, "fall") for name in names}

    # each tap's edge is the first one after the reference edge plus its
    # share of the period, less an eighth of a period
    ref = falls["rref"][:-2][-LOCK_RUNS:]
    if ref.size < LOCK_RUNS:
        raise ValueError(f"{path}: only {ref.size} reference edges")
    taps = []
    for index, name in enumerate(names[1:], start=1):
        edges = falls[name]
        after = np.searchsorted(edges, ref + (index / 4 - 1 / 8) * PERIOD)
        if np.any(after >= edges.size):
            raise ValueError(f"{path}: {name} ends before the last reference edge")
        taps.append(edges[after])
    tap1, tap2, tap3, tap4 = taps

    # the locked loop puts tap4 one period after the reference's edge
    residual = float(np.mean(tap4 - ref - PERIOD))
    quarter = PERIOD / 4
    errors = np.array([np.mean(tap1 - ref), np.mean(tap2 - tap1), np.mean(tap3 - tap2),
                       np.mean(ref + PERIOD - tap3)]) - quarter
    spacing = measure.worst(errors)[0]
    ref_interval = measure.worst(reference_intervals(errors, offset))[0]

    duty = measure.duty_errors_pct(t, [waves[name] for name in names[1:]], vdd / 2)
    return {"spacing_error_ps": abs(spacing) * 1e12,
            "ref_interval_error_ps": abs(ref_interval) * 1e12,
            "ref_interval_line_ps": abs(measure.worst(errors[[0, 3]])[0]) * 1e12,
            "duty_error_pct": abs(measure.worst(duty)[0]),
            "lock_residual_ps": residual * 1e12}


# ---------------------------------------------------------------------------
# Detector, pump and common-mode offsets
# ---------------------------------------------------------------------------

def offset_total(printed):
    """Sum of the offsets that the line bench prints, in seconds."""
    parts = spice_io.require(printed, OFFSETS)
    for name, value in parts.items():
        if not np.isfinite(value):
            raise ValueError(f"offset {name} is not a number")
    return sum(parts.values()) * 1e-12


def reference_intervals(errors, offset):
    """The two intervals next to tap4 once the loop's offset is added.

    A positive offset puts tap4 late against the replica, which lengthens
    tap3 to tap4 and shortens tap4 to the next tap1 by the same time.
    """
    return np.array([errors[0] - offset, errors[3] + offset])


# ---------------------------------------------------------------------------
# Supply sensitivity
# ---------------------------------------------------------------------------

def supply_figures(printed):
    """The row's magnitude of the supply deck's signed slope, which must be a number."""
    slope = spice_io.require(printed, [SUPPLY])[SUPPLY]
    if not np.isfinite(slope):
        raise ValueError(f"supply figure {SUPPLY} is not a number")
    return {"supply_sensitivity_ps_mv": abs(slope)}


# ---------------------------------------------------------------------------
# Sweep: range, band overlap, slope
# ---------------------------------------------------------------------------

def read_sweep(text):
    sweep = {}
    for line in text.splitlines():
        found = SWEEP.match(line)
        if found:
            band, vdiff, delay = int(found.group(1)), float(found.group(2)), float(found.group(3))
            if not np.isfinite(delay) or delay <= 0:
                raise ValueError(f"sweep line with no delay: {line.strip()}")
            sweep.setdefault(band, {})[round(vdiff, 4)] = delay
    return sweep


def sweep_figures(sweep):
    bands = sorted(sweep)
    if bands != list(range(32)):
        raise ValueError(f"sweep covers bands {bands}, not 0 to 31")
    for band in bands:
        if -WINDOW not in sweep[band] or WINDOW not in sweep[band]:
            raise ValueError(f"band {band} lacks a window edge")
        if 0.0 not in sweep[band]:
            raise ValueError(f"band {band} lacks its centre at Vdiff = 0")

    # each band spans the references between its slow and fast ends
    fast = np.array([sweep[band][-WINDOW] for band in bands])
    slow = np.array([sweep[band][WINDOW] for band in bands])
    low = 1 / slow
    high = 1 / fast
    overlaps = []
    for band in bands[:-1]:
        common = high[band + 1] - low[band]
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        overlaps.append(100 * common / narrower)

    centre = np.array([sweep[band][0.0] for band in bands])
    steps = 100 * np.diff(centre) / centre[:-1]

    # reach: half the span across the window, and the shortening at its lower
    # edge, both against the band's delay at Vdiff = 0
    reach = 100 * (slow - fast) / (2 * centre)
    reach_down = 100 * (1 - fast / centre)

    slopes = {}
    for band in bands:
        points = sorted(v for v in sweep[band] if abs(v) <= CENTRAL + 1e-9)
        if len(points) < 4:
            continue
        delay = np.array([sweep[band][v] for v in points])
        segments = np.diff(delay) / np.diff(points)
        mean = (delay[-1] - delay[0]) / (points[-1] - points[0])
        slopes[band] = 100 * float(np.max(np.abs(segments / mean - 1)))
    if not slopes:
        raise ValueError("no band was swept across the central window")

    worst_band = max(slopes, key=slopes.get)
    figures = {"f_low_mhz": float(np.min(low)) * 1e-6,
               "f_high_mhz": float(np.max(high)) * 1e-6,
               "band_overlap_pct": float(np.min(overlaps)),
               "first_step_pct": float(steps[0]),
               "largest_step_pct": float(np.max(steps)),
               "slope_error_pct": slopes[worst_band],
               "slope_worst_band": worst_band,
               "reach_min_pct": float(np.min(reach)),
               "reach_max_pct": float(np.max(reach)),
               "reach_down_min_pct": float(np.min(reach_down))}
    for band in bands:
        figures["reach_band%d_pct" % band] = float(reach[band])
    return figures


def plot_sweep(sweep, path, corner, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(6, 4))
    for band in sorted(sweep):
        points = sorted(sweep[band])
        delay = [sweep[band][v] * 1e9 for v in points]
        style = dict(linewidth=1.2, marker=".") if len(points) > 3 else dict(linewidth=0.5, color="grey")
        axis.plot(points, delay, label="band %d" % band if len(points) > 3 else None, **style)
    for frequency in (400e6, 560e6):
        axis.axhline(1e9 / frequency, color="red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Vdiff (V)")
    axis.set_ylabel("line delay (ns)")
    axis.set_title("Gemlin line tuning, %s (%s)" % (corner, source), fontsize=9)
    axis.legend(fontsize=7)
    fig.text(0.01, 0.01, "generated by gemlin/line_post.py from the line bench", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


# ---------------------------------------------------------------------------
# Figures of a run
# ---------------------------------------------------------------------------

def figures(folder, vdd, corner, log, sweeps=True, offsets=True, supply=True, source="schematic"):
    """Every figure of a run folder holding line_lock.txt, from the lines the decks printed.

    Without sweeps, only the lock point's figures; without offsets, no
    reference interval. With supply, a nominal run must hold the supply
    deck's slope, whose magnitude is the supply row's figure.
    """
    folder = Path(folder)
    printed = spice_io.read_figures(log)
    spice_io.require(printed, ["mismatch_sample", "lock_band"])

    if offsets:
        found = lock_figures(folder / "line_lock.txt", vdd, offset_total(printed))
    else:
        found = lock_figures(folder / "line_lock.txt", vdd)
        del found["ref_interval_error_ps"]
    if printed["mismatch_sample"] == 0 and supply:
        found.update(supply_figures(printed))
    if printed["mismatch_sample"] == 0 and sweeps:
        sweep = read_sweep(log)
        found.update(sweep_figures(sweep))
        plot_sweep(sweep, folder / "tuning.png", corner, source)
    return found

