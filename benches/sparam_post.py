import math
import os
import sys
from pathlib import Path

import numpy as np

# signoff starts the script from the project root, and Python puts only benches/ on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna_meas import band_indices, band_max, band_min, db20, edwards_sinsky_mu, mixed_mode, network_from_raw, read_raw, value_at  # noqa: E402

GAIN_FREQUENCY = 5.775e9  # Hz
BAND = (5.725e9, 5.825e9)  # Hz
STABILITY_SPAN = (1e9, 20e9)  # Hz
STATES = ("high", "low")


def measure(run_dir: Path) -> dict[str, float]:
    modes = {state: mixed_mode(network_from_raw(read_raw(run_dir / f"sparam_{state}.raw"))) for state in STATES}

    s21 = {}
    s22 = {}
    s11_worst = []
    mu_dd = []
    mu_cc = []
    for state, mode in modes.items():
        frequency = mode.frequency
        s21[state] = db20(value_at(frequency, mode.sdd[:, 1, 0], GAIN_FREQUENCY))
        s11_worst.append(band_max(frequency, db20(mode.sdd[:, 0, 0]), *BAND))
        s22[state] = band_max(frequency, db20(mode.sdd[:, 1, 1]), *BAND)
        mu_dd.append(band_min(frequency, edwards_sinsky_mu(mode.sdd), *STABILITY_SPAN))
        mu_cc.append(band_min(frequency, edwards_sinsky_mu(mode.scc), *STABILITY_SPAN))

    figures = {
        "s21_high_db": float(s21["high"]),
        "s21_low_db": float(s21["low"]),
        "gain_step_db": float(s21["high"] - s21["low"]),
        "s11_worst_db": max(s11_worst),
        "mu_min": min(mu_dd + mu_cc),
        "mu_dd_min": min(mu_dd),
        "mu_cc_min": min(mu_cc),
        "s22_worst_db": max(s22.values()),
        "s22_high_db": s22["high"],
        "s22_low_db": s22["low"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return figures


def band_s21_db(run_dir: Path) -> dict:
    # Sdd21 in dB at every sweep point of the band, for each state
    curves = {}
    for state in STATES:
        mode = mixed_mode(network_from_raw(read_raw(run_dir / f"sparam_{state}.raw")))
        indices = band_indices(mode.frequency, *BAND)
        curves[state] = (mode.frequency[indices], db20(mode.sdd[indices, 1, 0]))
    return curves


def band_s21_error_db(run_dir: Path, reference_dir: Path) -> float:
    # Worst |S21| difference over the band in either state, on one frequency grid
    run, reference = band_s21_db(run_dir), band_s21_db(reference_dir)
    worst = []
    for state in STATES:
        frequency, values = run[state]
        reference_frequency, reference_values = reference[state]
        if frequency.shape != reference_frequency.shape or not np.allclose(frequency, reference_frequency, rtol=1e-9):
            raise ValueError(f"the {state}-gain sweeps of {run_dir} and {reference_dir} differ in frequency")
        worst.append(float(np.max(np.abs(values - reference_values))))
    error = max(worst)
    if not math.isfinite(error):
        raise ValueError(f"band S21 error is {error}")
    return error


def main() -> int:
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ValueError("SIGNOFF_DIR is not set")
        figures = measure(Path(run_dir))
    except Exception as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
