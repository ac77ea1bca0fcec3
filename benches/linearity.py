import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna_meas.spectrum import (FLOOR_UNDER_IM3_DB, FUNDAMENTAL_SLOPE_TOLERANCE,  # noqa: E402
                               INTERMOD_SLOPE_TOLERANCE, SpectrumError, intercept)

sys.path.insert(0, str(ROOT / "benches"))
from crossings import sections  # noqa: E402  the record's sections by title, as for the crossings

RECORD = ROOT / "doc" / "linearity.rst"
BUILD = ROOT / "build" / "linearity"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


class RecordError(ValueError):
    pass


# LEVELS WITH SLOPES 1 AND 3

def weak_window(input_dbm, fundamental_dbm, intermod_dbm, fifth_margin_db=None) -> list[int]:
    """Indices of the longest run of adjacent levels whose steps have slopes near 1 and 3.

    A level without a result (None), or whose fifth order lies less than 20 dB under its IM3,
    ends a run. Of two runs equally long, the lower one is taken.
    """
    if fifth_margin_db is None:
        fifth_margin_db = [None] * len(input_dbm)
    if not len(input_dbm) == len(fundamental_dbm) == len(intermod_dbm) == len(fifth_margin_db):
        raise RecordError("levels, fundamentals and products differ in count")
    measured = []
    for point, margin in zip(zip(input_dbm, fundamental_dbm, intermod_dbm), fifth_margin_db):
        if None in point:
            measured.append(False)
        elif all(math.isfinite(value) for value in point):
            measured.append(margin is None or margin >= FLOOR_UNDER_IM3_DB)
        else:
            raise RecordError(f"a level is not finite: {point}")
    if any(high <= low for low, high in zip(input_dbm, input_dbm[1:])):
        raise RecordError("input levels are not in rising order")

    best = []
    run = []
    for index in range(len(input_dbm)):
        if not measured[index]:
            run = []
            continue
        if run:
            step = input_dbm[index] - input_dbm[run[-1]]
            fundamental_slope = (fundamental_dbm[index] - fundamental_dbm[run[-1]]) / step
            intermod_slope = (intermod_dbm[index] - intermod_dbm[run[-1]]) / step
            if (abs(fundamental_slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE
                    or abs(intermod_slope - 3) > INTERMOD_SLOPE_TOLERANCE):
                run = []
        run = run + [index]
        if len(run) > len(best):
            best = run
    if len(best) < 2:
        raise RecordError("no two adjacent levels have slopes near 1 and 3 with the fifth order 20 dB under the IM3")
    return best


def fitted_iip3(input_dbm, fundamental_dbm, intermod_dbm, window: list[int]) -> float:
    def pick(values):
        return [values[index] for index in window]
    return intercept(pick(input_dbm), pick(fundamental_dbm), pick(intermod_dbm)).iip3_dbm


# ONE CORNER

def columns(entries: list[dict]):
    levels = [entry["input_dbm"] for entry in entries]
    fundamental = [entry.get("fundamental_dbm") for entry in entries]
    intermod = [entry.get("intermod_dbm") for entry in entries]
    margins = []
    for entry in entries:
        if "error" in entry:
            margins.append(None)
            continue
        needed = ("fundamental_dbm", "intermod_dbm", "lower_intermod_dbm", "upper_intermod_dbm", "fifth_dbm")
        if any(entry.get(key) is None for key in needed):
            raise RecordError(f"level {entry['input_dbm']} dBm holds neither a whole result nor an error")
        margins.append(min(entry["lower_intermod_dbm"], entry["upper_intermod_dbm"]) - entry["fifth_dbm"])
    return levels, fundamental, intermod, margins


def local_slopes(levels, values) -> list:
    """Slope of each level's step from the level below, None where either has no result."""
    slopes = [None]
    for index in range(1, len(levels)):
        low, high = values[index - 1], values[index]
        slopes.append(None if None in (low, high) else (high - low) / (levels[index] - levels[index - 1]))
    return slopes


def level_iip3(levels, fundamental, intermod) -> list:
    return [None if None in (fund, im3) else level + (fund - im3) / 2
            for level, fund, im3 in zip(levels, fundamental, intermod)]


def evaluate(data: dict) -> dict:
    """Figures of one corner from the bench's linearity.json. Missing keys raise KeyError."""
    result = {"failures": [], "window": [], "model_window": [], "transistor_iip3": None, "model_iip3": None}
    if data.get("error"):
        result["failures"].append(f"bench: {data['error']}")
    transistors = data.get("transistors", [])
    model = data.get("model", [])
    result["failures"] += [entry["error"] for entry in transistors + model if "error" in entry]
    if not transistors:
        result["failures"].append("no transistor level was measured")
        return result

    levels, fundamental, intermod, margins = columns(transistors)
    result["transistor_slopes"] = local_slopes(levels, intermod)
    result["transistor_level_iip3"] = level_iip3(levels, fundamental, intermod)
    window = None
    try:
        window = weak_window(levels, fundamental, intermod, margins)
        result["window"] = [levels[index] for index in window]
        result["transistor_iip3"] = fitted_iip3(levels, fundamental, intermod, window)
    except (RecordError, SpectrumError) as error:
        result["failures"].append(f"transistor IIP3: {error}")
    if not model:
        return result

    model_levels, model_fundamental, model_intermod, model_margins = columns(model)
    if model_levels != levels:
        raise RecordError("the model was swept over other levels than the transistors")
    result["model_slopes"] = local_slopes(levels, model_intermod)
    result["model_level_iip3"] = level_iip3(levels, model_fundamental, model_intermod)
    try:
        # Without a weak region of the transistors the model's own is used, and the record says so
        if window is None:
            window = weak_window(levels, model_fundamental, model_intermod, model_margins)
        if any(model_fundamental[index] is None for index in window):
            raise RecordError("the model has no result at a level of the fit")
        if any(model_margins[index] < FLOOR_UNDER_IM3_DB for index in window):
            raise RecordError("the model's fifth order lies less than 20 dB under its IM3 at a level of the fit")
        result["model_window"] = [levels[index] for index in window]
        result["model_iip3"] = fitted_iip3(levels, model_fundamental, model_intermod, window)
    except (RecordError, SpectrumError) as error:
        result["failures"].append(f"model IIP3: {error}")
    return result


def load(folder: Path) -> dict:
    found = sorted(folder.glob("spec/model/*/linearity.json"))
    if len(found) != 1:
        raise RecordError(f"{folder}: {len(found)} linearity.json files, one expected")
    return json.loads(found[0].read_text())


def netlists(path: str) -> str:
    # signoff labels each cell of the bench's netlist, "* lna_core, extracted by Magic"
    labels = re.findall(r"^\* (\w+), extracted by (\w+)$", Path(path).read_text(), re.MULTILINE)
    if not labels:
        return "schematic only"
    return ", ".join(name for name, _ in labels) + f" extracted by {labels[0][1]}, the other cells as drawn in cells/"


# RUNS

def run(corner: str, slots: Path) -> tuple[int, float]:
    folder = BUILD / corner
    command = ["signoff", "sim", "signoff/lna.toml", "model", "--corner", corner, "--samples", "0",
               "--out", str(folder.relative_to(ROOT))]
    environment = {**os.environ, "MODEL_SWEEP": "full", "MODEL_SWEEP_SLOTS": str(slots)}
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (BUILD / f"{corner}.log").write_text(f"exit {result.returncode}: {' '.join(command)}\n"
                                          f"{result.stdout}{result.stderr}")
    return result.returncode, seconds


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    # Only the files that the runs read make the tree dirty, so the record itself does not
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "layout", "lna_meas", "model",
                              "signoff"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# RECORD

def number(value, digits: int = 1) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def section(corner: str, status: int, seconds: float, data: dict | None, figures: dict, command: str,
            when: str, revision: str, failure: str | None) -> str:
    lines = [corner, "-" * len(corner), ""]
    lines += [f"Run with ``{command}`` on {when}, at commit {revision}, in {seconds / 60:.0f} minutes "
              f"(signoff exit status {status})."]
    if data is not None:
        lines += [f"Netlists: {netlists(data['netlist'])}."]
    lines.append("")

    if data is not None and data.get("transistors"):
        model = {entry["input_dbm"]: entry for entry in data.get("model", [])}
        blank = [None] * len(data["transistors"])
        lines += [
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Input per tone (dBm)",
            "     - Transistors, fundamental (dBm)",
            "     - Transistors, IM3 (dBm)",
            "     - Transistors, IM3 slope",
            "     - Transistors, fifth order (dBm)",
            "     - Transistors, IIP3 at this level (dBm)",
            "     - Model, fundamental (dBm)",
            "     - Model, IM3 (dBm)",
            "     - Model, IM3 slope",
            "     - Model, IIP3 at this level (dBm)",
        ]
        rows = zip(data["transistors"], figures.get("transistor_slopes", blank),
                   figures.get("transistor_level_iip3", blank), figures.get("model_slopes", blank),
                   figures.get("model_level_iip3", blank))
        for entry, slope, iip3, model_slope, model_iip3 in rows:
            other = model.get(entry["input_dbm"], {})
            lines += [
                f"   * - {entry['input_dbm']:g}",
                f"     - {number(entry.get('fundamental_dbm'))}",
                f"     - {number(entry.get('intermod_dbm'))}",
                f"     - {number(slope, 2)}",
                f"     - {number(entry.get('fifth_dbm'))}",
                f"     - {number(iip3, 2)}",
                f"     - {number(other.get('fundamental_dbm'))}",
                f"     - {number(other.get('intermod_dbm'))}",
                f"     - {number(model_slope, 2)}",
                f"     - {number(model_iip3, 2)}",
            ]
        lines.append("")

    window = ", ".join(f"{level:g}" for level in figures.get("window", []))
    model_window = ", ".join(f"{level:g}" for level in figures.get("model_window", []))
    transistor_iip3 = figures.get("transistor_iip3")
    model_iip3 = figures.get("model_iip3")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        "   * - Levels of the transistors' slope-1 and slope-3 lines (dBm)",
        f"     - {window or 'none'}",
        "   * - Levels of the model's lines (dBm)",
        f"     - {model_window or 'none'}",
        "   * - IIP3, transistors (dBm)",
        f"     - {number(transistor_iip3, 2)}",
        "   * - IIP3, model (dBm)",
        f"     - {number(model_iip3, 2)}",
        "   * - Model minus transistors (dB)",
        f"     - {number(None if None in (transistor_iip3, model_iip3) else model_iip3 - transistor_iip3, 2)}",
        "   * - Input P1dB, model (dBm)",
        f"     - {number(data.get('p1db_in_dbm') if data else None, 2)}",
        "",
    ]

    failed = ([failure] if failure else []) + figures.get("failures", [])
    if failed:
        lines += ["Failed:", ""] + [f"- {text}" for text in failed] + [""]
    else:
        lines += ["No run failed.", ""]
    return "\n".join(lines)


