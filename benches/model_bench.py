import fcntl
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

# signoff starts the script from the project root, and Python puts only benches/ on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import noise_post  # noqa: E402
import sparam_post  # noqa: E402
from lna_meas import mixed_mode, network_from_raw, read_raw, value_at  # noqa: E402
from lna_meas.noise import ZERO_CELSIUS  # noqa: E402
from lna_meas.spectrum import (compression_point, dbm, intercept, settling_time_constant,  # noqa: E402
                               single_level_iip3, spectrum, two_tone)
from model import fit  # noqa: E402

CENTRE = 5.775e9  # Hz
FIT_BAND = (5.0e9, 6.6e9)  # Hz
SOURCE_RESISTANCE = 100.0  # ohm, differential
TONES = (5.75e9, 5.8e9)  # Hz, on the 50 MHz bins of the two-tone deck
RECORD = 20e-9  # s
DETECTOR_INPUT_DBM = -25.0
TWO_TONE_DBM = -30.0  # per tone, for the transistors' third-order term
MODEL_TWO_TONE_DBM = (-40.0, -37.5, -35.0, -32.5, -30.0)
COMPRESSION_DBM = (-40.0, *range(-30, -9))
DETECTOR_CURVE_DBM = tuple(float(level) for level in range(-40, -19))
NOISE_UNIT = 1e-9  # V/sqrt(Hz), calibration run
SQUARE_TAU = 1e-9  # s, the model's own averaging of the output square
SWEEP_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0)  # per tone, MODEL_SWEEP=full only
STEP_START = 10e-9 + math.floor(45e-9 * CENTRE + 0.5) / CENTRE  # s, as in model_detector.sp

MODEL_INSTANCE = ("ndut rf_inp rf_inn rf_outp rf_outn gain_hi det_out vdd vddd 0 itabi_lna_fit\n"
                  "rirefload iref 0 10k noisy=0\n")


class BenchError(RuntimeError):
    pass


def emf(power_dbm):
    # Open-circuit amplitude of a 100-ohm source with this available power
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (power_dbm / 10))


# DECKS

