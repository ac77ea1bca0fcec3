import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# Layer density rules of the minimal deck hold at chip level, after the top level's fill.
DENSITY_RULE = re.compile(r"^(?:[A-Za-z0-9]*Fil\.\S+|M\d\.j/k|TM\d\.c/d)$")


def read_timing(text):
    slack = {}
    antennas = None
    for line in text.splitlines():
        match = re.fullmatch(r"(setup|hold)_slack (\w+) (-?\d+(?:\.\d+)?)", line.strip())
        if match:
            key = (match.group(1), match.group(2))
            if key in slack:
                raise ValueError(f"{key[0]} slack at {key[1]} given twice")
            slack[key] = float(match.group(3))
            continue
        match = re.fullmatch(r"antenna_violations (\d+)", line.strip())
        if match:
            if antennas is not None:
                raise ValueError("antenna count given twice")
            antennas = int(match.group(1))
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            if (kind, corner) not in slack:
                raise ValueError(f"no {kind} slack at the {corner} corner")
    if antennas is None:
        raise ValueError("no antenna count")
    return {
        "setup_slack_ns": min(slack["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slack["hold", corner] for corner in CORNERS),
        "antenna_violations": antennas,
    }


def count_route_drc(text):
    """Markers of the detailed router's DRC report, which is empty when clean."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if markers == 0 and text.strip():
        raise ValueError("router DRC report holds no marker that can be read")
    return markers


def count_klayout_drc(text):
    """Errors of a KLayout report database, split into density rules and the rest."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ValueError("not a complete KLayout report database")
    density = other = 0
    for item in re.findall(r"<item>(.*?)</item>", text, re.DOTALL):
        category = re.search(r"<category>'?([^<']+)'?</category>", item)
        if category is None:
            raise ValueError("DRC item without a category")
        errors = len(re.findall(r"<value>", item)) or 1
        if DENSITY_RULE.match(category.group(1)):
            density += errors
        else:
            other += errors
    return density, other


def main(timing_log, route_drc, klayout_drc):
    figures = read_timing(Path(timing_log).read_text())
    route = count_route_drc(Path(route_drc).read_text())
    density, layout = count_klayout_drc(Path(klayout_drc).read_text())
    print(f"route_drc = {route}")
    print(f"layout_drc = {layout}")
    print(f"density_errors = {density}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"violations = {route + layout + figures['antenna_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py TIMING_LOG ROUTE_DRC_RPT KLAYOUT_LYRDB")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
