import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402
import sparam_post  # noqa: E402
from lna_meas import band_max, db20, mixed_mode, network_from_raw, read_raw, value_at  # noqa: E402
from lna_meas.noise import ZERO_CELSIUS  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CELLS = ("lna_core", "lna_bias", "lna_switch")
ABSENT = "not in this run"
FIXED_VIEWS = {"logic": "RTL with a behavioural model", "flow": "the flow's Liberty corners"}
MODEL_FIGURES = ("s21_error_db", "iip3_dbm", "p1db_in_dbm", "model_s21_high_db", "transistor_s21_high_db",
                 "model_gain_step_db", "transistor_gain_step_db", "model_nf_high_db", "transistor_nf_high_db",
                 "model_nf_low_db", "transistor_nf_low_db", "model_detector_step_db",
                 "transistor_detector_step_db", "transistor_iip3_dbm", "iip3_error_db")
MODEL_PARAMETERS = {  # name: (unit, scale)
    "r_in": ("ohm", 1), "l_in": ("nH", 1e9), "c_in": ("fF", 1e15),
    "g_tank": ("mS", 1e3), "c_tank": ("pF", 1e12), "l_tank": ("nH", 1e9),
    "gm_high": ("mS", 1e3), "gm_low": ("mS", 1e3), "k3": ("1/V^2", 1), "i_limit": ("mA", 1e3),
    "g_out_high": ("mS", 1e3), "c_out_high": ("fF", 1e15), "r_branch_high": ("ohm", 1),
    "l_branch_high": ("nH", 1e9), "c_branch_high": ("fF", 1e15),
    "g_out_low": ("mS", 1e3), "c_out_low": ("fF", 1e15), "r_branch_low": ("ohm", 1),
    "l_branch_low": ("nH", 1e9), "c_branch_low": ("fF", 1e15),
    "noise_in": ("nV/sqrt(Hz)", 1e9), "i_supply": ("mA", 1e3),
    "det_zero": ("mV", 1e3), "det_gain": ("V at 1 V", 1), "det_power": ("", 1),
    "det_tau": ("ns", 1e9), "square_tau": ("ns", 1e9), "r_det": ("ohm", 1),
}


PIN_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1",
              134: "TopMetal2"}
PIN, TEXT = 2, 25
INDUCTORS = {"xlg": "Lg", "xls": "Ls", "xl1": "L1", "xl2": "L2", "xl3": "L3"}
CORE_CURRENTS = ("core_current_ma", "core_current_rdc_half_ma", "core_current_rdc_double_ma")


class RunError(RuntimeError):
    pass


# READING A RUN

