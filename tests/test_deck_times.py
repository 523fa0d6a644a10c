# ---------------------------------------------------------------------------
# test_deck_times.py    Processor-time table of a sign-off run's decks
# ---------------------------------------------------------------------------

import pytest

from gemlin import deck_times


def write(root, relative, text):
    path = root / relative / "run_times.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_kinds_corners_and_samples_are_summed(tmp_path):
    write(tmp_path, "gemlin/spec/loop/tt_27C_1v20",
          "search_16                    65.8 s     30.0 s cpu\n"
          "search_08                    69.9 s     20.0 s cpu\n"
          "loop                       1293.5 s   1265.0 s cpu\n")
    write(tmp_path, "gemlin/spec/line/tt_27C_1v20_sample_1", "line_lock  70.0 s  60.0 s cpu\n")
    write(tmp_path, "gemlin/spec/line/tt_27C_1v20_sample_12", "line_lock  71.0 s  61.0 s cpu\n")
    write(tmp_path, "vcdl/faults/fault_layout_slip/run/spec/line/ss_125C_1v14", "line_sweep_2  9.0 s  8.0 s cpu\n")
    table = deck_times.collect(tmp_path)
    assert table[("gemlin", "loop", "tt_27C_1v20")]["search"] == [2, 50.0]
    assert table[("gemlin", "loop", "tt_27C_1v20")]["loop"] == [1, 1265.0]
    assert table[("gemlin", "line", "tt_27C_1v20 samples")]["line_lock"] == [2, 121.0]
    assert table[("vcdl", "line in fault_layout_slip", "ss_125C_1v14")]["line_sweep"] == [1, 8.0]
    text = deck_times.rst_table(table, total=2000.0)
    assert "     - 1444\n" in text            # all recorded decks
    assert "     - 556\n" in text             # the rest of the run
    assert text.index("search (2, 50)") > text.index("loop (1, 1265)")


def test_an_unread_line_fails(tmp_path):
    write(tmp_path, "gemlin/spec/loop/tt_27C_1v20", "loop 1293.5 s\n")
    with pytest.raises(ValueError, match="unread line"):
        deck_times.collect(tmp_path)


def test_a_run_without_records_fails(tmp_path):
    with pytest.raises(ValueError, match="no run_times.txt"):
        deck_times.collect(tmp_path)
