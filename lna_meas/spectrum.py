import math
from dataclasses import dataclass

import numpy as np

# Relative slack on a tone's bin number and on the sample grid
BIN_TOLERANCE = 1e-6
# A coherent tone leaves its neighbours at least this far below it, in dB
LEAKAGE_FLOOR_DB = 30.0
# A two-tone record is read only where the bins beyond the fifth order lie this far under the IM3, in dB
FLOOR_UNDER_IM3_DB = 20.0


class SpectrumError(ValueError):
    pass


@dataclass
class Spectrum:
    bin_width: float  # Hz
    amplitude: np.ndarray  # peak volts per bin, bin 0 is DC

    def bin_of(self, frequency: float) -> int:
        exact = frequency / self.bin_width
        index = int(round(exact))
        if abs(exact - index) > BIN_TOLERANCE * max(exact, 1.0):
            raise SpectrumError(f"{frequency:g} Hz is not on the {self.bin_width:g} Hz bin grid "
                                f"(bin {exact:.4f}), the record is not coherent with it")
        if not 0 < index < len(self.amplitude) - 1:
            raise SpectrumError(f"{frequency:g} Hz is outside the record's spectrum")
        return index

    def at(self, frequency: float) -> float:
        return float(self.amplitude[self.bin_of(frequency)])

    def check_coherent(self, tones, occupied=()) -> None:
        # Each tone's nearest bins that hold no other tone or listed product must be far below it
        indices = [self.bin_of(frequency) for frequency in (*tones, *occupied)]
        for frequency, index in zip(tones, indices):
            tone = self.amplitude[index]
            if tone <= 0:
                raise SpectrumError(f"no signal at {frequency:g} Hz")
            below = index - 1
            while below in indices:
                below -= 1
            above = index + 1
            while above in indices:
                above += 1
            if below < 1 or above >= len(self.amplitude):
                raise SpectrumError(f"{frequency:g} Hz has no free neighbour bin")
            neighbours = max(self.amplitude[below], self.amplitude[above])
            if neighbours > tone * 10 ** (-LEAKAGE_FLOOR_DB / 20):
                raise SpectrumError(f"the tone at {frequency:g} Hz leaks into its neighbour bins "
                                    f"({20 * np.log10(neighbours / tone):.1f} dB), it misses its bin")


def fixed_step_record(time, values, step: float, record: float):
    # The last record's worth of a transient run at a fixed step, as its own count + 1 points.
    # ngspice shortens the final step to land on tstop, so a short last step is dropped first.
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise SpectrumError("time and values differ in shape")
    if step <= 0 or record <= 0:
        raise SpectrumError(f"step {step:g} s and record {record:g} s must be positive")
    count = int(round(record / step))
    if abs(count * step - record) > BIN_TOLERANCE * record:
        raise SpectrumError(f"record {record:g} s is not a whole number of {step:g} s steps")
    if time.size >= 2 and time[-1] - time[-2] < step * (1 - BIN_TOLERANCE):
        time, values = time[:-1], values[:-1]
    if time.size < count + 1:
        raise SpectrumError(f"the run holds {time.size} points, fewer than the record's {count + 1}")
    time, values = time[-count - 1:], values[-count - 1:]
    spacing = np.diff(time)
    if np.any(np.abs(spacing - step) > BIN_TOLERANCE * step):
        worst = spacing[np.argmax(np.abs(spacing - step))]
        raise SpectrumError(f"a step of {worst:g} s in the record, not {step:g} s: the simulator cut the step")
    return time, values


def spectrum(time, values, record: float) -> Spectrum:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise SpectrumError("time and values differ in shape")
    if record <= 0:
        raise SpectrumError(f"record length {record:g} s is not positive")
    if time.size < 3:
        raise SpectrumError("fewer than three samples")

    step = np.diff(time)
    if np.any(step <= 0):
        raise SpectrumError("time is not strictly increasing")
    if np.ptp(step) > BIN_TOLERANCE * 1e3 * step.mean():
        raise SpectrumError("samples are not evenly spaced, linearize the transient first")

    # The last record's worth of samples, whole periods of every tone when coherent
    count = int(round(record / step.mean()))
    if abs(count * step.mean() - record) > BIN_TOLERANCE * 1e3 * record:
        raise SpectrumError(f"record {record:g} s is not a whole number of {step.mean():g} s steps")
    if count > time.size:
        raise SpectrumError(f"record {record:g} s is longer than the run ({time[-1] - time[0]:g} s)")
    if not np.all(np.isfinite(values[-count:])):
        raise SpectrumError("the record holds values that are not finite")

    transform = np.fft.rfft(values[-count:]) / count
    amplitude = np.abs(transform)
    amplitude[1:] *= 2
    return Spectrum(bin_width=1.0 / (count * step.mean()), amplitude=amplitude)


