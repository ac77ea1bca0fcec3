import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RUN = Path(__file__).parent / "cases" / "datasheet_run"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tables = load(ROOT / "doc" / "datasheet_tables.py")

SPECS = [
    {"name": "s21_high", "figure": "sparam.s21_high_db", "min": 10, "unit": "dB"},
    {"name": "gain_step", "figure": "sparam.gain_step_db", "min": 6, "unit": "dB"},
    {"name": "hold_droop", "figure": "hold.droop_mv", "max": 0.5, "corners": ["ff_cold"]},
    {"name": "iip3", "figure": "model.iip3_dbm", "min": -14, "unit": "dBm"},
    {"name": "logic_bench", "figure": "logic.failures", "max": 0},
    {"name": "logic_reset", "figure": "logic.unknown_outputs", "max": 0},
    {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"},
    {"name": "model_gain_step", "figure": "model_step.model_gain_step_db", "min": 6, "unit": "dB"},
]


def rows_of(lines):
    # Each list-table row starts with '* -' and goes on with '  -' lines
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return {row[0]: row for row in rows}


def characteristics():
    values = tables.read_values(RUN)
    report = tables.read_report(RUN)
    return rows_of(tables.characteristics(SPECS, RUN, RUN, values, report, report))


# RUN FILES

def test_printed_figures():
    log = RUN / "spec" / "detector" / "tt" / "run.log"
    assert tables.printed(log, "high_level_mv") == pytest.approx(16.9677)
    assert tables.printed(log, "step_error_db") == pytest.approx(0.373685)
    levels = tables.detector_levels(RUN, "tt")
    assert levels["low_level_mv"] == pytest.approx(3.6145)
    assert levels["s21_step_db"] == pytest.approx(7.08943)


def test_printed_missing_repeated_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("high_level_mv = 16.9\nhigh_level_mv = 17.1\nlow_level_mv = 3.6x\nzero = nan\n")
    with pytest.raises(tables.RunError, match="2 lines"):
        tables.printed(log, "high_level_mv")
    with pytest.raises(tables.RunError, match="not a number"):
        tables.printed(log, "low_level_mv")
    with pytest.raises(tables.RunError, match="nan"):
        tables.printed(log, "zero")
    with pytest.raises(tables.RunError, match="0 lines"):
        tables.printed(log, "step_error_db")


def test_values_and_report():
    values = tables.read_values(RUN)
    assert values["s21_high"] == {"tt": 16.7155, "ff_cold": 16.3915}
    assert values["hold_droop"] == {"ff_cold temp=85": 0.19}
    report = tables.read_report(RUN)
    assert report["verdict"] == "OPEN"
    assert report["failed"] == []
    assert report["status"]["s21_high"] == ("pass", False)
    assert report["status"]["iip3"] == ("fail", True)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(tables.RunError, match="no such file"):
        tables.read_values(tmp_path)
    with pytest.raises(tables.RunError, match="no such file"):
        tables.read_report(tmp_path)
    with pytest.raises(tables.RunError, match="no such bench directory"):
        tables.detector_levels(tmp_path, "tt")
    with pytest.raises(tables.RunError, match="no such file"):
        tables.model_curves(tmp_path)


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns21_high,tt,16.7dB,dB,schematic\n")
    with pytest.raises(tables.RunError, match="line 2"):
        tables.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row;where;value\ns21_high;tt;16.7\n")
    with pytest.raises(tables.RunError, match="no header"):
        tables.read_values(tmp_path)


def test_netlist_labels():
    assert tables.netlist_label(RUN / "spec" / "sparam" / "tt") == "extracted cells (lna_core, lna_switch)"
    assert tables.netlist_label(RUN / "spec" / "hold" / "ff_cold_temp_85") == "schematic"


def test_views():
    assert tables.view(RUN, "sparam", "ff_cold") == "extracted cells (lna_core, lna_switch)"
    assert tables.view(RUN, "hold", "ff_cold temp=85") == "schematic"
    assert tables.view(RUN, "detector", "tt sample 1") == "extracted cells (lna_core, lna_switch)"
    assert tables.view(RUN, "model", "tt") == "model fitted to the extracted cells (lna_core)"
    assert tables.view(RUN, "model_step", "tt") == "model fitted to the extracted cells (lna_core)"
    assert tables.view(RUN, "logic", "tt") == "RTL with a behavioural model"
    assert tables.view(RUN, "flow", "tt") == "the flow's Liberty corners"


def test_view_without_netlist_fails(tmp_path):
    with pytest.raises(tables.RunError, match="no such bench directory"):
        tables.view(RUN, "power", "tt")
    with pytest.raises(tables.RunError, match="no such bench directory"):
        tables.view(RUN, "model", "ss_hot")
    (tmp_path / "spec" / "sparam" / "tt").mkdir(parents=True)
    with pytest.raises(tables.RunError, match="no such file"):
        tables.view(tmp_path, "sparam", "tt")
    (tmp_path / "spec" / "sparam" / "tt" / "cells.spice").write_text("\n")
    with pytest.raises(tables.RunError, match="empty file"):
        tables.view(tmp_path, "sparam", "tt")


# CHARACTERISTICS

def test_least_and_greatest_in_both_orders():
    rows = characteristics()
    # s21_high lists its greater figure first, gain_step its smaller one
    assert rows["s21_high"][2:5] == ["16.39 (ff_cold)", "16.72 (tt)", "16.72 (tt)"]
    assert rows["gain_step"][2:5] == ["7.089 (tt)", "7.089 (tt)", "7.225 (ff_cold)"]
    assert rows["s21_high"][1] == ">= 10 dB"
    assert rows["s21_high"][5] == "met"
    assert rows["s21_high"][6] == "extracted cells (lna_core, lna_switch)"


def test_own_corner_model_and_absent_rows():
    rows = characteristics()
    assert rows["hold_droop"][2:7] == ["0.19 (ff_cold temp=85)"] * 3 + ["met", "schematic"]
    assert rows["iip3"][2] == "-10.6 (tt)"
    assert rows["iip3"][5] == "pending"
    assert rows["iip3"][6] == "model fitted to the extracted cells (lna_core)"
    assert rows["logic_bench"][5] == "not in this run"


def test_views_of_rows():
    rows = characteristics()
    assert rows["logic_reset"][5:7] == ["met", "RTL with a behavioural model"]
    assert rows["flow_setup_slack"][5:7] == ["met", "the flow's Liberty corners"]
    assert rows["model_gain_step"][2] == "7.108 (tt)"
    assert rows["model_gain_step"][6] == "model fitted to the extracted cells (lna_core)"


def test_model_rows_from_a_model_run(tmp_path):
    # With a model run of its own, a model row reads the bench's log there and not the run's values
    model_run = tmp_path / "model_run"
    shutil.copytree(RUN, model_run)
    log = model_run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("iip3_dbm = -10.6032", "iip3_dbm = -7.2011"))
    values = tables.read_values(RUN)
    report = tables.read_report(RUN)
    with pytest.raises(tables.RunError, match="model_step/tt/command.log: no such file"):
        tables.characteristics(SPECS, RUN, model_run, values, report, None)
    shutil.rmtree(model_run / "spec" / "model_step")
    rows = rows_of(tables.characteristics(SPECS, RUN, model_run, values, report, None))
    assert rows["iip3"][2] == "-7.201 (tt)"
    assert rows["iip3"][5] == "not judged in this run"
    assert rows["iip3"][6] == "model fitted to the extracted cells (lna_core)"
    assert rows["model_gain_step"][5] == "not in this run"
    assert rows["s21_high"][2] == "16.39 (ff_cold)"
    log.write_text(log.read_text().replace("iip3_dbm = -7.2011", "iip3_dbm = -7.2O11"))
    with pytest.raises(tables.RunError, match="not a number"):
        tables.characteristics(SPECS, RUN, model_run, values, report, None)


