import importlib.util
import json
import math
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "benches" / "linearity.py"
spec = importlib.util.spec_from_file_location("linearity", SCRIPT)
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)

LEVELS = [-40.0, -35.0, -30.0, -25.0, -20.0]
GAIN = 15.0  # dB
IIP3 = -10.0  # dBm


def ideal(levels=LEVELS):
    fundamental = [level + GAIN for level in levels]
    intermod = [3 * level + GAIN - 2 * IIP3 for level in levels]
    return list(levels), fundamental, intermod


def bent(levels, fundamental, intermod, index):
    # The step into this level has IM3 slope 2 and fundamental slope 0.7
    step = levels[index] - levels[index - 1]
    for later in range(index, len(levels)):
        fundamental[later] -= 0.3 * step
        intermod[later] -= step
    return fundamental, intermod


# WINDOW AND INTERCEPT

def test_ideal_sweep_known_intercept():
    levels, fundamental, intermod = ideal()
    window = linearity.weak_window(levels, fundamental, intermod)
    assert window == [0, 1, 2, 3, 4]
    assert linearity.fitted_iip3(levels, fundamental, intermod, window) == pytest.approx(IIP3, abs=0.01)


def test_floor_and_compression_left_out():
    levels, fundamental, intermod = ideal()
    intermod[0] = intermod[1] - 2.0  # numerical floor, slope 0.4
    fundamental[-1] -= 2.0
    intermod[-1] -= 6.0
    window = linearity.weak_window(levels, fundamental, intermod)
    assert window == [1, 2, 3]
    assert linearity.fitted_iip3(levels, fundamental, intermod, window) == pytest.approx(IIP3, abs=0.01)


@pytest.mark.parametrize("bend, expected", [(2, [2, 3, 4]), (3, [0, 1, 2])])
def test_longer_run_taken_in_both_orders(bend, expected):
    levels, fundamental, intermod = ideal()
    fundamental, intermod = bent(levels, fundamental, intermod, bend)
    assert linearity.weak_window(levels, fundamental, intermod) == expected


def test_equal_runs_take_the_lower():
    levels, fundamental, intermod = ideal([-45.0, *LEVELS])
    fundamental, intermod = bent(levels, fundamental, intermod, 3)
    assert linearity.weak_window(levels, fundamental, intermod) == [0, 1, 2]


def test_failed_level_ends_a_run():
    levels, fundamental, intermod = ideal()
    fundamental[1] = None
    intermod[1] = None
    assert linearity.weak_window(levels, fundamental, intermod) == [2, 3, 4]


@pytest.mark.parametrize("margin, expected", [(19.0, [0, 1]), (21.0, [0, 1, 2, 3, 4])])
def test_fifth_order_near_the_im3_ends_a_run(margin, expected):
    levels, fundamental, intermod = ideal()
    margins = [40.0, 40.0, margin, 40.0, 40.0]
    assert linearity.weak_window(levels, fundamental, intermod, margins) == expected


@pytest.mark.parametrize("slope, expected", [(3.18, [0, 1, 2, 3, 4]), (3.22, [2, 3, 4])])
def test_im3_slope_within_two_tenths(slope, expected):
    levels, fundamental, intermod = ideal()
    # The step from -35 to -30 dBm has this IM3 slope, and the levels above follow it
    for later in range(2, len(levels)):
        intermod[later] += (slope - 3) * 5
    assert linearity.weak_window(levels, fundamental, intermod) == expected


def test_no_slope_of_three_fails():
    levels = LEVELS
    fundamental = [level + GAIN for level in levels]
    intermod = [2 * level for level in levels]
    with pytest.raises(linearity.RecordError):
        linearity.weak_window(levels, fundamental, intermod)


@pytest.mark.parametrize("change", ["nan", "short", "falling"])
def test_garbled_levels_fail(change):
    levels, fundamental, intermod = ideal()
    if change == "nan":
        intermod[2] = math.nan
    elif change == "short":
        intermod = intermod[:-1]
    else:
        levels = levels[::-1]
    with pytest.raises(linearity.RecordError):
        linearity.weak_window(levels, fundamental, intermod)


# RECORD OF A CORNER

def case():
    return json.loads((CASES / "linearity_sweep.json").read_text())


def test_corner_figures():
    figures = linearity.evaluate(case())
    assert figures["window"] == [-40.0, -35.0, -30.0, -25.0]
    assert figures["transistor_iip3"] == pytest.approx(-6.0, abs=0.01)
    assert figures["model_window"] == []
    # The model's -40 dBm run failed, so its lines over the same levels cannot be fitted
    assert figures["model_iip3"] is None
    assert any("model_sweep" in failure for failure in figures["failures"])
    assert any("model IIP3" in failure for failure in figures["failures"])


def test_model_intercept_over_the_same_levels():
    data = case()
    data["model"][1] = {**data["model"][2], "input_dbm": -40.0,
                        "fundamental_dbm": data["model"][2]["fundamental_dbm"] - 5,
                        "intermod_dbm": data["model"][2]["intermod_dbm"] - 15}
    figures = linearity.evaluate(data)
    assert figures["failures"] == []
    assert figures["model_iip3"] == pytest.approx(-7.0, abs=0.01)


def test_bench_error_recorded():
    data = case()
    data["error"] = "BenchError: the fit's own level failed"
    del data["model"]
    figures = linearity.evaluate(data)
    assert figures["failures"][0].startswith("bench: BenchError")


@pytest.mark.parametrize("damage", ["no_level", "no_result", "no_fifth"])
def test_damaged_case_fails(damage):
    data = case()
    if damage == "no_level":
        del data["transistors"][2]["input_dbm"]
        error = KeyError
    elif damage == "no_result":
        del data["transistors"][2]["intermod_dbm"]
        error = linearity.RecordError
    else:
        del data["transistors"][2]["fifth_dbm"]
        error = linearity.RecordError
    with pytest.raises(error):
        linearity.evaluate(data)


def test_missing_run_fails(tmp_path):
    with pytest.raises(linearity.RecordError):
        linearity.load(tmp_path)


def test_record_keeps_other_corners(tmp_path):
    path = tmp_path / "linearity.rst"
    data = case()
    figures = linearity.evaluate(data)
    data["netlist"] = str(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("* lna_core, extracted by Magic\n.subckt lna_core a b\n.ends\n")
    for corner in ("ss_hot", "tt"):
        text = linearity.section(corner, 1, 600.0, data, figures, "make linearity", "today", "abc", None)
        linearity.write_record({corner: text}, path)
    record = path.read_text()
    assert record.index("\ntt\n--\n") < record.index("\nss_hot\n------\n")
    assert "lna_core extracted by Magic" in record
    assert "model_sweep: BenchError" in record
    assert "-6.00" in record
