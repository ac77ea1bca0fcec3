import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lna_meas import RawFileError, write_raw
from lna_meas.noise import BOLTZMANN

BENCHES = Path(__file__).parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_post = load("noise_post")
sparam_post = load("sparam_post")

BAND = np.linspace(5.725e9, 5.825e9, 5)


# NOISE POST

def write_noise(folder, state, factors, kelvin):
    # Input-referred noise that gives the wanted noise factor over a 100 ohm source at 290 K
    source = 4 * BOLTZMANN * kelvin * 100.0
    reference = 4 * BOLTZMANN * 290.0 * 100.0
    inoise = np.sqrt(source + (np.asarray(factors) - 1) * reference)
    write_raw(folder / f"noise_{state}.raw",
              {"frequency": BAND, "inoise_spectrum": inoise, "onoise_spectrum": 10 * inoise},
              "Noise Spectral Density Curves")


@pytest.mark.parametrize("worse", ["high", "low"])
def test_noise_worst_state_in_either_order(tmp_path, worse):
    better = "low" if worse == "high" else "high"
    write_noise(tmp_path, worse, [2.0, 2.0, 2.5, 2.0, 2.0], 300.15)
    write_noise(tmp_path, better, [1.5, 1.6, 1.7, 1.6, 1.5], 300.15)

    figures = noise_post.measure(tmp_path, 300.15)
    assert figures["nf_worst_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert figures[f"nf_{worse}_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert figures[f"nf_{better}_db"] == pytest.approx(10 * math.log10(1.7), abs=1e-9)


def test_noise_missing_state(tmp_path):
    write_noise(tmp_path, "high", [2.0] * 5, 300.15)
    with pytest.raises(RawFileError, match="noise_low.raw: no such file"):
        noise_post.measure(tmp_path, 300.15)


def test_noise_too_few_points_in_band(tmp_path):
    for state in ("high", "low"):
        write_raw(tmp_path / f"noise_{state}.raw",
                  {"frequency": np.array([5.7e9, 5.775e9, 5.85e9]), "inoise_spectrum": np.full(3, 2e-9),
                   "onoise_spectrum": np.full(3, 2e-8)}, "Noise Spectral Density Curves")
    with pytest.raises(ValueError, match="1 points in band"):
        noise_post.measure(tmp_path, 300.15)


def test_noise_temperature_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert noise_post.simulation_kelvin() == pytest.approx(253.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(ValueError, match="not a temperature"):
        noise_post.simulation_kelvin()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(ValueError, match="not set"):
        noise_post.simulation_kelvin()


# SPARAM POST

def write_sparam(folder, state, gain, reflection, output_reflection=None):
    # Balanced network: Sdd21 = 2 * gain, Sdd11 = reflection, Sdd22 = output_reflection (default: reflection)
    # at every point, no reverse path
    frequency = np.linspace(1e9, 20e9, 761)
    s = np.zeros((761, 4, 4), dtype=complex)
    if output_reflection is None:
        output_reflection = reflection
    for port in range(4):
        s[:, port, port] = reflection if port < 2 else output_reflection
    s[:, 2, 0] = s[:, 3, 1] = gain
    s[:, 3, 0] = s[:, 2, 1] = -gain
    vectors = {"frequency": frequency.astype(complex)}
    for row in range(4):
        for column in range(4):
            vectors[f"s_{row + 1}_{column + 1}"] = s[:, row, column]
    write_raw(folder / f"sparam_{state}.raw", vectors, "SP Analysis")


def test_sparam_figures_by_hand(tmp_path):
    write_sparam(tmp_path, "high", 2.5, 0.1)  # Sdd21 = 5, 13.98 dB
    write_sparam(tmp_path, "low", 1.0, 0.2)   # Sdd21 = 2, 6.02 dB

    figures = sparam_post.measure(tmp_path)
    assert figures["s21_high_db"] == pytest.approx(20 * math.log10(5), abs=1e-9)
    assert figures["gain_step_db"] == pytest.approx(20 * math.log10(2.5), abs=1e-9)
    assert figures["s11_worst_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    # Unilateral two-port: mu = (1 - |S11|^2) / |S22 - S11* delta| = 1 / |S22|
    assert figures["mu_dd_min"] == pytest.approx(1 / 0.2, rel=1e-9)


def test_sparam_worse_match_in_the_high_state(tmp_path):
    write_sparam(tmp_path, "high", 2.5, 0.3)
    write_sparam(tmp_path, "low", 1.0, 0.2)
    assert sparam_post.measure(tmp_path)["s11_worst_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)


def test_sparam_output_match_by_hand(tmp_path):
    write_sparam(tmp_path, "high", 2.5, 0.1, output_reflection=0.1)  # Sdd22 = 0.1, -20 dB
    write_sparam(tmp_path, "low", 1.0, 0.1, output_reflection=0.4)   # Sdd22 = 0.4, -7.96 dB

    figures = sparam_post.measure(tmp_path)
    assert figures["s22_high_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["s22_low_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-9)
    assert figures["s11_worst_db"] == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_sparam_worse_output_match_in_either_state(tmp_path, worse):
    better = "low" if worse == "high" else "high"
    write_sparam(tmp_path, worse, 2.5, 0.1, output_reflection=0.35)
    write_sparam(tmp_path, better, 1.0, 0.1, output_reflection=0.15)

    figures = sparam_post.measure(tmp_path)
    assert figures["s22_worst_db"] == pytest.approx(20 * math.log10(0.35), abs=1e-9)
    assert figures[f"s22_{worse}_db"] == pytest.approx(20 * math.log10(0.35), abs=1e-9)
    assert figures[f"s22_{better}_db"] == pytest.approx(20 * math.log10(0.15), abs=1e-9)


def test_sparam_output_match_outside_the_band_is_ignored(tmp_path):
    write_sparam(tmp_path, "high", 2.5, 0.1, output_reflection=np.where(np.linspace(1e9, 20e9, 761) > 10e9, 0.9, 0.2))
    write_sparam(tmp_path, "low", 1.0, 0.1, output_reflection=0.2)
    assert sparam_post.measure(tmp_path)["s22_high_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)


def test_sparam_missing_state(tmp_path):
    write_sparam(tmp_path, "high", 2.5, 0.1)
    with pytest.raises(RawFileError, match="sparam_low.raw: no such file"):
        sparam_post.measure(tmp_path)


def test_sparam_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparam_post.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# BAND S21 ERROR

def test_band_s21_error_by_hand(tmp_path):
    model, transistors = tmp_path / "model", tmp_path / "transistors"
    model.mkdir(), transistors.mkdir()
    write_sparam(model, "high", 2.5, 0.1)        # Sdd21 = 5
    write_sparam(model, "low", 1.0, 0.1)
    write_sparam(transistors, "high", 2.0, 0.1)  # Sdd21 = 4, 1.94 dB below the model
    write_sparam(transistors, "low", 1.0, 0.1)
    assert sparam_post.band_s21_error_db(model, transistors) == pytest.approx(20 * math.log10(1.25), abs=1e-9)
    assert sparam_post.band_s21_error_db(transistors, model) == pytest.approx(20 * math.log10(1.25), abs=1e-9)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_band_s21_error_worst_state_in_either_order(tmp_path, worse):
    better = "low" if worse == "high" else "high"
    model, transistors = tmp_path / "model", tmp_path / "transistors"
    model.mkdir(), transistors.mkdir()
    write_sparam(model, worse, 1.0, 0.1)         # 3 dB low in the worse state
    write_sparam(model, better, 1.2, 0.1)        # 1.58 dB high in the other
    write_sparam(transistors, worse, math.sqrt(2), 0.1)
    write_sparam(transistors, better, 1.0, 0.1)
    assert sparam_post.band_s21_error_db(model, transistors) == pytest.approx(20 * math.log10(math.sqrt(2)), abs=1e-9)


def test_band_s21_error_reads_the_band_edge_and_nothing_outside(tmp_path):
    model, transistors = tmp_path / "model", tmp_path / "transistors"
    model.mkdir(), transistors.mkdir()
    frequency = np.linspace(1e9, 20e9, 761)
    edge = np.isclose(frequency, 5.825e9, rtol=1e-9)
    outside = np.isclose(frequency, 5.85e9, rtol=1e-9)
    write_sparam(model, "high", np.where(edge, 2.0, np.where(outside, 0.5, 1.0)), 0.1)
    write_sparam(model, "low", 1.0, 0.1)
    write_sparam(transistors, "high", 1.0, 0.1)
    write_sparam(transistors, "low", 1.0, 0.1)
    assert sparam_post.band_s21_error_db(model, transistors) == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_band_s21_error_needs_one_grid(tmp_path):
    model, transistors = tmp_path / "model", tmp_path / "transistors"
    model.mkdir(), transistors.mkdir()
    write_sparam(model, "high", 1.0, 0.1)
    write_sparam(model, "low", 1.0, 0.1)
    for state in ("high", "low"):
        frequency = np.linspace(1e9, 20e9, 381)
        vectors = {"frequency": frequency.astype(complex)}
        for row in range(4):
            for column in range(4):
                vectors[f"s_{row + 1}_{column + 1}"] = np.full(381, 0.1 if row == column else 0.0, dtype=complex)
        vectors["s_3_1"] = vectors["s_4_2"] = np.ones(381, dtype=complex)
        vectors["s_4_1"] = vectors["s_3_2"] = -np.ones(381, dtype=complex)
        write_raw(transistors / f"sparam_{state}.raw", vectors, "SP Analysis")
    with pytest.raises(ValueError, match="differ in frequency"):
        sparam_post.band_s21_error_db(model, transistors)


def test_band_s21_error_missing_run(tmp_path):
    model, transistors = tmp_path / "model", tmp_path / "transistors"
    model.mkdir(), transistors.mkdir()
    write_sparam(model, "high", 1.0, 0.1)
    write_sparam(model, "low", 1.0, 0.1)
    write_sparam(transistors, "high", 1.0, 0.1)
    with pytest.raises(RawFileError, match="sparam_low.raw: no such file"):
        sparam_post.band_s21_error_db(model, transistors)
