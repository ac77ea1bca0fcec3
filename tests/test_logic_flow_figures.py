import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load(ROOT / "benches" / "logic_bench.py")
figures = load(ROOT / "flow" / "figures.py")


# LOGIC LOG
def test_logic_counts():
    counts = logic_bench.read_counts((CASES / "logic_bench.log").read_text(), ["checks", "failures"])
    assert counts == {"checks": 8117, "failures": 2}


def test_logic_garbled_count_fails():
    with pytest.raises(ValueError, match="not a count"):
        logic_bench.read_counts((CASES / "logic_bench_garbled.log").read_text(), ["checks", "failures"])


def test_logic_missing_count_fails():
    with pytest.raises(ValueError, match="unknown_outputs"):
        logic_bench.read_counts((CASES / "logic_bench.log").read_text(), ["unknown_outputs"])


def test_logic_repeated_count_fails():
    text = "failures = 0\nfailures = 3\n"
    with pytest.raises(ValueError, match="twice"):
        logic_bench.read_counts(text, ["failures"])


# FLOW TIMING
def test_flow_worst_slack():
    result = figures.read_timing((CASES / "flow_report.log").read_text())
    assert result["setup_slack_ns"] == pytest.approx(11.0921)
    assert result["hold_slack_ns"] == pytest.approx(-0.2547)
    assert result["antenna_violations"] == 3


def test_flow_worst_slack_either_order():
    text = (CASES / "flow_report.log").read_text()
    swapped = text.replace(" slow ", " tmp ").replace(" fast ", " slow ").replace(" tmp ", " fast ")
    result = figures.read_timing(swapped)
    assert result["setup_slack_ns"] == pytest.approx(11.0921)
    assert result["hold_slack_ns"] == pytest.approx(-0.2547)


def test_flow_missing_corner_fails():
    with pytest.raises(ValueError, match="hold slack at the fast"):
        figures.read_timing((CASES / "flow_report_no_fast_hold.log").read_text())


# FLOW DRC
def test_route_drc_markers():
    assert figures.count_route_drc((CASES / "route_drc.rpt").read_text()) == 2
    assert figures.count_route_drc("") == 0


def test_route_drc_garbled_fails():
    with pytest.raises(ValueError):
        figures.count_route_drc("Short at Metal2\n")


def test_klayout_drc_split():
    density, other = figures.count_klayout_drc((CASES / "klayout_drc.lyrdb").read_text())
    assert (density, other) == (2, 1)


def test_klayout_drc_truncated_fails():
    with pytest.raises(ValueError):
        figures.count_klayout_drc((CASES / "klayout_drc_truncated.lyrdb").read_text())
