# ------------------------------------------------------------------------------
# test_kick_startup.py   start-up law, kick spread and model bench journal
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from kick_startup import (HOLD, LIMIT, PARAMETERS, KickError, Spread, fit_law, fraction_within, journal_path,
                          kick_deck, read_journal)

RADII = [5e-3, 2e-3, 1e-3, 500e-6, 200e-6, 100e-6, 50e-6, 20e-6, 10e-6]


def law_startups(offset, growth, radii=RADII):
    return [offset + math.log(HOLD / radius) / growth for radius in radii]


def journal_text(model_line=None, trimmed="trimmed to FTRIM 26  ATRIM 4"):
    if model_line is None:
        model_line = "model: " + "  ".join(f"{name} {1e-6 * (index + 1):.6g}" for index, name in enumerate(PARAMETERS))
    return "\n".join(["buffer_loop: closed_loop_gain 2.50555", trimmed,
                      "transistors FTRIM 26  ATRIM 4  0.998928 MHz  frequency change +0.0001 %  86.0 s",
                      model_line, "model FTRIM 26  1.004400 MHz  error +0.550 %", ""])


# ==============================================================================
# Start-up law
# ==============================================================================

def test_fit_recovers_the_law():
    law = fit_law(RADII, law_startups(7.5e-6, 5e5))
    assert law.offset == pytest.approx(7.5e-6)
    assert law.growth == pytest.approx(5e5)
    assert law.residual < 1e-15


def test_radius_for_the_limit():
    law = fit_law(RADII, law_startups(7.5e-6, 5e5))
    expected = HOLD * math.exp(-(LIMIT - 7.5e-6) * 5e5)
    assert law.radius(LIMIT) == pytest.approx(expected)
    assert law.startup(law.radius(LIMIT)) == pytest.approx(LIMIT)


def test_fit_keeps_the_largest_residual():
    radii = [HOLD, HOLD / math.e, HOLD / math.e ** 2]
    startups = law_startups(8e-6, 5e5, radii)
    startups[1] += 0.3e-6
    law = fit_law(radii, startups)
    assert law.residual == pytest.approx(0.2e-6)
    assert law.offset == pytest.approx(8.1e-6)


@pytest.mark.parametrize("radii, startups", [
    ([1e-3], [8e-6]),
    ([1e-3, 1e-3], [8e-6, 9e-6]),
    ([1e-3, 1e-4], [8e-6]),
    ([1e-3, 0.0], [8e-6, 9e-6]),
    ([1e-3, 1e-4], [8e-6, math.nan]),
    ([1e-3, 1e-4], [9e-6, 8e-6]),
])
def test_odd_runs_fail_the_fit(radii, startups):
    with pytest.raises(KickError):
        fit_law(radii, startups)


# ==============================================================================
# Spread of the equilibrium
# ==============================================================================

@pytest.mark.parametrize("radius", [0.1e-3, 1e-3, 3.2e-3, 10e-3])
def test_centred_disc_of_an_uncorrelated_equal_spread(radius):
    sigma = 3.2e-3
    expected = 1 - math.exp(-radius ** 2 / (2 * sigma ** 2))
    assert fraction_within(radius, (0.0, 0.0), sigma, sigma, 0.0) == pytest.approx(expected, rel=1e-9)


def test_small_disc_takes_the_density_at_its_centre():
    sigma1, sigma2, correlation, radius = 3.2e-3, 4.9e-3, 0.77, 13e-6
    u, v = -HOLD / sigma1, 0.0
    rest = 1 - correlation ** 2
    density = math.exp(-(u * u - 2 * correlation * u * v + v * v) / (2 * rest))
    density /= 2 * math.pi * sigma1 * sigma2 * math.sqrt(rest)
    share = Spread(sigma1, sigma2, correlation).parts_under(radius)
    assert share == pytest.approx(math.pi * radius ** 2 * density, rel=1e-3)
    assert 1e-7 < share < 1e-6


def test_correlation_along_the_offset_lowers_the_share():
    apart = fraction_within(1e-3, (-HOLD, HOLD), 3.2e-3, 4.9e-3, 0.77)
    alike = fraction_within(1e-3, (-HOLD, -HOLD), 3.2e-3, 4.9e-3, 0.77)
    assert apart < alike


