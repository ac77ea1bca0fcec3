import math

import numpy as np
import pytest

from lna_meas import RawFileError, read_raw
from lna_meas.spectrum import (SpectrumError, compression_point, fixed_step_record, intercept,
                               settling_time_constant, single_level_iip3, spectrum, two_tone)

LOW, HIGH = 5.75e9, 5.8e9
RECORD = 20e-9
COUNT = 2048


def record(tones, count=COUNT, length=RECORD):
    time = np.arange(count + 1) * length / count
    values = sum(amplitude * np.cos(2 * math.pi * frequency * time + phase)
                 for frequency, amplitude, phase in tones)
    return time, values


def cubic_two_tone(amplitude, a1=4.0, a3=-2.0):
    time, _ = record([])
    x = amplitude * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
    return time, a1 * x + a3 * x ** 3


# TWO TONES

def test_known_products():
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.3), (2 * LOW - HIGH, 1e-3, 1.0), (2 * HIGH - LOW, 2e-3, 2.0)])
    tones = two_tone(spectrum(time, values, RECORD), LOW, HIGH)
    assert tones.fundamental == pytest.approx(0.1, rel=1e-9)
    assert tones.lower_intermod == pytest.approx(1e-3, rel=1e-9)
    assert tones.upper_intermod == pytest.approx(2e-3, rel=1e-9)
    assert tones.intermod == pytest.approx(2e-3, rel=1e-9)
    assert tones.ratio_db == pytest.approx(20 * math.log10(50), abs=1e-6)


def test_worst_product_in_both_orders():
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.0), (2 * LOW - HIGH, 3e-3, 0.0), (2 * HIGH - LOW, 1e-3, 0.0)])
    tones = two_tone(spectrum(time, values, RECORD), LOW, HIGH)
    assert tones.intermod == pytest.approx(3e-3, rel=1e-9)


def test_weaker_tone_in_both_orders():
    for first, second in ((0.1, 0.05), (0.05, 0.1)):
        time, values = record([(LOW, first, 0.0), (HIGH, second, 0.0), (2 * LOW - HIGH, 1e-3, 0.0), (2 * HIGH - LOW, 1e-3, 0.0)])
        assert two_tone(spectrum(time, values, RECORD), LOW, HIGH).fundamental == pytest.approx(0.05, rel=1e-9)


def test_cubic_gives_its_intercept():
    # y = a1 x + a3 x^3: each product is 3/4 |a3| A^3 and the intercept amplitude is sqrt(4 a1 / (3 |a3|))
    amplitude = 0.02
    time, values = cubic_two_tone(amplitude)
    tones = two_tone(spectrum(time, values, RECORD), LOW, HIGH)
    assert tones.lower_intermod == pytest.approx(0.75 * 2.0 * amplitude ** 3, rel=1e-6)
    assert tones.upper_intermod == pytest.approx(0.75 * 2.0 * amplitude ** 3, rel=1e-6)

    input_dbm = 10 * math.log10(amplitude ** 2 / 2 / 100 / 1e-3)
    expected = 10 * math.log10((4 * 4.0 / (3 * 2.0)) / 2 / 100 / 1e-3)
    # The fundamental carries its own 9/4 a3 A^3 compression, so the estimate is off by far less than 3 dB
    assert single_level_iip3(input_dbm, tones) == pytest.approx(expected, abs=0.05)


def test_swapped_tones_fail():
    time, values = cubic_two_tone(0.02)
    with pytest.raises(SpectrumError, match="rising order"):
        two_tone(spectrum(time, values, RECORD), HIGH, LOW)


def test_tone_off_its_bin_fails():
    time, values = record([(LOW + 10e6, 0.1, 0.0), (HIGH, 0.1, 0.0), (2 * LOW - HIGH, 1e-3, 0.0), (2 * HIGH - LOW, 1e-3, 0.0)])
    with pytest.raises(SpectrumError, match="beyond the fifth order"):
        two_tone(spectrum(time, values, RECORD), LOW, HIGH)


def test_fifth_order_and_floor_known():
    spacing = HIGH - LOW
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.0), (LOW - spacing, 1e-3, 0.0), (HIGH + spacing, 2e-3, 0.0),
                           (LOW - 2 * spacing, 1e-4, 0.0), (HIGH + 3 * spacing, 5e-5, 0.0)])
    tones = two_tone(spectrum(time, values, RECORD), LOW, HIGH)
    assert tones.fifth == pytest.approx(1e-4, rel=1e-9)
    assert tones.floor == pytest.approx(5e-5, rel=1e-9)
    # Judged against the weaker product
    assert tones.fifth_under_im3_db == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("floor_at", [LOW - 3 * (HIGH - LOW), HIGH + 4 * (HIGH - LOW)])
def test_floor_near_the_im3_fails(floor_at):
    # 51 dB under the tones but only 11 dB under the IM3: a floor that a check against the tone passes
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.0), (2 * LOW - HIGH, 1e-3, 0.0), (2 * HIGH - LOW, 1e-3, 0.0),
                           (floor_at, 2.8e-4, 0.0)])
    with pytest.raises(SpectrumError, match="11.1 dB under the weaker IM3"):
        two_tone(spectrum(time, values, RECORD), LOW, HIGH)


def test_floor_judged_against_the_weaker_product():
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.0), (2 * LOW - HIGH, 1e-2, 0.0), (2 * HIGH - LOW, 1e-3, 0.0),
                           (LOW - 3 * (HIGH - LOW), 2e-4, 0.0)])
    with pytest.raises(SpectrumError, match="14.0 dB"):
        two_tone(spectrum(time, values, RECORD), LOW, HIGH)


