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
from lna_meas.spectrum import (FLOOR_UNDER_IM3_DB, SpectrumError, TwoTone, compression_point, dbm,  # noqa: E402
                               fixed_step_record, intercept, settling_time_constant, single_level_iip3,
                               spectrum, two_tone)
from model import fit  # noqa: E402

CENTRE = 5.775e9  # Hz
FIT_BAND = (5.0e9, 6.6e9)  # Hz
SOURCE_RESISTANCE = 100.0  # ohm, differential
TONES = (5.75e9, 5.8e9)  # Hz, on the 50 MHz bins of the two-tone record
STEP = 9.765625e-12  # s, every transient of the bench runs at this fixed step
SETTLE = 20e-9  # s, before each record
RECORD = 20e-9  # s, two tones
SINGLE_RECORD = 10e-9  # s, 58 periods of the single tone
SINGLE_TONE = TONES[1]  # Hz, compression runs
WINDOW_DBM = (-35.0, -30.0)  # per tone, the transistors' two-tone levels that the fit uses
SINGLE_DBM = (-20.0, -15.0)  # the transistors' compression run
SHARES = (0.05, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)  # of the third-order term in the soft limit, tried on compression
MODEL_TWO_TONE_DBM = (-40.0, -37.5, -35.0, -32.5, -30.0)
COMPRESSION_DBM = (-40.0, *range(-30, -9))
DETECTOR_INPUT_DBM = -25.0
DETECTOR_EXTRA_DBM = (-22.0, -29.0)  # high gain, beside -25 dBm in both states
DETECTOR_CURVE_DBM = tuple(float(level) for level in range(-40, -19))
NOISE_UNIT = 1e-9  # V/sqrt(Hz), calibration run
SWEEP_DBM = (-45.0, -40.0, -35.0, -30.0, -25.0)  # per tone, MODEL_SWEEP=full only
TRANSIENT_JOBS = 2  # transistor transients at once, beside the bench's other runs
STEP_START = 10e-9 + math.floor(45e-9 * CENTRE + 0.5) / CENTRE  # s, as in model_detector.sp

# Kept at fixed values because neither can move a figure. square_tau leaves 1.4 % of ripple at
# twice the carrier ahead of det_tau, and the fit takes it out of det_tau, so the settling it
# adds is fitted. det_out drives the tester's 1 Mohm and 50 pF, so r_det moves the level by
# 1 ppm and adds 50 ps to a settling of tens of ns.
SQUARE_TAU = 1e-9  # s
R_DET = 1.0  # ohm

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


def tone_control(emf_pairs, prefix: str, record: float = RECORD) -> str:
    # The step is held at tmax and trtol is raised, so that error control never cuts it. Left
    # to error control, the step followed the 50 MHz beat and modulated the gain at exactly the
    # IM3 offset. Nothing is linearized: the record must hold its own points, see tone_spectrum.
    stop = SETTLE + record + STEP
    lines = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, (low, high) in enumerate(emf_pairs):
        lines += [f"alterparam emf_low = {low!r}", f"alterparam emf_high = {high!r}", "reset",
                  "option method=trap trtol=1e6", "save rf_outp rf_outn",
                  f"tran {STEP!r} {stop!r} {SETTLE!r} {STEP!r}",
                  "let out = v(rf_outp) - v(rf_outn)", f"write {prefix}_{index}.raw out", "destroy all"]
    lines.append(".endc\n")
    return "\n".join(lines)


def tone_spectrum(path: Path, record: float = RECORD):
    plot = read_raw(path)
    time, values = fixed_step_record(plot["time"], plot["out"], STEP, record)
    return spectrum(time, values, record)


def single_tone_dbm(path: Path) -> float:
    tone = tone_spectrum(path, SINGLE_RECORD)
    tone.check_coherent([SINGLE_TONE])
    return float(dbm(tone.at(SINGLE_TONE), SOURCE_RESISTANCE))


def upper_tone_dbm(tones: TwoTone) -> float:
    return float(dbm(tones.upper_tone, SOURCE_RESISTANCE))


# TRANSISTORS

