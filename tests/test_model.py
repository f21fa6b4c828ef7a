# ------------------------------------------------------------------------------
# test_model.py   model parameters, figures and trim sweep
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from titratedsine.measure import MeasurementError, largest_magnitude
from titratedsine.model import (NEEDED, ModelError, block_deck, error_pct, figures, model_deck, parameters,
                                trim_steps)
from titratedsine.trim import ATRIM_TABLE

CASES = Path(__file__).resolve().parent / "cases"


def period_law(code, c0_steps=72.0, f0=1.4e6):
    """Frequency of a bank whose period is linear in the code."""
    return f0 * c0_steps / (c0_steps + code)


# ==============================================================================
# Figures of a deck
# ==============================================================================

def test_figures_read_the_echo_lines():
    text = "g0                  =  3.0e-05\ng0_us = 30.0759\ninner_g0 = -0.110311\n"
    assert figures(text, ["g0_us", "inner_g0"]) == {"g0_us": 30.0759, "inner_g0": -0.110311}


def test_figures_ignore_meas_lines():
    with pytest.raises(ModelError, match="prints no g0"):
        figures("g0                  =  3.0e-05\n", ["g0"])


@pytest.mark.parametrize("text, message", [
    ("g0_us = 30\n", "prints no e_minus_mv"),
    ("g0_us = 30\ne_minus_mv = nan\n", "e_minus_mv = nan"),
    ("g0_us = 30\ne_minus_mv = 37,2\n", "not a number"),
    ("g0_us = 30\ne_minus_mv = 37\ng0_us = 31\n", "twice"),
    ("", "prints no g0_us"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ModelError, match=message):
        figures(text, ["g0_us", "e_minus_mv"])


def test_garbled_conductor_log_fails():
    text = (CASES / "conductor_log_garbled.txt").read_text()
    with pytest.raises(ModelError):
        figures(text, NEEDED["conductor"])


def test_conductor_log_gives_every_figure():
    text = (CASES / "conductor_log.txt").read_text()
    values = figures(text, NEEDED["conductor"])
    assert values["int2_lag_deg"] == pytest.approx(3.914)
    assert values["v1_cap_ff"] == pytest.approx(6708.2)


# ==============================================================================
# Decks
# ==============================================================================

def test_block_deck_keeps_the_title_first(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/probe.sp").write_text('probe: a bench\n.include "$ROOT/spice/x.spice"\n.end\n')
    text = block_deck("probe", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "probe: a bench"
    assert lines[1].endswith('header.spice"') and lines[2].endswith('cells.spice"')
    assert f'.include "{tmp_path.resolve()}/spice/x.spice"' in lines
    assert "$ROOT" not in text


def test_block_deck_sets_a_parameter_once(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/probe.sp").write_text("probe: a bench\n.param atrim=4\nva2 a 0 {vdd*floor(atrim/4)}\n.end\n")
    text = block_deck("probe", "h", "n", tmp_path, {"atrim": 6})
    assert ".param atrim=6" in text.splitlines()
    assert ".param atrim=4" not in text


@pytest.mark.parametrize("deck", ["probe: a bench\n.end\n", "probe: a bench\n.param atrim=4\n.param atrim=3\n.end\n"])
def test_block_deck_without_one_parameter_line_fails(tmp_path, deck):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/probe.sp").write_text(deck)
    with pytest.raises(ModelError, match="lines .param atrim"):
        block_deck("probe", "h", "n", tmp_path, {"atrim": 6})


def test_missing_block_deck_fails(tmp_path):
    with pytest.raises(ModelError, match="no bench deck"):
        block_deck("absent", "h", "n", tmp_path)


def test_model_deck_steps_the_code_and_starts_near_the_cycle():
    values = dict(example_parameters(), e_high=0.04, e_low=0.04)
    text = model_deck(values, [0, 63], 4e-5, 0.9, "/tmp/model.osdi", ["a.txt", "b.txt"])
    assert "alter @n1[ftrim] = 0" in text and "alter @n1[ftrim] = 63" in text
    assert text.index("wrdata a.txt") < text.index("alter @n1[ftrim] = 63") < text.index("wrdata b.txt")
    assert ".ic v(v1)=1 v(v2)=0.9" in text
    assert "pre_osdi /tmp/model.osdi" in text


# ==============================================================================
# Parameters
# ==============================================================================

def conductor_figures():
    return figures((CASES / "conductor_log.txt").read_text(), NEEDED["conductor"])


def bank_figures(msb_units=32, unit=48.0):
    values = {}
    for bank in (1, 2):
        for bit in range(6):
            units = msb_units if bit == 5 else 2 ** bit
            values[f"bank{bank}_bit{bit}_ff"] = units * unit
    return values


def example_parameters(**bank):
    return parameters(conductor_figures(), bank_figures(**bank), {"closed_loop_gain": 2.5055})


def test_capacitance_at_code_63_is_the_one_in_place():
    values = example_parameters()
    c63 = values["c1_code0"] + sum(values[f"c1_bit{bit}"] for bit in range(6))
    assert c63 == pytest.approx(6708.2e-15)
    assert values["c1_bit5"] == pytest.approx(32 * 48e-15)


def test_integrator_signs_and_lags():
    values = example_parameters()
    assert values["gm1"] == pytest.approx(30.283e-6)
    assert values["gm2"] == pytest.approx(29.761e-6)
    assert values["lag1"] == pytest.approx(0.922)
    assert values["lag2"] == pytest.approx(3.914)
    assert values["lag_clip"] == pytest.approx(180 - 173.4535)


def test_breakpoints_are_the_clip_levels():
    values = example_parameters()
    conductor = conductor_figures()
    assert values["e_high"] == pytest.approx(conductor["e_plus_mv"] * 1e-3)
    assert values["e_low"] == pytest.approx(conductor["e_minus_mv"] * 1e-3)


def test_slopes_are_scaled_by_the_load():
    values = example_parameters()
    conductor = conductor_figures()
    assert values["g_high"] == pytest.approx(conductor["outer_high_g0"] * conductor["g0_us"] * 1e-6)
    assert values["g_inner_dc"] < 0 < values["g_low"]


def test_a_lag_past_45_degrees_fails():
    conductor = dict(conductor_figures(), int2_lag_deg=50)
    with pytest.raises(ModelError, match="lag2"):
        parameters(conductor, bank_figures(), {"closed_loop_gain": 2.5})


def test_no_capacitance_left_at_code_0_fails():
    conductor = dict(conductor_figures(), v1_cap_ff=3000)
    with pytest.raises(ModelError, match="c1_code0"):
        parameters(conductor, bank_figures(), {"closed_loop_gain": 2.5})


# ==============================================================================
# Trim sweep
# ==============================================================================

def bank_sweep(capacitance, f0=1.4e6):
    """Frequency of each code, with the period proportional to the capacitance."""
    return [f0 * capacitance[0] / value for value in capacitance]


def test_period_law_is_monotonic_with_its_largest_step_at_code_0():
    frequencies = [period_law(code) for code in range(64)]
    monotonic, largest = trim_steps(frequencies)
    assert monotonic == 1
    assert largest == pytest.approx(100 / 72)


@pytest.mark.parametrize("c0_steps", [40, 61, 72, 103])
def test_a_whole_binary_bank_is_monotonic_at_any_fixed_part(c0_steps):
    assert trim_steps(bank_sweep([c0_steps + code for code in range(64)]))[0] == 1


def test_an_msb_of_31_units_is_not_monotonic():
    capacitance = [72.0 + (code & 31) + (31 if code & 32 else 0) for code in range(64)]
    frequencies = bank_sweep(capacitance)
    assert frequencies[32] == frequencies[31]
    assert trim_steps(frequencies)[0] == 0


@pytest.mark.parametrize("code", [0, 31, 62])
def test_a_step_counts_from_half_a_unit_anywhere(code):
    capacitance = [72.0 + value for value in range(64)]
    short = capacitance[:code + 1] + [value - 0.45 for value in capacitance[code + 1:]]
    shorter = capacitance[:code + 1] + [value - 0.6 for value in capacitance[code + 1:]]
    assert trim_steps(bank_sweep(short))[0] == 1
    assert trim_steps(bank_sweep(shorter))[0] == 0


def test_rising_sweep_is_not_monotonic():
    frequencies = [period_law(63 - code) for code in range(64)]
    assert trim_steps(frequencies)[0] == 0


@pytest.mark.parametrize("frequencies", [[1e6] * 63, [1e6] * 64 + [0.9e6], [1e6] * 63 + [math.nan],
                                         [1e6] * 63 + [0.0]])
def test_short_or_odd_sweep_fails(frequencies):
    with pytest.raises(ModelError):
        trim_steps(frequencies)


def test_largest_step_found_anywhere():
    frequencies = [period_law(code) for code in range(64)]
    frequencies[40:] = [value * 0.97 for value in frequencies[40:]]
    largest = trim_steps(frequencies)[1]
    assert largest == pytest.approx(100 * (frequencies[39] / frequencies[40] - 1))
    assert largest > 3


# ==============================================================================
# Agreement
# ==============================================================================

def test_error_sign_and_factor():
    assert error_pct(1.01e6, 1.0e6) == pytest.approx(1.0)
    assert error_pct(0.98e6, 1.0e6) == pytest.approx(-2.0)
    assert error_pct(2.0e6, 1.0e6) == pytest.approx(100.0)


@pytest.mark.parametrize("values, expected", [([0.4, -1.3, 0.9], -1.3), ([-1.3, 0.4, 0.9], -1.3),
                                              ([0.9, 0.4, -1.3], -1.3), ([1.5, -0.2], 1.5), ([-0.2, 1.5], 1.5)])
def test_largest_error_of_either_sign_in_any_order(values, expected):
    assert largest_magnitude(values) == expected


def test_no_errors_to_pick_from_fails():
    with pytest.raises(MeasurementError):
        largest_magnitude([])
    with pytest.raises(MeasurementError):
        largest_magnitude([0.1, math.inf])