def test_model_files():
    folder = RUN / "spec" / "model" / "tt"
    figures = tables.model_figures(RUN, "tt")
    assert figures["iip3_dbm"] == pytest.approx(-10.6032)
    assert figures["transistor_iip3_dbm"] == pytest.approx(-10.7345)
    assert figures["iip3_error_db"] == pytest.approx(0.1313)
    parameters = tables.model_parameters(folder)
    assert parameters["gm_high"] == pytest.approx(0.0441575)
    assert parameters["gm_low"] == pytest.approx(0.0201544)
    curves = tables.model_curves(folder)
    assert curves["two_tone"]["iip3_dbm"] == pytest.approx(-10.6032, abs=1e-4)
    assert len(curves["detector"]["level_high_mv"]) == len(curves["detector"]["input_dbm"])


def test_garbled_model_curves_fail(tmp_path):
    shutil.copy(RUN / "spec" / "model" / "tt" / "model_curves.json", tmp_path)
    path = tmp_path / "model_curves.json"
    curves = json.loads(path.read_text())
    curves["two_tone"]["intermod_dbm"].pop()
    path.write_text(json.dumps(curves))
    with pytest.raises(tables.RunError, match="intermod_dbm holds 4 levels"):
        tables.model_curves(tmp_path)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(tables.RunError, match="not JSON"):
        tables.model_curves(tmp_path)


