import argparse
import io
import os
import shutil
import sys
import tempfile
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_tables import (CELLS, CORNERS, ROOT, RunError, bench_folder, detector_levels,  # noqa: E402
                              model_corners, model_curves, model_figures, netlist_label, run_kelvin, shown,
                              view)

import noise_post  # noqa: E402
import sparam_post  # noqa: E402
from lna_meas import db20, mixed_mode, network_from_raw, noise_figure_db, read_raw  # noqa: E402

BAND_GHZ = tuple(edge / 1e9 for edge in sparam_post.BAND)
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
STATE_STYLES = {"high": "-", "low": "--"}
DPI = 100


def save(figure, path: Path) -> None:
    # A palette of 64 colours keeps each picture near 20 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def heading(figure, *lines: str) -> None:
    wrapped = [part for line in lines for part in textwrap.wrap(line, 90)]
    figure.suptitle("\n".join(wrapped), fontsize=9)


def shade_band(axes) -> None:
    axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)


# S-PARAMETERS

def plot_sparam(run: Path, corner: str, output: Path) -> None:
    folder = bench_folder(run, "sparam", corner)
    figure, panels = plt.subplots(1, 3, figsize=(10, 3.6), layout="constrained")
    for state in sparam_post.STATES:
        mode = mixed_mode(network_from_raw(read_raw(folder / f"sparam_{state}.raw")))
        frequency = mode.frequency / 1e9
        curves = {"S21": mode.sdd[:, 1, 0], "S11": mode.sdd[:, 0, 0], "S22": mode.sdd[:, 1, 1]}
        for axes, (name, values) in zip(panels, curves.items()):
            axes.plot(frequency, db20(values), STATE_STYLES[state], color="black", label=f"{state} gain")
            axes.set_title(f"differential {name}")
    for axes in panels:
        shade_band(axes)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("dB")
        axes.set_xlim(frequency[0], frequency[-1])
        axes.grid(alpha=0.3)
    panels[0].legend()
    panels[1].set_ylim(top=0)
    panels[2].set_ylim(top=0)
    heading(figure, f"sparam bench at {corner}, {netlist_label(folder)}", f"run {shown(run)}")
    save(figure, output / "sparam.png")


# NOISE FIGURE

def plot_noise(run: Path, output: Path) -> None:
    figure, axes = plt.subplots(figsize=(6.4, 4.2), layout="constrained")
    labels = set()
    for corner in CORNERS:
        folder = bench_folder(run, "noise", corner)
        kelvin = run_kelvin(folder)
        labels.add(netlist_label(folder))
        for state in noise_post.STATES:
            plot = read_raw(folder / f"noise_{state}.raw")
            nf = noise_figure_db(plot["inoise_spectrum"], kelvin, noise_post.SOURCE_RESISTANCE)
            axes.plot(plot["frequency"] / 1e9, nf, STATE_STYLES[state], marker="o", markersize=3,
                      color=CORNER_COLOURS[corner], label=f"{corner}, {state} gain")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB), source at 290 K")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    heading(figure, f"noise bench at {', '.join(CORNERS)}, {'; '.join(sorted(labels))}", f"run {shown(run)}")
    save(figure, output / "noise.png")


# MODEL LINEARITY

