# ---------------------------------------------------------------------------
# test_logic.py    Tests of the controller bench's parsing, and controller slips it must catch
# ---------------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from gemlin import logic
from gemlin.logic import (LogicError, compiler_warnings, corner_parameters, lock_time, lock_time_name, misses,
                          parse_figures, read_results, reset_figures, split_votes, vote_counts)

ROOT  = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests" / "cases" / "slips"

NAMES = ("reset_unknowns", "states_covered")


def results(checks=None, times=None, votes=None, complete=True):
    if checks is None:
        checks = [dict(case="cold start", check="locked", passed=True, detail=""),
                  dict(case="cold start", check="band", passed=False, detail="band 3, expected 4")]
    if times is None:
        times = [dict(corner="tt_27C_1v20", frequency_hz=400e6, seconds=1.682e-6)]
    if votes is None:
        votes = [dict(case="split votes", kind="search", band=16, count=count, decision=count >= 5)
                 for count in (0, 4, 5, 8, 4)]
    return dict(parameters=[], checks=checks, lock_times=times, votes=votes, complete=complete)


def write(tmp_path, data):
    path = tmp_path / "bench_results.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


# ---------------------------------------------------------------------------
# Figures of the reset test
# ---------------------------------------------------------------------------

def test_figures_known_answer():
    text = "first unknown output at 12 ps\nstates_covered = 9\nreset_unknowns = 17\n"
    assert parse_figures(text, NAMES) == {"states_covered": 9, "reset_unknowns": 17}


def test_figures_missing():
    with pytest.raises(LogicError, match="reset_unknowns"):
        parse_figures("states_covered = 9\n", NAMES)


def test_figures_empty():
    with pytest.raises(LogicError):
        parse_figures("", NAMES)


def test_figures_printed_twice():
    with pytest.raises(LogicError, match="twice"):
        parse_figures("states_covered = 9\nreset_unknowns = 0\nreset_unknowns = 3\n", NAMES)


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "nan"])
def test_figures_garbled(value):
    with pytest.raises(LogicError, match="not a count"):
        parse_figures("states_covered = 9\nreset_unknowns = %s\n" % value, NAMES)


def test_reset_misses_counted():
    text = ("miss: stuck line: state 8 not reached\nstates_covered = 8\nreset_unknowns = 0\n"
            "reset_misses = 1\n")
    figures = reset_figures(text)
    assert figures["reset_unknowns"] == 0
    assert figures["misses"] == ["miss: stuck line: state 8 not reached", "miss: reset test covers 8 of 9 states"]


def test_reset_clean():
    figures = reset_figures("states_covered = 9\nreset_unknowns = 0\nreset_misses = 0\n")
    assert figures["misses"] == []


def test_reset_miss_count_disagrees():
    with pytest.raises(LogicError, match="lists 0"):
        reset_figures("states_covered = 9\nreset_unknowns = 0\nreset_misses = 2\n")


def test_reset_without_miss_count():
    with pytest.raises(LogicError, match="reset_misses"):
        reset_figures("states_covered = 9\nreset_unknowns = 0\n")


# ---------------------------------------------------------------------------
# Results of the closed-loop bench
# ---------------------------------------------------------------------------

def test_results_known_answer(tmp_path):
    data = read_results(write(tmp_path, results()))
    assert [check["check"] for check in misses(data)] == ["band"]
    assert data["lock_times"][0]["seconds"] == pytest.approx(1.682e-6)


def test_misses_either_order(tmp_path):
    checks = results()["checks"]
    forward = misses(read_results(write(tmp_path, results(checks))))
    backward = misses(read_results(write(tmp_path, results(checks[::-1]))))
    assert forward == backward and len(forward) == 1


def test_results_missing_file(tmp_path):
    with pytest.raises(LogicError, match="no bench results"):
        read_results(tmp_path / "absent.json")


def test_results_garbled_json(tmp_path):
    with pytest.raises(LogicError, match="no bench results"):
        read_results(write(tmp_path, '{"checks": ['))


def test_results_incomplete(tmp_path):
    with pytest.raises(LogicError, match="incomplete"):
        read_results(write(tmp_path, results(complete=False)))


def test_results_without_checks(tmp_path):
    with pytest.raises(LogicError, match="no checks"):
        read_results(write(tmp_path, results(checks=[])))


@pytest.mark.parametrize("check", [
    dict(case="cold start", check="locked", passed="yes"),
    dict(case="cold start", check="locked"),
    dict(check="locked", passed=True),
    "locked",
])
def test_results_garbled_check(tmp_path, check):
    with pytest.raises(LogicError, match="garbled check"):
        read_results(write(tmp_path, results(checks=[check])))


