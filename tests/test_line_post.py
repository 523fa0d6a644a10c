# ---------------------------------------------------------------------------
# test_line_post.py    Tests of the line bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin.line_post import read_sweep, sweep_figures

POINTS   = (-0.3, 0.0, 0.3)
INTERIOR = (-0.25, -0.125, 0.125, 0.25)


def line_delay(band, vdiff, curve=0.0, gain=0.8):
    centre = 1.5e-9 * (1 + 0.09 * band)
    return centre * (1 + gain * vdiff + curve * vdiff ** 2)


def sweep_text(curve=0.0, skip=None, gains=None):
    gains = gains or {}
    lines = []
    for band in range(32):
        if band == skip:
            continue
        points = POINTS + (INTERIOR if band in (0, 8, 16, 31) else ())
        for vdiff in points:
            delay = line_delay(band, vdiff, curve, gains.get(band, 0.8))
            lines.append("sweep %d %g %.6e" % (band, vdiff, delay))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Range and overlap
# ---------------------------------------------------------------------------

def test_range_ends():
    figures = sweep_figures(read_sweep(sweep_text()))
    assert figures["f_low_mhz"] == pytest.approx(1e-6 / line_delay(31, 0.3), rel=1e-9)
    assert figures["f_high_mhz"] == pytest.approx(1e-6 / line_delay(0, -0.3), rel=1e-9)


def test_overlap_of_narrowest_pair():
    figures = sweep_figures(read_sweep(sweep_text()))
    expected = []
    for band in range(31):
        low = 1 / line_delay(band, 0.3)
        common = 1 / line_delay(band + 1, -0.3) - low
        narrower = min(1 / line_delay(band, -0.3) - low,
                       1 / line_delay(band + 1, -0.3) - 1 / line_delay(band + 1, 0.3))
        expected.append(100 * common / narrower)
    assert figures["band_overlap_pct"] == pytest.approx(min(expected), rel=1e-9)
    assert 0 < figures["band_overlap_pct"] < 100


def test_first_step():
    figures = sweep_figures(read_sweep(sweep_text()))
    assert figures["first_step_pct"] == pytest.approx(9.0, rel=1e-6)


# ---------------------------------------------------------------------------
# Slope
# ---------------------------------------------------------------------------

