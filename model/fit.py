import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

DIFFERENTIAL_IMPEDANCE = 100.0  # ohm


class FitError(ValueError):
    pass


def _band(frequency, values, band):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.shape != values.shape:
        raise FitError(f"{values.size} values for {frequency.size} frequencies")
    chosen = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(chosen) < 3:
        raise FitError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    if not np.all(np.isfinite(values[chosen])):
        raise FitError("a value in the fit band is not finite")
    return frequency[chosen], values[chosen]


def _at(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency.min() <= target <= frequency.max():
        raise FitError(f"{target:g} Hz is outside the sweep")
    values = np.asarray(values)
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


# PORT NETWORKS

def impedance_from_reflection(s11, reference=DIFFERENTIAL_IMPEDANCE):
    s11 = np.asarray(s11, dtype=complex)
    return reference * (1 + s11) / (1 - s11)


def admittance_from_reflection(s22, reference=DIFFERENTIAL_IMPEDANCE):
    return 1 / impedance_from_reflection(s22, reference)


@dataclass
class InputNetwork:
    # Series R, L and C with a parallel G-L-C resonance in the same loop. The gate is the C.
    r: float  # ohm
    l: float  # H
    c: float  # F
    g_tank: float  # S
    c_tank: float  # F
    l_tank: float  # H

    def impedance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        tank = 1 / (self.g_tank + 1j * omega * self.c_tank + 1 / (1j * omega * self.l_tank))
        return self.r + 1j * omega * self.l + 1 / (1j * omega * self.c) + tank


@dataclass
class OutputNetwork:
    # Shunt G and C beside a series R-L-C branch
    g_shunt: float  # S
    c_shunt: float  # F
    r: float  # ohm
    l: float  # H
    c: float  # F

    def admittance(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        branch = 1 / (self.r + 1j * omega * self.l + 1 / (1j * omega * self.c))
        return self.g_shunt + 1j * omega * self.c_shunt + branch


FIT_RESIDUAL_LIMIT = 0.05  # rms of the relative error over the band


def _fit(kind, frequency, data, band, response, guesses):
    f, values = _band(frequency, data, band)

    def residual(logs):
        error = (response(kind(*np.exp(logs)), f) - values) / np.abs(values)
        return np.concatenate([error.real, error.imag])

    # Several starts, and the best is kept
    best = None
    for guess in guesses:
        result = least_squares(residual, np.log(guess), method="lm", max_nfev=5000)
        if best is None or result.cost < best.cost:
            best = result
    rms = math.sqrt(best.cost / f.size)
    if not best.success or rms > FIT_RESIDUAL_LIMIT:
        raise FitError(f"{kind.__name__} misses the data by {100 * rms:.1f} % rms")
    return kind(*(float(value) for value in np.exp(best.x)))


def fit_input(frequency, impedance, band) -> InputNetwork:
    guesses = []
    for resonance in (5.5e9, 5.9e9, 6.3e9):
        for quality in (3, 6, 10):
            conductance = 1 / 44
            capacitance = quality * conductance / (2 * math.pi * resonance)
            guesses.append([50, 5.6e-9, 0.11e-12, conductance, capacitance,
                            1 / ((2 * math.pi * resonance) ** 2 * capacitance)])
    return _fit(InputNetwork, frequency, impedance, band, InputNetwork.impedance, guesses)


def fit_output(frequency, admittance, band) -> OutputNetwork:
    guesses = []
    for resonance in (4e9, 5e9, 6e9, 7e9):
        inductance = 2e-9
        guesses.append([1e-3, 50e-15, 50.0, inductance, 1 / ((2 * math.pi * resonance) ** 2 * inductance)])
    return _fit(OutputNetwork, frequency, admittance, band, OutputNetwork.admittance, guesses)


# TRANSFER

def gate_transfer(frequency, network: InputNetwork, reference=DIFFERENTIAL_IMPEDANCE):
    # Voltage on the gate capacitor over the incident wave, source at the reference impedance
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    current = 2 / (reference + network.impedance(frequency))
    return current / (1j * omega * network.c)


def model_s21(frequency, input_network: InputNetwork, output_network: OutputNetwork, gm,
              reference=DIFFERENTIAL_IMPEDANCE):
    load = output_network.admittance(frequency) + 1 / reference
    return -gm * gate_transfer(frequency, input_network, reference) / load


def transconductance(s21, frequency, input_network: InputNetwork, output_network: OutputNetwork,
                     reference=DIFFERENTIAL_IMPEDANCE):
    if not math.isfinite(abs(s21)) or abs(s21) <= 0:
        raise FitError(f"S21 {s21} gives no transconductance")
    unit = abs(complex(model_s21(frequency, input_network, output_network, 1.0, reference)))
    return abs(s21) / unit


# NOISE

def noise_densities(baseline, unit_run, target, unit):
    # Input-referred noise power is linear in the source's density. Each argument holds one
    # value per gain state: the model with its source off, with it at unit, and the transistors.
    baseline, unit_run, target = (np.asarray(v, dtype=float) ** 2 for v in (baseline, unit_run, target))
    if not baseline.shape == unit_run.shape == target.shape:
        raise FitError("noise runs differ in their number of gain states")
    if not np.all(np.isfinite(np.concatenate([baseline, unit_run, target]))):
        raise FitError("a noise level is not finite")
    added = unit_run - baseline
    if np.any(added <= 0):
        raise FitError("the model's noise source adds no noise at the input")
    excess = target - baseline
    if np.any(excess <= 0):
        raise FitError("the transistors are quieter than the model with its source off")
    return [unit * math.sqrt(value) for value in excess / added]


# DETECTOR

@dataclass
class DetectorLaw:
    gain: float  # V at 1 V of amplitude
    power: float
    residual_db: float  # worst distance of a level from the law, 20 log10


def detector_law(amplitudes, levels) -> DetectorLaw:
    # level = gain * amplitude^power, by least squares on the logarithms
    amplitudes = np.asarray(amplitudes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if amplitudes.shape != levels.shape or amplitudes.ndim != 1:
        raise FitError("amplitudes and detector levels differ in count")
    if amplitudes.size < 3:
        raise FitError("a detector law needs at least three levels")
    if not np.all(np.isfinite(np.concatenate([amplitudes, levels]))):
        raise FitError("an amplitude or a detector level is not finite")
    if np.any(amplitudes <= 0) or np.any(levels <= 0):
        raise FitError("amplitudes and detector levels must lie above 0")
    if np.unique(amplitudes).size != amplitudes.size:
        raise FitError("two levels share an amplitude")
    order = np.argsort(amplitudes)
    if np.any(np.diff(levels[order]) <= 0):
        raise FitError("a detector level does not rise with the amplitude")
    power, offset = np.polyfit(np.log(amplitudes), np.log(levels), 1)
    fitted = np.exp(offset) * amplitudes ** power
    residual = float(np.max(np.abs(20 * np.log10(levels / fitted))))
    return DetectorLaw(gain=float(np.exp(offset)), power=float(power), residual_db=residual)


# THIRD-ORDER TERM
# The small-signal third-order coefficient, referred to gm times the gate voltage, is shared
# between the model's cubic term and its tanh soft limit: k3 - gm^2/(3 i_limit^2). The share in
# the limit sets how the model compresses beyond the weak region. Above a share of 1 the cubic
# term turns expansive and the limit harder, which compresses more than a cubic alone.

def split_cubic(total, gm, share):
    if not total < 0:
        raise FitError(f"third-order coefficient {total:g} /V^2 is not compressive")
    if not share > 0:
        raise FitError(f"share {share:g} of the soft limit is not above 0")
    k3 = (1 - share) * total
    i_limit = gm * math.sqrt(1 / (3 * share * -total))
    return k3, i_limit


def cubic_for_intercept(iip3_dbm, gate_gain, reference=DIFFERENTIAL_IMPEDANCE):
    # Memoryless cubic: the gate amplitude at the intercept is sqrt(4 / (3 |k|)). gate_gain is
    # the gate amplitude over the incident wave of each tone.
    incident = math.sqrt(2 * reference * 1e-3 * 10 ** (iip3_dbm / 10))
    amplitude = abs(gate_gain) * incident
    return -4 / (3 * amplitude ** 2)


def rescale_cubic(total_trial, iip3_trial_dbm, iip3_target_dbm):
    # IIP3 power goes as 1/|k| in the weakly non-linear region
    if total_trial == 0:
        raise FitError("a trial third-order term of zero has no intercept")
    return total_trial * 10 ** ((iip3_trial_dbm - iip3_target_dbm) / 10)


@dataclass
class ShareFit:
    share: float
    residual_db: float  # worst distance of the model's gain drop from the transistors', at the share


def fit_share(shares, model_drops, target_drops) -> ShareFit:
    # Gain drops in dB, one row per share tried and one column per level. Each level's drop is
    # taken as linear in the share between the shares tried, and the least-squares share is
    # found on a fine grid, so it never leaves the range that was run.
    shares = np.asarray(shares, dtype=float)
    model_drops = np.asarray(model_drops, dtype=float)
    target_drops = np.asarray(target_drops, dtype=float)
    if shares.ndim != 1 or shares.size < 2 or model_drops.shape != (shares.size, target_drops.size):
        raise FitError("gain drops do not form one row per share and one column per level")
    if not np.all(np.isfinite(np.concatenate([shares, model_drops.ravel(), target_drops]))):
        raise FitError("a gain drop is not finite")
    if np.any(np.diff(shares) <= 0):
        raise FitError("shares are not in rising order")
    grid = np.linspace(shares[0], shares[-1], 2001)
    drops = np.stack([np.interp(grid, shares, model_drops[:, level]) for level in range(target_drops.size)], axis=1)
    cost = np.sum((drops - target_drops) ** 2, axis=1)
    best = int(np.argmin(cost))
    return ShareFit(share=float(grid[best]), residual_db=float(np.max(np.abs(drops[best] - target_drops))))
