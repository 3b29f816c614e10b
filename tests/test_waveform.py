# ---------------------------------------------------------------------------
# test_waveform.py    Record reading and sampling
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import waveform
from measure.waveform import WaveformError

COLUMNS = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def test_read_columns(cases):
    record = waveform.read(cases / "record.txt", COLUMNS)

    assert list(record) == COLUMNS
    assert record["time"] == pytest.approx([0, 1e-6, 2e-6, 4e-6])
    assert record["v(outp)"] - record["v(outn)"] == pytest.approx([0, 0.2, 0.4, 0])


def test_read_names_without_case_or_voltage(cases):
    record = waveform.read(cases / "record.txt", ["TIME", "V(OutP)", "inn"])

    assert record["V(OutP)"] == pytest.approx([1.65, 1.75, 1.85, 1.65])
    assert record["inn"] == pytest.approx([1.65, 1.649, 1.648, 1.65])


@pytest.mark.parametrize("case, message", [
    ("missing.txt",        "cannot be read"),
    ("empty.txt",          "empty record"),
    ("no_header.txt",      "no header"),
    ("time_not_first.txt", "not time"),
    ("header_only.txt",    "0 rows"),
    ("one_row.txt",        "1 rows"),
    ("truncated.txt",      r"truncated.txt:4: 3 fields where the header has 5"),
    ("garbled.txt",        r"garbled.txt:3: '1.55#000000e\+00' is not a finite number"),
    ("not_finite.txt",     r"not_finite.txt:3: 'nan' is not a finite number"),
    ("time_backwards.txt", r"time_backwards.txt:4: time does not increase"),
    ("time_repeats.txt",   r"time_repeats.txt:4: time does not increase"),
])
def test_read_rejects(cases, case, message):
    with pytest.raises(WaveformError, match=message):
        waveform.read(cases / case, COLUMNS)


def test_read_rejects_unknown_name(cases):
    with pytest.raises(WaveformError, match="no column 'v\\(dem_gate\\)'"):
        waveform.read(cases / "record.txt", ["time", "v(dem_gate)"])


def test_error_is_a_value_error():
    assert issubclass(WaveformError, ValueError)


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------
def test_sample_interpolates():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])

    assert waveform.sample(time, values, [0.0, 0.5, 2.0, 3.0]) == pytest.approx([0, 1, 0, -2])


@pytest.mark.parametrize("instant, message", [(-0.1, "starts at 0"), (3.1, "ends at 3")])
def test_sample_outside_record(instant, message):
    time = np.array([0.0, 1.0, 3.0])

    with pytest.raises(WaveformError, match=message):
        waveform.sample(time, time, [1.0, instant])


def test_average_weights_by_time():
    time = np.array([0.0, 1.0, 4.0])
    values = np.array([0.0, 0.0, 3.0])

    assert waveform.average(time, values, 0.0, 4.0) == pytest.approx(4.5 / 4)
    assert waveform.average(time, values, 2.0, 4.0) == pytest.approx(2.0)
