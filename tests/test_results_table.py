import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RUN = Path(__file__).parent / "cases" / "datasheet_run"

sys.path.insert(0, str(ROOT / "doc"))
spec = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

SPECS = [
    {"name": "s21_high", "figure": "sparam.s21_high_db", "min": 10, "unit": "dB"},
    {"name": "hold_droop", "figure": "hold.droop_mv", "max": 0.5, "corners": ["ff_cold"]},
    {"name": "detector_step_mismatch", "figure": "detector.step_error_db", "max": 1.5, "unit": "dB", "samples": 8},
    {"name": "headroom_mismatch", "figure": "headroom.vds_margin_mv", "min": 150, "unit": "mV", "samples": 8,
     "corners": ["ss_cold"]},
    {"name": "iip3", "figure": "model.iip3_dbm", "min": -14, "unit": "dBm"},
    {"name": "p1db", "figure": "model.p1db_in_dbm", "min": -22, "unit": "dBm", "stretch": True},
    {"name": "model_gain_step", "figure": "model_step.model_gain_step_db", "min": 6, "unit": "dB"},
    {"name": "logic_reset", "figure": "logic.unknown_outputs", "max": 0},
    {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"},
]
BENCHES = [
    {"name": "logic", "command": "python3 benches/logic_bench.py", "no_corners": "RTL, run once"},
    {"name": "flow", "command": "flow/run.sh", "no_corners": "both Liberty corners in one run"},
]


def rows(run=RUN, specs=SPECS):
    lines = results.table(run, specs, BENCHES)
    assert lines[0] == "| Row | Limit | Figure | Status | View | Run |"
    return {line.split(" | ")[0][2:]: line.strip("| ").split(" | ") for line in lines[2:]}


def test_rows_on_extracted_cells_and_schematic():
    table = rows()
    assert table["s21_high"] == ["s21_high", ">= 10 dB", "16.72", "met", "extracted cells (lna_core, lna_switch)",
                                 "tt; judged at every corner"]
    assert table["hold_droop"] == ["hold_droop", "<= 0.5", "0.19", "met", "schematic",
                                   "ff_cold temp=85; judged at ff_cold"]


def test_rows_on_the_model_rtl_and_flow():
    table = rows()
    assert table["iip3"][2:5] == ["-10.6", "pending", "model fitted to the extracted cells (lna_core)"]
    assert table["model_gain_step"][2:5] == ["7.108", "met", "model fitted to the extracted cells (lna_core)"]
    assert table["logic_reset"][4:] == ["RTL with a behavioural model", "run once: RTL, run once"]
    assert table["flow_setup_slack"][2:] == ["11.09", "met", "the flow's Liberty corners",
                                             "run once: both Liberty corners in one run"]


def test_worst_sample_in_both_orders():
    table = rows()
    # The larger step error is listed first, the smaller headroom last
    assert table["detector_step_mismatch"][2:] == ["0.3806", "met", "extracted cells (lna_core, lna_switch)",
                                                   "tt sample 1; judged at tt, 8 mismatch samples"]
    assert table["headroom_mismatch"][2:4] == ["141.1", "failed"]
    assert table["headroom_mismatch"][5] == "ss_cold sample 4; judged at ss_cold, 8 mismatch samples"
    assert results.pick({"max": 1}, {"a": 2.0, "b": 1.0}) == "a"
    assert results.pick({"max": 1, "samples": 2}, {"a": 1.0, "b": 2.0}) == "b"
    assert results.pick({"max": 1, "samples": 2}, {"a": 2.0, "b": 1.0}) == "a"
    assert results.pick({"min": 1, "samples": 2}, {"a": 1.0, "b": 2.0}) == "a"
    assert results.pick({"min": 1, "samples": 2}, {"a": 2.0, "b": 1.0}) == "b"
    assert results.pick({"min": 1}, {"ss_cold": 1.0, "tt": 2.0}) == "tt"


def test_stretch_and_absent_rows():
    table = rows()
    assert table["p1db"][2:] == ["-", "stretch, not built", "-", "not built"]
    stretch = [{"name": "hold_droop", "figure": "hold.droop_mv", "max": 0.1, "stretch": True}]
    assert rows(specs=stretch)["hold_droop"][3] == "stretch, not met"


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(results.RunError, match="values.csv: no such file"):
        results.table(tmp_path, SPECS, BENCHES)

    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "report.json").write_text((RUN / "report.json").read_text()[:-40])
    with pytest.raises(results.RunError, match="not JSON"):
        results.table(run, SPECS, BENCHES)

    shutil.copy(RUN / "report.json", run / "report.json")
    shutil.rmtree(run / "spec" / "headroom")
    with pytest.raises(results.RunError, match="no such bench directory"):
        results.table(run, SPECS, BENCHES)

    shutil.copytree(RUN / "spec" / "headroom", run / "spec" / "headroom")
    (run / "spec" / "values.csv").write_text((RUN / "spec" / "values.csv").read_text().replace("0.19", "0.19 mV"))
    with pytest.raises(results.RunError, match="not a number"):
        results.table(run, SPECS, BENCHES)


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert results.main(tmp_path) == 1
    assert "no such file" in capsys.readouterr().err
