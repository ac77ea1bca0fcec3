import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ROOT / "signoff" / "lna.toml"
RECORD = ROOT / "doc" / "crossings.rst"
LOCKED_CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold"}

# CROSSINGS
# Each is a corner of its own beside the locked four. The slow process keeps its low supply and
# the fast process its high one, except where the crossing names the supply.
CROSSINGS = [
    ("ss_cold", "ss", 1.08, 1.08, -20, "wcs", "slow and cold at 1.08 V"),
    ("ff_hot_low", "ff", 1.08, 1.08, 85, "bcs", "fast and hot at 1.08 V"),
    ("ss_bcs_cold", "ss", 1.08, 1.08, -20, "bcs", "slow devices, bcs passives, cold"),
    ("ss_bcs_hot", "ss", 1.08, 1.08, 85, "bcs", "slow devices, bcs passives, hot"),
    ("ff_wcs_cold", "ff", 1.32, 1.32, -20, "wcs", "fast devices, wcs passives, cold"),
    ("ff_wcs_hot", "ff", 1.32, 1.32, 85, "wcs", "fast devices, wcs passives, hot"),
    ("tt_vddd_high", "tt", 1.08, 1.32, 27, None, "vdd 1.08 V, vddd 1.32 V"),
    ("tt_vdd_high", "tt", 1.32, 1.08, 27, None, "vdd 1.32 V, vddd 1.08 V"),
]

# BENCHES
# The figures shown in the record, by bench. The rows themselves are judged by signoff sim.
# system_equal is left out: its tone raise is the tester's calibration at each of the four corners,
# and the comparator bench's dead-path case holds equal levels to a fail at every crossing.
BENCHES = {
    "sparam": ["s21_high_db", "gain_step_db", "s11_worst_db", "s22_high_db", "s22_low_db", "mu_min"],
    "noise": ["nf_high_db", "nf_low_db"],
    "headroom": ["vds_margin_mv"],
    "bias": ["phase_margin_deg", "core_current_error_pct"],
    "power": ["supply_mw"],
    "detector": ["step_error_db", "high_level_mv"],
    "comparator": ["dead_path_pass", "small_step_pass", "skew_mv"],
    "hold": ["droop_mv"],
    "logic_smoke": ["logic_errors"],
    "system": ["selftest_pass", "margin_good_mv", "pad_settle_ns"],
}


def drawn_cells() -> list[str]:
    # The runs are on the extracted netlists of every cell that lna.toml gives a layout.
    return [cell["name"] for cell in tomllib.loads(LOCKED.read_text()).get("cell", []) if cell.get("layout")]


def view() -> str:
    drawn = drawn_cells()
    return f"extracted {', '.join(drawn)}" if drawn else "schematic"


def build_folder() -> Path:
    return ROOT / "build" / ("crossings_extracted" if drawn_cells() else "crossings")


def binding_rows(crossing: str) -> set[str]:
    # Stretch rows, and rows held at named corners other than this one, bind no crossing,
    # although signoff sim prints them.
    rows = []
    path = LOCKED
    while path:
        config = tomllib.loads(path.read_text())
        rows += config.get("spec", [])
        path = ROOT / config["include"] if "include" in config else None
    return {row["name"] for row in rows
            if crossing in row.get("corners", [crossing]) and not row.get("stretch")}


def write_config(name, process, vdd, vddd, temp, passives) -> Path:
    # A copy of lna.toml without its faults and without the rows that carry their own `at`, which
    # signoff sim would otherwise run at every crossing too (the system bench four times over).
    blocks = re.split(r"\n(?=\[\[)", LOCKED.read_text())
    kept = [block for block in blocks
            if not block.startswith("[[fault]]")
            and not (block.startswith("[[spec]]") and re.search(r"^at = ", block, re.MULTILINE))]
    lines = [] if name in LOCKED_CORNERS else [
        "",
        "[[corner]]",
        f'name = "{name}"',
        f'process = "{process}"',
        f"vdd = {vdd}",
        f"temp = {temp}",
    ]
    if passives and lines:
        lines += [f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"']
    if lines:
        lines.append(f"params = {{vddd = {vddd}}}")
    path = build_folder() / f"crossing_{name}.toml"
    path.write_text("\n".join(kept).rstrip("\n") + "\n" + "\n".join(lines) + "\n")
    return path


def parse(output: str, bench: str, crossing: str, binding: set[str]):
    figures = {}
    match = re.search(rf"^{bench} {crossing}: (.*)$", output, re.MULTILINE)
    if match:
        for item in match.group(1).split(", "):
            key, equals, value = item.partition("=")
            if not equals:
                raise ValueError(f"{bench} at {crossing}: cannot read {item!r}")
            figures[key.strip()] = value.strip()

    rows = [(name, text) for name, text in re.findall(r"^row (\S+), (.*)$", output, re.MULTILINE) if name in binding]
    missed = [name for name, text in rows if not text.startswith("met")]
    return figures, rows, missed


def source_state() -> str:
    # The commit, and whether the tree that ran differed from it in what the benches read
    head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "layout", "model", "rtl",
                              "signoff", "Makefile"], cwd=ROOT, capture_output=True, text=True)
    return f"{head.stdout.strip()} {'with uncommitted changes' if changed.stdout.strip() else 'clean'}"


