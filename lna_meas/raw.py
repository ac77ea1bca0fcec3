import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.utils.detect_encoding import EncodingDetectError
from spicelib.raw.raw_classes import SpiceReadException


class RawFileError(ValueError):
    pass


@dataclass
class RawPlot:
    source: str
    title: str
    plotname: str
    is_complex: bool
    vectors: dict[str, np.ndarray] = field(default_factory=dict)
    kinds: dict[str, str] = field(default_factory=dict)

    def __getitem__(self, name: str) -> np.ndarray:
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise RawFileError(f"{self.source}: no vector {name!r} (vectors: {known})")
        return self.vectors[name]


# READING
# spicelib parses the file. It accepts a few damaged files without a word (a cut last number,
# extra values, a wrong variable count, nan), so those are checked here before and after.

POINT_LINE = re.compile(r"^\s*\d+\s", re.MULTILINE)


def read_raw(path, plotname: str | None = None) -> RawPlot:
    path = Path(path)
    text = _read_text(path)
    blocks = _split_plots(text, path)

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = [_convert(plot, block, path) for plot, block in zip(raw.plots, blocks, strict=True)]
    except RawFileError:
        raise
    except (SpiceReadException, EncodingDetectError, ValueError, IndexError, KeyError) as error:
        if "end of file encountered too early" in str(error):
            raise RawFileError(f"{path}: truncated ({error})") from None
        raise RawFileError(f"{path}: cannot read: {error}") from None

    if plotname is not None:
        chosen = [plot for plot in plots if plot.plotname == plotname]
        if not chosen:
            names = ", ".join(repr(plot.plotname) for plot in plots)
            raise RawFileError(f"{path}: no plot named {plotname!r} (plots: {names})")
        return chosen[0]
    if len(plots) > 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, name the one to read")
    return plots[0]


def _read_text(path: Path) -> str:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: not a text file (binary raw files are not read, use 'set filetype=ascii')") from None
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None

    if not text.strip():
        raise RawFileError(f"{path}: empty file")
    if not text.startswith("Title:"):
        raise RawFileError(f"{path}: does not start with a 'Title:' line")
    # A cut-off write leaves the last line open and its last number can still parse.
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated, the last line is incomplete")
    return text


def _split_plots(text: str, path: Path) -> list[str]:
    blocks = ["Title:" + block for block in text.split("Title:")[1:]]
    for block in blocks:
        header, values_mark, values = block.partition("\nValues:\n")
        if re.search(r"^Binary:", header, re.MULTILINE):
            raise RawFileError(f"{path}: binary raw file, write it with 'set filetype=ascii'")
        if not values_mark:
            raise RawFileError(f"{path}: no 'Values:' section (truncated file?)")
        for key in ("No. Variables", "No. Points"):
            if _header_count(block, key, path) < 1:
                raise RawFileError(f"{path}: '{key}' is zero, nothing to read")
    return blocks


def _header_count(block: str, key: str, path: Path) -> int:
    match = re.search(rf"^{re.escape(key)}:\s*(\S+)", block, re.MULTILINE)
    if match is None:
        raise RawFileError(f"{path}: header has no '{key}:' line")
    try:
        return int(match.group(1))
    except ValueError:
        raise RawFileError(f"{path}: '{key}: {match.group(1)}' is not a count") from None


def _convert(plot, block: str, path: Path) -> RawPlot:
    variable_count = _header_count(block, "No. Variables", path)
    point_count = _header_count(block, "No. Points", path)
    names = list(plot.get_trace_names())
    if len(names) != variable_count:
        raise RawFileError(f"{path}: header gives {variable_count} variables but lists {len(names)}")

    # ngspice starts every point with its index on a line of its own
    listed = len(POINT_LINE.findall(block.partition("\nValues:\n")[2]))
    if listed > point_count:
        raise RawFileError(f"{path}: more values than the {point_count} points in the header")

    is_complex = "complex" in plot.flags
    vectors = {}
    kinds = {}
    for name in names:
        trace = plot.get_trace(name)
        vector = np.asarray(trace.get_wave(0))
        if len(vector) != point_count:
            raise RawFileError(f"{path}: truncated, {name} holds {len(vector)} of {point_count} points")
        if not np.all(np.isfinite(vector)):
            point = int(np.flatnonzero(~np.isfinite(vector))[0])
            raise RawFileError(f"{path}: point {point}, {name}: value {vector[point]} is not finite")
        # ngspice writes the frequency scale of a complex plot with a zero imaginary part
        if trace.whattype == "frequency":
            vector = vector.real.copy()
        elif not is_complex:
            vector = vector.real.astype(float)
        vectors[name] = vector
        kinds[name] = trace.whattype

    title = re.search(r"^Title:\s*(.*)$", block, re.MULTILINE).group(1).strip()
    return RawPlot(str(path), title, plot.get_plot_name(), is_complex, vectors, kinds)


# WRITING

def write_raw(path, vectors: dict[str, np.ndarray], plotname: str, title: str = "lna_meas",
              kinds: dict[str, str] | None = None) -> None:
    kinds = kinds or {}
    names = list(vectors)
    arrays = [np.asarray(vectors[name]) for name in names]
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        raise ValueError("vectors differ in length")
    is_complex = any(np.iscomplexobj(array) for array in arrays)

    def number(value) -> str:
        if is_complex:
            value = complex(value)
            return f"{value.real:.15e},{value.imag:.15e}"
        return f"{float(value):.15e}"

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {lengths.pop()}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "frequency" if name == "frequency" else "notype")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(len(arrays[0])):
        lines.append(f" {point}\t{number(arrays[0][point])}")
        lines.extend(f"\t{number(array[point])}" for array in arrays[1:])
        lines.append("")

    Path(path).write_text("\n".join(lines) + "\n")
