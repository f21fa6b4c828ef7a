# ------------------------------------------------------------------------------
# test_trim.py   trim codes on the bank law, procedure and decks
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from titratedsine.spice import SimulationError, deck, retarget_header
from titratedsine.trim import (ATRIM_TABLE, TrimRangeError, atrim_code, ftrim_code,
                               ftrim_exact, ftrim_retry, production_trim)

RATIO = 101


def bank_frequency(f32, code, ratio=RATIO):
    """The period is linear in the code."""
    return f32 / (1 + (code - 32) / ratio)


# ==============================================================================
# Frequency code
# ==============================================================================

def test_centred_part_keeps_the_middle_code():
    assert ftrim_code(1.0e6, RATIO) == 32


def test_fast_part_gets_a_higher_code():
    assert ftrim_code(1.05e6, RATIO) == 37
    assert ftrim_code(0.95e6, RATIO) == 27


@pytest.mark.parametrize("f32, expected", [(0.698e6, 1.498), (1.31e6, 63.31)])
def test_code_at_both_ends_of_the_range(f32, expected):
    exact = 32 + RATIO * (f32 / 1e6 - 1)
    assert exact == pytest.approx(expected)
    code = ftrim_code(f32, RATIO)
    assert 0 <= code <= 63
    assert abs(code - exact) <= 0.5
    step = 1 / (RATIO + code - 32)
    assert abs(bank_frequency(f32, code) / 1e6 - 1) <= step / 2 + 1e-12


@pytest.mark.parametrize("f32, code", [(0.6784e6, 0), (1.3116e6, 63)])
def test_code_that_rounds_into_the_range(f32, code):
    assert ftrim_code(f32, RATIO) == code


@pytest.mark.parametrize("f32", [0.66e6, 0.678e6, 1.3121e6, 1.33e6, 2.0e6, 0.5e6])
def test_frequency_outside_the_trim_range_raises(f32):
    with pytest.raises(TrimRangeError, match="outside the trim range"):
        ftrim_code(f32, RATIO)


def test_ratio_is_an_argument():
    assert ftrim_code(0.9e6, 69) == 25
    assert ftrim_code(0.9e6, 101) == 22


def test_exact_code_is_the_same_from_any_code():
    f32 = 0.92e6
    for code in (10, 32, 50):
        assert ftrim_exact(bank_frequency(f32, code), code, RATIO) == pytest.approx(ftrim_exact(f32, 32, RATIO))


def test_retry_only_beyond_half_a_step():
    step = 1 / (RATIO + 20 - 32)
    assert ftrim_retry(20, 1e6 * (1 + 0.4 * step), RATIO) is None
    assert ftrim_retry(20, 1e6 * (1 + 0.6 * step), RATIO) == 21
    assert ftrim_retry(20, 1e6 * (1 - 0.6 * step), RATIO) == 19


def test_retry_stops_at_the_ends():
    assert ftrim_retry(63, 1.02e6, RATIO) is None
    assert ftrim_retry(0, 0.98e6, RATIO) is None


# ==============================================================================
# Amplitude code
# ==============================================================================

def test_table_is_geometric_about_code_four():
    assert ATRIM_TABLE[4] == 1.0
    assert ATRIM_TABLE[5] / ATRIM_TABLE[4] == pytest.approx((23 / 20) / (22 / 21))
    assert ATRIM_TABLE[0] == pytest.approx((18 / 25) / (22 / 21))
    assert ATRIM_TABLE[7] == pytest.approx((25 / 18) / (22 / 21))
    assert ATRIM_TABLE == pytest.approx([(18 + code) / (25 - code) / (22 / 21) for code in range(8)])


TABLE = ATRIM_TABLE
BEYOND_TOP = TABLE[7] + 0.6 * (TABLE[7] - TABLE[6])
BEYOND_BOTTOM = TABLE[0] - 0.6 * (TABLE[1] - TABLE[0])


@pytest.mark.parametrize("peak, code", [(0.25, 4), (0.25 / TABLE[6], 6), (0.25 / TABLE[3], 3),
                                        (0.25 / TABLE[7], 7), (0.25 / TABLE[0], 0), (0.22, 5), (0.205, 6),
                                        (0.27, 3), (0.30, 2), (0.33, 1)])
def test_amplitude_code(peak, code):
    assert atrim_code(peak) == code


