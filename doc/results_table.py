"""Type out the README's results table from a signoff run.

Usage: python3 doc/results_table.py build/signoff/lna
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path


def netlist(run: Path, spec: dict, where: str, label: str) -> str:
    # signoff labels a run "schematic" while any of its cells is, so the drawn cells that a run
    # simulated extracted are read from the netlist that it wrote.
    bench = spec["figure"].split(".")[0]
    cells = run / "spec" / bench / re.sub(r"[ =]", "_", where) / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"results_table: no netlist {cells}")
    drawn = re.findall(r"^\* (\S+), extracted by Magic$", cells.read_text(), re.MULTILINE)
    return f"extracted {', '.join(drawn)}" if drawn else label


def main(run: Path) -> None:
    locked = tomllib.loads(Path("signoff/lna.limits.toml").read_text())["spec"]
    config = tomllib.loads(Path("signoff/lna.toml").read_text())
    own = config.get("spec", [])
    # A command bench without corners runs once, and its rows are judged on that one run.
    no_corners = {bench["name"]: bench["no_corners"] for bench in config.get("bench", []) if "no_corners" in bench}
    report = json.loads((run / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], {})[row["where"]] = (row["value"], row["unit"], row["netlist"])

    pending = Path("signoff/pending").read_text().splitlines()
    pending_rows = {line.split()[0].split(":")[-1] for line in pending if line.startswith("lna:spec:")}

    print("| Row | Limit | Figure | Status | Run |")
    print("|---|---|---|---|---|")
    for spec in locked + own:
        name = spec["name"]
        unit = spec.get("unit", "")
        bounds = []
        if "min" in spec:
            bounds.append(f">= {spec['min']}")
        if "max" in spec:
            bounds.append(f"<= {spec['max']}")
        limit = " and ".join(bounds) + (f" {unit}" if unit else "")

        where = values.get(name, {})
        # The figure at tt, or at the row's own corner, or the worst mismatch sample
        if "samples" in spec and where:
            pick = min if "min" in spec else max
            corner = pick(where, key=lambda key: float(where[key][0]))
        else:
            corner = "tt" if "tt" in where else next(iter(where), None)
        figure = f"{float(where[corner][0]):.4g}" if corner else "-"
        state = items.get(name, {}).get("status", "not run")
        if spec.get("stretch"):
            # Stretch rows are printed by signoff but are no items of its spec check
            value = float(where[corner][0]) if corner else None
            held = corner and ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            verdict = "stretch, " + ("not built" if not corner else "met" if held else "not met")
        elif state == "pass":
            verdict = "met"
        elif name in pending_rows:
            verdict = "pending"
        else:
            verdict = "failed"
        judged = ", ".join(spec.get("corners", ["tt"] if "samples" in spec else ["every corner"]))
        if "samples" in spec:
            judged += f", {spec['samples']} mismatch samples"
        # signoff says for each figure whether the netlist was the schematic or had drawn cells extracted
        bench = spec["figure"].split(".")[0]
        if corner and bench in no_corners:
            run_name = f"bench {bench}, run once: {no_corners[bench]}"
        else:
            run_name = f"{netlist(run, spec, corner, where[corner][2])}, {corner}; judged at {judged}" if corner else "not built"
        print(f"| {name} | {limit} | {figure} | {verdict} | {run_name} |")


if __name__ == "__main__":
    main(Path(sys.argv[1]))
