# ---------------------------------------------------------------------------
# test_spice_io.py    Tests of the ngspice readers
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gemlin.spice_io import read_figures, read_wrdata, require

CASES = Path(__file__).parent / "cases"

TIME = [0.0, 1e-10, 2e-10, 3e-10, 4e-10]
TAP1 = [0.0, 0.3, 0.6, 0.9, 1.2]
TAP2 = [1.2, 0.9, 0.6, 0.3, 0.0]


# ---------------------------------------------------------------------------
# wrdata
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "wrdata_pairs.txt",
    "wrdata_single.txt",
    "wrdata_names_pairs.txt",
    "wrdata_names_single.txt",
])
def test_wrdata_layouts(name):
    data = read_wrdata(CASES / name, ["tap1", "tap2"])
    assert sorted(data) == ["tap1", "tap2", "time"]
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["tap1"], TAP1)
    np.testing.assert_array_equal(data["tap2"], TAP2)


@pytest.mark.parametrize("name, names, message", [
    ("wrdata_short_row.txt",   ["tap1", "tap2"],         r"wrdata_short_row.txt:4: 3 columns"),
    ("wrdata_garbled.txt",     ["tap1", "tap2"],         r"wrdata_garbled.txt:3: .* not a number"),
    ("wrdata_columns.txt",     ["tap1", "tap2"],         r"wrdata_columns.txt:1: 5 columns"),
    ("wrdata_nan.txt",         ["tap1", "tap2"],         r"wrdata_nan.txt:2: .* not a finite"),
    ("wrdata_plots.txt",       ["tap1", "tap2"],         r"wrdata_plots.txt:3: time columns differ"),
    ("wrdata_names_pairs.txt", ["tap1", "tap2", "tap3"], r"wrdata_names_pairs.txt:1: header repeats"),
    ("wrdata_pairs.txt",       ["tap1"],                 r"wrdata_pairs.txt:1: 4 columns"),
    ("missing.txt",            ["tap1"],                 r"missing.txt: cannot be read"),
    ("figures.log",            ["tap1"],                 r"figures.log:\d+: "),
])
def test_wrdata_bad_files(name, names, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, names)


def test_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty.txt: no data rows"):
        read_wrdata(path, ["tap1"])


def test_wrdata_bad_names():
    with pytest.raises(ValueError, match="unique"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["tap1", "tap1"])
    with pytest.raises(ValueError, match="no vector names"):
        read_wrdata(CASES / "wrdata_pairs.txt", [])


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_figures_from_log():
    figures = read_figures((CASES / "figures.log").read_text())
    assert figures == {
        "delay_ps": 34.5,
        "period":   2e-9,
        "tr":       7.452204e-12,
        "tf":       -8.1e-12,
        "power_mw": 5.75,
        "probe_ua": 12.0,
    }


def test_figures_last_value_wins():
    figures = read_figures("gain = 2\nloss = 1e-3\ngain = 3.5e+1\n")
    assert figures == {"gain": 35.0, "loss": 1e-3}


def test_figures_skip_words():
    assert read_figures("x = fail\ny=.5\nz = 1.2V\n") == {"y": 0.5}


def test_require():
    figures = {"tr": 1e-11, "tf": 2e-11}
    assert require(figures, ["tf"]) == {"tf": 2e-11}
    with pytest.raises(ValueError, match="missing figures: skew, jitter"):
        require(figures, ["tr", "skew", "jitter"])
    with pytest.raises(ValueError, match="missing figures: skew"):
        require(figures, "skew")
