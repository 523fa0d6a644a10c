# ---------------------------------------------------------------------------
# test_flow_bench.py    Tests of the flow bench's report parsing
# ---------------------------------------------------------------------------

import pytest

import gemlin.flow_bench as flow_bench
from gemlin.flow_bench import (FlowError, count_route_violations, figures, read_corner_report,
                               read_finish_report, run_flow, stage_folders)

CORNER_REPORT = """\
corner   check  slack_ns
slow     setup  0.8356
slow     hold   0.2547
fast     setup  1.4116
fast     hold   0.1063
"""

RULE = "=" * 74
DASH = "-" * 74


def finish_report(setup="0.84", holds=("0.33", "0.11"), stage="finish"):
    paths = "".join(
        "Startpoint: u_sync.meta$_DFF_PN0_\nCorner: fast\n\n"
        "                  0.15    0.23 ^ u_sync.meta$_DFF_PN0_/Q (sg13g2_dfrbpq_1)\n"
        "                                 %s   slack (%s)\n\n\n" % (slack, "VIOLATED" if slack.startswith("-") else "MET")
        for slack in holds)
    return (f"\n{RULE}\n{stage} report_tns\n{DASH}\ntns max 0.00\n\n"
            f"{RULE}\n{stage} report_worst_slack\n{DASH}\nworst slack max {setup}\n\n"
            f"{RULE}\n{stage} report_checks -path_delay min\n{DASH}\n{paths}"
            f"{RULE}\n{stage} report_checks -path_delay max\n{DASH}\n"
            "                                  2.15   slack (MET)\n")


ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 98.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0180] Post processing.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 40.8, 60.3 ) - ( 41.0, 60.5 ) on Layer Metal2
"""


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------

def test_corner_report_known_answer():
    slacks = read_corner_report(CORNER_REPORT)
    assert slacks["slow", "setup"] == pytest.approx(0.8356)
    assert slacks["fast", "hold"] == pytest.approx(0.1063)
    assert len(slacks) == 4


def test_corner_report_negative_slack():
    text = CORNER_REPORT.replace("0.1063", "-0.7613")
    assert read_corner_report(text)["fast", "hold"] == pytest.approx(-0.7613)


def test_corner_report_missing_corner():
    text = "\n".join(line for line in CORNER_REPORT.splitlines() if not line.startswith("fast"))
    with pytest.raises(FlowError, match="fast setup, fast hold"):
        read_corner_report(text)


@pytest.mark.parametrize("text", ["", "slow setup 0.8\n"])
def test_corner_report_without_header(text):
    with pytest.raises(FlowError, match="header"):
        read_corner_report(text)


@pytest.mark.parametrize("line", ["fast     hold   INF", "fast     hold", "fast     removal  0.2"])
def test_corner_report_garbled(line):
    with pytest.raises(FlowError, match="unparsed"):
        read_corner_report(CORNER_REPORT + line + "\n")


def test_corner_report_twice():
    with pytest.raises(FlowError, match="twice"):
        read_corner_report(CORNER_REPORT + "slow     setup  0.9000\n")


def test_corner_report_unknown_corner():
    with pytest.raises(FlowError, match="unknown corner"):
        read_corner_report(CORNER_REPORT + "typ      setup  0.9000\n")


def test_corner_report_unconstrained():
    text = CORNER_REPORT.replace("1.4116", "1000000000000000019884624838656.0000")
    with pytest.raises(FlowError, match="no constrained setup path"):
        read_corner_report(text)


# ---------------------------------------------------------------------------
# Finish report
# ---------------------------------------------------------------------------

def test_finish_report_known_answer():
    assert read_finish_report(finish_report()) == (pytest.approx(0.84), pytest.approx(0.11))


def test_finish_report_violated_hold():
    setup, hold = read_finish_report(finish_report(holds=("0.12", "-0.76")))
    assert hold == pytest.approx(-0.76)


def test_finish_report_missing_section():
    with pytest.raises(FlowError, match="report_worst_slack"):
        read_finish_report(finish_report(stage="cts"))


def test_finish_report_no_hold_path():
    with pytest.raises(FlowError, match="no slack"):
        read_finish_report(finish_report(holds=()))


def test_finish_report_garbled_worst_slack():
    with pytest.raises(FlowError, match="worst slack max"):
        read_finish_report(finish_report(setup="nan ns"))


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def test_route_clean():
    assert count_route_violations("", ROUTE_LOG) == 0


def test_route_violations_listed():
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert count_route_violations(VIOLATION * 2, log) == 2


def test_route_report_disagrees_with_log():
    with pytest.raises(FlowError, match="lists 1"):
        count_route_violations(VIOLATION, ROUTE_LOG)


def test_route_log_without_count():
    with pytest.raises(FlowError, match="no violation count"):
        count_route_violations("", "[INFO DRT-0180] Post processing.\n")


# ---------------------------------------------------------------------------
# Figures from a work folder
# ---------------------------------------------------------------------------

def work_folder(tmp_path, corner_report=CORNER_REPORT, finish=None):
    reports, logs = stage_folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(corner_report)
    (reports / "6_finish.rpt").write_text(finish or finish_report())
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    return tmp_path


def test_figures_known_answer(tmp_path):
    result = figures(work_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.8356)
    assert result["hold_slack_ns"] == pytest.approx(0.1063)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.2547)
    assert result["route_violations"] == 0


def test_figures_missing_report(tmp_path):
    work = work_folder(tmp_path)
    (stage_folders(work)[0] / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError, match="no report"):
        figures(work)


def test_figures_reports_disagree(tmp_path):
    work = work_folder(tmp_path, finish=finish_report(setup="0.52"))
    with pytest.raises(FlowError, match="differs"):
        figures(work)


def test_failed_flow(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo route_violations = 0\necho detailed routing stopped\nexit 3\n")
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    with pytest.raises(FlowError, match="exit 3") as error:
        run_flow(tmp_path / "work")
    assert "\nroute_violations = 0" not in str(error.value)