HEAD = """Linearity
=========

This record is written by ``benches/linearity.py`` (``make linearity``). At each corner the model
bench runs with ``MODEL_SWEEP=full``, so the transistors' coherent two-tone transient (5.75 and
5.8 GHz, high gain) runs at five levels per tone from -45 to -25 dBm instead of the two of CI. The
transient holds a fixed trapezoidal step of 9.77 ps, settles for 20 ns and records 20 ns. The model
is fitted as in CI, with its third-order term set over the transistors' levels at -35 and -30 dBm
and the share of its soft limit set by the transistors' single-tone compression at -20 and
-15 dBm. It then runs the same five levels. Output powers are into the 100-ohm differential load,
and IM3 is the stronger of the two third-order products. The fifth-order column is the stronger
product at 3 f1 - 2 f2 or 3 f2 - 2 f1.

Both intercepts come from lines of slope 1 and 3 fitted over the same levels. These are the longest
run of adjacent levels, at least two, whose steps have slopes within 0.15 of 1 and 0.2 of 3 for
the transistors, and where the fifth-order products lie at least 20 dB under the weaker IM3. A
level whose bins of the seventh and ninth orders lie less than 20 dB under the weaker IM3 is not
read at all, because its record holds a floor or has not settled. Where the transistors have no
such run, the model's lines are fitted over its own run and the transistors' IIP3 is left blank.
The IIP3 at a single level is the input level plus half the ratio of fundamental to IM3. The
model's P1dB comes from the bench's single-tone sweep at 5.8 GHz. Each section holds the last run at
its corner, and a run rewrites only its own corners.
"""


