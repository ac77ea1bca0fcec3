import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna_meas import RawFileError, read_raw, write_raw

CASES = Path(__file__).parent / "cases"
BOLTZMANN_NGSPICE = 1.38064852e-23


def load_impedance(frequency):
    return 1.0 / (1.0 / 50.0 + 2j * math.pi * frequency * 1e-12)


# REAL NGSPICE FILES

def test_complex_file_matches_hand_values(ngspice_cases):
    plot = read_raw(ngspice_cases / "rc_sparam.raw")

    assert plot.plotname == "SP Analysis"
    assert plot.is_complex
    assert list(plot.vectors) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    np.testing.assert_allclose(plot["frequency"], [1e9, 2e9, 3e9], rtol=1e-12)
    assert plot["frequency"].dtype == float

    z_load = load_impedance(plot["frequency"])
    np.testing.assert_allclose(plot["s_1_1"], 0, atol=1e-12)
    np.testing.assert_allclose(plot["s_2_1"], 2 * z_load / (50 + z_load), rtol=1e-9)
    np.testing.assert_allclose(plot["s_1_2"], 0, atol=1e-12)
    np.testing.assert_allclose(plot["s_2_2"], (z_load - 50) / (z_load + 50), rtol=1e-9)


def test_real_file_matches_hand_values(ngspice_cases):
    high = read_raw(ngspice_cases / "rc_noise_high.raw")
    low = read_raw(ngspice_cases / "rc_noise_low.raw")

    assert not high.is_complex
    assert high["inoise_spectrum"].dtype == float
    np.testing.assert_allclose(high["frequency"], np.linspace(5.725e9, 5.825e9, 5), rtol=1e-12)

    # Source 100 ohm, shunt 100 ohm (high) or 200 ohm (low), referred to the source at 300.15 K
    kt4 = 4 * BOLTZMANN_NGSPICE * 300.15
    np.testing.assert_allclose(high["inoise_spectrum"], math.sqrt(kt4 * 200), rtol=1e-9)
    np.testing.assert_allclose(low["inoise_spectrum"], math.sqrt(kt4 * 150), rtol=1e-9)
    np.testing.assert_allclose(high["onoise_spectrum"], 10 * 0.5 * math.sqrt(kt4 * 200), rtol=1e-9)


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "sparam_high.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_garbled_number():
    with pytest.raises(RawFileError, match=r"s_1_1: .* is not a complex value"):
        read_raw(CASES / "garbled_raw.txt")


def test_truncated_at_a_point(tmp_path, ngspice_cases):
    text = (ngspice_cases / "rc_sparam.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index(" 2\t")])
    with pytest.raises(RawFileError, match="truncated .*end of file"):
        read_raw(path)


def test_truncated_inside_a_number(tmp_path, ngspice_cases):
    text = (ngspice_cases / "rc_sparam.raw").read_text().rstrip("\n")
    path = tmp_path / "cut.raw"
    path.write_text(text[:-6])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_header(tmp_path, ngspice_cases):
    text = (ngspice_cases / "rc_sparam.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("Values:")])
    with pytest.raises(RawFileError, match="no 'Values:' section"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 3", "No. Points: 2", "more values than the 2 points"),
    ("No. Points: 3", "No. Points: 4", "truncated .*end of file"),
    ("No. Variables: 5", "No. Variables: 4", "header gives 4 variables but lists 5"),
    ("Flags: complex", "Flags: real", "cannot read"),
    ("\n 1\t", "\n 7\t", r"point is not in sequence \(1 != 7\)"),
    ("No. Points: 3", "No. Points: three", "not a count"),
])
def test_inconsistent_header(tmp_path, ngspice_cases, old, new, message):
    text = (ngspice_cases / "rc_sparam.raw").read_text()
    assert old in text
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_non_finite_value(tmp_path, ngspice_cases):
    text = (ngspice_cases / "rc_noise_high.raw").read_text()
    path = tmp_path / "nan.raw"
    path.write_text(re.sub(r"(Values:\n 0\t\S+\n\t)\S+", r"\1nan", text, count=1))
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


def test_unknown_vector_names_the_known_ones(ngspice_cases):
    plot = read_raw(ngspice_cases / "rc_sparam.raw")
    with pytest.raises(RawFileError, match="no vector 's_3_1'.*s_2_2"):
        plot["s_3_1"]


# SEVERAL PLOTS

def test_two_plots_need_a_name(tmp_path, ngspice_cases):
    path = tmp_path / "two.raw"
    text = (ngspice_cases / "rc_noise_high.raw").read_text()
    path.write_text(text + text.replace("Noise Spectral Density Curves", "Integrated Noise"))

    with pytest.raises(RawFileError, match="holds 2 plots"):
        read_raw(path)
    assert read_raw(path, "Integrated Noise").plotname == "Integrated Noise"
    with pytest.raises(RawFileError, match="no plot named 'noise2'"):
        read_raw(path, "noise2")


# ROUND TRIP

def test_write_then_read(tmp_path):
    frequency = np.array([1e9, 2e9])
    s21 = np.array([0.5 - 0.25j, -1e-3 + 2j])
    path = tmp_path / "trip.raw"
    write_raw(path, {"frequency": frequency, "s_2_1": s21}, "SP Analysis", kinds={"s_2_1": "s-param"})

    plot = read_raw(path)
    assert plot.is_complex
    assert plot.kinds == {"frequency": "frequency", "s_2_1": "s-param"}
    np.testing.assert_array_equal(plot["frequency"], frequency)
    np.testing.assert_array_equal(plot["s_2_1"], s21)