def test_straight_line_has_no_slope_error():
    figures = sweep_figures(read_sweep(sweep_text()))
    assert figures["slope_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("curve", [0.4, -0.4])
def test_curved_line_slope_error(curve):
    # segment slopes of c*(0.8 + q*(a + b)) against the mean 0.8 over +-0.25 V
    figures = sweep_figures(read_sweep(sweep_text(curve)))
    expected = 100 * abs(curve) * 0.375 / 0.8
    assert figures["slope_error_pct"] == pytest.approx(expected, rel=1e-5)


# ---------------------------------------------------------------------------
# Reach
# ---------------------------------------------------------------------------

def test_reach_of_a_straight_line():
    # 0.8 of the centre per volt gives 24 % at the window edges
    figures = sweep_figures(read_sweep(sweep_text()))
    assert figures["reach_band0_pct"] == pytest.approx(24.0, rel=1e-5)
    assert figures["reach_band17_pct"] == pytest.approx(24.0, rel=1e-5)
    assert figures["reach_down_min_pct"] == pytest.approx(24.0, rel=1e-5)


def test_curve_moves_the_lower_edge_only():
    # 0.5 * 0.09 = 4.5 % more delay at both edges: the half span keeps 24 %
    figures = sweep_figures(read_sweep(sweep_text(curve=0.5)))
    assert figures["reach_min_pct"] == pytest.approx(24.0, rel=1e-5)
    assert figures["reach_down_min_pct"] == pytest.approx(19.5, rel=1e-5)


@pytest.mark.parametrize("narrow, wide", [(3, 28), (28, 3)])
def test_reach_extremes_in_either_order(narrow, wide):
    figures = sweep_figures(read_sweep(sweep_text(gains={narrow: 0.5, wide: 1.0})))
    assert figures["reach_min_pct"] == pytest.approx(15.0, rel=1e-5)
    assert figures["reach_max_pct"] == pytest.approx(30.0, rel=1e-5)
    assert figures["reach_band%d_pct" % narrow] == pytest.approx(15.0, rel=1e-5)
    assert figures["reach_down_min_pct"] == pytest.approx(15.0, rel=1e-5)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_centre_fails():
    text = "\n".join(line for line in sweep_text().splitlines() if line != "sweep 9 0 %.6e" % line_delay(9, 0.0))
    with pytest.raises(ValueError, match="centre"):
        sweep_figures(read_sweep(text))


def test_missing_band_fails():
    with pytest.raises(ValueError, match="bands"):
        sweep_figures(read_sweep(sweep_text(skip=17)))


def test_missing_window_edge_fails():
    text = "\n".join(line for line in sweep_text().splitlines() if line != "sweep 5 0.3 %.6e" % line_delay(5, 0.3))
    with pytest.raises(ValueError, match="window edge"):
        sweep_figures(read_sweep(text))


def test_garbled_delay_fails():
    with pytest.raises(ValueError):
        read_sweep(sweep_text() + "\nsweep 3 0.3 nan")


# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------

from gemlin.line_post import lock_figures

VDD    = 1.2
PERIOD = 2e-9
SLEW   = 30e-12
STEP   = 2e-12


def lock_file(path, offsets, highs):
    """wrdata file of the replica and four taps; falls at k*T + offset, high for the given time."""
    t = np.arange(0.0, 30e-9, STEP)
    columns = [t]
    for offset, high in zip(offsets, highs):
        corners_t, corners_v = [0.0], [0.0]
        for k in range(16):
            fall = 1e-9 + k * PERIOD + offset
            rise = fall - high
            corners_t += [rise - SLEW / 2, rise + SLEW / 2, fall - SLEW / 2, fall + SLEW / 2]
            corners_v += [0.0, VDD, VDD, 0.0]
        columns.append(np.interp(t, corners_t, corners_v))
    header = "time v(rref) v(tap1) v(tap2) v(tap3) v(tap4)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_even_taps_have_no_spacing_error(tmp_path):
    quarter = PERIOD / 4
    path = lock_file(tmp_path / "even.txt", [0, quarter, 2 * quarter, 3 * quarter, 4 * quarter], [PERIOD / 2] * 5)
    figures = lock_figures(path, VDD)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["lock_residual_ps"] == pytest.approx(0.0, abs=0.01)


def test_late_tap_and_closing_interval(tmp_path):
    quarter = PERIOD / 4
    # tap3 late by 12 ps: interval 2-3 grows, 3-4 shrinks, the reference intervals see 12 ps
    path = lock_file(tmp_path / "late.txt", [0, quarter, 2 * quarter, 3 * quarter + 12e-12, 4 * quarter],
                     [PERIOD / 2] * 5)
    figures = lock_figures(path, VDD)
    assert figures["spacing_error_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["ref_interval_error_ps"] == pytest.approx(12.0, abs=0.05)


def test_duty_uses_the_rising_edge(tmp_path):
    quarter = PERIOD / 4
    # tap2 high 40 ps longer: its falling edges stay put
    highs = [PERIOD / 2, PERIOD / 2, PERIOD / 2 + 40e-12, PERIOD / 2, PERIOD / 2]
    path = lock_file(tmp_path / "duty.txt", [0, quarter, 2 * quarter, 3 * quarter, 4 * quarter], highs)
    figures = lock_figures(path, VDD)
    assert figures["duty_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.01)


def test_missing_tap_fails(tmp_path):
    path = tmp_path / "dead.txt"
    lock_file(path, [0, 5e-10, 1e-9, 1.5e-9, 2e-9], [PERIOD / 2] * 5)
    data = np.loadtxt(path, skiprows=1)
    data[:, 4] = 0.0
    np.savetxt(path, data, header="time v(rref) v(tap1) v(tap2) v(tap3) v(tap4)", comments="")
    with pytest.raises(ValueError):
        lock_figures(path, VDD)


# ---------------------------------------------------------------------------
# Offsets in the reference interval
# ---------------------------------------------------------------------------

from gemlin.line_post import offset_total
from gemlin.spice_io import read_figures

OFFSET_LOG = """offset_pd_ps = 1.5
offset_pump_ps = -4.25
offset_cmfb_ps = 0.5
"""


def test_offset_total_sums_the_parts():
    assert offset_total(read_figures(OFFSET_LOG)) == pytest.approx(-2.25e-12, rel=1e-9)


def test_missing_offset_fails():
    text = "\n".join(line for line in OFFSET_LOG.splitlines() if not line.startswith("offset_cmfb"))
    with pytest.raises(ValueError, match="offset_cmfb_ps"):
        offset_total(read_figures(text))


def test_garbled_offset_fails():
    with pytest.raises(ValueError, match="offset_pump_ps"):
        offset_total(read_figures(OFFSET_LOG.replace("-4.25", "-4.2.5")))


def test_nan_offset_fails():
    with pytest.raises(ValueError, match="not a number"):
        offset_total({"offset_pd_ps": 1.0, "offset_pump_ps": float("nan"), "offset_cmfb_ps": 0.0})


@pytest.mark.parametrize("offset_ps", [5.0, -5.0])
def test_offset_moves_both_reference_intervals(tmp_path, offset_ps):
    quarter = PERIOD / 4
    path = lock_file(tmp_path / "even.txt", [0, quarter, 2 * quarter, 3 * quarter, 4 * quarter], [PERIOD / 2] * 5)
    figures = lock_figures(path, VDD, offset_ps * 1e-12)
    assert figures["ref_interval_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["ref_interval_line_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("offset_ps, expected_ps", [(5.0, 7.0), (-5.0, 17.0)])
def test_late_tap3_with_offset(tmp_path, offset_ps, expected_ps):
    # tap3 12 ps late shortens tap3 to tap4; a late tap4 gives 5 ps of it back
    quarter = PERIOD / 4
    path = lock_file(tmp_path / "late3.txt", [0, quarter, 2 * quarter, 3 * quarter + 12e-12, 4 * quarter],
                     [PERIOD / 2] * 5)
    figures = lock_figures(path, VDD, offset_ps * 1e-12)
    assert figures["ref_interval_error_ps"] == pytest.approx(expected_ps, abs=0.05)
    assert figures["ref_interval_line_ps"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("offset_ps, expected_ps", [(-4.0, 13.0), (4.0, 5.0)])
def test_late_tap1_with_offset(tmp_path, offset_ps, expected_ps):
    # tap1 9 ps late lengthens the interval from tap4; an early tap4 adds to it
    quarter = PERIOD / 4
    path = lock_file(tmp_path / "late1.txt", [0, quarter + 9e-12, 2 * quarter, 3 * quarter, 4 * quarter],
                     [PERIOD / 2] * 5)
    figures = lock_figures(path, VDD, offset_ps * 1e-12)
    assert figures["ref_interval_error_ps"] == pytest.approx(expected_ps, abs=0.05)


# ---------------------------------------------------------------------------
# Supply sensitivity
# ---------------------------------------------------------------------------

from gemlin.line_post import figures, supply_figures

SUPPLY_LOG = "supply_slope_ps_mv = -3.80075\n"


def test_supply_row_is_the_slope_magnitude():
    assert supply_figures(read_figures(SUPPLY_LOG)) == {"supply_sensitivity_ps_mv": 3.80075}


def test_missing_supply_slope_fails():
    with pytest.raises(ValueError, match="supply_slope_ps_mv"):
        supply_figures(read_figures("supply_other = 1\n"))


def test_failed_supply_slope_fails():
    # a failed meas leaves the deck's let undefined, and echo prints no number
    with pytest.raises(ValueError, match="supply_slope_ps_mv"):
        supply_figures(read_figures(SUPPLY_LOG.replace("-3.80075", "$&supply_slope_ps_mv")))


def test_nan_supply_slope_fails():
    with pytest.raises(ValueError, match="not a number"):
        supply_figures({"supply_slope_ps_mv": float("nan")})


def test_nominal_run_needs_the_supply_slope(tmp_path):
    quarter = PERIOD / 4
    lock_file(tmp_path / "line_lock.txt", [0, quarter, 2 * quarter, 3 * quarter, 4 * quarter], [PERIOD / 2] * 5)
    log = "mismatch_sample = 0\nlock_band = 9\n"
    with pytest.raises(ValueError, match="supply_slope_ps_mv"):
        figures(tmp_path, VDD, "tt", log, sweeps=False, offsets=False)
    # the drawn line's lock-only run and a mismatch sample run no supply deck
    assert "supply_sensitivity_ps_mv" not in figures(tmp_path, VDD, "tt", log, sweeps=False, offsets=False,
                                                     supply=False)
    sample = log.replace("mismatch_sample = 0", "mismatch_sample = 1")
    assert "supply_sensitivity_ps_mv" not in figures(tmp_path, VDD, "tt", sample, sweeps=False, offsets=False)
    found = figures(tmp_path, VDD, "tt", log + SUPPLY_LOG, sweeps=False, offsets=False)
    assert found["supply_sensitivity_ps_mv"] == pytest.approx(3.80075)