def test_model_parameters_missing_fail(tmp_path):
    text = (RUN / "spec" / "model" / "tt" / "model_parameters.txt").read_text()
    (tmp_path / "model_parameters.txt").write_text(text.replace("gm_low", "gm_lo"))
    with pytest.raises(tables.RunError, match="no gm_low"):
        tables.model_parameters(tmp_path)


def test_corner_table_marks_absent_corners():
    rows = rows_of(tables.linearity_table(RUN))
    assert rows["Model IIP3, five-level intercept (dBm)"][1:] == ["-10.60"] + ["not in this run"] * 3
    assert rows["Transistors' IIP3, intercept at -35 and -30 dBm (dBm)"][1] == "-10.73"
    assert rows["Model less transistors (dB)"][1] == "0.13"


# SPLICING

def test_splice_replaces_between_marks():
    text = "Intro\n\n.. begin generated: layout\nold\n.. end generated: layout\n\nTail\n"
    result = tables.splice(text, "layout", ["new line"])
    assert result == "Intro\n\n.. begin generated: layout\n\nnew line\n\n.. end generated: layout\n\nTail\n"
    assert tables.splice(result, "layout", ["new line"]) == result


def test_splice_without_marks_fails():
    with pytest.raises(tables.RunError, match="layout"):
        tables.splice("Intro\n.. begin generated: layout\n", "layout", ["x"])



# INDUCTORS

AMP = """xlgp cinp g1p vss ind_q10 l=3n
xlgn cinn g1n vss ind_q10 l=3n
xlsp s1p vss vss ind_q10 l=1.8n
xlsn s1n vss vss ind_q10 l=1.8n
xl1p d1p src2p vss ind_q10 l=1.9n
xl1n d1n src2n vss ind_q10 l=1.9n
xl2p c2p g2p vss ind_q10 l=1n
xl2n c2n g2n vss ind_q10 l=1n
xl3p vdd d2p vss ind_q10 l=1.45n
xl3n vdd d2n vss ind_q10 l=1.45n
"""
RDC = ".param rdc = {rdc_scale*0.72*l/1n}                     $ hand estimate\n"


def test_inductor_values_and_dc_resistance(tmp_path):
    (tmp_path / "amp.spice").write_text(AMP)
    (tmp_path / "ind.spice").write_text(RDC)
    found = {name: (henry, ohm) for name, henry, ohm in tables.inductors(tmp_path / "amp.spice", tmp_path / "ind.spice")}
    assert found["Lg"] == pytest.approx((3.0, 2.16))
    assert found["Ls"] == pytest.approx((1.8, 1.296))
    assert found["L3"] == pytest.approx((1.45, 1.044))
    rows = rows_of(tables.inductor_table(tmp_path / "amp.spice", tmp_path / "ind.spice"))
    assert rows["Lg"] == ["Lg", "3", "2.16", "10.89"]       # omega L / 10 at 5.775 GHz


@pytest.mark.parametrize("amp, message", [
    (AMP.replace("xl3n vdd d2n vss ind_q10 l=1.45n\n", ""), "one inductor a half"),
    (AMP.replace("xl2n c2n g2n vss ind_q10 l=1n", "xl2n c2n g2n vss ind_q10 l=1.2n"), "differs between its halves"),
    (AMP + "xl4p a b vss ind_q10 l=1n\n", "is not one of"),
])
def test_inductor_list_that_is_not_the_core_fails(tmp_path, amp, message):
    (tmp_path / "amp.spice").write_text(amp)
    (tmp_path / "ind.spice").write_text(RDC)
    with pytest.raises(tables.RunError, match=message):
        tables.inductors(tmp_path / "amp.spice", tmp_path / "ind.spice")


def test_inductor_without_its_dc_estimate_fails(tmp_path):
    (tmp_path / "amp.spice").write_text(AMP)
    (tmp_path / "ind.spice").write_text(".param rdc = {0.72*l}\n")
    with pytest.raises(tables.RunError, match="DC resistance per nH"):
        tables.inductors(tmp_path / "amp.spice", tmp_path / "ind.spice")


# CROSSINGS POWER

