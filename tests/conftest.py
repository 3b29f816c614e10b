# ---------------------------------------------------------------------------
# conftest.py    Shared fixtures for the measurement tests
# ---------------------------------------------------------------------------
from pathlib import Path
from typing import Callable

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def wrdata_text(columns: dict[str, np.ndarray]) -> str:
    """The layout that ngspice wrdata writes with wr_singlescale, wr_vecnames and numdgt=10."""
    header = " " + "".join(f"{name:<18}" for name in columns)
    table = np.column_stack(list(columns.values()))
    body = "\n".join(" " + "".join(f"{value: .9e}  " for value in row) for row in table)
    return f"{header}\n{body}\n"


@pytest.fixture
def write_record(tmp_path: Path) -> Callable[..., Path]:
    def write(columns: dict[str, np.ndarray], name: str = "record.txt") -> Path:
        path = tmp_path / name
        path.write_text(wrdata_text(columns))
        return path
    return write


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def root() -> Path:
    return ROOT


def ramps(time: np.ndarray, edges: np.ndarray, levels: np.ndarray, start: float, width: float) -> np.ndarray:
    """Piecewise-linear signal that starts at a level and moves to levels[i] across edges[i].

    Each ramp is centred on its edge, so that a crossing of the mid level
    interpolated from the record points lies exactly on the edge.
    """
    corners, values, level = [time[0]], [start], start
    for edge, after in zip(edges, levels):
        corners += [edge - width / 2, edge + width / 2]
        values += [level, after]
        level = after
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)


@pytest.fixture
def piecewise() -> Callable[..., np.ndarray]:
    return ramps
