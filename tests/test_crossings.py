# ---------------------------------------------------------------------------
# test_crossings.py    Tests of the crossing summary
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from gemlin import crossings

CASES  = Path(__file__).parent / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"


def test_figures_of_every_corner():
    figures, failures = crossings.bench_run(CASES / "run", "bias", "slow_cold")
    assert figures == {"slope_error_pct": 48.6571, "icp_ua": 87.5323}
    assert failures == []


def test_crashed_run_is_a_failure():
    figures, failures = crossings.bench_run(CASES / "run", "bias", "fast_hot")
    assert figures == {}
    assert any("timestep too small" in line for line in failures)


def test_missing_run_is_a_failure():
    figures, failures = crossings.bench_run(CASES / "run", "pump", "slow_cold")
    assert figures == {}
    assert failures and "no log" in failures[0]


def test_summary_names_commit_figures_and_failures():
    text, failed = crossings.summary(CASES / "run", CONFIG, ["bias"], "0123456789ab")
    assert "commit 0123456789ab" in text
    assert "missed on the schematic" in text
    assert "48.66" in text and "87.53" in text
    assert "At fast_hot the run failed" in text
    assert failed == 1


def test_corners_in_file_order():
    assert [entry["name"] for entry in crossings.corners(CONFIG)] == ["slow_cold", "fast_hot"]


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "signoff/gemlin.toml"\n')
    with pytest.raises(ValueError, match="corner"):
        crossings.corners(path)
    path.write_text("[[corner]\nname = \n")
    with pytest.raises(ValueError):
        crossings.corners(path)


def test_garbled_tables_fail():
    with pytest.raises(ValueError, match="cells"):
        crossings.rows(CASES / "garbled")
    with pytest.raises(ValueError, match="header"):
        crossings.values(CASES / "garbled")


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        crossings.rows(tmp_path)
    with pytest.raises(ValueError, match="missing"):
        crossings.values(tmp_path)
    text, failed = crossings.summary(tmp_path, CONFIG, ["bias"], "0123456789ab")
    assert "No row table" in text
    assert failed == 2


def test_escaped_bar_stays_in_its_cell(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(
        "| Row | Limit | Status |\n|---|---|---|\n"
        "| least \\|Vds\\| - vdss | at least 30 | met |\n")
    header, body = crossings.rows(tmp_path)
    assert header == ["Row", "Limit", "Status"]
    assert body == [["least |Vds| - vdss", "at least 30", "met"]]
