# ---------------------------------------------------------------------------
# test_cdc.py    Tests of the clock-domain-crossing check
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from gemlin import cdc

CASES = Path(__file__).parent / "cases" / "cdc"
RTL   = sorted((Path(__file__).parents[1] / "rtl").glob("*.sv"))

RTL_VIOLATIONS = []


def case(top):
    return cdc.check(cdc.netlist([CASES / ("%s.sv" % top)], top), top)


# ---------------------------------------------------------------------------
# Small designs
# ---------------------------------------------------------------------------

def test_clean_design_passes():
    report = case("clean")
    assert report.violations == {}
    assert report.crossings == [
        (("async",),   "ref_clk", "u_inputs.meta", "u_inputs.q", 2, "levels, bit by bit"),
        (("hclk",),    "ref_clk", "u_level.meta",  "u_level.q",  4, "levels, bit by bit"),
        (("ref_clk",), "hclk",    "u_status.meta", "u_status.q", 4, "levels, bit by bit"),
        (("hclk",),    "ref_clk", "u_toggle.meta", "u_toggle.q", 1, "toggle"),
    ]
    assert report.resets == [("hclk", "u_host_reset.rst_n", ["hrst_n"]), ("ref_clk", "u_ref_reset.rst_n", ["rst_n"])]
    assert report.flops == {"hclk": 15, "ref_clk": 22}


def test_direct_crossing():
    report = case("direct")
    assert list(report.violations) == [("crossing", "level", "count")]
    receivers, reasons = report.violations["crossing", "level", "count"]
    assert len(receivers) == 4 and reasons == {"logic or an enable ahead of the first stage"}


def test_logic_between_stages():
    report = case("between")
    assert report.violations == {("crossing", "request", "u_request.meta"): (["u_request.meta"],
                                                                             {"first stage drives logic"})}


def test_unsynchronised_reset():
    report = case("reset")
    assert sorted(report.violations) == [("reset", "rst_n", "ref_clk"), ("reset", "u_host_reset.rst_n", "ref_clk")]
    assert report.violations["reset", "rst_n", "ref_clk"][1] == {"straight from the top input"}
    assert report.violations["reset", "u_host_reset.rst_n", "ref_clk"][1] == {"from the reset synchroniser of hclk"}


# ---------------------------------------------------------------------------
# Controller RTL
# ---------------------------------------------------------------------------

def test_controller_rtl(capsys):
    assert cdc.main([str(path) for path in RTL]) == (1 if RTL_VIOLATIONS else 0)
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "cdc_violations = %d" % len(RTL_VIOLATIONS)

    report = cdc.check(cdc.netlist(RTL, cdc.TOP))
    assert sorted(report.violations) == RTL_VIOLATIONS
    assert [crossing[2:] for crossing in report.crossings] == [
        ("u_levels.meta",             "u_levels.q",             58, "levels, bit by bit"),
        ("u_regs.u_loss.u_sync.meta", "u_regs.u_loss.u_sync.q", 1,  "toggle"),
        ("u_regs.u_status.meta",      "u_regs.u_status.q",      13, "levels, bit by bit"),
        ("u_restart.u_sync.meta",     "u_restart.u_sync.q",     1,  "toggle"),
        ("u_seq.u_inputs.meta",       "u_seq.u_inputs.q",       7,  "levels, bit by bit"),
    ]


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("top, message", [
    ("gated_clock", "maps to no declared clock"),
    ("latch",       "unknown type"),
    ("undeclared",  "no declared domain"),
])
def test_error_cases(top, message):
    with pytest.raises(cdc.CdcError, match=message):
        case(top)


def test_garbled_netlist(capsys):
    assert cdc.main(["--netlist", str(CASES / "garbled.json")]) == 2
    assert "cdc_violations" not in capsys.readouterr().out


def test_missing_yosys(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cdc.main([str(CASES / "clean.sv"), "--top", "clean"]) == 2
    captured = capsys.readouterr()
    assert "yosys is not on the path" in captured.err and "cdc_violations" not in captured.out


def test_missing_module():
    with pytest.raises(cdc.CdcError, match="no module"):
        cdc.check({"modules": {}}, "clean")
