# ------------------------------------------------------------------------------
# test_waveform.py   wrdata reader on good, truncated and garbled files
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from titratedsine.measure import MeasurementError, tone
from titratedsine.waveform import WaveformError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_a_good_file():
    waveform = read_wrdata(CASES / "sine_1mhz.txt", ["v(out)"], end=12e-6)
    out = waveform["V(OUT)"]
    assert len(waveform.time) == len(out) == 601
    assert waveform.time[0] == 0 and waveform.end == pytest.approx(12e-6)
    assert out.max() == pytest.approx(1.15, abs=1e-3)
    assert out.min() == pytest.approx(0.65, abs=1e-3)


def test_good_file_measures_one_megahertz():
    waveform = read_wrdata(CASES / "sine_1mhz.txt")
    found = tone(waveform.time, waveform["v(out)"])
    assert found.frequency == pytest.approx(1.0e6, rel=1e-5)
    assert found.peak == pytest.approx(0.25, rel=1e-4)


def test_missing_vector_raises():
    with pytest.raises(WaveformError, match="no vector v\\(xdut.v1\\)"):
        read_wrdata(CASES / "sine_1mhz.txt", ["v(out)", "v(xdut.v1)"])


# ==============================================================================
# Truncated
# ==============================================================================

def test_truncated_file_raises_against_the_run_length():
    with pytest.raises(WaveformError, match="ends at"):
        read_wrdata(CASES / "sine_truncated.txt", ["v(out)"], end=12e-6)


def test_truncated_file_has_too_few_periods():
    waveform = read_wrdata(CASES / "sine_truncated.txt")
    assert waveform.end == pytest.approx(3.3e-6)
    with pytest.raises(MeasurementError, match="whole periods"):
        tone(waveform.time, waveform["v(out)"], periods=8)


def test_line_cut_mid_write_raises():
    with pytest.raises(WaveformError, match="line 302 has 1 columns"):
        read_wrdata(CASES / "sine_cut_line.txt")


# ==============================================================================
# Garbled and empty
# ==============================================================================

@pytest.mark.parametrize("name, message", [
    ("garbled_message.txt", "line 202"),
    ("garbled_time.txt", "time does not increase at line 252"),
    ("garbled_nan.txt", "line 102 holds a value that is not finite"),
    ("garbled_columns.txt", "line 152 has 3 columns, not 2"),
    ("empty.txt", "empty"),
    ("no_such_file.txt", "can't be read"),
])
def test_garbled_file_raises(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_header_must_name_time():
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(CASES / "no_header.txt")
