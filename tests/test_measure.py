# ------------------------------------------------------------------------------
# test_measure.py   frequency, amplitude, THD, start-up and worst case
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from titratedsine.measure import (MeasurementError, closest, cycles, frequency_change, largest, peak_change,
                                  smallest, startup_time, tone, worst)

MIDRAIL = 0.9


def record(stop, step=5e-9, seed=1):
    """Time points as a simulator gives them: near the step, never uniform."""
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.0, int(stop / step / 0.6) + 10)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def sine(time, frequency=1.0e6, fundamental=0.25, harmonics=(), sign=1):
    """A sine about midrail with harmonics given as (order, dBc, phase in degrees)."""
    phase = 2 * np.pi * frequency * time
    signal = fundamental * np.sin(phase)
    for order, dbc, degrees in harmonics:
        signal += fundamental * 10 ** (dbc / 20) * np.sin(order * phase + math.radians(degrees))
    return MIDRAIL + sign * signal


# ==============================================================================
# Frequency, amplitude and THD
# ==============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_sine_with_third_harmonic(sign):
    time = record(16e-6)
    out = sine(time, 1.0e6, 0.25, [(3, -30, 40)], sign)
    found = tone(time, out)
    assert found.frequency == pytest.approx(1.0e6, rel=1e-5)
    assert found.spread_pct < 0.01
    assert found.level == pytest.approx(MIDRAIL, abs=1e-5)
    assert found.fundamental == pytest.approx(0.25, rel=1e-4)
    assert found.thd_dbc == pytest.approx(-30, abs=0.1)
    assert found.h3_dbc == pytest.approx(-30, abs=0.1)
    assert found.h2_dbc < -70

    dense = np.linspace(0, 1e-6, 100001)
    swing = sine(dense, 1.0e6, 0.25, [(3, -30, 40)])
    assert found.peak == pytest.approx((swing.max() - swing.min()) / 2, rel=2e-4)


@pytest.mark.parametrize("frequency", [0.5e6, 0.95e6, 1.05e6, 2.0e6])
def test_frequency_is_not_a_multiple(frequency):
    time = record(40e-6 if frequency < 1e6 else 16e-6)
    found = tone(time, sine(time, frequency))
    assert found.frequency == pytest.approx(frequency, rel=1e-5)


def test_thd_sums_every_harmonic_up_to_the_ninth():
    time = record(16e-6)
    out = sine(time, 0.98e6, 0.1, [(2, -40, 10), (5, -36, 70), (9, -42, 0), (11, -20, 0)])
    expected = 10 * math.log10(10 ** -4 + 10 ** -3.6 + 10 ** -4.2)
    found = tone(time, out)
    assert found.thd_dbc == pytest.approx(expected, abs=0.05)
    assert found.h2_dbc == pytest.approx(-40, abs=0.05)
    assert found.h3_dbc < -70


def test_pure_sine_has_low_thd():
    time = record(16e-6)
    assert tone(time, sine(time)).thd_dbc < -70


def test_measures_the_last_periods_only():
    time = record(16e-6)
    out = np.where(time < 6e-6, sine(time, 1.3e6, 0.05), sine(time, 1.0e6, 0.25))
    found = cycles(time, out)
    assert found.crossings[0] > 6e-6
    assert found.frequency == pytest.approx(1.0e6, rel=1e-5)


@pytest.mark.parametrize("sign, phase", [(1, 0.0), (-1, 0.5)])
def test_crossings_are_rising(sign, phase):
    time = record(16e-6)
    found = cycles(time, sine(time, sign=sign))
    offset = (found.crossings / 1e-6 - phase + 0.5) % 1 - 0.5
    assert np.abs(offset).max() < 1e-4


def test_wiggle_at_the_crossing_is_not_a_period():
    time = record(16e-6)
    out = sine(time) + 0.01 * np.sin(2 * np.pi * 40e6 * time) * np.exp(-((time % 1e-6) / 30e-9) ** 2)
    assert tone(time, out).frequency == pytest.approx(1.0e6, rel=1e-4)


