# ---------------------------------------------------------------------------
# test_line_post.py    Tests of the line bench figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from gemlin.line_post import read_sweep, sweep_figures

POINTS   = (-0.3, 0.3)
INTERIOR = (-0.25, -0.125, 0.0, 0.125, 0.25)


def line_delay(band, vdiff, curve=0.0):
    centre = 1.5e-9 * (1 + 0.09 * band)
    return centre * (1 + 0.8 * vdiff + curve * vdiff ** 2)


def sweep_text(curve=0.0, skip=None):
    lines = []
    for band in range(32):
        if band == skip:
            continue
        points = POINTS + (INTERIOR if band in (0, 8, 16, 31) else ())
        for vdiff in points:
            lines.append("sweep %d %g %.6e" % (band, vdiff, line_delay(band, vdiff, curve)))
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
# Missing and garbled input
# ---------------------------------------------------------------------------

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