def shown(path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def bench_folder(run, bench: str, corner: str) -> Path:
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{shown(folder)}: no such bench directory in the run")
    return folder


def read_text(path) -> str:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RunError(f"{shown(path)}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{shown(path)}: cannot read ({error})") from None
    if not text.strip():
        raise RunError(f"{shown(path)}: empty file")
    return text


def printed(path, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", read_text(path), re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{shown(path)}: {len(found)} lines '{name} = ...', exactly one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{shown(path)}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{shown(path)}: {name} is {value}")
    return value


def netlist_label(folder) -> str:
    # signoff heads each drawn cell that it extracted with a comment in the bench's netlist
    text = read_text(Path(folder) / "cells.spice")
    drawn = re.findall(r"^\* (\S+), extracted by Magic$", text, re.MULTILINE)
    return f"extracted cells ({', '.join(drawn)})" if drawn else "schematic"


def is_model_bench(bench: str) -> bool:
    return bench == "model" or bench.startswith("model_")


def folder_name(where: str) -> str:
    return re.sub(r"[ =]", "_", where)


def view(run, bench: str, where: str) -> str:
    # The logic and flow benches simulate no netlist of the macro, so their view is fixed. Every
    # other bench is labelled from the netlist that it ran, and a bench named model or model_* runs
    # the Verilog-A model fitted to that netlist.
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    label = netlist_label(bench_folder(run, bench, folder_name(where)))
    if is_model_bench(bench):
        return f"model fitted to the {label}"
    return label


def run_kelvin(folder) -> float:
    path = Path(folder) / "run.sp"
    match = re.search(r"^\.temp\s+(\S+)\s*$", read_text(path), re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise RunError(f"{shown(path)}: no .temp line")
    return float(match.group(1)) + ZERO_CELSIUS


def read_values(run) -> dict:
    path = Path(run) / "spec" / "values.csv"
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise RunError(f"{shown(path)}: no header with row, where, value and netlist")
    values = {}
    for line, record in enumerate(reader, start=2):
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise RunError(f"{shown(path)}: line {line}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value) or not record["row"] or not record["where"]:
            raise RunError(f"{shown(path)}: line {line} is incomplete")
        values.setdefault(record["row"], {})[record["where"]] = value
    return values


def read_report(run) -> dict:
    path = Path(run) / "report.json"
    try:
        report = json.loads(read_text(path))
        items = report["checks"]["spec"]["items"]
        return {"verdict": report["verdict"], "version": report["version"],
                "failed": [name for name, check in report["checks"].items() if check["status"] == "fail"],
                "status": {item["name"]: (item["status"], "pending" in item) for item in items}}
    except json.JSONDecodeError as error:
        raise RunError(f"{shown(path)}: not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise RunError(f"{shown(path)}: no {error} in the report") from None


def model_corners(run, bench: str = "model") -> list[str]:
    return [corner for corner in CORNERS if (Path(run) / "spec" / bench / corner).is_dir()]


def model_figures(run, corner: str) -> dict:
    path = bench_folder(run, "model", corner) / "command.log"
    return {name: printed(path, name) for name in MODEL_FIGURES}


def model_parameters(folder) -> dict:
    path = Path(folder) / "model_parameters.txt"
    parameters = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise RunError(f"{shown(path)}: line {line!r} is not 'name value'") from None
    missing = [name for name in MODEL_PARAMETERS if name not in parameters]
    if missing:
        raise RunError(f"{shown(path)}: no {', '.join(missing)}")
    return parameters


def model_curves(folder) -> dict:
    path = Path(folder) / "model_curves.json"
    try:
        curves = json.loads(read_text(path))
        two_tone, detector = curves["two_tone"], curves["detector"]
        for key in ("fundamental_dbm", "intermod_dbm"):
            if len(two_tone[key]) != len(two_tone["input_dbm"]) or len(two_tone[key]) < 3:
                raise RunError(f"{shown(path)}: two_tone.{key} holds {len(two_tone[key])} levels")
        for key in ("level_high_mv", "level_low_mv"):
            if len(detector[key]) != len(detector["input_dbm"]) or len(detector[key]) < 2:
                raise RunError(f"{shown(path)}: detector.{key} holds {len(detector[key])} levels")
        numbers = [two_tone["iip3_dbm"], two_tone["gain_db"], detector["transient_input_dbm"],
                   detector["transient_level_high_mv"], detector["transient_level_low_mv"]]
        for key in ("input_dbm", "fundamental_dbm", "intermod_dbm"):
            numbers += two_tone[key]
        for key in ("input_dbm", "level_high_mv", "level_low_mv"):
            numbers += detector[key]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise RunError(f"{shown(path)}: an entry is not a finite number")
    except json.JSONDecodeError as error:
        raise RunError(f"{shown(path)}: not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise RunError(f"{shown(path)}: missing or wrong entry ({error!r})") from None
    return curves


def state_figures(run, corner: str) -> dict:
    # Per gain state, as the sparam and noise post scripts reduce them
    folder = bench_folder(run, "sparam", corner)
    figures = {}
    for state in sparam_post.STATES:
        mode = mixed_mode(network_from_raw(read_raw(folder / f"sparam_{state}.raw")))
        frequency = mode.frequency
        figures[f"s21_{state}"] = float(db20(value_at(frequency, mode.sdd[:, 1, 0], sparam_post.GAIN_FREQUENCY)))
        figures[f"s11_{state}"] = band_max(frequency, db20(mode.sdd[:, 0, 0]), *sparam_post.BAND)
        figures[f"s22_{state}"] = band_max(frequency, db20(mode.sdd[:, 1, 1]), *sparam_post.BAND)
    folder = bench_folder(run, "noise", corner)
    noise = noise_post.measure(folder, run_kelvin(folder))
    figures["nf_high"], figures["nf_low"] = noise["nf_high_db"], noise["nf_low_db"]
    return figures


def detector_levels(run, corner: str) -> dict:
    log = bench_folder(run, "detector", corner) / "run.log"
    names = ("high_level_mv", "low_level_mv", "ref_offset_mv", "s21_step_db", "read_step_db", "step_error_db")
    return {name: printed(log, name) for name in names}


def gds_top(path):
    import klayout.db

    path = Path(path)
    if not path.is_file():
        raise RunError(f"{shown(path)}: no such file")
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RunError(f"{shown(path)}: cannot read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RunError(f"{shown(path)}: {len(tops)} top cells")
    return layout, tops[0]


def cell_size(run, cell: str) -> tuple[float, float]:
    path = Path(run) / "cells" / cell / "flat.gds"
    layout, top = gds_top(path)  # the cell lives only as long as its layout
    box = top.dbbox()
    if box.empty():
        raise RunError(f"{shown(path)}: empty layout")
    return box.width(), box.height()


def cell_pins(path) -> list[tuple]:
    # Each pin is a text on a metal's text datatype over a box on its pin datatype
    import klayout.db

    layout, top = gds_top(path)
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        if info.layer not in PIN_LAYERS:
            raise RunError(f"{shown(path)}: text on layer {info.layer}/{info.datatype}, not a metal's")
        boxes = [shape.dbbox() for shape in top.shapes(layout.layer(info.layer, PIN)).each()]
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            point = klayout.db.DPoint(text.x, text.y)
            under = [box for box in boxes if box.contains(point)]
            if len(under) != 1:
                raise RunError(f"{shown(path)}: pin {text.string} lies on {len(under)} pin boxes")
            pins.append((text.string, PIN_LAYERS[info.layer], under[0]))
    if not pins:
        raise RunError(f"{shown(path)}: no pins")
    return sorted(pins, key=lambda pin: pin[0])


def inductors(amp, inductor) -> list[tuple]:
    # The core's inductor instances and the hand estimate of DC resistance per nH in ind_q10
    per_nh = re.search(r"^\.param rdc = \{rdc_scale\*([0-9.]+)\*l/1n\}", read_text(inductor), re.MULTILINE)
    if per_nh is None:
        raise RunError(f"{shown(inductor)}: no DC resistance per nH")
    found = {}
    for instance, side, henry in re.findall(r"^(x\w+?)([pn]) .* ind_q10 l=(\S+)\s*$", read_text(amp), re.MULTILINE):
        if instance not in INDUCTORS:
            raise RunError(f"{shown(amp)}: inductor {instance}{side} is not one of {', '.join(INDUCTORS)}")
        value = float(henry.removesuffix("n"))
        if found.setdefault(instance, {}).setdefault("l", value) != value:
            raise RunError(f"{shown(amp)}: {INDUCTORS[instance]} differs between its halves")
        found[instance].setdefault("sides", []).append(side)
    if set(found) != set(INDUCTORS) or any(sorted(item["sides"]) != ["n", "p"] for item in found.values()):
        raise RunError(f"{shown(amp)}: not one inductor a half for each of {', '.join(INDUCTORS.values())}")
    return [(INDUCTORS[name], found[name]["l"], found[name]["l"] * float(per_nh.group(1))) for name in INDUCTORS]


def crossing_power(record) -> tuple[float, str, str]:
    # The highest supply power of the current, not superseded, section of the crossings record
    text = read_text(record)
    current = [part for part in re.split(r"^(?=.+\n-+\n)", text, flags=re.MULTILINE)[1:]
               if "Superseded: " not in part]
    if len(current) != 1:
        raise RunError(f"{shown(record)}: {len(current)} sections not marked superseded, exactly one expected")
    run = re.search(r"^Run at commit (.+?), started", current[0], re.MULTILINE)
    found = re.findall(r"^   \* - (\S+) .*\n     - power\n     - supply_mw = (\S+)$", current[0], re.MULTILINE)
    if run is None or not found:
        raise RunError(f"{shown(record)}: no run line or no power figures in its current section")
    crossing, value = max(((name, float(value)) for name, value in found), key=lambda item: item[1])
    return value, crossing, run.group(1)


def model_card(model_run, corner: str, run_name: str) -> str:
    path = bench_folder(model_run, "model", corner) / "model_params.spice"
    text = read_text(path)
    if not text.startswith(".model itabi_lna_fit itabi_lna\n"):
        raise RunError(f"{shown(path)}: not the fitted card of itabi_lna")
    return (f"* Generated by doc/datasheet_tables.py (make plots) from {shown(path)} of {run_name}. Do not edit.\n"
            + text.replace(".model itabi_lna_fit ", f".model itabi_lna_{corner} ", 1))


def write_cards(model_run, run_name: str, folder=ROOT / "model" / "cards") -> list[Path]:
    if not run_name.strip():
        raise RunError("the run that the model cards come from has no name")
    corners = model_corners(model_run)
    if not corners:
        raise RunError(f"{shown(model_run)}: no model bench in the run")
    cards = {corner: model_card(model_run, corner, run_name) for corner in corners}
    Path(folder).mkdir(parents=True, exist_ok=True)
    written = []
    for corner, card in cards.items():
        path = Path(folder) / f"itabi_lna_{corner}.spice"
        path.write_text(card)
        written.append(path)
    return written


# TABLES

def rst_table(header, rows, widths=None, title: str = "") -> list[str]:
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines


def number(value: float, digits: int = 4) -> str:
    return f"{value:.{digits}g}"


def limit_text(spec: dict) -> str:
    unit = f" {spec['unit']}" if "unit" in spec else ""
    bounds = []
    if "min" in spec:
        bounds.append(f">= {spec['min']}")
    if "max" in spec:
        bounds.append(f"<= {spec['max']}")
    return " and ".join(bounds) + unit


def status_text(spec: dict, report: dict | None, figures: dict) -> str:
    if spec.get("stretch"):
        inside = all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
                     for value in figures.values())
        return "stretch, " + ("met" if inside else "not met")
    if report is None:
        return "not judged in this run"
    status, pending = report["status"].get(spec["name"], ("not run", False))
    if status == "pass":
        return "met"
    return "pending" if pending else status


def characteristics(specs, run, model_run, values: dict, report: dict, model_report: dict | None) -> list[str]:
    rows = []
    for spec in specs:
        name = spec["name"]
        bench, figure = spec["figure"].split(".", 1)
        if is_model_bench(bench) and model_run != run:
            source_run, judged_by = model_run, model_report
            figures = {corner: printed(bench_folder(model_run, bench, corner) / "command.log", figure)
                       for corner in model_corners(model_run, bench)}
        else:
            source_run, judged_by = run, report
            figures = values.get(name, {})
        if not figures:
            rows.append([name, limit_text(spec), "-", "-", "-", ABSENT, "-", shown(source_run)])
            continue

        views = {view(source_run, bench, where) for where in figures}
        least = min(figures, key=figures.get)
        greatest = max(figures, key=figures.get)
        typical = "tt" if "tt" in figures else next(iter(figures)) if len(figures) == 1 else None
        rows.append([
            name, limit_text(spec),
            f"{number(figures[least])} ({least})",
            f"{number(figures[typical])} ({typical})" if typical else "-",
            f"{number(figures[greatest])} ({greatest})",
            status_text(spec, judged_by, figures),
            "; ".join(sorted(views)),
            f"{shown(source_run)}, {len(figures)} {'run' if len(figures) == 1 else 'runs'}",
        ])
    return rst_table(["Row", "Limit", "Least", "Typical", "Greatest", "Status", "View", "Run"], rows,
                     widths=[12, 10, 12, 12, 12, 8, 20, 14])


def corner_table(heading: str, quantities, figures: dict, title: str) -> list[str]:
    rows = []
    for label, key, decimals in quantities:
        rows.append([label] + [f"{figures[corner][key]:.{decimals}f}" if corner in figures else ABSENT
                               for corner in CORNERS])
    return rst_table([heading, *CORNERS], rows, title=title)


def origin(run, benches, corners) -> str:
    views = sorted({view(run, bench, corner) for bench in benches for corner in corners})
    names = " and ".join(benches) + (" benches" if len(benches) > 1 else " bench")
    return f"{names}, {'; '.join(views) or 'no corner'}, run {shown(run)}"


def model_origin(run, corners) -> str:
    views = sorted({view(run, "model", corner) for corner in corners})
    return f"{'; '.join(views) or 'model, no run'}, run {shown(run)}"


def states_table(run) -> list[str]:
    figures = {corner: state_figures(run, corner) for corner in CORNERS}
    rows = []
    for label, key in (("S21 at 5.775 GHz (dB)", "s21"), ("S11, worst in band (dB)", "s11"),
                       ("S22, worst in band (dB)", "s22"), ("NF, worst in band (dB)", "nf")):
        row = [label]
        for state in ("high", "low"):
            spread = [figures[corner][f"{key}_{state}"] for corner in CORNERS]
            row += [f"{figures['tt'][f'{key}_{state}']:.2f}", f"{min(spread):.2f} to {max(spread):.2f}"]
        rows.append(row)
    step = [figures[corner]["s21_high"] - figures[corner]["s21_low"] for corner in CORNERS]
    rows.append(["Gain step (dB)", f"{step[0]:.2f}", f"{min(step):.2f} to {max(step):.2f}", "-", "-"])
    title = origin(run, ("sparam", "noise"), CORNERS)
    return rst_table(["Figure", "High gain, tt", "High gain, four corners", "Low gain, tt",
                      "Low gain, four corners"], rows, title=title)


def detector_table(run) -> list[str]:
    figures = {corner: detector_levels(run, corner) for corner in CORNERS}
    return corner_table("Detector bench at -25 dBm", (
        ("High-gain level above zero (mV)", "high_level_mv", 2),
        ("Low-gain level above zero (mV)", "low_level_mv", 2),
        ("det_out zero less det_ref (mV)", "ref_offset_mv", 3),
        ("S21 step (dB)", "s21_step_db", 2),
        ("Step read from the levels (dB)", "read_step_db", 2),
        ("Step error (dB)", "step_error_db", 2),
    ), figures, origin(run, ("detector",), CORNERS))


def linearity_table(model_run) -> list[str]:
    figures = {corner: model_figures(model_run, corner) for corner in model_corners(model_run)}
    return corner_table("High-gain state", (
        ("Model IIP3, five-level intercept (dBm)", "iip3_dbm", 2),
        ("Transistors' IIP3, intercept at -35 and -30 dBm (dBm)", "transistor_iip3_dbm", 2),
        ("Model less transistors (dB)", "iip3_error_db", 2),
        ("Model input P1dB (dBm)", "p1db_in_dbm", 2),
    ), figures, model_origin(model_run, figures))


def agreement_table(model_run) -> list[str]:
    figures = {corner: model_figures(model_run, corner) for corner in model_corners(model_run)}
    return corner_table("Figure", (
        ("S21 high gain, model (dB)", "model_s21_high_db", 2),
        ("S21 high gain, transistors (dB)", "transistor_s21_high_db", 2),
        ("Gain step, model (dB)", "model_gain_step_db", 2),
        ("Gain step, transistors (dB)", "transistor_gain_step_db", 2),
        ("NF high gain, model (dB)", "model_nf_high_db", 2),
        ("NF high gain, transistors (dB)", "transistor_nf_high_db", 2),
        ("NF low gain, model (dB)", "model_nf_low_db", 2),
        ("NF low gain, transistors (dB)", "transistor_nf_low_db", 2),
        ("Detector step, model (dB)", "model_detector_step_db", 2),
        ("Detector step, transistors (dB)", "transistor_detector_step_db", 2),
    ), figures, model_origin(model_run, figures))


def parameters_table(model_run) -> list[str]:
    figures = {corner: model_parameters(bench_folder(model_run, "model", corner))
               for corner in model_corners(model_run)}
    rows = []
    for name, (unit, scale) in MODEL_PARAMETERS.items():
        label = f"``{name}``" + (f" ({unit})" if unit else "")
        rows.append([label] + [number(figures[corner][name] * scale) if corner in figures else ABSENT
                               for corner in CORNERS])
    return rst_table(["Parameter", *CORNERS], rows, title=model_origin(model_run, figures))


def layout_table(run) -> list[str]:
    rows = []
    for cell in CELLS:
        width, height = cell_size(run, cell)
        rows.append([cell, f"{width:.1f} x {height:.1f}", f"{width * height:.0f}"])
    return rst_table(["Cell", "Size (um)", "Area (um2)"], rows, title=f"extracted GDS of run {shown(run)}")


def pins_table(gds_folder) -> list[str]:
    rows = []
    for cell in CELLS:
        for name, layer, box in cell_pins(Path(gds_folder) / f"{cell}.gds"):
            rows.append([cell, name, layer, f"{box.center().x:.2f}, {box.center().y:.2f}",
                         f"{box.width():.2f} x {box.height():.2f}"])
    return rst_table(["Cell", "Pin", "Layer", "Centre x, y (um)", "Pin box (um)"], rows,
                     title=f"pins of the GDS in {shown(gds_folder)}")


def inductor_table(amp, inductor) -> list[str]:
    rows = [[name, f"{henry:g}", f"{ohm:.2f}", f"{2 * math.pi * 5.775e9 * henry * 1e-9 / 10:.2f}"]
            for name, henry, ohm in inductors(amp, inductor)]
    return rst_table(["Inductor (each half)", "L (nH)", "DC resistance estimate (ohm)", "RF series loss (ohm)"],
                     rows, title=f"ind_q10 instances of {shown(amp)}")


def core_current_table(run) -> list[str]:
    rows = []
    for corner in CORNERS:
        folder = Path(run) / "spec" / "bias" / corner
        if not folder.is_dir():
            rows.append([corner] + [ABSENT] * len(CORE_CURRENTS))
            continue
        rows.append([corner] + [number(printed(folder / "run.log", name)) for name in CORE_CURRENTS])
    return rst_table(["Corner", "Core current (mA)", "DC resistance halved (mA)", "DC resistance doubled (mA)"],
                     rows, title=f"bias bench of run {shown(run)}")


def power_text(run, values: dict, record) -> list[str]:
    highest, crossing, commit = crossing_power(record)
    typical = values.get("power", {}).get("tt")
    if typical is None:
        raise RunError(f"{shown(run)}: no power row at tt")
    return textwrap.wrap(f"The supply power is {number(typical)} mW at tt in the run above (power row). Over the "
                         f"crossings of ``{shown(record)}`` (runs at commit {commit}), the highest is "
                         f"{number(highest)} mW, at {crossing}.", 100, break_on_hyphens=False,
                         break_long_words=False)


def source_text(run, model_run, report: dict) -> list[str]:
    model = "its own model bench" if model_run == run else f"``{shown(model_run)}``"
    corners = ", ".join(model_corners(model_run)) or "none"
    failed = ", ".join(report["failed"]) or "none"
    return textwrap.wrap(f"The tables and plots of this datasheet are generated by ``make plots RUN={shown(run)}"
            + ("" if model_run == run else f" MODEL_RUN={shown(model_run)}") + "``, which runs "
            "``doc/plots.py`` and ``doc/datasheet_tables.py``. The figures of the extracted cells, the schematic, "
            f"the RTL and the flow are from the signoff run ``{shown(run)}`` (signoff {report['version']}, verdict "
            f"{report['verdict']}, failed checks: {failed}), and the model figures from {model} (model bench at "
            f"{corners}). A corner that the run did not reach reads '{ABSENT}'.",
            100, break_on_hyphens=False, break_long_words=False)


# WRITING

def splice(text: str, name: str, lines: list[str]) -> str:
    pattern = re.compile(rf"^\.\. begin generated: {name}\n.*?^\.\. end generated: {name}\n", re.MULTILINE | re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"no single pair of marks for the generated block {name!r}")
    block = f".. begin generated: {name}\n\n" + "\n".join(lines) + f"\n\n.. end generated: {name}\n"
    return pattern.sub(lambda match: block, text)


def generate(run, model_run, rst, run_name: str = "", gds=ROOT / "build" / "gds",
             crossings=ROOT / "doc" / "crossings.rst", cards=ROOT / "model" / "cards") -> None:
    run, model_run = Path(run), Path(model_run)
    limits = tomllib.loads(read_text(ROOT / "signoff" / "lna.limits.toml"))["spec"]
    own = tomllib.loads(read_text(ROOT / "signoff" / "lna.toml")).get("spec", [])
    report = read_report(run)
    model_report = read_report(model_run) if model_run != run and (model_run / "report.json").exists() else None
    if model_run == run:
        model_report = report

    blocks = {
        "source": source_text(run, model_run, report),
        "characteristics": characteristics(limits + own, run, model_run, read_values(run), report, model_report),
        "states": states_table(run),
        "detector": detector_table(run),
        "linearity": linearity_table(model_run),
        "agreement": agreement_table(model_run),
        "parameters": parameters_table(model_run),
        "layout": layout_table(run),
        "pins": pins_table(gds),
        "inductors": inductor_table(ROOT / "cells" / "lna_amp.spice", ROOT / "cells" / "ind_q10.spice"),
        "core_current": core_current_table(run),
        "power": power_text(run, read_values(run), crossings),
    }
    write_cards(model_run, run_name, cards)
    text = read_text(rst)
    for name, lines in blocks.items():
        text = splice(text, name, lines)
    Path(rst).write_text(text)


def main() -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a signoff run")
    parser.add_argument("run", type=Path, help="signoff run directory, such as build/signoff/lna")
    parser.add_argument("--model-run", type=Path, help="run directory of the model bench (default: the run)")
    parser.add_argument("--rst", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--run-name", default="", help="what the run was, named in the model cards' first line")
    arguments = parser.parse_args()
    try:
        generate(arguments.run, arguments.model_run or arguments.run, arguments.rst, arguments.run_name)
    except Exception as error:
        print(f"datasheet_tables: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
