# ---------------------------------------------------------------------------
# test_chopper.py    Sampling instants, chopper means and edges
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import chopper
from measure.waveform import ReadingError, WaveformError

HALF_PERIOD = 20e-6
LEAD        = 1e-6


def ripple_record(level: float, ripple: float, restart: float, end: float) -> tuple[np.ndarray, np.ndarray]:
    """A level with a square wave of the chopper phase, +ripple in phase 0."""
    time = np.arange(0, end, 0.25e-6)
    phase = np.floor((time - restart) / HALF_PERIOD) % 2
    return time, level + ripple * (1 - 2 * phase)


# ---------------------------------------------------------------------------
# Instants and means
# ---------------------------------------------------------------------------
def test_instants_end_each_half_period():
    found = chopper.instants(100e-6, HALF_PERIOD, 4, LEAD)

    assert found == pytest.approx([119e-6, 139e-6, 159e-6, 179e-6])


@pytest.mark.parametrize("count", [0, 3, -2])
def test_instants_need_whole_periods(count):
    with pytest.raises(ReadingError, match="whole chopper periods"):
        chopper.instants(0, HALF_PERIOD, count, LEAD)


def test_mean_cancels_ripple():
    time, values = ripple_record(0.75, 0.17, 100e-6, 400e-6)

    assert chopper.mean(time, values, 100e-6, HALF_PERIOD, 8, LEAD) == pytest.approx(0.75, abs=1e-12)


def test_odd_count_would_keep_ripple():
    time, values = ripple_record(0.75, 0.17, 100e-6, 400e-6)
    odd = np.interp(100e-6 + HALF_PERIOD * np.arange(1, 8) - LEAD, time, values)

    assert np.mean(odd) == pytest.approx(0.75 + 0.17 / 7)


def test_mean_after_restart_only():
    time, values = ripple_record(0.75, 0.17, 100e-6, 400e-6)
    values[time < 100e-6] = 3.3

    assert chopper.mean(time, values, 100e-6, HALF_PERIOD, 8, LEAD) == pytest.approx(0.75, abs=1e-12)


def test_mean_beyond_record_fails():
    time, values = ripple_record(0.75, 0.17, 100e-6, 250e-6)

    with pytest.raises(WaveformError, match="ends at"):
        chopper.mean(time, values, 100e-6, HALF_PERIOD, 8, LEAD)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------
def test_threshold_is_midpoint():
    assert chopper.threshold(np.array([0.2, 3.0, 1.0, 0.4])) == pytest.approx(1.6)


def test_edges_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 0.0, 4.0, 4.0, 1.0, 1.0])

    assert chopper.edges(time, values, 1.0) == pytest.approx([1.25, 4.0])
    assert chopper.edges(time, values, 3.0) == pytest.approx([1.75, 3 + 1 / 3])


def test_edges_in_time_order_either_polarity():
    time = np.linspace(0, 10, 11)
    square = (np.floor(time / 2.5) % 2) * 3.3

    rising_first = chopper.edges(time, square, 1.65)
    falling_first = chopper.edges(time, 3.3 - square, 1.65)

    assert rising_first == pytest.approx(falling_first)
    assert np.all(np.diff(rising_first) > 0)


def test_no_edges_on_flat_gate():
    time = np.linspace(0, 1, 5)

    assert len(chopper.edges(time, np.zeros(5), chopper.threshold(np.zeros(5)))) == 0