def run(config: Path, crossing: str, bench: str, state: str) -> None:
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", crossing, "--samples", "0"]
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (build_folder() / f"{crossing}.{bench}.log").write_text(
        f"exit {result.returncode}: {' '.join(command)}\ncommit {state}\nstarted {started}\n{output}")


def read_header(text: str) -> tuple[str, str, str, str]:
    lines = text.split("\n", 3)
    if len(lines) < 4 or not lines[0].startswith("exit ") or not lines[1].startswith("commit ") \
            or not lines[2].startswith("started "):
        raise ValueError("crossing log without its exit, commit and start lines")
    status = lines[0].split(":")[0].removeprefix("exit ")
    return status, lines[1].removeprefix("commit "), lines[2].removeprefix("started "), lines[3]


def solvers(logs: list[str]) -> set[str]:
    found = set()
    for log in logs:
        match = re.search(r"^Using (.+?) as Direct Linear Solver", log, re.MULTILINE)
        found.add(match.group(1) if match else "not in the log")
    return found


def load(crossing: str, bench: str) -> dict:
    # The record is made from the logs of the last run of each pair, so a rerun of a few refreshes them.
    status, commit, started, output = read_header((build_folder() / f"{crossing}.{bench}.log").read_text())
    figures, rows, missed = parse(output, bench, crossing, binding_rows(crossing))

    # ngspice says so in its log when the DC solution failed and a transient found the point
    folder = ROOT / "build" / "signoff" / f"crossing_{crossing}.sim.{bench}"
    logs = [log.read_text(errors="replace") for log in folder.glob(f"spec/{bench}/{crossing}*/run.log")]
    fallback = any("Transient op started" in log for log in logs)

    return {
        "crossing": crossing,
        "bench": bench,
        "status": status,
        "commit": commit,
        "started": started,
        "solvers": solvers(logs),
        "figures": figures,
        "rows": rows,
        "missed": missed,
        "operating_point": "no log" if not logs else ("transient fallback" if fallback else "DC"),
    }


def verdict(record: dict) -> str:
    if not record["figures"]:
        return f"failed to run (exit {record['status']})"
    if record["missed"]:
        return "not met: " + ", ".join(record["missed"])
    if not record["rows"]:
        return "no row at this crossing"
    return "met: " + ", ".join(name for name, _ in record["rows"])


HEAD = """Crossings
=========

This file is generated by ``benches/crossings.py`` (``make crossings``) from the last run of each
bench at each crossing. Each block's shortest bench and the system bench run at corners beyond the
four locked ones, with the rows of ``signoff/lna.toml`` judged by ``signoff sim`` there. Stretch
rows, and rows held at other named corners, are left out of the verdict. The equal-level bench is
not run here, because its tone raise is calibrated at the four corners alone, and the comparator
bench's dead-path case checks equal levels at every crossing. The operating point column
says whether ngspice found the DC solution or fell back to a transient. Each section holds one view
of the circuit and names the commit, the dates and the linear solver of its runs. A run rewrites only
its own section, and marks the older sections as superseded.
"""


def shown_commit(state: str) -> str:
    commit, _, tree = state.partition(" ")
    return f"{commit} ({tree})" if tree else commit


