# ------------------------------------------------------------------------------
# test_results_table.py   README table of results
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from results_table import TableError, read_values, table

CASES = Path(__file__).resolve().parent / "cases"


def test_worst_point_of_each_corner():
    text = table(CASES / "results_rows.toml", read_values(CASES / "results_values.csv"), "a run")
    amplitude = next(line for line in text.splitlines() if line.startswith("| amplitude"))
    cells = [cell.strip() for cell in amplitude.split("|")[1:-1]]
    # closest to the upper limit at tt, to the lower at slow, past the lower at fast
    assert cells[2:5] == ["295", "210", "199, missed"]
    assert cells[1] == "200 to 300"
    assert "extracted int_pair" in cells[5]


def test_statistic_of_the_samples():
    text = table(CASES / "results_rows.toml", read_values(CASES / "results_values.csv"), "a run")
    spread = next(line for line in text.splitlines() if line.startswith("| spread"))
    assert "10 samples, sigma/mean" in spread and "| 0.05 |" in spread
    assert "int_pair extracted, other blocks schematic" in spread


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\namplitude,tt,fast,mV,extracted\n")
    with pytest.raises(TableError):
        read_values(path)


def test_row_without_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\namplitude,tt,250,mV,extracted\n")
    with pytest.raises(TableError):
        table(CASES / "results_rows.toml", read_values(path), "a run")


def test_restructured_text_list_table():
    text = table(CASES / "results_rows.toml", read_values(CASES / "results_values.csv"), "a run", "rst")
    assert text.startswith(".. list-table::")
    assert "   * - amplitude (mV)\n     - 200 to 300\n     - 295\n     - 210\n     - 199, missed" in text