# Between codes 5 and 6 the target lies nearer one predicted peak than the other.
@pytest.mark.parametrize("peak, code", [(0.219, 5), (0.215, 6)])
def test_amplitude_code_takes_the_nearer_of_two(peak, code):
    nearer, farther = sorted((5, 6), key=lambda other: abs(peak * TABLE[other] - 0.25))
    assert nearer == code
    assert abs(peak * TABLE[farther] - 0.25) - abs(peak * TABLE[nearer] - 0.25) > 2e-3
    assert atrim_code(peak) == code


def test_amplitude_code_is_nearest_in_volts():
    # 238.3 mV at code 5 against 261.9 mV at code 6; a ratio to the target would pick 6.
    assert 0.25 / (0.2172 * TABLE[5]) > 0.2172 * TABLE[6] / 0.25
    assert atrim_code(0.2172) == 5


@pytest.mark.parametrize("peak, code", [(0.25 / BEYOND_TOP, 7), (0.15, 7), (0.05, 7),
                                        (0.25 / BEYOND_BOTTOM, 0), (0.4, 0), (1.2, 0)])
def test_amplitude_beyond_the_table_takes_an_end_code(peak, code):
    assert atrim_code(peak) == code


@pytest.mark.parametrize("peak, table", [(0.0, TABLE), (-0.2, TABLE), (0.25, [1.0]), (0.25, [0.9, 1.0]),
                                         (0.25, [0.8, 0.9, 1.0, 0.0, 1.0])])
def test_amplitude_code_rejects_bad_input(peak, table):
    with pytest.raises(ValueError):
        atrim_code(peak, table)


def test_amplitude_table_is_an_argument():
    table = [0.7, 0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.3]
    assert atrim_code(0.25 / 1.28, table) == 7


# ==============================================================================
# Procedure
# ==============================================================================

def part(f32, peak4, ratio=RATIO):
    """A part that follows the bank law with its own ratio, and the amplitude table."""
    runs = []

    def measure(ftrim, atrim):
        runs.append((ftrim, atrim))
        return bank_frequency(f32, ftrim, ratio), peak4 * ATRIM_TABLE[atrim]

    return measure, runs


@pytest.mark.parametrize("f32", [0.698e6, 0.92e6, 1.0e6, 1.31e6])
def test_trim_on_the_law(f32):
    measure, runs = part(f32, 0.25)
    result = production_trim(measure, RATIO)
    assert abs(result.frequency / 1e6 - 1) <= 0.5 / (RATIO + result.ftrim - 32) + 1e-12
    assert result.atrim == 4
    assert runs[0] == (32, 4)
    assert len(runs) == len(set(runs)) <= 2


def test_retry_keeps_the_better_code():
    # This part's bank has a ratio of 95, so the first code is 1.8 % fast, beyond half a step.
    measure, runs = part(0.75e6, 0.25, ratio=95)
    result = production_trim(measure, RATIO)
    first = ftrim_code(0.75e6, RATIO)
    assert bank_frequency(0.75e6, first, 95) > 1.01e6
    assert runs[:3] == [(32, 4), (first, 4), (first + 1, 4)]
    assert result.ftrim == first + 1
    assert result.frequency == pytest.approx(bank_frequency(0.75e6, first + 1, 95))
    assert abs(result.frequency / 1e6 - 1) < 0.005


def test_retry_that_is_worse_is_dropped():
    # just over half a step fast at code 22, further off at 23
    def measure(ftrim, atrim):
        return {32: 0.9e6, 22: 1.0055e6, 23: 0.9930e6}[ftrim], 0.25

    result = production_trim(measure, RATIO)
    assert result.ftrim == 22
    assert result.frequency == 1.0055e6


def test_amplitude_after_frequency():
    measure, runs = part(0.92e6, 0.205)
    result = production_trim(measure, RATIO)
    assert result.atrim == 6
    assert runs[-1] == (result.ftrim, 6)
    assert result.peak == pytest.approx(0.205 * ATRIM_TABLE[6])
    assert result.peak_nominal == 0.205


def test_frequency_verified_again_after_amplitude():
    # ATRIM 5 pulls this part 0.25 % fast, past half a step at code 53.
    def measure(ftrim, atrim):
        frequency = {32: 1.2029e6, 52: 1.0157e6, 53: 1.0078e6, 54: 1.0001e6}[ftrim]
        return frequency * (1.0025 if atrim == 5 else 1), 0.2357 * ATRIM_TABLE[atrim]

    result = production_trim(measure, RATIO)
    assert result.atrim == 5
    assert result.ftrim == 54
    assert result.frequency == pytest.approx(1.0001e6 * 1.0025)
    assert [(step.ftrim, step.atrim) for step in result.steps][-2:] == [(53, 5), (54, 5)]
    assert result.peak_nominal == pytest.approx(0.2357)