def run_line(records: list[dict]) -> str:
    commits = sorted({shown_commit(record["commit"]) for record in records})
    starts = sorted(record["started"] for record in records)
    used = sorted(set().union(*(record["solvers"] for record in records)))
    return "\n".join(textwrap.wrap(
        f"Run at commit {' and '.join(commits)}, started from {starts[0]} to {starts[-1]}, on ngspice's "
        f"{' and '.join(used)} solver, with the integration method that each deck sets and the options of "
        "``signoff/lna.toml``.", 100, break_on_hyphens=False))


def section(records: list[dict], title: str) -> str:
    descriptions = {name: text for name, *_, text in CROSSINGS}
    lines = [
        title,
        "-" * len(title),
        "",
        run_line(records),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 18 12 40 12 18",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figures",
        "     - Operating point",
        "     - Rows",
    ]
    for record in records:
        shown = [f"{key} = {record['figures'][key]}" for key in BENCHES[record["bench"]] if key in record["figures"]]
        lines += [
            f"   * - {record['crossing']} ({descriptions[record['crossing']]})",
            f"     - {record['bench']}",
            f"     - {', '.join(shown) or '-'}",
            f"     - {record['operating_point']}",
            f"     - {verdict(record)}",
        ]
    return "\n".join(lines) + "\n"


def sections(text: str) -> dict[str, str]:
    """The sections of an existing record by title, so that a run keeps the other views."""
    found = {}
    parts = re.split(r"^(?=.+\n-+\n)", text, flags=re.MULTILINE)
    for part in parts[1:]:
        title = part.split("\n", 1)[0]
        found[title] = part.rstrip("\n") + "\n"
    return found


SUPERSEDED = "Superseded: "


def superseded(text: str, commit: str) -> str:
    # An older section stays for the record, marked under its title as not made at this commit
    if SUPERSEDED in text:
        return text
    title, rule, rest = text.split("\n", 2)
    made = re.search(r"(?:^|\s)Run at commit (.+?), started", " ".join(rest.split()))
    origin = (f"made at commit {made.group(1)}" if made
              else "made before this record named the commit, dates and solver of its runs")
    note = textwrap.wrap(f"{SUPERSEDED}{origin}, and replaced by the runs at commit {commit}.", 100,
                         break_on_hyphens=False)
    return f"{title}\n{rule}\n\n" + "\n".join(note) + f"\n{rest}"


def write_record(records: list[dict], title: str, path: Path = RECORD) -> Path:
    kept = sections(path.read_text()) if path.exists() else {}
    commit = " and ".join(sorted({shown_commit(record["commit"]) for record in records}))
    kept = {name: superseded(text, commit) for name, text in kept.items() if name != title}
    kept[title] = section(records, title)
    # The schematic's section first, then the extracted views
    order = sorted(kept, key=lambda name: (not name.startswith("Schematic"), name))
    path.write_text(HEAD + "\n" + "\n".join(kept[name] for name in order))
    return path


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    parser.add_argument("--only", nargs="*", default=[], help="crossings to run, all by default")
    parser.add_argument("--benches", nargs="*", default=[], help="benches to run, all by default")
    arguments = parser.parse_args()

    build_folder().mkdir(parents=True, exist_ok=True)
    state = source_state()
    chosen = [crossing for crossing in CROSSINGS if not arguments.only or crossing[0] in arguments.only]
    jobs = []
    for name, process, vdd, vddd, temp, passives, _ in chosen:
        config = write_config(name, process, vdd, vddd, temp, passives)
        jobs += [(config, name, bench, state) for bench in BENCHES if not arguments.benches or bench in arguments.benches]

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(lambda job: run(*job), jobs))

    records = [load(crossing[0], bench) for crossing in CROSSINGS for bench in BENCHES
               if (build_folder() / f"{crossing[0]}.{bench}.log").exists()]

    current = view()
    title = "Schematic" if current == "schematic" else f"Extracted cells ({current.removeprefix('extracted ')})"
    path = write_record(records, title)
    failures = [record for record in records if not record["figures"] or record["missed"]
                or record["operating_point"] != "DC" or "not in the log" in record["solvers"]]
    for record in records:
        print(f"{record['crossing']:14s} {record['bench']:12s} {record['operating_point']:18s} {verdict(record)}")
    print(f"record written to {path.relative_to(ROOT)}; {len(failures)} of {len(records)} runs missed a row, "
          "fell back or failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