def test_drifting_tone_fails():
    # The lower tone drifts by 1 MHz across the record, as a tone that has not settled would
    time = np.arange(COUNT + 1) * RECORD / COUNT
    drift = 1e6 / RECORD
    values = (0.1 * np.cos(2 * math.pi * (LOW * time + drift * time ** 2 / 2)) + 0.1 * np.cos(2 * math.pi * HIGH * time)
              + 1e-3 * np.cos(2 * math.pi * (2 * LOW - HIGH) * time) + 1e-3 * np.cos(2 * math.pi * (2 * HIGH - LOW) * time))
    with pytest.raises(SpectrumError, match="beyond the fifth order"):
        two_tone(spectrum(time, values, RECORD), LOW, HIGH)


def test_record_not_whole_periods_fails():
    time, values = record([(LOW, 0.1, 0.0), (HIGH, 0.1, 0.0)], count=2000, length=19.53125e-9)
    with pytest.raises(SpectrumError, match="bin grid"):
        two_tone(spectrum(time, values, 19.53125e-9), LOW, HIGH)


def test_uneven_samples_fail():
    time, values = record([(LOW, 0.1, 0.0)])
    time[5] += 1e-12
    with pytest.raises(SpectrumError, match="evenly"):
        spectrum(time, values, RECORD)


# FIXED-STEP RECORDS

def run_points(step=1e-11, count=100, settle=7, last=0.4e-11):
    time = np.concatenate([np.arange(settle + count + 1) * step + 3e-13, [(settle + count) * step + 3e-13 + last]])
    return time, np.sin(time * 1e10)


def test_fixed_step_record_keeps_its_points():
    time, values = run_points()
    kept, kept_values = fixed_step_record(time, values, 1e-11, 100e-11)
    assert kept.size == 101
    assert kept[-1] == time[-2]
    assert kept_values[0] == values[-102]
    # A last step of full length stays in
    time, values = run_points(last=1e-11)
    assert fixed_step_record(time, values, 1e-11, 100e-11)[0][-1] == time[-1]


@pytest.mark.parametrize("where", [-3, -100])
def test_cut_step_fails(where):
    time, values = run_points()
    time[where] -= 0.5e-11
    with pytest.raises(SpectrumError, match="cut the step"):
        fixed_step_record(time, values, 1e-11, 100e-11)


def test_short_run_fails():
    time, values = run_points(settle=0, count=50)
    with pytest.raises(SpectrumError, match="fewer than"):
        fixed_step_record(time, values, 1e-11, 100e-11)


# SWEEPS

def test_intercept_of_two_levels():
    levels = np.array([-35.0, -30.0])
    result = intercept(levels, levels + 15, 3 * levels + 35)
    assert result.iip3_dbm == pytest.approx(-10.0)
    assert result.intermod_slope == pytest.approx(3.0)


@pytest.mark.parametrize("slope, passes", [(3.15, True), (2.85, True), (3.25, False), (2.75, False)])
def test_intercept_slope_window(slope, passes):
    levels = np.array([-35.0, -30.0])
    intermod = slope * levels + 35
    if passes:
        intercept(levels, levels + 15, intermod)
    else:
        with pytest.raises(SpectrumError, match="slopes"):
            intercept(levels, levels + 15, intermod)


def test_intercept_levels_in_falling_order_fail():
    levels = np.array([-30.0, -35.0])
    with pytest.raises(SpectrumError, match="rising order"):
        intercept(levels, levels + 15, 3 * levels + 35)


def test_intercept_of_slope_lines():
    levels = np.array([-40.0, -35.0, -30.0])
    result = intercept(levels, levels + 15, 3 * levels + 35)
    assert result.iip3_dbm == pytest.approx(-10.0)
    assert result.gain_db == pytest.approx(15.0)


def test_intercept_outside_weak_region_fails():
    levels = np.array([-40.0, -35.0, -30.0])
    with pytest.raises(SpectrumError, match="slopes"):
        intercept(levels, levels + 15, 2 * levels + 35)


def test_compression_point():
    levels = np.array([-40.0, -30.0, -20.0, -19.0, -18.0])
    gains = np.array([15.0, 15.0, 14.5, 13.8, 13.0])
    assert compression_point(levels, levels + gains) == pytest.approx(-20.0 + 0.5 / 0.7)


def test_compression_never_reached_fails():
    levels = np.array([-40.0, -30.0, -20.0])
    with pytest.raises(SpectrumError, match="never reaches"):
        compression_point(levels, levels + 15)


def test_settling_time_constant():
    time = np.linspace(0, 100e-9, 10001)
    values = np.where(time < 50e-9, 1.0, 0.2 + 0.8 * np.exp(-(time - 50e-9) / 5e-9))
    assert settling_time_constant(time, values, 50e-9, 90e-9) == pytest.approx(5e-9, rel=1e-3)
    rising = 2 - values
    assert settling_time_constant(time, rising, 50e-9, 90e-9) == pytest.approx(5e-9, rel=1e-3)


# RAW FILES

def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read_raw(tmp_path / "twotone.raw")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "twotone.raw"
    path.write_text("Title: two tones\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tout\tvoltage\nValues:\n"
                    " 0\t0.0\n\t1.0e-3\n 1\t1.0e-11\n\tgarbled\n")
    with pytest.raises(RawFileError):
        read_raw(path)