@pytest.mark.parametrize("seconds", [0, -1e-6, "1e-6", None, True])
def test_results_garbled_lock_time(tmp_path, seconds):
    times = [dict(corner="tt_27C_1v20", frequency_hz=400e6, seconds=seconds)]
    with pytest.raises(LogicError, match="garbled lock time"):
        read_results(write(tmp_path, results(times=times)))


def test_votes_counted(tmp_path):
    data = read_results(write(tmp_path, results()))
    assert vote_counts(data) == [1, 0, 0, 0, 2, 1, 0, 0, 1]
    assert split_votes(data) == 3


def test_votes_unanimous(tmp_path):
    votes = [dict(case="cold start", kind="guard", band=4, count=8, decision=True)]
    assert split_votes(read_results(write(tmp_path, results(votes=votes)))) == 0


def test_results_without_votes(tmp_path):
    data = results()
    del data["votes"]
    with pytest.raises(LogicError, match="no votes"):
        read_results(write(tmp_path, data))


@pytest.mark.parametrize("vote", [
    dict(kind="search", count=9, decision=True),
    dict(kind="search", count=-1, decision=False),
    dict(kind="search", count=True, decision=False),
    dict(kind="lock", count=4, decision=False),
    dict(kind="guard", count=4, decision="no"),
    4,
])
def test_results_garbled_vote(tmp_path, vote):
    with pytest.raises(LogicError, match="garbled vote"):
        read_results(write(tmp_path, results(votes=[vote])))


# ---------------------------------------------------------------------------
# Names and the lock time hook
# ---------------------------------------------------------------------------

def test_lock_time_name():
    entry = dict(corner="ss_125C_1v14", frequency_hz=559.9e6, seconds=1e-6)
    assert lock_time_name(entry) == "lock_time_ss_125c_1v14_560_us"


def test_lock_time_missing_parameters(tmp_path):
    with pytest.raises(LogicError, match="no parameter set"):
        lock_time(tmp_path / "absent.json", 400e6)


# ---------------------------------------------------------------------------
# Corner parameter sets
# ---------------------------------------------------------------------------

def test_corner_sets_found(tmp_path):
    from gemlin.model import Parameters

    Parameters.plan().save(tmp_path / "ss.json")
    (tmp_path / "other.json").write_text(json.dumps({"checks": []}))
    (tmp_path / "notes.txt").write_text("corner")
    assert corner_parameters(tmp_path) == [str(tmp_path / "ss.json")]


def test_corner_sets_none(tmp_path):
    assert corner_parameters(tmp_path) == []


def test_corner_set_garbled(tmp_path):
    from gemlin.model import Parameters

    Parameters.plan().save(tmp_path / "tt.json")
    data = json.loads((tmp_path / "tt.json").read_text())
    data["band_delay"] = data["band_delay"][:5]
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(LogicError, match="does not load"):
        corner_parameters(tmp_path)


# ---------------------------------------------------------------------------
# Controller slips, each a patch applied to a copy of the RTL
# ---------------------------------------------------------------------------

def patched_rtl(folder, patch):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-s", "-d", str(folder), "-p1", "-i", str(SLIPS / patch)], check=True)
    return folder / "rtl"


def test_compiler_warnings_with_their_notes():
    text = ("rtl/a.sv:66: warning: Port 3 (d) of module gemlin_sync expects 12 bit(s), given 13.\n"
            "rtl/a.sv:66:        : Pruning 1 high bits of the expression.\n"
            "rtl/a.sv:70: something else\n")
    assert compiler_warnings(text) == ["rtl/a.sv:66: warning: Port 3 (d) of module gemlin_sync expects 12 bit(s), "
                                       "given 13. Pruning 1 high bits of the expression."]
    assert compiler_warnings("") == []


def test_reset_test_of_the_project_has_no_miss(tmp_path):
    figures = logic.reset_test(tmp_path)
    assert figures["misses"] == [] and figures["reset_unknowns"] == 0


def test_port_width_warning_fails_the_reset_test(tmp_path):
    rtl = patched_rtl(tmp_path, "status_sync_narrow.patch")
    figures = logic.reset_test(tmp_path, rtl)
    assert figures["reset_unknowns"] == 0
    assert any("expects 12 bit(s), given 13" in miss for miss in figures["misses"])


# slips of the kinds that finding E5 of the design review reports passing the bench before it
# scripted near and timed lock and loss exactly
@pytest.mark.parametrize("patch, case", [
    ("lock_one_cycle_late.patch", "lock latency, default lock count"),
    ("near_loss_ignored.patch", "loss from near low alone after lock, loss run default"),
    ("near_pauses_lock_count.patch", "near drop in the middle of the lock count"),
])
def test_logic_bench_catches_controller_slip(tmp_path, patch, case):
    rtl = patched_rtl(tmp_path, patch)
    found = logic.run_bench(tmp_path / "run", [], rtl=rtl)
    assert case in {check["case"] for check in misses(found)}