@pytest.mark.parametrize("radius, sigma, correlation", [(-1e-6, 3e-3, 0.0), (math.nan, 3e-3, 0.0),
                                                        (1e-6, 0.0, 0.0), (1e-6, 3e-3, 1.0)])
def test_odd_spread_fails(radius, sigma, correlation):
    with pytest.raises(KickError):
        fraction_within(radius, (0.0, 0.0), sigma, sigma, correlation)


@pytest.mark.parametrize("sigma1, sigma2, correlation", [(0.0, 4.9e-3, 0.77), (3.2e-3, math.inf, 0.77),
                                                         (3.2e-3, 4.9e-3, -1.0)])
def test_odd_spread_of_the_equilibrium_fails(sigma1, sigma2, correlation):
    with pytest.raises(KickError):
        Spread(sigma1, sigma2, correlation)


# ==============================================================================
# Model bench journal
# ==============================================================================

def test_journal_gives_every_parameter_and_the_code(tmp_path):
    path = tmp_path / "model_steps.log"
    path.write_text(journal_text())
    values, ftrim = read_journal(path)
    assert set(values) == set(PARAMETERS)
    assert values["gm1"] == pytest.approx(1e-6)
    assert ftrim == 26


def test_journal_path_follows_signoff_sim():
    assert journal_path("build/plots", "slow") == Path("build/plots/model_slow/spec/model/slow/model_steps.log")
    whole = journal_path("build/signoff/titratedsine", "fast", whole=True)
    assert whole == Path("build/signoff/titratedsine/spec/model/fast/model_steps.log")


def test_missing_journal_fails(tmp_path):
    with pytest.raises(KickError, match="can't be read"):
        read_journal(tmp_path / "model_steps.log")


@pytest.mark.parametrize("model_line, message", [
    ("", "0 lines of model parameters"),
    ("model: gm1", "not pairs"),
    ("model: gm1 3e-05 lag1", "not pairs"),
    ("model: gm1 3,0e-05", "not a number"),
    ("model: gm1 3e-05  gm1 3e-05", "twice"),
    ("model: gm1 fast", "not a number"),
    ("model: gm1 nan", "gm1 = nan"),
    ("model: gm1 3e-05", "gives no lag1"),
])
def test_garbled_model_line_fails(tmp_path, model_line, message):
    path = tmp_path / "model_steps.log"
    path.write_text(journal_text(model_line))
    with pytest.raises(KickError, match=message):
        read_journal(path)


def test_unknown_parameter_fails(tmp_path):
    path = tmp_path / "model_steps.log"
    path.write_text(journal_text(journal_text().splitlines()[3] + "  c3_code0 1e-12"))
    with pytest.raises(KickError, match="c3_code0"):
        read_journal(path)


@pytest.mark.parametrize("trimmed, message", [("", "0 trimmed codes"), ("trimmed to FTRIM 64  ATRIM 4", "outside"),
                                              ("trimmed to FTRIM x  ATRIM 4", "not a code")])
def test_missing_or_odd_trimmed_code_fails(tmp_path, trimmed, message):
    path = tmp_path / "model_steps.log"
    path.write_text(journal_text(trimmed=trimmed))
    with pytest.raises(KickError, match=message):
        read_journal(path)


def test_kick_deck_holds_v1_below_the_equilibrium(tmp_path):
    path = tmp_path / "model_steps.log"
    path.write_text(journal_text())
    values, ftrim = read_journal(path)
    text = kick_deck(values, ftrim, 20e-6, 80e-6, "/tmp/model.osdi", "kick.txt")
    assert ".ic v(v1)=0.89998 v(v2)=0.9" in text.splitlines()
    assert "alter @n1[ftrim] = 26" in text


def test_spread_mean_on_the_held_point():
    # With the mean on the held point, the disc is centred on the spread.
    spread = Spread(2e-3, 2e-3, 0.0, mean1=-5e-3, mean2=0.0)
    assert spread.parts_under(1e-3) == pytest.approx(1 - math.exp(-0.125), rel=1e-6)
    assert spread.parts_under(1e-3) > Spread(2e-3, 2e-3, 0.0).parts_under(1e-3)
