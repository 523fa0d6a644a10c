# ---------------------------------------------------------------------------
# test_datasheet.py    Tests of the datasheet tables
# ---------------------------------------------------------------------------

import pytest

from gemlin import datasheet

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table_file(tmp_path, rows, name="table.md"):
    path = tmp_path / name
    path.write_text(HEADER + "".join("| %s |\n" % " | ".join(row) for row in rows))
    return path


ROWS = [dict(name="range_low", figure="line.f_low_mhz", about="lowest reference", bench="line"),
        dict(name="jitter", figure="model.jitter_ps", about="random jitter", bench="model")]


def test_rows_take_source_from_bench(tmp_path):
    table = datasheet.read_table(table_file(tmp_path, [
        ["lowest reference", "at most 400", "374.4", "MHz", "ff_m40C_1v26", "211", "374.4", "met"],
        ["random jitter", "at most 4", "2.36", "ps", "ss_125C_1v14", "2.3", "2.36", "met"]]))
    text = datasheet.performance(ROWS, [table], "CI run at commit abc1234")
    assert "     - 374.4 MHz" in text and "     - extracted line" in text
    assert "     - model, parameters from the extracted line" in text
    assert "Status (CI run at commit abc1234)" in text


def test_missing_row_fails(tmp_path):
    table = datasheet.read_table(table_file(tmp_path, [
        ["lowest reference", "at most 400", "374.4", "MHz", "ff_m40C_1v26", "211", "374.4", "met"]]))
    with pytest.raises(ValueError, match="jitter is in 0"):
        datasheet.performance(ROWS, [table], "run")


def test_row_in_two_tables_fails(tmp_path):
    row = ["lowest reference", "at most 400", "374.4", "MHz", "ff_m40C_1v26", "211", "374.4", "met"]
    one = datasheet.read_table(table_file(tmp_path, [row], "one.md"))
    two = datasheet.read_table(table_file(tmp_path, [row], "two.md"))
    with pytest.raises(ValueError, match="range_low is in 2"):
        datasheet.performance(ROWS[:1], [one, two], "run")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_table(path)
    path.write_text(HEADER + "| lowest reference | at most 400 |\n")
    with pytest.raises(ValueError, match="unreadable"):
        datasheet.read_table(path)


def test_fill_replaces_between_markers():
    text = "a\n.. jitter table: generated\n\nold\n\n.. jitter table ends\nb\n"
    filled = datasheet.fill(text, "jitter table", "new")
    assert "old" not in filled and "\nnew\n" in filled and filled.endswith("ends\nb\n")
    assert datasheet.fill(filled, "jitter table", "newer").count("new") == 1


def test_fill_without_marker_fails():
    with pytest.raises(ValueError, match="0 jitter table markers"):
        datasheet.fill("no markers\n", "jitter table", "new")


def test_locked_rows_all_have_a_source():
    rows = datasheet.read_rows(datasheet.__file__.rsplit("/gemlin/", 1)[0])
    assert {row["bench"] for row in rows} <= set(datasheet.SOURCES)
    assert any(row["name"] == "spacing_error_drawn" for row in rows)


def test_readme_table_between_html_markers(tmp_path):
    table = datasheet.read_table(table_file(tmp_path, [
        ["lowest reference", "at most 400", "374.4", "MHz", "ff_m40C_1v26", "211", "374.4", "met"],
        ["random jitter", "at most 4", "", "ps", "", "", "", "not measured"]]))
    text = datasheet.results(ROWS, [table])
    assert "| range_low | at most 400 MHz | 374.4 MHz | ff_m40C_1v26 | extracted line | met |" in text
    assert "| jitter | at most 4 ps | none |" in text
    readme = "# R\n<!-- results table: generated -->\nold\n<!-- results table ends -->\n"
    filled = datasheet.fill(readme, "results table", text, ("<!-- ", " -->"))
    assert "old" not in filled and "| range_low |" in filled


def test_escaped_bar_stays_in_its_cell(tmp_path):
    table = datasheet.read_table(table_file(tmp_path, [
        ["least \\|Vds\\| - vdss", "at least 30", "46.39", "mV", "ss_125C_1v14", "46.39", "102.76", "met"]]))
    assert table["least |Vds| - vdss"]["Worst"] == "46.39"
    rows = [dict(name="pump_margin", about="least |Vds| - vdss", bench="pump")]
    assert "least \\|Vds\\| - vdss" in datasheet.performance(rows, [table], "run")
    assert "| pump_margin | at least 30 mV | 46.39 mV |" in datasheet.results(rows, [table])


def dynamics_logs(tmp_path):
    folder = tmp_path / "model"
    for index, corner in enumerate(datasheet.CORNERS):
        lines = []
        for mhz in datasheet.REFERENCES:
            lines += ["band_%d = %d" % (mhz, 8 - index), "bandwidth_%d_mhz = %.3f" % (mhz, 6.4 + index),
                      "peaking_%d_db = 0.12" % mhz, "dominant_tau_%d_cycles = 11.4" % mhz,
                      "dominant_tau_%d_ns = %.2f" % (mhz, 11.4 / mhz * 1e3)]
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_loop_dynamics_table(tmp_path):
    found = datasheet.read_dynamics(dynamics_logs(tmp_path))
    text = datasheet.dynamics(found, "CI run at commit abc1234")
    assert "Model bench of the CI run at commit abc1234" in text
    assert "     - 6.40, 6.40, 6.40" in text and "     - 8, 8, 8" in text
    assert "     - 28.5, 22.8, 20.4" in text
    (tmp_path / "model" / "tt_27C_1v20" / "command.log").write_text("band_400 = 8\n")
    with pytest.raises(ValueError):
        datasheet.read_dynamics(tmp_path / "model")


def test_loop_dynamics_markers_placed_once():
    sheet = "a\n.. performance table: generated\n\nrows\n\n.. performance table ends\n\nb\n"
    placed = datasheet.place(sheet, "loop dynamics table", "performance table")
    assert placed.index(".. performance table ends") < placed.index(".. loop dynamics table: generated")
    assert datasheet.place(placed, "loop dynamics table", "performance table") == placed
    filled = datasheet.fill(placed, "loop dynamics table", "table")
    assert "\ntable\n" in filled and filled.endswith("b\n")
    with pytest.raises(ValueError, match="0 performance table end markers"):
        datasheet.place("no markers\n", "loop dynamics table", "performance table")
