# ------------------------------------------------------------------------------
# measure.py   frequency, amplitude and THD of a sampled sine
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np


class MeasurementError(ValueError):
    pass


PERIODS           = 8       # whole periods measured at the end of a record
HIGHEST_HARMONIC  = 9
POINTS_PER_PERIOD = 256     # uniform resampling for the DFT
HYSTERESIS        = 0.1     # share of the peak-to-peak swing
SMALLEST_PEAK     = 1e-3    # V, below this there is no oscillation


@dataclasses.dataclass(frozen=True)
class Cycles:
    level: float            # mean over the whole periods
    crossings: np.ndarray   # rising crossings of the level, one more than periods

    @property
    def periods(self):
        return np.diff(self.crossings)

    @property
    def frequency(self):
        return (len(self.crossings) - 1) / (self.crossings[-1] - self.crossings[0])

    @property
    def spread_pct(self):
        periods = self.periods
        return 100 * (periods.max() - periods.min()) / periods.mean()


@dataclasses.dataclass(frozen=True)
class Tone:
    frequency: float        # Hz
    spread_pct: float       # largest minus smallest period, against the mean
    level: float            # V, mean
    peak: float             # V, half the peak-to-peak
    fundamental: float      # V, magnitude at the frequency
    thd_dbc: float
    h2_dbc: float           # second harmonic against the fundamental
    h3_dbc: float


# ==============================================================================
# Input checks
# ==============================================================================

