import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ACTIV, PSD, NWELL = rules.ACTIV, rules.PSD, rules.NWELL
CASES = tomllib.loads((Path(__file__).parent / "cases" / "layout_rules.toml").read_text())


def draw(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def finding(path, name):
    _, findings = rules.check(path)
    return next(item for item in findings if item.rule == name)


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


# LU.B

@pytest.mark.parametrize("gap, passed", [(18.0, True), (20.0, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_tie_distance_at_19_and_21_um(tmp_path, gap, passed, side):
    # The far edge of the 1 um N+ square lies gap + 1 um from the tie, on either side of it.
    tie_x = 1 + gap if side == 1 else -1 - gap
    result = finding(draw(tmp_path / "case.gds", nplus(0, 0) + tie(tie_x, 0)), "LU.b")
    assert result.worst == pytest.approx(gap + 1, abs=0.01)
    assert result.passed is passed


@pytest.mark.parametrize("near_first", [True, False])
def test_tie_distance_is_the_worst_of_two_areas(tmp_path, near_first):
    # N+ at 12 um and at 21 um from one tie, drawn in both orders.
    areas = [nplus(-12, 0), nplus(21, 0)] if near_first else [nplus(21, 0), nplus(-12, 0)]
    result = finding(draw(tmp_path / "case.gds", areas[0] + areas[1] + tie(-0.5, 0)), "LU.b")
    assert result.worst == pytest.approx(21.5, abs=0.01)
    assert not result.passed
    assert all(x > 20 for x, _, _ in result.violations)


def test_diagonal_tie_distance(tmp_path):
    # The far corner lies 12 um across and 16 um up from the tie's corner: 20 um exactly, which passes.
    result = finding(draw(tmp_path / "case.gds", nplus(12, 16) + tie(0, 0)), "LU.b")
    assert result.worst == pytest.approx(20.0, abs=0.01)
    assert result.passed


def test_n_diffusion_in_a_well_needs_no_tie(tmp_path):
    shapes = nplus(40, 0) + [(NWELL, 39, -1, 42, 2)] + nplus(0, 0) + tie(3, 0)
    result = finding(draw(tmp_path / "case.gds", shapes), "LU.b")
    assert result.worst == pytest.approx(3.0, abs=0.01)
    assert result.passed


@pytest.mark.parametrize("well_first", [True, False])
def test_p_diffusion_in_a_well_is_no_tie(tmp_path, well_first):
    case = CASES["well_source"]
    well = [(ACTIV, *case["pplus"]), (PSD, *grow(case["pplus"], 0.1)), (NWELL, *case["nwell"])]
    rest = [(ACTIV, *case["nplus"]), (ACTIV, *case["tie"]), (PSD, *grow(case["tie"], 0.1))]
    shapes = well + rest if well_first else rest + well
    result = finding(draw(tmp_path / "case.gds", shapes), "LU.b")
    assert result.worst == pytest.approx(case["worst"], abs=0.01)
    assert not result.passed


def grow(box, margin):
    x1, y1, x2, y2 = box
    return x1 - margin, y1 - margin, x2 + margin, y2 + margin


def test_no_tie_at_all_fails(tmp_path):
    result = finding(draw(tmp_path / "case.gds", nplus(0, 0)), "LU.b")
    assert not result.passed


# WIDE-METAL SPACING

def lines(layer, width, run, space, wide_first):
    wide = (0.0, width)
    narrow = (width + space, width + space + 2.5)
    first, second = (wide, narrow) if wide_first else ((0.0, 2.5), (2.5 + space, 2.5 + space + width))
    return [(layer, first[0], 0, first[1], run), (layer, second[0], 0, second[1], run)]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("case", CASES["wide"], ids=lambda case: case["rule"].replace(" ", "-"))
def test_wide_line_spacing_just_inside_and_outside(tmp_path, case, wide_first):
    # The narrow neighbour is 2.5 um wide, which is wide for the .e rules too; the .f rules and TM2.bR
    # need one line above 10 um or 5 um.
    rule, layer, width, run, inside, outside = (case[key] for key in ("rule", "layer", "width", "run", "inside", "outside"))
    layer = tuple(layer)
    near = finding(draw(tmp_path / "near.gds", lines(layer, width, run, inside, wide_first)), rule)
    far = finding(draw(tmp_path / "far.gds", lines(layer, width, run, outside, wide_first)), rule)
    assert near.worst == pytest.approx(inside, abs=0.001)
    assert not near.passed
    assert far.worst == pytest.approx(outside, abs=0.001)
    assert far.passed


@pytest.mark.parametrize("wide_first", [True, False])
def test_narrow_lines_keep_the_base_space(tmp_path, wide_first):
    # Two Metal2 lines of 0.3 um at 0.22 um: neither is wider than 0.39 um.
    shapes = [((10, 0), 0, 0, 0.3, 5), ((10, 0), 0.52, 0, 0.82, 5)]
    if not wide_first:
        shapes.reverse()
    assert finding(draw(tmp_path / "case.gds", shapes), "Mn.e Metal2").worst is None


@pytest.mark.parametrize("neighbour_first", [True, False])
@pytest.mark.parametrize("case", CASES["metal1_width"], ids=lambda case: f"{case['width']:.2f}")
def test_metal1_width_threshold(tmp_path, case, neighbour_first):
    line = ((8, 0), 0, 0, case["width"], 5)
    neighbour = ((8, 0), case["width"] + case["space"], 0, case["width"] + case["space"] + 0.2, 5)
    shapes = [neighbour, line] if neighbour_first else [line, neighbour]
    result = finding(draw(tmp_path / "case.gds", shapes), "M1.e")
    if case["wide"]:
        assert result.worst == pytest.approx(case["space"], abs=0.001)
        assert not result.passed
    else:
        assert result.worst is None
        assert result.passed


@pytest.mark.parametrize("stub_first", [True, False])
@pytest.mark.parametrize("case", CASES["run"], ids=lambda case: case["rule"].replace(" ", "-"))
def test_run_of_1_5_um_is_held_to_the_wide_space(tmp_path, case, stub_first):
    layer = tuple(case["layer"])
    line = (layer, 0, 0, 1, 5)
    stub = (layer, 1 + case["space"], 2, 1.3 + case["space"], 3.5)
    shapes = [stub, line] if stub_first else [line, stub]
    result = finding(draw(tmp_path / "case.gds", shapes), case["rule"])
    assert result.worst == pytest.approx(case["space"], abs=0.001)
    assert not result.passed


def test_short_run_is_not_held_to_the_wide_space(tmp_path):
    # A wide Metal2 line beside a 0.8 um stub at 0.22 um: the run is below 1 um.
    shapes = [((10, 0), 0, 0, 1, 5), ((10, 0), 1.22, 2, 1.5, 2.8)]
    result = finding(draw(tmp_path / "case.gds", shapes), "Mn.e Metal2")
    assert result.passed


@pytest.mark.parametrize("left, right", [(0.23, 0.26), (0.26, 0.23)])
def test_worst_space_is_the_smaller_of_two(tmp_path, left, right):
    shapes = [((10, 0), 0, 0, 1, 5), ((10, 0), 1 + right, 0, 1.3 + right, 5), ((10, 0), -0.3 - left, 0, -left, 5)]
    result = finding(draw(tmp_path / "case.gds", shapes), "Mn.e Metal2")
    assert result.worst == pytest.approx(0.23, abs=0.001)
    assert len(result.violations) == 1
    expected_x = 1 + right / 2 if right < left else -left / 2
    assert result.violations[0][0] == pytest.approx(expected_x, abs=0.01)


# INPUTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.check(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(rules.LayoutError):
        rules.check(path)
    assert rules.main([str(path)]) == 1


def test_clean_cell_passes_main(tmp_path, capsys):
    path = draw(tmp_path / "clean.gds", nplus(0, 0) + tie(3, 0) + [((10, 0), 0, 0, 1, 5), ((10, 0), 1.3, 0, 1.6, 5)])
    assert rules.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "LU.b: largest tie distance 3.000 um" in output
    assert output.strip().endswith("layout rules: PASS")


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_just_above_the_width_is_wide(tmp_path, wide_first):
    # 0.45 um of Metal2 beside 0.3 um at 0.22 um: one line passes 0.39 um, so 0.24 um applies.
    shapes = [((10, 0), 0, 0, 0.45, 5), ((10, 0), 0.67, 0, 0.97, 5)]
    if not wide_first:
        shapes = [((10, 0), 0, 0, 0.3, 5), ((10, 0), 0.52, 0, 0.97, 5)]
    result = finding(draw(tmp_path / "case.gds", shapes), "Mn.e Metal2")
    assert result.worst == pytest.approx(0.22, abs=0.001)
    assert not result.passed