def macro_runs(decks: Decks) -> tuple[dict, float]:
    # Both states at the macro's own pins, and the supply current of the same run
    log = decks.run("macro_sparam", decks.prepare("model_macro_sparam.sp"))
    macro = {state: mixed_mode(network_from_raw(read_raw(decks.folder / "macro_sparam" / f"macro_{state}.raw")))
             for state in ("high", "low")}
    return macro, echoed(log, "supply_ma")


def linear_runs(decks: Decks, kelvin: float) -> dict:
    out = {}

    out["macro"], out["supply_ma"] = macro_runs(decks)

    decks.run("sparam", decks.prepare("sparam.sp"))
    out["sparam"] = sparam_post.measure(decks.folder / "sparam")

    decks.run("noise", decks.prepare("noise.sp"))
    out["noise"] = noise_post.measure(decks.folder / "noise", kelvin)
    out["inoise"] = [centre_inoise(decks.folder / "noise", state) for state in ("high", "low")]

    # Output amplitudes from the S21 of the same fixture
    gains = {name: 10 ** (out["sparam"][f"s21_{name}_db"] / 20) for name in ("high", "low")}
    amplitudes = {"amplitude_high": emf(DETECTOR_INPUT_DBM) / 2 * gains["high"],
                  "amplitude_low": emf(DETECTOR_INPUT_DBM) / 2 * gains["low"],
                  "amplitude_3": emf(DETECTOR_EXTRA_DBM[0]) / 2 * gains["high"],
                  "amplitude_4": emf(DETECTOR_EXTRA_DBM[1]) / 2 * gains["high"]}
    log = decks.run("detector", decks.prepare("model_detector.sp", params=amplitudes))
    plot = read_raw(decks.folder / "detector" / "detector.raw")
    first = plot["time"] <= 100e-9
    out["detector"] = {
        "amplitudes": list(amplitudes.values()),
        "levels": [echoed(log, f"level_{name}_mv") / 1000 for name in ("high", "low", "3", "4")],
        "zero": echoed(log, "zero_v"),
        "tau": settling_time_constant(plot["time"][first], plot["v(det_out)"][first], STEP_START, 90e-9),
    }
    return out


def transistor_two_tone(decks: Decks, level: float) -> TwoTone:
    name = level_name(level)
    decks.run(name, decks.prepare("model_twotone.sp", control=tone_control([(emf(level), emf(level))], "tones")))
    return two_tone(tone_spectrum(decks.folder / name / "tones_0.raw"), *TONES)


def transistor_tone(decks: Decks, level: float) -> float:
    name = level_name(level, "tone")
    decks.run(name, decks.prepare("model_twotone.sp", control=tone_control([(0.0, emf(level))], "tone",
                                                                            SINGLE_RECORD)))
    return single_tone_dbm(decks.folder / name / "tone_0.raw")


def window_checked(levels, tones: list, who: str):
    # The intercept of the slope-1 and slope-3 lines over these levels, where the fifth order
    # lies far enough under the IM3
    for level, result in zip(levels, tones):
        if result.fifth_under_im3_db < FLOOR_UNDER_IM3_DB:
            raise BenchError(f"{who} at {level:g} dBm: fifth order only {result.fifth_under_im3_db:.1f} dB "
                             f"under the IM3, the level is outside the weak region")
    return intercept(levels, [dbm(result.fundamental, SOURCE_RESISTANCE) for result in tones],
                     [dbm(result.intermod, SOURCE_RESISTANCE) for result in tones])


# FULL SWEEP

def full_sweep() -> bool:
    mode = os.environ.get("MODEL_SWEEP", "")
    if mode not in ("", "full"):
        raise BenchError(f"MODEL_SWEEP={mode!r} is neither empty nor full")
    return mode == "full"


def level_name(level: float, kind: str = "twotone") -> str:
    return f"{kind}_{'m' if level < 0 else 'p'}{abs(level):g}".replace(".", "p")


