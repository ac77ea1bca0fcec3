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
    amplitudes = [0.2, 0.1, 0.05, 0.3]
    law = fit.detector_law(amplitudes, [0.5 * amplitude ** 1.9 for amplitude in amplitudes])
    assert law.power == pytest.approx(1.9)
    assert law.gain == pytest.approx(0.5)
    assert law.residual_db == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("off", [1, 3])
def test_detector_residual_is_the_worst_level(off):
    # A square law with one level 10 % high: the fit spreads it, and that level stays the worst
    amplitudes = np.array([0.025, 0.05, 0.1, 0.2, 0.4])
    levels = amplitudes ** 2
    levels[off] *= 1.1
    law = fit.detector_law(amplitudes, levels)
    fitted = law.gain * amplitudes ** law.power
    distance = np.abs(20 * np.log10(levels / fitted))
    assert int(np.argmax(distance)) == off
    assert law.residual_db == pytest.approx(0.5795, abs=1e-4)


@pytest.mark.parametrize("damage", ["two", "count", "falling", "nan"])
def test_detector_law_bad_input_fails(damage):
    amplitudes = [0.05, 0.1, 0.2]
    levels = [0.0025, 0.01, 0.04]
    if damage == "two":
        amplitudes, levels = amplitudes[:2], levels[:2]
    elif damage == "count":
        levels = levels[:2]
    elif damage == "falling":
        levels = levels[::-1]
    else:
        levels[1] = math.nan
    with pytest.raises(fit.FitError):
        fit.detector_law(amplitudes, levels)


def test_cubic_rescaled_by_intercept():
    # 3 dB too low an intercept needs half the coefficient
    assert fit.rescale_cubic(-4.0, -13.0, -10.0) == pytest.approx(-4.0 * 10 ** -0.3)


@pytest.mark.parametrize("share", [0.25, 1.0, 3.0])
def test_split_keeps_the_total(share):
    k3, i_limit = fit.split_cubic(-4.0, 0.05, share)
    assert k3 == pytest.approx(-4.0 * (1 - share))
    assert fit_limit(0.05, i_limit) == pytest.approx(-4.0 * share)
    assert k3 + fit_limit(0.05, i_limit) == pytest.approx(-4.0)


def test_split_refuses_bad_input():
    with pytest.raises(fit.FitError, match="not compressive"):
        fit.split_cubic(1.0, 0.05, 0.5)
    with pytest.raises(fit.FitError, match="not above 0"):
        fit.split_cubic(-4.0, 0.05, 0.0)


def fit_limit(gm, i_limit):
    return -gm ** 2 / (3 * i_limit ** 2)


# SHARE OF THE SOFT LIMIT

SHARES = [0.0, 0.5, 1.0]
DROPS = [[1.0, 2.0], [0.8, 1.6], [0.6, 1.2]]  # each level's drop falls linearly with the share


def test_share_known_answer():
    result = fit.fit_share(SHARES, DROPS, [0.7, 1.4])
    assert result.share == pytest.approx(0.75, abs=1e-3)
    assert result.residual_db == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offsets", [(0.2, -0.05, -0.15), (-0.15, -0.05, 0.2)])
def test_share_residual_is_the_worst_level(offsets):
    # Three levels of equal sensitivity, so the share lands where the offsets cancel
    drops = [[1.0] * 3, [0.8] * 3, [0.6] * 3]
    result = fit.fit_share(SHARES, drops, [0.8 + offset for offset in offsets])
    assert result.share == pytest.approx(0.5, abs=1e-3)
    assert result.residual_db == pytest.approx(0.2, abs=1e-3)


def test_share_stays_in_the_range_run():
    result = fit.fit_share(SHARES, DROPS, [0.3, 0.6])
    assert result.share == pytest.approx(1.0)
    assert result.residual_db == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("damage", ["shape", "order", "nan"])
def test_share_bad_input_fails(damage):
    shares, drops = list(SHARES), [list(row) for row in DROPS]
    if damage == "shape":
        drops = drops[:2]
    elif damage == "order":
        shares = shares[::-1]
    else:
        drops[1][0] = math.nan
    with pytest.raises(fit.FitError):
        fit.fit_share(shares, drops, [0.7, 1.4])
