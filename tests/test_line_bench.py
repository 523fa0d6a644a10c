# ---------------------------------------------------------------------------
# test_line_bench.py    Tests of the line bench driver
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from gemlin import line_bench
from gemlin.line_post import read_sweep
from gemlin.ngspice import SimulationError
from gemlin.spice_io import read_figures

ROOT = Path(__file__).resolve().parents[1]

SEARCH_LOG = """Circuit: * gemlin line bench: band search and centre
mismatch_sample = 0
lock_band = 8
centre_ps = 1969.58
"""

LOCK_LOG = """Circuit: * gemlin line bench: lock point, spacing and duty
No. of Data Rows : 1
lock_vdiff_mv = 21.4
start_vdiff_mv = -358.9
start_error_pct = 0.01
"""

OFFSET_LOG = """Circuit: * gemlin line bench: detector, pump and common-mode offsets
offset_pd_ps = 1.5
offset_pump_ps = -4.25
offset_cmfb_ps = 0.5
offset_total_ps = -2.25
"""

SUPPLY_LOG = """Circuit: * gemlin line bench: supply sensitivity at the lock point
supply_slope_ps_mv = -3.80075
"""


def sweep_log(bands):
    lines = ["Circuit: * gemlin line bench: range and slope sweep"]
    for band in bands:
        points = (-0.3, -0.25, -0.125, 0, 0.125, 0.25, 0.3) if band in (0, 10, 21, 31) else (-0.3, 0, 0.3)
        for point in points:
            lines.append("sweep %d %g %.6e" % (band, point, 1.5e-9 * (1 + 0.09 * band) * (1 + 0.8 * point)))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Dealing the bands
# ---------------------------------------------------------------------------

def test_every_band_dealt_once():
    dealt = line_bench.deal()
    assert len(dealt) == 4
    assert sorted(band for bands in dealt for band in bands) == list(range(32))
    assert dealt[1] == [1, 5, 9, 13, 17, 21, 25, 29]


def test_each_deck_gets_one_finely_swept_band():
    for bands in line_bench.deal():
        assert len(bands) == 8
        assert len({0, 10, 21, 31} & set(bands)) == 1


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def test_includes_follow_the_title():
    text = line_bench.deck_text("* title\nvdd vdd 0 1.2\n", ".include header\n.include cells")
    assert text.splitlines()[:3] == ["* title", ".include header", ".include cells"]


def test_band_list_replaced():
    template = (ROOT / line_bench.SWEEP_DECK).read_text()
    text = line_bench.deck_text(template, ".include header", [2, 6, 10])
    assert "set bands = ( 2 6 10 )" in text.splitlines()
    assert text.count("set bands =") == 1


def test_offsets_only_in_their_own_deck():
    search = (ROOT / line_bench.SEARCH_DECK).read_text()
    assert "echo \"sweep" not in search and "xoff_" not in search and "lock_band" in search
    lock = (ROOT / line_bench.LOCK_DECK).read_text()
    sweep = (ROOT / line_bench.SWEEP_DECK).read_text()
    offsets = (ROOT / line_bench.OFFSET_DECK).read_text()
    supply = (ROOT / line_bench.SUPPLY_DECK).read_text()
    assert "echo \"sweep" not in lock and "wrdata line_lock.txt" in lock
    assert "xoff_" not in sweep and "echo \"sweep" in sweep
    assert "xoff_" not in lock and "xline" not in offsets and "offset_total_ps" in offsets
    assert "xoff_" not in supply and "echo \"sweep" not in supply and "wrdata" not in supply


def test_offsets_deck_held_at_lock_vdiff():
    template = (ROOT / line_bench.OFFSET_DECK).read_text()
    text = line_bench.offset_text(template, ".include header", 21.4)
    assert ".param vd=2.140000e-02 vcm=0.35 skew=0" in text.splitlines()


def test_offsets_deck_without_vd_fails():
    with pytest.raises(SimulationError, match="vd parameters"):
        line_bench.offset_text("* title\n.param vcm=0.35\n", ".include header", 1.0)


def test_supply_deck_held_at_lock_vdiff_in_the_searched_band():
    template = line_bench.searched_text((ROOT / line_bench.SUPPLY_DECK).read_text(), read_figures(SEARCH_LOG),
                                        ["code"])
    lines = line_bench.offset_text(template, ".include header", -12.0834, "supply").splitlines()
    assert lines[1] == ".include header"
    assert ".param vd=-1.208340e-02 code=0 dvdd=0 period=2n vcm=0.35" in lines
    assert "set code = 8" in lines and "set code = 0" not in lines


def test_supply_deck_without_vd_fails():
    with pytest.raises(SimulationError, match="supply deck holds 0 vd"):
        line_bench.offset_text("* title\n.param vcm=0.35\n", ".include header", 1.0, "supply")


def test_supply_deck_moves_supply_and_bands_only():
    supply = (ROOT / line_bench.SUPPLY_DECK).read_text()
    lines = supply.splitlines()
    assert "vdd vdd 0 {vdd+dvdd}" in lines
    assert sum(line.startswith("vb") and "{(vdd+dvdd)*" in line for line in lines) == 5
    # the control and the off-chip reference keep their levels
    assert "vcp vctrl_p 0 {vcm+vd/2}" in lines and "vcn vctrl_n 0 {vcm-vd/2}" in lines
    assert "vclk src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})" in lines
    assert "echo \"supply_slope_ps_mv = $&supply_slope_ps_mv\"" in lines