class Decks:
    def __init__(self, folder: Path, header: Path, netlist: Path):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.times = {}
        levels = []
        for name in ("lna_amp.spice", "lna_rf.spice"):
            text = (ROOT / "cells" / name).read_text()
            levels.append(re.sub(r"^\.include .*$", "", text, flags=re.MULTILINE | re.IGNORECASE))
        (folder / "levels.spice").write_text("\n".join(levels))

    def prepare(self, deck: str, model: bool = False, params: dict | None = None, control: str | None = None) -> str:
        text = (ROOT / "benches" / deck).read_text()
        title, _, body = text.partition("\n")
        body = body.replace(".include lna_fixtures.spice", f".include {ROOT / 'benches' / 'lna_fixtures.spice'}")
        body = body.replace(".include ../cells/ind_q10.spice\n", "")
        body = body.replace(".include ../cells/lna_rf.spice\n", "" if model else f".include {self.folder / 'levels.spice'}\n")
        if model:
            instance = re.compile(r"^xdut .*?lna_rf\n", re.MULTILINE | re.DOTALL)
            if len(instance.findall(body)) != 1:
                raise BenchError(f"{deck}: no single lna_rf instance to swap for the model")
            body = instance.sub(MODEL_INSTANCE + f".include {self.folder / 'model_params.spice'}\n", body)
        for name, value in (params or {}).items():
            body, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value!r}", body, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"{deck}: no .param {name} to set")
        if control is not None:
            body, count = re.subn(r"^\.control\n.*?^\.endc\n", control, body, flags=re.MULTILINE | re.DOTALL)
            if count != 1:
                raise BenchError(f"{deck}: no .control section to replace")
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}"

    def run(self, name: str, text: str) -> str:
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(text)
        with ngspice_slot():
            start = time.monotonic()
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
            self.times[name] = time.monotonic() - start
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        failed = re.search(r"^(Error|.*[Aa]borted|.*[Tt]imestep too small|.*no such vector|.*failed).*$",
                           log, re.MULTILINE)
        if result.returncode != 0 or failed:
            reason = failed.group(0) if failed else f"exit {result.returncode}"
            raise BenchError(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")
        return log


@contextmanager
def ngspice_slot():
    # Runs of several benches share the lock files in MODEL_SWEEP_SLOTS, one ngspice run per file.
    folder = os.environ.get("MODEL_SWEEP_SLOTS")
    if not folder:
        yield
        return
    slots = sorted(Path(folder).glob("slot_*"))
    if not slots:
        raise BenchError(f"no slot_* lock files in {folder}")
    while True:
        for path in slots:
            handle = path.open("a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(1.0)


def echoed(log: str, name: str) -> float:
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    if match is None:
        raise BenchError(f"the run printed no {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def write_model(folder: Path, parameters: dict) -> None:
    lines = [".model itabi_lna_fit itabi_lna"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    (folder / "model_params.spice").write_text("\n".join(lines) + "\n")


def tone_control(levels, emf_pairs, prefix: str) -> str:
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, (low, high) in enumerate(emf_pairs):
        lines += [f"alterparam emf_low = {low!r}", f"alterparam emf_high = {high!r}", "reset",
                  "save rf_outp rf_outn", "tran 9.765625p 25n 5n 9.765625p",
                  "let out = v(rf_outp) - v(rf_outn)", "linearize out", f"write {prefix}_{index}.raw out",
                  "destroy all"]
    lines.append(".endc\n")
    return "\n".join(lines)


def tone_spectrum(path: Path):
    plot = read_raw(path)
    return spectrum(plot["time"], plot["out"], RECORD)


# TRANSISTORS

def transistor_runs(decks: Decks, kelvin: float) -> dict:
    out = {}

    log = decks.run("macro_sparam", decks.prepare("model_macro_sparam.sp"))
    out["supply_ma"] = echoed(log, "supply_ma")
    out["macro"] = {state: mixed_mode(network_from_raw(read_raw(decks.folder / "macro_sparam" / f"macro_{state}.raw")))
                    for state in ("high", "low")}

    decks.run("sparam", decks.prepare("sparam.sp"))
    out["sparam"] = sparam_post.measure(decks.folder / "sparam")

    decks.run("noise", decks.prepare("noise.sp"))
    out["noise"] = noise_post.measure(decks.folder / "noise", kelvin)
    out["inoise"] = [centre_inoise(decks.folder / "noise", state) for state in ("high", "low")]

    # Output amplitudes at -25 dBm, from the S21 of the same fixture
    incident = emf(DETECTOR_INPUT_DBM) / 2
    amplitude_high = incident * 10 ** (out["sparam"]["s21_high_db"] / 20)
    amplitude_low = incident * 10 ** (out["sparam"]["s21_low_db"] / 20)
    log = decks.run("detector", decks.prepare("model_detector.sp", params={
        "amplitude_high": amplitude_high, "amplitude_low": amplitude_low}))
    plot = read_raw(decks.folder / "detector" / "detector.raw")
    out["detector"] = {
        "amplitude_high": amplitude_high, "amplitude_low": amplitude_low,
        "zero": echoed(log, "zero_v"),
        "level_high": echoed(log, "level_high_mv") / 1000, "level_low": echoed(log, "level_low_mv") / 1000,
        "tau": settling_time_constant(plot["time"], plot["v(det_out)"], STEP_START, 90e-9),
    }

    if full_sweep():
        out["sweep"] = transistor_sweep(decks)
        tones = out["sweep"][TWO_TONE_DBM]
        if isinstance(tones, str):
            raise BenchError(f"the fit's own level failed: {tones}")
    else:
        decks.run("twotone", decks.prepare("model_twotone.sp", params={
            "emf_low": emf(TWO_TONE_DBM), "emf_high": emf(TWO_TONE_DBM)}))
        tones = two_tone(tone_spectrum(decks.folder / "twotone" / "twotone.raw"), *TONES)
    out["iip3_single"] = single_level_iip3(TWO_TONE_DBM, tones)
    return out


# FULL SWEEP

def full_sweep() -> bool:
    mode = os.environ.get("MODEL_SWEEP", "")
    if mode not in ("", "full"):
        raise BenchError(f"MODEL_SWEEP={mode!r} is neither empty nor full")
    return mode == "full"


def level_name(level: float) -> str:
    return f"twotone_{'m' if level < 0 else 'p'}{abs(level):g}".replace(".", "p")


def transistor_sweep(decks: Decks) -> dict:
    # One run per level, in parallel. A failed level is kept as its error text, so that the
    # other levels are still measured and the record names it.
    # The fifth-order products sit on the bins next to the IM3 bins, so they show how far the
    # tones' own skirts reach there.
    low, high = TONES
    fifth = {}

    def one(level):
        name = level_name(level)
        try:
            decks.run(name, decks.prepare("model_twotone.sp", params={"emf_low": emf(level), "emf_high": emf(level)}))
            spec = tone_spectrum(decks.folder / name / "twotone.raw")
            fifth[level] = max(spec.at(3 * low - 2 * high), spec.at(3 * high - 2 * low))
            return two_tone(spec, *TONES)
        except Exception as error:
            return f"{name}: {type(error).__name__}: {error}"

    with ThreadPoolExecutor(max_workers=len(SWEEP_DBM)) as pool:
        results = list(pool.map(one, SWEEP_DBM))
    SWEEP_RECORD["transistors"] = [tone_record(level, result) for level, result in zip(SWEEP_DBM, results)]
    for entry in SWEEP_RECORD["transistors"]:
        if "error" not in entry:
            entry["fifth_dbm"] = float(dbm(fifth[entry["input_dbm"]], SOURCE_RESISTANCE))
    return dict(zip(SWEEP_DBM, results))


def tone_record(level: float, result) -> dict:
    if isinstance(result, str):
        return {"input_dbm": level, "error": result}
    return {"input_dbm": level,
            "fundamental_dbm": float(dbm(result.fundamental, SOURCE_RESISTANCE)),
            "intermod_dbm": float(dbm(result.intermod, SOURCE_RESISTANCE)),
            "lower_intermod_dbm": float(dbm(result.lower_intermod, SOURCE_RESISTANCE)),
            "upper_intermod_dbm": float(dbm(result.upper_intermod, SOURCE_RESISTANCE))}


SWEEP_RECORD: dict = {}


def centre_inoise(folder: Path, state: str) -> float:
    plot = read_raw(folder / f"noise_{state}.raw")
    return float(value_at(plot["frequency"], plot["inoise_spectrum"], CENTRE))


# FIT

def fit_linear(macro) -> dict:
    high, low = macro["high"], macro["low"]
    frequency = high.frequency
    if not np.array_equal(frequency, low.frequency):
        raise BenchError("the two gain states were swept over different frequencies")
    network = fit.fit_input(frequency, fit.impedance_from_reflection(high.sdd[:, 0, 0]), FIT_BAND)
    parameters = {"r_in": network.r, "l_in": network.l, "c_in": network.c,
                  "g_tank": network.g_tank, "c_tank": network.c_tank, "l_tank": network.l_tank}
    for state, mode in macro.items():
        output = fit.fit_output(frequency, fit.admittance_from_reflection(mode.sdd[:, 1, 1]), FIT_BAND)
        parameters[f"gm_{state}"] = fit.transconductance(value_at(frequency, mode.sdd[:, 1, 0], CENTRE),
                                                         CENTRE, network, output)
        parameters.update({f"g_out_{state}": output.g_shunt, f"c_out_{state}": output.c_shunt,
                           f"r_branch_{state}": output.r, f"l_branch_{state}": output.l,
                           f"c_branch_{state}": output.c})
    return parameters


def model_noise(decks: Decks, parameters: dict, name: str, density: float, kelvin: float):
    write_model(decks.folder, {**parameters, "noise_in": density})
    decks.run(name, decks.prepare("noise.sp", model=True))
    folder = decks.folder / name
    return [centre_inoise(folder, state) for state in ("high", "low")], noise_post.measure(folder, kelvin)


def model_two_tone(decks: Decks, parameters: dict, name: str, levels) -> list:
    write_model(decks.folder, parameters)
    pairs = [(emf(level), emf(level)) for level in levels]
    decks.run(name, decks.prepare("model_twotone.sp", model=True, control=tone_control(levels, pairs, "tones")))
    return [two_tone(tone_spectrum(decks.folder / name / f"tones_{index}.raw"), *TONES) for index in range(len(levels))]


def main() -> int:
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
            if not os.environ.get(key):
                raise BenchError(f"{key} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        decks = Decks(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + ZERO_CELSIUS
        full = full_sweep()
        if full:
            SWEEP_RECORD.update(corner=os.environ.get("SIGNOFF_CORNER", ""), netlist=os.environ["SIGNOFF_NETLIST"],
                                levels_dbm=list(SWEEP_DBM), fit_level_dbm=TWO_TONE_DBM)
        figures = bench(decks, kelvin)
    except Exception as error:
        print(f"model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        if SWEEP_RECORD:
            SWEEP_RECORD["error"] = f"{type(error).__name__}: {error}"
            write_sweep(folder)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if full:
        write_sweep(folder)
        failed = [entry["error"] for entry in SWEEP_RECORD["transistors"] + SWEEP_RECORD["model"] if "error" in entry]
        for error in failed:
            print(f"model_bench: {error}", file=sys.stderr)
        return 1 if failed else 0
    return 0


def write_sweep(folder: Path) -> None:
    (folder / "linearity.json").write_text(json.dumps(SWEEP_RECORD, indent=1) + "\n")


def bench(decks: Decks, kelvin: float) -> dict:
    transistors = transistor_runs(decks, kelvin)

    # LINEAR PART
    parameters = fit_linear(transistors["macro"])
    detector = transistors["detector"]
    det_gain, det_power = fit.detector_law(detector["amplitude_high"], detector["level_high"],
                                           detector["amplitude_low"], detector["level_low"])
    parameters.update({
        "i_supply": transistors["supply_ma"] / 1000,
        "det_zero": detector["zero"], "det_gain": det_gain, "det_power": det_power,
        "det_tau": max(detector["tau"] - SQUARE_TAU, 0.1e-9), "square_tau": SQUARE_TAU, "r_det": 1.0,
    })

    # NOISE
    # One source, fitted in the high-gain state
    baseline, _ = model_noise(decks, parameters, "model_noise_off", 0.0, kelvin)
    unit_run, _ = model_noise(decks, parameters, "model_noise_unit", NOISE_UNIT, kelvin)
    parameters["noise_in"] = fit.noise_densities(baseline[:1], unit_run[:1], transistors["inoise"][:1], NOISE_UNIT)[0]
    _, model_nf = model_noise(decks, parameters, "model_noise", parameters["noise_in"], kelvin)

    # THIRD-ORDER TERM
    # A first guess from the macro's own gate transfer, then one trial run at the transistors'
    # level to take in the fixture, and the coefficient scaled to meet their estimate.
    network = fit.InputNetwork(*(parameters[name] for name in ("r_in", "l_in", "c_in", "g_tank", "c_tank", "l_tank")))
    gate_gain = complex(np.mean(fit.gate_transfer(np.array(TONES), network)))
    guess = fit.cubic_for_intercept(transistors["iip3_single"], gate_gain)
    parameters["k3"], parameters["i_limit"] = fit.split_cubic(guess, parameters["gm_high"])
    trial = model_two_tone(decks, parameters, "model_trial", [TWO_TONE_DBM])[0]
    total = fit.rescale_cubic(guess, single_level_iip3(TWO_TONE_DBM, trial), transistors["iip3_single"])
    parameters["k3"], parameters["i_limit"] = fit.split_cubic(total, parameters["gm_high"])

    # MODEL RUNS
    write_model(decks.folder, parameters)
    decks.run("model_sparam", decks.prepare("sparam.sp", model=True))
    model_sparam = sparam_post.measure(decks.folder / "model_sparam")

    sweep = model_two_tone(decks, parameters, "model_iip3", MODEL_TWO_TONE_DBM)
    result = intercept(MODEL_TWO_TONE_DBM,
                       [dbm(tones.fundamental, SOURCE_RESISTANCE) for tones in sweep],
                       [dbm(tones.intermod, SOURCE_RESISTANCE) for tones in sweep])

    write_model(decks.folder, parameters)
    pairs = [(emf(level), 0.0) for level in COMPRESSION_DBM]
    decks.run("model_p1db", decks.prepare("model_twotone.sp", model=True,
                                          control=tone_control(COMPRESSION_DBM, pairs, "tone")))
    output = []
    for index in range(len(COMPRESSION_DBM)):
        tone = tone_spectrum(decks.folder / "model_p1db" / f"tone_{index}.raw")
        tone.check_coherent([TONES[0]])
        output.append(dbm(tone.at(TONES[0]), SOURCE_RESISTANCE))
    p1db = compression_point(COMPRESSION_DBM, output)
    if full_sweep():
        SWEEP_RECORD.update(p1db_in_dbm=p1db, k3=parameters["k3"], i_limit=parameters["i_limit"],
                            transistor_iip3_single_dbm=transistors["iip3_single"])
        try:
            results = model_two_tone(decks, parameters, "model_sweep", SWEEP_DBM)
        except Exception as error:
            results = [f"model_sweep: {type(error).__name__}: {error}"] * len(SWEEP_DBM)
        SWEEP_RECORD["model"] = [tone_record(level, result) for level, result in zip(SWEEP_DBM, results)]

    log = decks.run("model_detector", decks.prepare("detector.sp", model=True, control=DETECTOR_CONTROL))
    model_step = 10 * math.log10(echoed(log, "level_high_mv") / echoed(log, "level_low_mv"))

    write_parameters(decks.folder, parameters)
    write_curves(decks.folder, parameters, model_sparam, sweep, result, log)
    transistor_step = 10 * math.log10(detector["level_high"] / detector["level_low"])
    figures = {
        "s21_error_db": abs(model_sparam["s21_high_db"] - transistors["sparam"]["s21_high_db"]),
        "iip3_dbm": result.iip3_dbm,
        "p1db_in_dbm": p1db,
        "model_s21_high_db": model_sparam["s21_high_db"],
        "transistor_s21_high_db": transistors["sparam"]["s21_high_db"],
        "model_gain_step_db": model_sparam["gain_step_db"],
        "transistor_gain_step_db": transistors["sparam"]["gain_step_db"],
        "model_nf_high_db": model_nf["nf_high_db"],
        "transistor_nf_high_db": transistors["noise"]["nf_high_db"],
        "model_nf_low_db": model_nf["nf_low_db"],
        "transistor_nf_low_db": transistors["noise"]["nf_low_db"],
        "model_detector_step_db": model_step,
        "transistor_detector_step_db": transistor_step,
        "transistor_iip3_single_dbm": transistors["iip3_single"],
        "model_iip3_single_dbm": single_level_iip3(MODEL_TWO_TONE_DBM[-1], sweep[-1]),
    }
    for name, seconds in decks.times.items():
        figures[f"{name}_run_s"] = seconds
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    return figures


def write_parameters(folder: Path, parameters: dict) -> None:
    lines = [f"{name} {value:.6g}" for name, value in parameters.items()]
    (folder / "model_parameters.txt").write_text("\n".join(lines) + "\n")


def write_curves(folder: Path, parameters: dict, model_sparam: dict, sweep, result, detector_log: str) -> None:
    # The detector curve is the fitted law at the model's small-signal S21, so it leaves out
    # the compression of the transconductance. The transient levels at -25 dBm are kept beside it.
    def level_mv(power_dbm, s21_db):
        amplitude = emf(power_dbm) / 2 * 10 ** (s21_db / 20)
        return 1000 * parameters["det_gain"] * amplitude ** parameters["det_power"]

    curves = {
        "two_tone": {
            "tones_hz": list(TONES),
            "input_dbm": list(MODEL_TWO_TONE_DBM),
            "fundamental_dbm": [float(dbm(tones.fundamental, SOURCE_RESISTANCE)) for tones in sweep],
            "intermod_dbm": [float(dbm(tones.intermod, SOURCE_RESISTANCE)) for tones in sweep],
            "iip3_dbm": result.iip3_dbm,
            "gain_db": result.gain_db,
        },
        "detector": {
            "input_dbm": list(DETECTOR_CURVE_DBM),
            "level_high_mv": [level_mv(level, model_sparam["s21_high_db"]) for level in DETECTOR_CURVE_DBM],
            "level_low_mv": [level_mv(level, model_sparam["s21_low_db"]) for level in DETECTOR_CURVE_DBM],
            "transient_input_dbm": DETECTOR_INPUT_DBM,
            "transient_level_high_mv": echoed(detector_log, "level_high_mv"),
            "transient_level_low_mv": echoed(detector_log, "level_low_mv"),
        },
    }
    (folder / "model_curves.json").write_text(json.dumps(curves, indent=1) + "\n")


DETECTOR_CONTROL = """.control
set num_threads=1
save det_out
tran 8p 100n 0 16p
meas tran v0 avg v(det_out) from=5n to=10n
meas tran vh avg v(det_out) from=50n to=55n
meas tran vl avg v(det_out) from=95n to=100n
let level_high = (vh - v0)*1000
let level_low = (vl - v0)*1000
echo "level_high_mv = $&level_high"
echo "level_low_mv = $&level_low"
.endc
"""


if __name__ == "__main__":
    sys.exit(main())
