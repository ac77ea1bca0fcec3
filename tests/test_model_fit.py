import math

import numpy as np
import pytest

from model import fit

FREQUENCY = np.linspace(4e9, 8e9, 321)
BAND = (5.0e9, 6.6e9)
CENTRE = 5.775e9
INPUT = fit.InputNetwork(r=40.0, l=5.5e-9, c=0.1e-12, g_tank=0.018, c_tank=2.4e-12, l_tank=0.3e-9)
OUTPUT = fit.OutputNetwork(g_shunt=1.2e-3, c_shunt=135e-15, r=62.0, l=8.8e-9, c=112e-15)


def test_input_network_recovered():
    network = fit.fit_input(FREQUENCY, INPUT.impedance(FREQUENCY), BAND)
    for name in ("r", "l", "c", "g_tank", "c_tank", "l_tank"):
        assert getattr(network, name) == pytest.approx(getattr(INPUT, name), rel=1e-3)


def test_output_network_recovered():
    network = fit.fit_output(FREQUENCY, OUTPUT.admittance(FREQUENCY), BAND)
    for name in ("g_shunt", "c_shunt", "r", "l", "c"):
        assert getattr(network, name) == pytest.approx(getattr(OUTPUT, name), rel=1e-3)


def test_reflection_round_trip():
    z = INPUT.impedance(FREQUENCY)
    s11 = (z - 100) / (z + 100)
    np.testing.assert_allclose(fit.impedance_from_reflection(s11), z, rtol=1e-12)


def test_transconductance_known_answer():
    s21 = fit.model_s21(CENTRE, INPUT, OUTPUT, 0.044)
    assert fit.transconductance(s21, CENTRE, INPUT, OUTPUT) == pytest.approx(0.044, rel=1e-9)
    # S21 of 6 dB more needs twice the transconductance
    assert fit.transconductance(2 * s21, CENTRE, INPUT, OUTPUT) == pytest.approx(0.088, rel=1e-9)


def test_unfit_data_fails():
    noise = np.random.default_rng(1).normal(size=FREQUENCY.size)
    with pytest.raises(fit.FitError, match="misses the data"):
        fit.fit_input(FREQUENCY, INPUT.impedance(FREQUENCY) * (1 + 0.5 * noise), BAND)


def test_noise_density():
    baseline = [1.0e-9, 1.1e-9]
    unit = [math.sqrt(1.0e-18 + 4e-18), math.sqrt(1.21e-18 + 1e-18)]
    target = [math.sqrt(1.0e-18 + 1e-18), math.sqrt(1.21e-18 + 4e-18)]
    high, low = fit.noise_densities(baseline, unit, target, 1e-9)
    assert high == pytest.approx(0.5e-9)
    assert low == pytest.approx(2e-9)


def test_noise_quieter_than_model_fails():
    with pytest.raises(fit.FitError, match="quieter"):
        fit.noise_densities([1e-9], [2e-9], [0.9e-9], 1e-9)


def test_detector_law():
    gain, power = fit.detector_law(0.2, 0.5 * 0.2 ** 1.9, 0.1, 0.5 * 0.1 ** 1.9)
    assert power == pytest.approx(1.9)
    assert gain == pytest.approx(0.5)
    with pytest.raises(fit.FitError, match="falling order"):
        fit.detector_law(0.1, 0.5 * 0.1 ** 1.9, 0.2, 0.5 * 0.2 ** 1.9)


def test_cubic_rescaled_by_intercept():
    # 3 dB too low an intercept needs half the coefficient
    assert fit.rescale_cubic(-4.0, -13.0, -10.0) == pytest.approx(-4.0 * 10 ** -0.3)
    k3, i_limit = fit.split_cubic(-4.0, 0.05)
    assert k3 == pytest.approx(-2.0)
    assert k3 + fit_limit(0.05, i_limit) == pytest.approx(-4.0)
    with pytest.raises(fit.FitError, match="not compressive"):
        fit.split_cubic(1.0, 0.05)


def fit_limit(gm, i_limit):
    return -gm ** 2 / (3 * i_limit ** 2)
