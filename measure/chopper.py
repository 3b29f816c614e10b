# ---------------------------------------------------------------------------
# chopper.py    ADC sampling instants and chopper-averaged readings
# ---------------------------------------------------------------------------
import numpy as np

from measure.waveform import ReadingError, sample


def instants(t_restart: float, half_period: float, count: int, lead: float) -> np.ndarray:
    """ADC instants t_restart + j*half_period - lead, j = 1..count."""
    if count <= 0 or count % 2:
        raise ReadingError(f"a reading needs whole chopper periods, not {count} half-periods")
    return t_restart + half_period * np.arange(1, count + 1) - lead


def mean(time: np.ndarray, values: np.ndarray, t_restart: float, half_period: float,
         count: int, lead: float) -> float:
    return float(np.mean(sample(time, values, instants(t_restart, half_period, count, lead))))


def threshold(values: np.ndarray) -> float:
    return float((np.min(values) + np.max(values)) / 2)


def edges(time: np.ndarray, values: np.ndarray, threshold: float) -> np.ndarray:
    """Times at which the values cross the threshold, rising and falling alike."""
    high = values > threshold
    before = np.flatnonzero(high[1:] != high[:-1])
    after = before + 1
    fraction = (threshold - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])