def plot_two_tone(model_run: Path, corner: str, output: Path) -> None:
    folder = bench_folder(model_run, "model", corner)
    sweep = model_curves(folder)["two_tone"]
    transistors = model_figures(model_run, corner)["transistor_iip3_dbm"]
    levels = np.array(sweep["input_dbm"])
    iip3, gain = sweep["iip3_dbm"], sweep["gain_db"]

    figure, axes = plt.subplots(figsize=(6.4, 4.8), layout="constrained")
    axes.plot(levels, sweep["fundamental_dbm"], "o", color="black", label="fundamental, model")
    axes.plot(levels, sweep["intermod_dbm"], "s", color="tab:red", label="IM3, model")
    # Slope-1 and slope-3 lines as the intercept fit draws them, run on to where they meet
    span = np.linspace(levels[0], iip3 + 3, 50)
    axes.plot(span, span + gain, ":", color="black")
    axes.plot(span, 3 * (span - iip3) + iip3 + gain, ":", color="tab:red")
    axes.plot([iip3], [iip3 + gain], "x", color="black", markersize=9)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, iip3 + gain), textcoords="offset points", xytext=(-90, 8))
    axes.axvline(transistors, color="tab:blue", linewidth=1,
                 label=f"transistors' IIP3 at -35 and -30 dBm: {transistors:.1f} dBm")
    axes.set_xlabel("input power per tone (dBm)")
    axes.set_ylabel("output power per tone, 100 ohm (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    tones = " and ".join(f"{tone / 1e9:g}" for tone in sweep["tones_hz"])
    heading(figure, f"model bench at {corner}, two tones at {tones} GHz, high gain",
            view(model_run, "model", corner), f"run {shown(model_run)}")
    save(figure, output / "two_tone.png")


# DETECTOR

def plot_detector(run: Path, model_run: Path, corner: str, output: Path) -> None:
    model_folder = bench_folder(model_run, "model", corner)
    curve = model_curves(model_folder)["detector"]
    measured = detector_levels(run, corner)
    transistor_label = netlist_label(bench_folder(run, "detector", corner))

    figure, axes = plt.subplots(figsize=(6.4, 4.8), layout="constrained")
    for state in ("high", "low"):
        colour = "black" if state == "high" else "tab:red"
        axes.semilogy(curve["input_dbm"], curve[f"level_{state}_mv"], STATE_STYLES[state], color=colour,
                      label=f"{state} gain, model's fitted law")
        axes.semilogy([curve["transient_input_dbm"]], [curve[f"transient_level_{state}_mv"]], "o",
                      mfc="none", color=colour, label=f"{state} gain, model transient")
        axes.semilogy([-25.0], [measured[f"{state}_level_mv"]], "x", color=colour, markersize=9,
                      label=f"{state} gain, detector bench")
    axes.set_xlabel("input power (dBm), 5.775 GHz")
    axes.set_ylabel("det_out above its no-signal level (mV)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    heading(figure, f"detector transfer at {corner}",
            f"{view(model_run, 'model', corner)}, run {shown(model_run)}",
            f"detector bench on {transistor_label}, run {shown(run)}")
    save(figure, output / "detector.png")


# LAYOUT

def plot_layout(gds: Path, output: Path) -> None:
    import klayout.db
    import klayout.lay

    if not gds.is_file():
        raise RunError(f"{shown(gds)}: no such file, run make layout")
    layers = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not layers.is_file():
        raise RunError(f"{layers}: no layer properties, is PDK_ROOT set?")

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.box()

    layout = klayout.db.Layout()
    layout.read(str(gds))
    cell = layout.top_cells()[0].dbbox()
    width = 640
    height = max(int(width * box.height() / box.width()), 120)
    with tempfile.TemporaryDirectory() as folder:
        picture = Path(folder) / "view.png"
        view.save_image(str(picture), width, height)
        image = plt.imread(picture)

    figure, axes = plt.subplots(figsize=(width / DPI + 0.8, height / DPI + 0.9), layout="constrained")
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
    axes.set_xlabel("um")
    axes.set_title(f"{gds.stem}, {cell.width():.1f} x {cell.height():.1f} um, drawn cell {shown(gds)}",
                   fontsize=9)
    save(figure, output / f"layout_{gds.stem}.png")


def main() -> int:
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run")
    parser.add_argument("run", type=Path, help="signoff run directory, such as build/signoff/lna")
    parser.add_argument("--model-run", type=Path, help="run directory of the model bench (default: the run)")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img")
    arguments = parser.parse_args()
    model_run = arguments.model_run or arguments.run
    try:
        if arguments.corner not in model_corners(model_run):
            raise RunError(f"{shown(model_run)}: no model bench at {arguments.corner}")

        # Every picture is drawn first, so that a failed input leaves the old set whole
        with tempfile.TemporaryDirectory() as folder:
            drawn = Path(folder)
            plot_sparam(arguments.run, arguments.corner, drawn)
            plot_noise(arguments.run, drawn)
            plot_two_tone(model_run, arguments.corner, drawn)
            plot_detector(arguments.run, model_run, arguments.corner, drawn)
            for cell in CELLS:
                plot_layout(arguments.gds / f"{cell}.gds", drawn)

            arguments.output.mkdir(parents=True, exist_ok=True)
            for picture in sorted(drawn.glob("*.png")):
                shutil.copy(picture, arguments.output / picture.name)
                print(f"wrote {shown(arguments.output / picture.name)} ({picture.stat().st_size // 1024} kB)")
    except Exception as error:
        print(f"plots: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