def test_too_few_periods_raise():
    time = record(6e-6)
    with pytest.raises(MeasurementError, match="whole periods"):
        tone(time, sine(time), periods=8)


def test_flat_record_raises():
    time = record(16e-6)
    out = MIDRAIL + 1e-5 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError, match="no oscillation"):
        tone(time, out)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_bad_samples_raise(damage):
    time = record(16e-6)
    out = sine(time)
    if damage == "nan":
        out[500] = np.nan
    elif damage == "backwards":
        time[500] = time[498]
    else:
        out = out[:-1]
    with pytest.raises(MeasurementError):
        tone(time, out)


# ==============================================================================
# Start-up and settling
# ==============================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_startup_time_of_a_known_envelope(sign):
    time = record(40e-6)
    start, tau = 2e-6, 3e-6
    envelope = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    out = MIDRAIL + sign * 0.25 * envelope * np.sin(2 * np.pi * 1e6 * (time - start))
    found = tone(time, out)
    measured = startup_time(time, out, start, found.level, found.peak)
    assert measured == pytest.approx(tau * math.log(10), abs=0.05e-6)


def test_startup_that_never_arrives_raises():
    time = record(20e-6)
    out = MIDRAIL + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError, match="never reaches"):
        startup_time(time, out, 1e-6, MIDRAIL, 0.25)


def test_peak_change_sees_a_growing_amplitude():
    time = record(40e-6)
    settled = sine(time)
    growing = MIDRAIL + 0.25 * (1 + 0.002 * time / 1e-6) * np.sin(2 * np.pi * 1e6 * time)
    assert abs(peak_change(time, settled)) < 1e-4
    assert peak_change(time, growing) == pytest.approx(8 * 0.002 / (1 + 0.002 * 32), rel=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_change_sees_a_drifting_frequency(sign):
    time = record(40e-6)
    settled = sine(time, 1.0e6)
    # instantaneous frequency f0 (1 + a t), so each set of 8 periods is about 8 us apart
    drift = sign * 1e-4 / 1e-6
    drifting = MIDRAIL + 0.25 * np.sin(2 * np.pi * 1e6 * (time + drift * time ** 2 / 2))
    assert abs(frequency_change(time, settled)) < 1e-6
    assert frequency_change(time, drifting) == pytest.approx(sign * 8e-4, rel=0.1)


def test_frequency_change_needs_two_sets_of_periods():
    time = record(12e-6)
    with pytest.raises(MeasurementError):
        frequency_change(time, sine(time))


# ==============================================================================
# Worst case
# ==============================================================================

@pytest.mark.parametrize("values", [[-2.5, 4.0, 1.0], [1.0, 4.0, -2.5], [4.0, 1.0, -2.5]])
def test_largest_and_smallest_in_any_order(values):
    assert largest(values) == 4.0
    assert smallest(values) == -2.5


@pytest.mark.parametrize("values", [[-5.5, 3.0], [3.0, -5.5]])
def test_worst_against_a_window_in_both_orders(values):
    assert worst(values, low=-6, high=6) == -5.5
    assert worst(values, high=6) == 3.0
    assert worst(values, low=-6) == -5.5


@pytest.mark.parametrize("values", [[-40.0, -29.0], [-29.0, -40.0]])
def test_worst_outside_the_window_wins(values):
    assert worst(values, high=-30) == -29.0


@pytest.mark.parametrize("values, index", [([0.996, 1.004, 1.012], 0), ([1.012, 1.004, 0.996], 2)])
def test_closest_in_both_orders(values, index):
    assert closest(values, 0.997) == index


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_picking_from_nothing_raises(values):
    with pytest.raises(MeasurementError):
        largest(values)
    with pytest.raises(MeasurementError):
        worst(values, low=0)


def test_window_needs_a_bound():
    with pytest.raises(MeasurementError):
        worst([1.0, 2.0])