def tone_record(level: float, result) -> dict:
    if isinstance(result, str):
        return {"input_dbm": level, "error": result}
    return {"input_dbm": level,
            "fundamental_dbm": float(dbm(result.fundamental, SOURCE_RESISTANCE)),
            "intermod_dbm": float(dbm(result.intermod, SOURCE_RESISTANCE)),
            "lower_intermod_dbm": float(dbm(result.lower_intermod, SOURCE_RESISTANCE)),
            "upper_intermod_dbm": float(dbm(result.upper_intermod, SOURCE_RESISTANCE)),
            "fifth_dbm": float(dbm(result.fifth, SOURCE_RESISTANCE)),
            "floor_dbm": float(dbm(result.floor, SOURCE_RESISTANCE))}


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
    decks.run(name, model_deck(decks, {**parameters, "noise_in": density}, name, "noise.sp"))
    folder = decks.folder / name
    return [centre_inoise(folder, state) for state in ("high", "low")], noise_post.measure(folder, kelvin)


def model_deck(decks: Decks, parameters: dict, name: str, deck: str, control: str | None = None) -> str:
    # Each model run reads its own parameter file, so that runs with other parameters can go at once
    folder = decks.folder / name
    folder.mkdir(exist_ok=True)
    write_model(folder, parameters)
    text = decks.prepare(deck, model=True, control=control)
    return text.replace(str(decks.folder / "model_params.spice"), str(folder / "model_params.spice"))


def model_two_tone(decks: Decks, parameters: dict, name: str, levels) -> list:
    pairs = [(emf(level), emf(level)) for level in levels]
    decks.run(name, model_deck(decks, parameters, name, "model_twotone.sp", tone_control(pairs, "tones")))
    return [two_tone(tone_spectrum(decks.folder / name / f"tones_{index}.raw"), *TONES) for index in range(len(levels))]


def model_tones(decks: Decks, parameters: dict, name: str, levels) -> list:
    pairs = [(0.0, emf(level)) for level in levels]
    decks.run(name, model_deck(decks, parameters, name, "model_twotone.sp", tone_control(pairs, "tone", SINGLE_RECORD)))
    return [single_tone_dbm(decks.folder / name / f"tone_{index}.raw") for index in range(len(levels))]


def gain_drops(reference: TwoTone, reference_dbm: float, outputs, levels) -> list:
    # Single-tone gain below the small-signal gain of the upper tone in the lowest two-tone run
    small_signal = upper_tone_dbm(reference) - reference_dbm
    return [small_signal - (output - level) for output, level in zip(outputs, levels)]


def window_iip3(decks: Decks, parameters: dict, name: str) -> float:
    return window_checked(WINDOW_DBM, model_two_tone(decks, parameters, name, WINDOW_DBM), "model").iip3_dbm