def dbm(amplitude, resistance: float):
    amplitude = np.asarray(amplitude, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


# TWO TONES

@dataclass
class TwoTone:
    fundamental: float  # V, the weaker of the two tones
    intermod: float  # V, the stronger of the two third-order products
    lower_intermod: float  # V, at 2 f1 - f2
    upper_intermod: float  # V, at 2 f2 - f1
    fifth: float  # V, the stronger of the products at 3 f1 - 2 f2 and 3 f2 - 2 f1
    floor: float  # V, the strongest bin of the seventh and ninth orders
    lower_tone: float  # V
    upper_tone: float  # V

    @property
    def ratio_db(self) -> float:
        return 20 * np.log10(self.fundamental / self.intermod)

    @property
    def fifth_under_im3_db(self) -> float:
        if self.fifth <= 0:
            return math.inf
        return 20 * math.log10(min(self.lower_intermod, self.upper_intermod) / self.fifth)


def two_tone(spec: Spectrum, low: float, high: float) -> TwoTone:
    # Every product of the two tones lies on the grid of their spacing, so the bins next to the
    # fifth-order products hold only products of the seventh order and above. A numerical floor
    # or an unsettled record shows there first, and it is judged against the weaker IM3.
    if not low < high:
        raise SpectrumError(f"tones {low:g} and {high:g} Hz are not in rising order")
    spacing = high - low
    for frequency in (low, high):
        if spec.at(frequency) <= 0:
            raise SpectrumError(f"no signal at {frequency:g} Hz")
    lower = spec.at(low - spacing)
    upper = spec.at(high + spacing)
    if min(lower, upper) <= 0:
        raise SpectrumError("a third-order product is exactly zero")
    fifth = max(spec.at(low - 2 * spacing), spec.at(high + 2 * spacing))
    floor = max(spec.at(frequency) for frequency in (low - 3 * spacing, low - 4 * spacing,
                                                     high + 3 * spacing, high + 4 * spacing))
    weaker = min(lower, upper)
    if floor > weaker * 10 ** (-FLOOR_UNDER_IM3_DB / 20):
        raise SpectrumError(f"the bins beyond the fifth order lie {20 * np.log10(weaker / floor):.1f} dB under "
                            f"the weaker IM3, not {FLOOR_UNDER_IM3_DB:g}: the record holds a floor or has not settled")
    return TwoTone(fundamental=min(spec.at(low), spec.at(high)), intermod=max(lower, upper),
                   lower_intermod=lower, upper_intermod=upper, fifth=fifth, floor=floor,
                   lower_tone=spec.at(low), upper_tone=spec.at(high))


def single_level_iip3(input_dbm: float, tones: TwoTone) -> float:
    return input_dbm + tones.ratio_db / 2


# An intercept is taken only on levels whose lines have these slopes
FUNDAMENTAL_SLOPE_TOLERANCE = 0.15
INTERMOD_SLOPE_TOLERANCE = 0.2


@dataclass
class Intercept:
    iip3_dbm: float
    gain_db: float  # offset of the slope-1 line
    fundamental_slope: float  # free fits, as a check of the weak region
    intermod_slope: float


def intercept(input_dbm, fundamental_dbm, intermod_dbm) -> Intercept:
    input_dbm = np.asarray(input_dbm, dtype=float)
    fundamental_dbm = np.asarray(fundamental_dbm, dtype=float)
    intermod_dbm = np.asarray(intermod_dbm, dtype=float)
    if not input_dbm.shape == fundamental_dbm.shape == intermod_dbm.shape:
        raise SpectrumError("levels, fundamentals and products differ in count")
    if input_dbm.size < 2:
        raise SpectrumError("an intercept needs at least two input levels")
    if not np.all(np.isfinite(np.concatenate([input_dbm, fundamental_dbm, intermod_dbm]))):
        raise SpectrumError("a level is not finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise SpectrumError("input levels are not in rising order")

    fundamental_slope = np.polyfit(input_dbm, fundamental_dbm, 1)[0]
    intermod_slope = np.polyfit(input_dbm, intermod_dbm, 1)[0]
    if (abs(fundamental_slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE
            or abs(intermod_slope - 3) > INTERMOD_SLOPE_TOLERANCE):
        raise SpectrumError(f"slopes {fundamental_slope:.3f} and {intermod_slope:.3f} are not 1 and 3, "
                            f"the levels are outside the weakly non-linear region")

    gain = float(np.mean(fundamental_dbm - input_dbm))
    offset = float(np.mean(intermod_dbm - 3 * input_dbm))
    return Intercept(iip3_dbm=(gain - offset) / 2, gain_db=gain,
                     fundamental_slope=float(fundamental_slope), intermod_slope=float(intermod_slope))


# COMPRESSION

def compression_point(input_dbm, output_dbm, drop_db: float = 1.0) -> float:
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.size < 2:
        raise SpectrumError("a compression sweep needs at least two levels, each with its output")
    if np.any(np.diff(input_dbm) <= 0):
        raise SpectrumError("input levels are not in rising order")
    if not np.all(np.isfinite(output_dbm)):
        raise SpectrumError("an output level is not finite")

    # Gain is referred to the lowest level, which must be small-signal
    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.flatnonzero(drop >= drop_db)
    if beyond.size == 0:
        raise SpectrumError(f"gain fell by at most {drop.max():.2f} dB, the sweep never reaches {drop_db} dB of compression")
    index = beyond[0]
    if index == 0:
        raise SpectrumError("the lowest level is already compressed")
    fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1]))


# SETTLING

def settling_time_constant(time, values, start: float, final: float) -> float:
    # Time from start until the step has covered 1 - 1/e of its way, the value at start
    # being the old level and the mean from final to the end the new one.
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 3:
        raise SpectrumError("time and values differ in shape")
    if not time[0] <= start < final < time[-1]:
        raise SpectrumError(f"step at {start:g} s and final window from {final:g} s lie outside the run")

    old = float(np.interp(start, time, values))
    new = float(np.mean(values[time >= final]))
    if abs(new - old) <= 0:
        raise SpectrumError("the level did not move")
    target = old + (1 - np.exp(-1)) * (new - old)
    after = time >= start
    progress = (values[after] - target) * np.sign(new - old)
    crossed = np.flatnonzero(progress >= 0)
    if crossed.size == 0:
        raise SpectrumError("the level never covered 63 % of its step")
    index = crossed[0]
    times = time[after]
    if index == 0:
        return 0.0
    t0, t1 = times[index - 1], times[index]
    p0, p1 = progress[index - 1], progress[index]
    return float(t0 + (t1 - t0) * (-p0) / (p1 - p0) - start)