def write_record(new: dict[str, str], path: Path = RECORD) -> None:
    kept = sections(path.read_text()) if path.exists() else {}
    kept.update(new)
    order = [corner for corner in CORNERS if corner in kept] + sorted(set(kept) - set(CORNERS))
    path.write_text(HEAD + "\n" + "\n".join(kept[corner] for corner in order))


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, over every corner")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    BUILD.mkdir(parents=True, exist_ok=True)
    # Scripts started with the same --jobs share these lock files, and the limit holds across them
    slots = BUILD / f"slots_{arguments.jobs}"
    slots.mkdir(exist_ok=True)
    for index in range(arguments.jobs):
        (slots / f"slot_{index}").touch()

    command = " ".join(["python3 benches/linearity.py", *sys.argv[1:]])
    if os.environ.get("MAKELEVEL") and len(sys.argv) == 1:
        command = "make linearity"
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(arguments.corners)) as pool:
        outcomes = dict(zip(arguments.corners, pool.map(lambda corner: run(corner, slots), arguments.corners)))
    print(f"sweep took {(time.monotonic() - start) / 60:.1f} minutes")

    new = {}
    failed = 0
    for corner, (status, seconds) in outcomes.items():
        data, figures, failure = None, {}, None
        try:
            data = load(BUILD / corner)
            figures = evaluate(data)
        except (OSError, ValueError, KeyError, TypeError) as error:
            failure = f"record of the run: {type(error).__name__}: {error}"
        if status != 0 and not figures.get("failures") and failure is None:
            failure = f"signoff sim exited with {status}, see build/linearity/{corner}.log"
        new[corner] = section(corner, status, seconds, data, figures, command, when, revision, failure)
        problems = ([failure] if failure else []) + figures.get("failures", [])
        failed += bool(problems) or status != 0
        print(f"{corner:8s} transistors {number(figures.get('transistor_iip3'), 2):>7s} dBm, "
              f"model {number(figures.get('model_iip3'), 2):>7s} dBm, "
              f"levels {figures.get('window')}, {len(problems)} failed")
        for problem in problems:
            print(f"  {problem}")

    write_record(new)
    print(f"record written to {RECORD.relative_to(ROOT)}, {failed} of {len(outcomes)} corners with a failed run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