def third_order(decks: Decks, parameters: dict, target_iip3: float, target_drops) -> dict:
    # A first guess from the macro's own gate transfer, rescaled once over the window at an even
    # share. At each share of the soft limit the total is then rescaled until the model's
    # intercept over the window meets the transistors', and the model's compression is run. The
    # share is fitted to the transistors' compression, its total taken between those of the
    # shares around it, and the total rescaled once more over the window.
    network = fit.InputNetwork(*(parameters[name] for name in ("r_in", "l_in", "c_in", "g_tank", "c_tank", "l_tank")))
    gate_gain = complex(np.mean(fit.gate_transfer(np.array(TONES), network)))
    guess = fit.cubic_for_intercept(target_iip3, gate_gain)
    gm = parameters["gm_high"]

    def with_share(total, share):
        k3, i_limit = fit.split_cubic(total, gm, share)
        return {**parameters, "k3": k3, "i_limit": i_limit}

    guess = fit.rescale_cubic(guess, window_iip3(decks, with_share(guess, 0.5), "model_trial"), target_iip3)

    def at_share(share):
        # A hard limit can leave the weak region at -30 dBm. Such a share is left out of the fit.
        name = f"model_share_{round(100 * share):03d}"
        try:
            trial = window_iip3(decks, with_share(guess, share), f"{name}_trial")
        except (BenchError, SpectrumError):
            return None
        total = fit.rescale_cubic(guess, trial, target_iip3)
        model = with_share(total, share)
        reference = model_two_tone(decks, model, f"{name}_reference", WINDOW_DBM[:1])[0]
        drops = gain_drops(reference, WINDOW_DBM[0], model_tones(decks, model, name, SINGLE_DBM), SINGLE_DBM)
        return total, drops

    with ThreadPoolExecutor(max_workers=TRANSIENT_JOBS + 1) as pool:
        runs = list(pool.map(at_share, SHARES))
    usable = 0
    while usable < len(runs) and runs[usable] is not None:
        usable += 1
    if usable < 2 or any(run is not None for run in runs[usable:]):
        weak = [share for share, run in zip(SHARES, runs) if run is not None]
        raise BenchError(f"the model stays in the weak region at -30 dBm only at shares {weak}, "
                         f"not at the lowest two and the shares between")
    shares, runs = SHARES[:usable], runs[:usable]
    share = fit.fit_share(shares, [drops for _, drops in runs], target_drops).share
    total = -math.exp(np.interp(share, shares, [math.log(-total) for total, _ in runs]))

    check = window_iip3(decks, with_share(total, share), "model_rescale")
    total = fit.rescale_cubic(total, check, target_iip3)
    return {"parameters": with_share(total, share), "share": share, "total": total, "shares_run": usable}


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
                                levels_dbm=list(SWEEP_DBM), fit_levels_dbm=list(WINDOW_DBM))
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
    # TRANSISTORS
    # The transients go first, and the linear runs and their fits beside them
    full = full_sweep()
    levels = SWEEP_DBM if full else WINDOW_DBM
    # A failed linear run cancels the transients that have not started
    pool = ThreadPoolExecutor(max_workers=TRANSIENT_JOBS)
    try:
        pending = {level: pool.submit(transistor_two_tone, decks, level) for level in levels}
        pending_tones = [pool.submit(transistor_tone, decks, level) for level in SINGLE_DBM]
        transistors = linear_runs(decks, kelvin)

        # LINEAR PART
        parameters = fit_linear(transistors["macro"])
        detector = transistors["detector"]
        law = fit.detector_law(detector["amplitudes"], detector["levels"])
        parameters.update({
            "i_supply": transistors["supply_ma"] / 1000,
            "det_zero": detector["zero"], "det_gain": law.gain, "det_power": law.power,
            "det_tau": max(detector["tau"] - SQUARE_TAU, 0.1e-9), "square_tau": SQUARE_TAU, "r_det": R_DET,
        })

        # NOISE
        # One source, fitted in the high-gain state
        baseline, _ = model_noise(decks, parameters, "model_noise_off", 0.0, kelvin)
        unit_run, _ = model_noise(decks, parameters, "model_noise_unit", NOISE_UNIT, kelvin)
        parameters["noise_in"] = fit.noise_densities(baseline[:1], unit_run[:1], transistors["inoise"][:1], NOISE_UNIT)[0]
        _, model_nf = model_noise(decks, parameters, "model_noise", parameters["noise_in"], kelvin)

        results = {}
        for level, future in pending.items():
            try:
                results[level] = future.result()
            except Exception as error:
                if not full:
                    raise
                results[level] = f"{level_name(level)}: {type(error).__name__}: {error}"
        single_outputs = [future.result() for future in pending_tones]
    finally:
        pool.shutdown(cancel_futures=True)

    if full:
        SWEEP_RECORD["transistors"] = [tone_record(level, result) for level, result in results.items()]
    failed = [results[level] for level in WINDOW_DBM if isinstance(results[level], str)]
    if failed:
        raise BenchError(f"a level of the fit failed: {failed[0]}")
    window = [results[level] for level in WINDOW_DBM]
    transistor_lines = window_checked(WINDOW_DBM, window, "transistors")
    transistor_drops = gain_drops(window[0], WINDOW_DBM[0], single_outputs, SINGLE_DBM)

    # THIRD-ORDER TERM
    fitted = third_order(decks, parameters, transistor_lines.iip3_dbm, transistor_drops)
    parameters = fitted["parameters"]

    # MODEL RUNS
    write_model(decks.folder, parameters)
    decks.run("model_sparam", decks.prepare("sparam.sp", model=True))
    model_sparam = sparam_post.measure(decks.folder / "model_sparam")

    sweep = model_two_tone(decks, parameters, "model_iip3", MODEL_TWO_TONE_DBM)
    result = intercept(MODEL_TWO_TONE_DBM,
                       [dbm(tones.fundamental, SOURCE_RESISTANCE) for tones in sweep],
                       [dbm(tones.intermod, SOURCE_RESISTANCE) for tones in sweep])

    output = model_tones(decks, parameters, "model_p1db", COMPRESSION_DBM)
    p1db = compression_point(COMPRESSION_DBM, output)
    reference = sweep[MODEL_TWO_TONE_DBM.index(WINDOW_DBM[0])]
    model_drops = gain_drops(reference, WINDOW_DBM[0], [output[COMPRESSION_DBM.index(level)] for level in SINGLE_DBM],
                             SINGLE_DBM)
    if full:
        SWEEP_RECORD.update(p1db_in_dbm=p1db, k3=parameters["k3"], i_limit=parameters["i_limit"],
                            transistor_iip3_dbm=transistor_lines.iip3_dbm)
        try:
            model_results = model_two_tone(decks, parameters, "model_sweep", SWEEP_DBM)
        except Exception as error:
            model_results = [f"model_sweep: {type(error).__name__}: {error}"] * len(SWEEP_DBM)
        SWEEP_RECORD["model"] = [tone_record(level, result) for level, result in zip(SWEEP_DBM, model_results)]

    log = decks.run("model_detector", decks.prepare("detector.sp", model=True, control=DETECTOR_CONTROL))
    model_step = 10 * math.log10(echoed(log, "level_high_mv") / echoed(log, "level_low_mv"))

    write_parameters(decks.folder, parameters)
    write_curves(decks.folder, parameters, model_sparam, sweep, result, log)
    levels_high, levels_low = detector["levels"][:2]
    figures = {
        "s21_error_db": abs(model_sparam["s21_high_db"] - transistors["sparam"]["s21_high_db"]),
        "iip3_dbm": result.iip3_dbm,
        "p1db_in_dbm": p1db,
        "transistor_iip3_dbm": transistor_lines.iip3_dbm,
        "iip3_error_db": result.iip3_dbm - transistor_lines.iip3_dbm,
        "transistor_im3_slope": transistor_lines.intermod_slope,
        "model_im3_slope": result.intermod_slope,
        "transistor_floor_under_im3_db": min(20 * math.log10(min(tones.lower_intermod, tones.upper_intermod) / tones.floor)
                                             for tones in window),
        "transistor_fifth_under_im3_db": min(tones.fifth_under_im3_db for tones in window),
        "limit_share": fitted["share"],
        "limit_shares_run": fitted["shares_run"],
        "compression_fit_residual_db": max(abs(model - transistor) for model, transistor in zip(model_drops, transistor_drops)),
        "detector_law_residual_db": law.residual_db,
        "model_s21_high_db": model_sparam["s21_high_db"],
        "transistor_s21_high_db": transistors["sparam"]["s21_high_db"],
        "model_gain_step_db": model_sparam["gain_step_db"],
        "transistor_gain_step_db": transistors["sparam"]["gain_step_db"],
        "model_nf_high_db": model_nf["nf_high_db"],
        "transistor_nf_high_db": transistors["noise"]["nf_high_db"],
        "model_nf_low_db": model_nf["nf_low_db"],
        "transistor_nf_low_db": transistors["noise"]["nf_low_db"],
        "model_detector_step_db": model_step,
        "transistor_detector_step_db": 10 * math.log10(levels_high / levels_low),
        "transistor_iip3_single_dbm": single_level_iip3(WINDOW_DBM[-1], window[-1]),
        "model_iip3_single_dbm": single_level_iip3(MODEL_TWO_TONE_DBM[-1], sweep[-1]),
    }
    for level, transistor_drop, model_drop in zip(SINGLE_DBM, transistor_drops, model_drops):
        tag = level_name(level, "m").split("_")[1]
        figures[f"transistor_gain_drop_{tag}_db"] = transistor_drop
        figures[f"model_gain_drop_{tag}_db"] = model_drop
    return with_run_times(figures, decks)


def with_run_times(figures: dict, decks: Decks) -> dict:
    figures = {**figures, **{f"{name}_run_s": seconds for name, seconds in decks.times.items()}}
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
