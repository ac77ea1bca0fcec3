"""Type out the README's results table from a signoff run.

Usage: python3 doc/results_table.py build/signoff/lna
"""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_tables import ROOT, RunError, limit_text, read_report, read_text, read_values, view  # noqa: E402


def pick(spec: dict, figures: dict) -> str | None:
    # The figure at tt, or at the row's own corner, or the worst mismatch sample
    if not figures:
        return None
    if "samples" in spec:
        worst = min if "min" in spec else max
        return worst(figures, key=figures.get)
    return "tt" if "tt" in figures else next(iter(figures))


def verdict(spec: dict, report: dict, value: float | None) -> str:
    if spec.get("stretch"):
        # Stretch rows are printed by signoff but are no items of its spec check
        if value is None:
            return "stretch, not built"
        held = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
        return "stretch, " + ("met" if held else "not met")
    status, pending = report["status"].get(spec["name"], ("not run", False))
    if status == "pass":
        return "met"
    return "pending" if pending else "failed"


def judged(spec: dict) -> str:
    text = ", ".join(spec.get("corners", ["tt"] if "samples" in spec else ["every corner"]))
    if "samples" in spec:
        text += f", {spec['samples']} mismatch samples"
    return text


def table(run, specs: list, benches: list) -> list[str]:
    values = read_values(run)
    report = read_report(run)
    # A command bench without corners runs once, and its rows are judged on that one run
    once = {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}

    lines = ["| Row | Limit | Figure | Status | View | Run |", "|---|---|---|---|---|---|"]
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        figures = values.get(spec["name"], {})
        where = pick(spec, figures)
        value = figures[where] if where else None
        if where is None:
            shown_view, run_text = "-", "not built"
        elif bench in once:
            shown_view, run_text = view(run, bench, where), f"run once: {once[bench]}"
        else:
            shown_view, run_text = view(run, bench, where), f"{where}; judged at {judged(spec)}"
        figure = f"{value:.4g}" if where else "-"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {figure} | {verdict(spec, report, value)} "
                     f"| {shown_view} | {run_text} |")
    return lines


def main(run: Path) -> int:
    try:
        locked = tomllib.loads(read_text(ROOT / "signoff" / "lna.limits.toml"))["spec"]
        config = tomllib.loads(read_text(ROOT / "signoff" / "lna.toml"))
        lines = table(run, locked + config.get("spec", []), config.get("bench", []))
    except (RunError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1])))
