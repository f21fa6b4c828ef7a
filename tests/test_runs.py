# ------------------------------------------------------------------------------
# test_runs.py   corner headers, bench figures and run tables
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from titratedsine.benches import out_level_mv, trim_figures
from titratedsine.measure import Tone
from titratedsine.runs import crossing_list, seed_list, summary, write_table
from titratedsine.spice import SimulationError, corner_header, retarget_header
from titratedsine.trim import Result, TrimRangeError

COMBINED = "sky130A/libs.tech/combined"
FILES = ["continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{res}.spice",
         "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
         "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
         "continuous/models_capacitors.spice", "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
         "rescap/res_{rescap}__cap_{rescap}.spice", "rescap/res_{rescap}__cap_{rescap}__lin.spice"]


def kit(tmp_path, process="tt", level="nom"):
    rescap = {"nom": "typical"}.get(level, level)
    for name in FILES:
        path = tmp_path / COMBINED / name.format(process=process, res=level, cap=level, rescap=rescap)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    return tmp_path


# ==============================================================================
# Headers
# ==============================================================================

def test_mismatch_header_switches_mismatch_on_with_its_seed(tmp_path):
    lines = corner_header(kit(tmp_path), seed=106, mismatch=True).splitlines()
    assert lines[0].startswith("* ") and lines[0].endswith("sample 106")
    assert lines[1:3] == [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0"]
    assert lines[-5:] == [".option seed=106 reltol=1e-4", ".temp 27", ".param vdd=1.8", ".param vmid=0.9",
                          ".param ibias=1e-05"]
    assert f".include {tmp_path / COMBINED}/rescap/res_typical__cap_typical.spice" in lines


def test_crossing_header_swaps_process_and_passives(tmp_path):
    text = corner_header(kit(tmp_path, "ss", "low"), "ss", "low", "low", 1.62, 0)
    includes = [line.split("/combined/")[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == [name.format(process="ss", res="low", cap="low", rescap="low") for name in FILES]
    assert ".param MC_MM_SWITCH=0" in text and ".option seed=1 reltol=1e-4" in text


def test_crossing_header_moves_to_the_trim_point(tmp_path):
    text = retarget_header(corner_header(kit(tmp_path, "ff", "high"), "ff", "high", "high", 1.98, 70), 1.8, 27)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and "parameters_fet_ff" in text


@pytest.mark.parametrize("process, level", [("ff", "nom"), ("xx", "high"), ("tt", "typical")])
def test_header_without_its_files_fails(tmp_path, process, level):
    kit(tmp_path, "ff", "high")
    with pytest.raises(SimulationError):
        corner_header(tmp_path, process, level, level)


# ==============================================================================
# Bench figures
# ==============================================================================

def tone(level=0.905, peak=0.245):
    return Tone(frequency=1.0012e6, spread_pct=0.01, level=level, peak=peak, fundamental=peak, thd_dbc=-40.5,
                h2_dbc=-52.0, h3_dbc=-41.0)


def test_out_level_is_against_vmid():
    assert out_level_mv(tone(level=0.8875), 0.9) == pytest.approx(-12.5)


def test_trim_figures_come_from_the_final_codes():
    result = Result(ftrim=26, atrim=6, frequency=1.0012e6, peak=0.2449, peak_nominal=0.2093, steps=())
    tones = {(32, 4): tone(0.95, 0.2), (26, 4): tone(0.91, 0.2093), (26, 6): tone(0.9031, 0.2449)}
    figures = trim_figures(result, tones, 0.9)
    assert figures == pytest.approx({"freq_mhz": 1.0012, "ftrim_code": 26, "atrim_code": 6, "peak_nominal_mv": 209.3,
                                     "amplitude_mv": 244.9, "thd_dbc": -40.5, "h2_dbc": -52.0, "out_level_mv": 3.1})


def test_trim_figures_need_the_final_run():
    result = Result(ftrim=26, atrim=6, frequency=1.0e6, peak=0.25, peak_nominal=0.21, steps=())
    with pytest.raises(KeyError):
        trim_figures(result, {(26, 4): tone()}, 0.9)


# ==============================================================================
# Options
# ==============================================================================

@pytest.mark.parametrize("text, seeds", [("101-130", list(range(101, 131))), ("101", [101]),
                                         ("101,105, 110-112", [101, 105, 110, 111, 112])])
def test_seed_list(text, seeds):
    assert seed_list(text) == seeds


@pytest.mark.parametrize("text", ["", "101-", "130-101", "a", "101,101", "101-103,102", "1.5"])
def test_bad_seed_list_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        seed_list(text)


def test_crossing_list():
    assert crossing_list("ss_low_1v62_0c") == ["ss_low_1v62_0c"]
    with pytest.raises(argparse.ArgumentTypeError, match="no crossing tt_nom"):
        crossing_list("ss_low_1v62_0c,tt_nom")


# ==============================================================================
# Tables and summary
# ==============================================================================

ROWS = [{"seed": 101, "status": "trimmed", "peak_nominal_mv": 200.0, "amplitude_mv": 250.0},
        {"seed": 102, "status": "trimmed", "peak_nominal_mv": 220.0, "amplitude_mv": 290.0},
        {"seed": 103, "status": "refused", "peak_nominal_mv": 150.0, "amplitude_mv": 201.0, "error": "201 mV"},
        {"seed": 104, "status": "failed", "error": "ngspice failed"}]


def test_summary_counts_every_part():
    figures = summary(ROWS)
    assert (figures["parts"], figures["trimmed"], figures["refused"], figures["failed"]) == (4, 2, 1, 1)
    assert figures["outside_window"] == 1
    assert figures["peak_nominal_count"] == 3
    assert figures["peak_nominal_mean_mv"] == pytest.approx(190.0)
    assert figures["peak_nominal_sigma_mv"] == pytest.approx(math.sqrt((100 + 900 + 1600) / 2))
    assert figures["peak_nominal_sigma_over_mean"] == pytest.approx(math.sqrt(1300) / 190)


def test_summary_of_one_part_has_no_sigma():
    figures = summary(ROWS[:1])
    assert figures["peak_nominal_mean_mv"] == 200.0
    assert math.isnan(figures["peak_nominal_sigma_mv"])


def test_table_keeps_failed_parts(tmp_path):
    path = tmp_path / "mismatch.csv"
    write_table(path, ROWS, ("seed", "status", "amplitude_mv", "error"))
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["seed"] for row in rows] == ["101", "102", "103", "104"]
    assert rows[3] == {"seed": "104", "status": "failed", "amplitude_mv": "", "error": "ngspice failed"}


def test_refusal_carries_the_trim():
    result = Result(ftrim=30, atrim=7, frequency=1.0e6, peak=0.201, peak_nominal=0.16, steps=())
    error = TrimRangeError("201 mV", result)
    assert isinstance(error, ValueError) and error.result is result and str(error) == "201 mV"
