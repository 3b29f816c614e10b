# ---------------------------------------------------------------------------
# waveform.py    Reading and sampling ngspice wrdata records
# ---------------------------------------------------------------------------
import warnings
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A record that cannot be read, or that does not cover a reading."""


class ReadingError(ValueError):
    """A record that is read but gives no trustworthy reading."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def plain(name: str) -> str:
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def column(header: list[str], name: str, path: Path) -> int:
    lowered = [entry.lower() for entry in header]
    if name.lower() in lowered:
        return lowered.index(name.lower())

    matches = [i for i, entry in enumerate(header) if plain(entry) == plain(name)]
    if len(matches) != 1:
        raise WaveformError(f"{path}: no column '{name}' in the header ({' '.join(header)})")
    return matches[0]


def is_finite_number(word: str) -> bool:
    try:
        return bool(np.isfinite(float(word)))
    except ValueError:
        return False


def fault(lines: list[str], start: int, width: int, path: Path) -> WaveformError:
    """The first row that the fast reader refused, with its line number."""
    for number, line in enumerate(lines, start):
        words = line.split()
        if words and len(words) != width:
            return WaveformError(f"{path}:{number}: {len(words)} fields where the header has {width}")
        for word in words:
            if not is_finite_number(word):
                return WaveformError(f"{path}:{number}: '{word}' is not a finite number")
    return WaveformError(f"{path}: rows that cannot be read as numbers")


def rows(lines: list[str], start: int, width: int, path: Path) -> np.ndarray:
    """Data rows, where start is the line number of the first."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            table = np.loadtxt(lines, dtype=float, comments=None, ndmin=2)
        except ValueError:
            raise fault(lines, start, width, path) from None

    if table.size and (table.shape[1] != width or not np.all(np.isfinite(table))):
        raise fault(lines, start, width, path)
    return table.reshape(-1, width)


def read(path: str | Path, names: list[str], end: float | None = None) -> dict[str, np.ndarray]:
    """Columns of a wrdata record, keyed by the names asked for.

    A name matches its header entry without regard to case, and a bare node
    name (outp) also matches its voltage (v(outp)). With end given, a record
    that stops before that time fails, so that a run cut short at a row
    boundary is not read as a whole one.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text record") from None

    first = next((i for i, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise WaveformError(f"{path}: empty record")

    header = lines[first].split()
    if is_finite_number(header[0]):
        raise WaveformError(f"{path}: no header line (write the record with 'set wr_vecnames')")
    if header[0].lower() != "time":
        raise WaveformError(f"{path}: the first column is '{header[0]}', not time")

    table = rows(lines[first + 1:], first + 2, len(header), path)
    if len(table) < 2:
        raise WaveformError(f"{path}: {len(table)} rows of data, at least 2 needed")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{line_of_row(lines, first, row)}: time does not increase "
                            f"({time[row - 1]:.12g} then {time[row]:.12g}); "
                            "if it only repeats, write the record with more digits (set numdgt)")

    if end is not None:
        check_end(time, end, path)

    return {name: table[:, column(header, name, path)] for name in names}


def check_end(time: np.ndarray, end: float, path: Path) -> None:
    """The record must reach the end time of its bench."""
    if not np.isfinite(end) or end <= time[0]:
        raise WaveformError(f"{path}: end time {end:.9g} s is not after the record's start at {time[0]:.9g} s")
    if time[-1] < end - 1e-9 * abs(end):
        raise WaveformError(f"{path}: the record stops at {time[-1]:.9g} s, "
                            f"before the end of the bench at {end:.9g} s")


def line_of_row(lines: list[str], header: int, row: int) -> int:
    """Line number of a data row, counting blank lines as the file does."""
    data = (number for number, line in enumerate(lines[header + 1:], header + 2) if line.strip())
    return next(number for i, number in enumerate(data) if i == row)


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------
def sample(time: np.ndarray, values: np.ndarray, instants: np.ndarray) -> np.ndarray:
    """Linear interpolation at the instants, each of which must lie in the record."""
    instants = np.asarray(instants, dtype=float)
    slack = 1e-9 * (time[-1] - time[0])
    early, late = instants < time[0] - slack, instants > time[-1] + slack
    if np.any(early):
        raise WaveformError(f"record starts at {time[0]:.9g} s, after the instant {instants[early][0]:.9g} s")
    if np.any(late):
        raise WaveformError(f"record ends at {time[-1]:.9g} s, before the instant {instants[late][0]:.9g} s")
    return np.interp(instants, time, values)


def average(time: np.ndarray, values: np.ndarray, start: float, stop: float) -> float:
    """Time average over [start, stop], by the trapezoid rule on the record points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = sample(time, values, points)
    return float(np.trapezoid(levels, points) / (stop - start))