def test_trim_out_of_range_stops_after_one_run():
    measure, runs = part(0.6e6, 0.25)
    with pytest.raises(TrimRangeError):
        production_trim(measure, RATIO)
    assert runs == [(32, 4)]


# ==============================================================================
# Amplitude window
# ==============================================================================

def centred_part(peak4, verified=None):
    """A part at 1 MHz on code 32 whose peak follows the table, or is verified at the given value away from ATRIM 4."""
    runs = []

    def measure(ftrim, atrim):
        runs.append((ftrim, atrim))
        peak = peak4 * ATRIM_TABLE[atrim] if verified is None or atrim == 4 else verified
        return bank_frequency(1.0e6, ftrim), peak

    return measure, runs


def test_low_part_accepted_at_the_top_code():
    measure, runs = centred_part(0.165, verified=0.223)
    result = production_trim(measure, RATIO)
    assert (result.ftrim, result.atrim) == (32, 7)
    assert result.peak == 0.223
    assert result.peak_nominal == 0.165
    assert runs == [(32, 4), (32, 7)]


def test_part_near_the_end_takes_code_seven():
    measure, runs = centred_part(0.191)
    result = production_trim(measure, RATIO)
    assert result.atrim == 7
    assert result.peak == pytest.approx(0.191 * ATRIM_TABLE[7])


def test_high_part_takes_code_zero():
    measure, runs = centred_part(0.370, verified=0.262)
    result = production_trim(measure, RATIO)
    assert result.atrim == 0
    assert result.peak == 0.262
    assert result.peak_nominal == 0.370


def test_low_verified_peak_is_refused():
    measure, runs = centred_part(0.160, verified=0.201)
    with pytest.raises(TrimRangeError, match=r"201 mV verified at FTRIM 32  ATRIM 7") as refused:
        production_trim(measure, RATIO)
    assert "160 mV at FTRIM 32  ATRIM 4" in str(refused.value)
    assert refused.value.result.peak == 0.201
    assert refused.value.result.peak_nominal == 0.160
    assert runs == [(32, 4), (32, 7)]


def test_high_verified_peak_is_refused():
    measure, runs = centred_part(0.420, verified=0.291)
    with pytest.raises(TrimRangeError, match=r"291 mV verified at FTRIM 32  ATRIM 0 .* outside 206 to 290 mV"):
        production_trim(measure, RATIO)


@pytest.mark.parametrize("verified, accepted", [(0.206, True), (0.290, True), (0.2059, False), (0.2901, False)])
def test_window_edges(verified, accepted):
    measure, runs = centred_part(0.191, verified=verified)
    if accepted:
        assert production_trim(measure, RATIO).peak == verified
    else:
        with pytest.raises(TrimRangeError):
            production_trim(measure, RATIO)


# ==============================================================================
# Headers and decks
# ==============================================================================

HEADER = """.include /kit/models.spice
.option seed=7 reltol=1e-4
.temp 0
.param vdd=1.62
.param vmid=0.9
"""


def test_header_moves_to_the_trim_point():
    text = retarget_header(HEADER, 1.8, 27)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".option seed=7 reltol=1e-4" in text and ".param vmid=0.9" in text


def test_header_without_temperature_raises():
    with pytest.raises(SimulationError):
        retarget_header(HEADER.replace(".temp 0\n", ""), 1.8, 27)


def test_decks_differ_only_in_parameters():
    def devices(text):
        return [line for line in text.splitlines() if not re.match(r"\.(param|ic)\b|wrdata|tran|\*", line)]

    first = deck("a", ["/x/header.spice"], 32, 4, 16e-6, "a.txt")
    other = deck("b", ["/x/header.spice"], 41, 6, 40e-6, "b.txt", enable_at=2e-6)
    assert devices(first) == devices(other)
    assert ".param ftrim5_code=1 ftrim4_code=0 ftrim3_code=0 ftrim2_code=0 ftrim1_code=0 ftrim0_code=0" in first
    assert "ftrim5_code=1 ftrim4_code=0 ftrim3_code=1 ftrim2_code=0 ftrim1_code=0 ftrim0_code=1" in other
    assert "atrim2_code=1 atrim1_code=1 atrim0_code=0" in other
    assert ".ic v(xdut.v1)={vmid+0.1} v(xdut.v2)={vmid}" in first and ".ic" not in other