def _samples(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError("time and signal differ in shape")
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, signal


def _window(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return time[inside], signal[inside]


def _mean(time, signal):
    area = np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


# ==============================================================================
# Periods
# ==============================================================================

def rising_crossings(time, signal, level, hysteresis):
    """Times at which the signal rises through level, linearly interpolated.

    A crossing counts only if the signal has been below level - hysteresis
    since the last one, so a wiggle about the level is not a period.
    """
    time, signal = _samples(time, signal)
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    below = np.concatenate(([0], np.cumsum(signal < level - hysteresis)))
    kept, seen = [], 0
    for i in index:
        if below[i + 1] > seen:
            kept.append(i)
            seen = below[i + 1]
    kept = np.array(kept, dtype=int)
    if not len(kept):
        return np.array([])
    fraction = (level - signal[kept]) / (signal[kept + 1] - signal[kept])
    return time[kept] + fraction * (time[kept + 1] - time[kept])


def cycles(time, signal, periods=PERIODS, smallest_peak=SMALLEST_PEAK):
    """The last whole periods of a record, found about the record's own mean."""
    time, signal = _samples(time, signal)
    if periods < 1:
        raise MeasurementError("at least one period must be measured")

    # The mean of the later half starts the search, then the mean over the
    # periods found replaces it twice.
    start, stop = time[0] + (time[-1] - time[0]) / 2, time[-1]
    for _ in range(3):
        window_time, window = _window(time, signal, start, stop)
        if len(window) < 2:
            raise MeasurementError("too few samples in the measuring window")
        level = _mean(window_time, window)
        swing = window.max() - window.min()
        if swing / 2 < smallest_peak:
            raise MeasurementError(f"no oscillation: {swing / 2 * 1e3:.3g} mV peak")
        crossings = rising_crossings(time, signal, level, HYSTERESIS * swing)
        if len(crossings) < periods + 1:
            raise MeasurementError(f"the record holds {max(len(crossings) - 1, 0)} whole periods, not {periods}")
        crossings = crossings[-(periods + 1):]
        start, stop = crossings[0], crossings[-1]

    window_time, window = _window(time, signal, start, stop)
    return Cycles(_mean(window_time, window), crossings)


# ==============================================================================
# Amplitude and spectrum
# ==============================================================================

def _vertex(time, signal, index):
    """Value at the vertex of the parabola through a sample and its neighbours."""
    if index == 0 or index == len(signal) - 1:
        return float(signal[index])
    span = time[index + 1] - time[index - 1]
    t = (time[index - 1:index + 2] - time[index]) / span
    a, b, c = np.polyfit(t, signal[index - 1:index + 2], 2)
    if a == 0:
        return float(signal[index])
    return float(c - b * b / (4 * a))


def peak(time, signal, found):
    """Half the peak-to-peak over the whole periods found, with each extreme refined between samples."""
    time, signal = _samples(time, signal)
    inside = np.nonzero((time >= found.crossings[0]) & (time <= found.crossings[-1]))[0]
    if len(inside) < 3:
        raise MeasurementError("too few samples in the measuring window")
    top = inside[np.argmax(signal[inside])]
    bottom = inside[np.argmin(signal[inside])]
    return (_vertex(time, signal, top) - _vertex(time, signal, bottom)) / 2


def harmonics(time, signal, found, highest=HIGHEST_HARMONIC, points=POINTS_PER_PERIOD):
    """Magnitudes (peak) of harmonics 1 to highest over the whole periods found."""
    time, signal = _samples(time, signal)
    count = len(found.crossings) - 1
    if points < 2 * highest + 2:
        raise MeasurementError("too few points a period for the highest harmonic")
    total = count * points
    uniform = found.crossings[0] + (found.crossings[-1] - found.crossings[0]) * np.arange(total) / total
    resampled = np.interp(uniform, time, signal) - found.level
    phase = 2 * np.pi * np.arange(total) / total
    orders = np.arange(1, highest + 1)
    return np.array([2 * abs(np.dot(resampled, np.exp(-1j * order * count * phase))) / total for order in orders])


def thd_dbc(magnitudes):
    fundamental, rest = magnitudes[0], magnitudes[1:]
    if fundamental <= 0:
        raise MeasurementError("no fundamental")
    power = float(np.sum(rest ** 2))
    if power <= 0:
        return -math.inf
    return 10 * math.log10(power / fundamental ** 2)


def harmonic_dbc(magnitudes, order):
    if magnitudes[0] <= 0:
        raise MeasurementError("no fundamental")
    if magnitudes[order - 1] <= 0:
        return -math.inf
    return 20 * math.log10(magnitudes[order - 1] / magnitudes[0])


def tone(time, signal, periods=PERIODS, highest=HIGHEST_HARMONIC, smallest_peak=SMALLEST_PEAK):
    """Frequency, peak, fundamental and THD over the last whole periods."""
    time, signal = _samples(time, signal)
    found = cycles(time, signal, periods, smallest_peak)
    magnitudes = harmonics(time, signal, found, highest)
    return Tone(frequency=found.frequency, spread_pct=found.spread_pct, level=found.level,
                peak=peak(time, signal, found), fundamental=float(magnitudes[0]), thd_dbc=thd_dbc(magnitudes),
                h2_dbc=harmonic_dbc(magnitudes, 2), h3_dbc=harmonic_dbc(magnitudes, 3))


def peak_change(time, signal, periods=PERIODS):
    """Relative change of the peak from the periods before the last ones to the last ones."""
    time, signal = _samples(time, signal)
    last = tone(time, signal, periods)

    # Keep one sample past the first crossing, so that it still counts.
    end = np.searchsorted(time, cycles(time, signal, periods).crossings[0], side="right") + 1
    earlier = tone(time[:end], signal[:end], periods)
    return last.peak / earlier.peak - 1


def frequency_change(time, signal, periods=PERIODS):
    """Relative change of the frequency from the periods before the last ones to the last ones."""
    time, signal = _samples(time, signal)
    last = cycles(time, signal, periods)
    end = np.searchsorted(time, last.crossings[0], side="right") + 1
    earlier = cycles(time[:end], signal[:end], periods)
    return last.frequency / earlier.frequency - 1


# ==============================================================================
# Start-up
# ==============================================================================

def startup_time(time, signal, start, level, final_peak, fraction=0.9):
    """Time from start until the envelope about level first reaches fraction of final_peak.

    The envelope is the peak of each half cycle, interpolated linearly between
    one half cycle and the next.
    """
    time, signal = _samples(time, signal)
    if final_peak <= 0:
        raise MeasurementError("the final amplitude must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("the record ends before the start")
    time, deviation = time[after], signal[after] - level

    # half cycles
    sign = np.sign(deviation)
    edges = np.nonzero(sign[:-1] * sign[1:] < 0)[0] + 1
    bounds = np.concatenate(([0], edges, [len(deviation)]))
    heights, when = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        part = np.abs(deviation[first:last])
        top = int(np.argmax(part))
        heights.append(part[top])
        when.append(time[first + top])

    goal = fraction * final_peak
    for index, (height, moment) in enumerate(zip(heights, when)):
        if height >= goal:
            if index == 0:
                return float(moment - start)
            before, then = heights[index - 1], when[index - 1]
            return float(then + (goal - before) / (height - before) * (moment - then) - start)
    raise MeasurementError(f"the envelope never reaches {fraction:.0%} of {final_peak * 1e3:.4g} mV")


# ==============================================================================
# Worst case
# ==============================================================================

def _values(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to pick from")
    if not all(map(math.isfinite, values)):
        raise MeasurementError("a value to pick from is not finite")
    return values


def largest(values):
    return max(_values(values))


def smallest(values):
    return min(_values(values))


def largest_magnitude(values):
    """The value farthest from zero, of either sign. The first one wins a tie."""
    values = _values(values)
    return max(values, key=abs)


def margin(value, low=None, high=None):
    """Distance inside the window (negative outside), to the nearer bound."""
    if low is None and high is None:
        raise MeasurementError("a window needs a bound")
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def worst(values, low=None, high=None):
    """The value with the least margin inside the window."""
    values = _values(values)
    return min(values, key=lambda value: margin(value, low, high))


def closest(values, target):
    """Index of the value nearest the target. The first one wins a tie."""
    values = _values(values)
    return min(range(len(values)), key=lambda index: abs(values[index] - target))
