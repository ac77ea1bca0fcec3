"""Latch-up tie distance and wide-metal spacing of a drawn cell, measured on its GDS."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# RULES
# Values of the kit's design rules (latch-up table and metal tables), in um.
TIE_DISTANCE = 20.0                                  # LU.b
SAMPLE_PITCH = 0.1                                   # grid on which N+ is sampled for its tie distance

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float       # a line wider than this
    run: float         # over a parallel run longer than this
    space: float       # needs at least this much space


SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING_RULES += [SpacingRule(f"Mn.e {_metal}", _metal, 0.39, 1.0, 0.24),
                      SpacingRule(f"Mn.f {_metal}", _metal, 10.0, 10.0, 0.6)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Spaces up to this much above a rule's value are kept, so that the worst distance is printed even when met.
SEARCH_MARGIN = 2.0


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    worst: float | None      # tie distance (largest) or spacing (smallest), um; None when nothing to measure
    limit: float
    violations: list         # (x, y, value) of each violation, um
    empty: str = ""          # why there was nothing to measure

    @property
    def passed(self):
        return not self.violations


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LATCH-UP TIES

def tie_distance(layout, top):
    """LU.b: the largest distance from N+ diffusion outside an n-well to the nearest substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return Finding("LU.b", None, TIE_DISTANCE, [], "no N+ diffusion outside an n-well")
    if ties.is_empty():
        box = nplus.bbox()
        return Finding("LU.b", float("inf"), TIE_DISTANCE, [(box.center().x * dbu, box.center().y * dbu, float("inf"))])

    boxes = []
    for polygon in ties.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    boxes = np.array(boxes, dtype=float) * dbu

    points = sample_points(nplus, dbu)
    distance = np.full(len(points), np.inf)
    for start in range(0, len(points), 20000):
        chunk = points[start:start + 20000, None, :]
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[..., 0], chunk[..., 0] - boxes[None, :, 2]), 0.0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[..., 1], chunk[..., 1] - boxes[None, :, 3]), 0.0)
        distance[start:start + 20000] = np.hypot(dx, dy).min(axis=1)

    far = distance > TIE_DISTANCE
    violations = [(x, y, d) for (x, y), d in zip(points[far], distance[far])]
    return Finding("LU.b", float(distance.max()), TIE_DISTANCE, thin_out(violations))


def sample_points(nplus, dbu):
    """Every vertex of the N+ polygons and a grid of points inside them, in um."""
    points = []
    pitch = int(round(SAMPLE_PITCH / dbu))
    for polygon in nplus.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            xs = np.append(np.arange(box.left, box.right, pitch), box.right)
            ys = np.append(np.arange(box.bottom, box.top, pitch), box.top)
            grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
            if part.is_box():
                points += [tuple(point) for point in grid]
            else:
                points += [tuple(point) for point in grid if part.inside(db.Point(int(point[0]), int(point[1])))]
    return np.array(points, dtype=float) * dbu


def thin_out(violations, keep=20):
    """The worst few, so that a large miss prints in a few lines."""
    return sorted(violations, key=lambda item: -item[2])[:keep]


# WIDE-METAL SPACING

def wide_spacing(layout, top, rule):
    """Smallest space between a line wider than rule.width and any metal of its layer, over a run above rule.run."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    half = int(round(rule.width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Finding(rule.name, None, rule.space, [], f"no {rule.layer} line wider than {rule.width:g} um")

    reach = int(round((rule.space + SEARCH_MARGIN) / dbu))
    run = int(round(rule.run / dbu)) + 1
    pairs = metal.space_check(reach, False, db.Metrics.Euclidian, None, run, None)
    wide_edges = wide.edges()
    worst = None
    violations = []
    for pair in pairs.each():
        if not (runs_along(pair.first, wide_edges) or runs_along(pair.second, wide_edges)):
            continue
        space = pair.distance() * dbu
        worst = space if worst is None else min(worst, space)
        if space < rule.space - 1e-6:
            center = pair.bbox().center()
            violations.append((center.x * dbu, center.y * dbu, space))
    violations = sorted(violations, key=lambda item: item[2])[:20]
    reach_text = f"no metal within {rule.space + SEARCH_MARGIN:g} um of a wide line over a run above {rule.run:g} um"
    return Finding(rule.name, worst, rule.space, violations, "" if worst is not None else reach_text)


def runs_along(edge, wide_edges):
    """True where a part of the edge longer than one grid step lies on the wide part's outline."""
    return any(part.length() > 1 for part in (db.Edges([edge]) & wide_edges).each())


# REPORT

def check(path):
    layout, top = read_top(path)
    findings = [tie_distance(layout, top)]
    findings += [wide_spacing(layout, top, rule) for rule in SPACING_RULES]
    return top.name, findings


def report(name, findings):
    lines = []
    for finding in findings:
        if finding.worst is None:
            lines.append(f"{name} {finding.rule}: {finding.empty}")
            continue
        kind = "largest tie distance" if finding.rule == "LU.b" else "smallest space"
        bound = "at most" if finding.rule == "LU.b" else "at least"
        verdict = "ok" if finding.passed else f"{len(finding.violations)} violations"
        lines.append(f"{name} {finding.rule}: {kind} {finding.worst:.3f} um ({bound} {finding.limit:g}), {verdict}")
        for x, y, value in finding.violations:
            lines.append(f"  at ({x:.3f}, {y:.3f}) um: {value:.3f} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, findings = check(path)
        except LayoutError as error:
            print(f"error: {error}")
            failed = True
            continue
        print("\n".join(report(name, findings)))
        failed |= not all(finding.passed for finding in findings)
    print("layout rules: FAIL" if failed else "layout rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