def test_search_runs_in_the_search_deck_alone():
    search = (ROOT / line_bench.SEARCH_DECK).read_text()
    assert "foreach bit 16 8 4 2 1" in search
    for name in (line_bench.LOCK_DECK, line_bench.SWEEP_DECK, line_bench.SUPPLY_DECK):
        assert "foreach bit" not in (ROOT / name).read_text()


def test_searched_values_replace_their_lines():
    found = read_figures(SEARCH_LOG)
    lock = line_bench.searched_text((ROOT / line_bench.LOCK_DECK).read_text(), found,
                                    ["mismatch", "code", "centre"])
    lines = lock.splitlines()
    assert "set code = 8" in lines and "set centre = 1.969580e-09" in lines and "set mismatch = 0" in lines
    sweep = line_bench.searched_text((ROOT / line_bench.SWEEP_DECK).read_text(), found, ["code", "centre"])
    assert "set code = 8" in sweep.splitlines() and "set code = 0" not in sweep.splitlines()


def test_mismatch_flag_reaches_the_lock_deck():
    found = read_figures(SEARCH_LOG.replace("mismatch_sample = 0", "mismatch_sample = 1"))
    lock = line_bench.searched_text((ROOT / line_bench.LOCK_DECK).read_text(), found, ["mismatch"])
    assert "set mismatch = 1" in lock.splitlines()


def test_deck_without_searched_line_fails():
    with pytest.raises(SimulationError, match="set centre = 0"):
        line_bench.searched_text("* title\nset code = 0\n", read_figures(SEARCH_LOG), ["code", "centre"])


def test_deck_without_band_list_fails():
    with pytest.raises(SimulationError, match="band lists"):
        line_bench.deck_text("* title\nop\n", ".include header", [0])


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def test_merge_in_band_order():
    logs = [sweep_log(bands) for bands in line_bench.deal()]
    merged = line_bench.merge(SEARCH_LOG, LOCK_LOG, OFFSET_LOG, SUPPLY_LOG, logs)
    lines = merged.splitlines()
    assert lines[0] == "mismatch_sample = 0"
    assert "Circuit" not in merged and "lock_band = 8" in lines
    bands = [int(line.split()[1]) for line in lines if line.startswith("sweep")]
    assert bands == sorted(bands)
    assert len(bands) == 28 * 4
    assert sorted(read_sweep(merged)) == list(range(32))
    assert read_figures(merged)["offset_total_ps"] == -2.25
    assert "supply_slope_ps_mv = -3.80075" in lines


def test_merge_keeps_point_order():
    merged = line_bench.merge(SEARCH_LOG, LOCK_LOG, OFFSET_LOG, SUPPLY_LOG,
                              [sweep_log(bands) for bands in line_bench.deal()])
    points = [float(line.split()[2]) for line in merged.splitlines() if line.startswith("sweep 10 ")]
    assert points == [-0.3, -0.25, -0.125, 0, 0.125, 0.25, 0.3]


def test_missing_band_fails():
    logs = [sweep_log(bands) for bands in line_bench.deal()]
    logs[2] = sweep_log([band for band in line_bench.deal()[2] if band != 14])
    with pytest.raises(SimulationError, match=r"\[14\]"):
        line_bench.merge(SEARCH_LOG, LOCK_LOG, OFFSET_LOG, SUPPLY_LOG, logs)


def test_mismatch_sample_has_lock_lines_only():
    # a mismatch sample runs neither the sweep decks nor the supply deck
    merged = line_bench.merge(SEARCH_LOG.replace("mismatch_sample = 0", "mismatch_sample = 1"), LOCK_LOG,
                              OFFSET_LOG, "", [])
    assert "sweep" not in merged and "supply" not in merged
    assert len(merged.splitlines()) == 10


# ---------------------------------------------------------------------------
# Start level
# ---------------------------------------------------------------------------

def test_lock_deck_has_one_start_level_switch():
    lock = (ROOT / line_bench.LOCK_DECK).read_text()
    assert lock.count(line_bench.START_LEVEL) == 1
    assert "$start_level = 1" in lock


# ---------------------------------------------------------------------------
# Source of the line
# ---------------------------------------------------------------------------

def test_line_source_tells_extraction_from_schematic(tmp_path):
    from gemlin.ngspice import line_source

    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt vcdl_stage vdd vss in out\n.ends\n.subckt vcdl vdd vss in n4\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt vcdl vdd vss in n4\nCw0 a1 b1 3.1e-16\n.ends\n")
    assert line_source(schematic) == "schematic"
    assert line_source(extracted) == "extracted line"


@pytest.mark.parametrize("argv", [["bogus"], ["lock", "start"], ["start", "lock"]])
def test_unknown_mode_fails(argv):
    with pytest.raises(SimulationError, match="usage"):
        line_bench.main(argv)