def crossing_record(first, second, marked=True):
    rows = "".join(f"   * - {name} (a crossing)\n     - power\n     - supply_mw = {value}\n     - DC\n"
                   "     - no row at this crossing\n" for name, value in (first, second))
    old = "Schematic\n---------\n\n" + ("Superseded: these runs predate it.\n\n" if marked else "") \
        + "   * - ff_wcs_hot (x)\n     - power\n     - supply_mw = 99.0\n"
    return ("Crossings\n=========\n\nintro\n\n" + old + "\nExtracted cells (lna_core)\n--------------------------\n\n"
            "Run at commit 0123456789 (clean), started 2026-01-02 03:04 UTC to 2026-01-02 04:05 UTC, on x.\n\n"
            + rows)


@pytest.mark.parametrize("first, second", [(("ff_wcs_hot", "10.16"), ("ss_cold", "7.82")),
                                           (("ss_cold", "7.82"), ("ff_wcs_hot", "10.16"))])
def test_highest_crossing_power_in_either_order(tmp_path, first, second):
    path = tmp_path / "crossings.rst"
    path.write_text(crossing_record(first, second))
    assert tables.crossing_power(path) == (pytest.approx(10.16), "ff_wcs_hot", "0123456789 (clean)")


def test_crossing_power_needs_one_current_section(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(crossing_record(("a", "1"), ("b", "2"), marked=False))
    with pytest.raises(tables.RunError, match="2 sections not marked superseded"):
        tables.crossing_power(path)
    path.write_text(crossing_record(("a", "1"), ("b", "2")).replace("- power", "- noise"))
    with pytest.raises(tables.RunError, match="no power figures"):
        tables.crossing_power(path)


# MODEL CARDS

def test_cards_name_their_run_and_corner(tmp_path):
    cards = tables.write_cards(RUN, "the whole .ci/run of 0123456", tmp_path)
    assert [card.name for card in cards] == ["itabi_lna_tt.spice"]
    text = cards[0].read_text()
    assert text.startswith("* Generated by doc/datasheet_tables.py")
    assert "of the whole .ci/run of 0123456" in text.splitlines()[0]
    assert text.splitlines()[1] == ".model itabi_lna_tt itabi_lna"


def test_card_without_a_run_name_or_fit_fails(tmp_path):
    with pytest.raises(tables.RunError, match="no name"):
        tables.write_cards(RUN, " ", tmp_path)
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "model" / "tt" / "model_params.spice").write_text(".model other itabi_lna\n+ r_in=40\n")
    with pytest.raises(tables.RunError, match="not the fitted card"):
        tables.write_cards(run, "a run", tmp_path / "cards")
    assert not (tmp_path / "cards").exists()


# PINS

def draw_pins(path, pins):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for name, layer, box, at in pins:
        top.shapes(layout.layer(layer, 2)).insert(klayout.db.DBox(*box))
        top.shapes(layout.layer(layer, 25)).insert(klayout.db.DText(name, *at))
    layout.write(str(path))


def test_pins_read_with_layer_and_box(tmp_path):
    path = tmp_path / "cell.gds"
    draw_pins(path, [("vss", 8, (-1, 0, 1, 1), (0, 0.5)), ("outp", 134, (-61, 82, -59, 84), (-60, 83))])
    pins = tables.cell_pins(path)
    assert [(name, layer) for name, layer, _ in pins] == [("outp", "TopMetal2"), ("vss", "Metal1")]
    box = pins[0][2]
    assert (box.center().x, box.center().y, box.width(), box.height()) == pytest.approx((-60, 83, 2, 2))


@pytest.mark.parametrize("pins, message", [
    ([("vss", 8, (-1, 0, 1, 1), (5, 5))], "0 pin boxes"),
    ([("vss", 51, (-1, 0, 1, 1), (0, 0.5))], "not a metal"),
    ([], "no pins"),
])
def test_pins_off_their_box_or_layer_fail(tmp_path, pins, message):
    path = tmp_path / "cell.gds"
    draw_pins(path, pins)
    with pytest.raises(tables.RunError, match=message):
        tables.cell_pins(path)
    with pytest.raises(tables.RunError, match="no such file"):
        tables.cell_pins(tmp_path / "none.gds")


def test_cell_size_of_a_drawn_cell(tmp_path):
    folder = tmp_path / "cells" / "lna_core"
    folder.mkdir(parents=True)
    draw_pins(folder / "flat.gds", [("vss", 8, (-3, 0, 5, 2), (0, 1)), ("outp", 134, (0, 40, 2, 42), (1, 41))])
    assert tables.cell_size(tmp_path, "lna_core") == pytest.approx((8, 42))
    with pytest.raises(tables.RunError, match="no such file"):
        tables.cell_size(tmp_path, "lna_bias")
