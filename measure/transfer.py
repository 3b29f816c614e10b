# ---------------------------------------------------------------------------
# transfer.py    Gain error and offset from the chopped transfer
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import chopper, waveform
from measure.waveform import ReadingError, WaveformError

NOMINAL_GAIN = {"h": 100.0, "l": 20.0}
RANGES       = ("h", "l")
STATES       = (0, 1)
COLUMNS      = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]


@dataclass(frozen=True)
class Point:
    vin:  float
    vout: float


@dataclass(frozen=True)
class Line:
    """Two-point transfer, vout = gain * (vin + offset).

    The offset is the input-referred intercept, positive when the output
    reads high at zero input.
    """
    gain:   float
    offset: float


@dataclass(frozen=True)
class Timing:
    settle:      float
    periods:     int
    half_period: float
    lead:        float
    start:       float = 0.0

    @property
    def segment_length(self) -> float:
        return self.settle + 2 * self.periods * self.half_period


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def segment(record: dict[str, np.ndarray], index: int, timing: Timing) -> Point:
    """Chopper means of the differential input and output in one segment."""
    restart = timing.start + index * timing.segment_length + timing.settle
    count = 2 * timing.periods

    def reading(positive: str, negative: str) -> float:
        difference = record[positive] - record[negative]
        return chopper.mean(record["time"], difference, restart, timing.half_period, count, timing.lead)

    return Point(vin=reading("v(inp)", "v(inn)"), vout=reading("v(outp)", "v(outn)"))


def line(plus: Point, minus: Point) -> Line:
    span = plus.vin - minus.vin
    if span == 0:
        raise ReadingError("the +full-scale and -full-scale inputs are equal")

    gain = (plus.vout - minus.vout) / span
    if gain == 0:
        raise ReadingError("the output does not move with the input")

    intercept = plus.vout - gain * plus.vin
    return Line(gain=gain, offset=intercept / gain)


def segment_index(r: int, state: int, sign: int, order: str) -> int:
    """Position of a segment in the record.

    Order "state" records each DEM state at +FS and then -FS. Order "sign"
    records +FS in both states and then -FS in both, as a sequencer that
    toggles DEM at every conversion does.
    """
    if order == "state":
        return 4 * r + 2 * state + sign
    if order == "sign":
        return 4 * r + 2 * sign + state
    raise ReadingError(f"unknown segment order {order!r}")


def lines(record: dict[str, np.ndarray], timing: Timing, order: str = "state") -> dict[tuple[str, int], Line]:
    """Transfer of each range and DEM state."""
    found = {}
    for r, name in enumerate(RANGES):
        for state in STATES:
            plus = segment(record, segment_index(r, state, 0, order), timing)
            minus = segment(record, segment_index(r, state, 1, order), timing)
            found[name, state] = line(plus, minus)
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def gain_error_pct(found: dict[tuple[str, int], Line], name: str) -> float:
    gain = np.mean([found[name, state].gain for state in STATES])
    return float(100 * (gain / NOMINAL_GAIN[name] - 1))


def offset_uv(found: dict[tuple[str, int], Line]) -> float:
    return float(1e6 * np.mean([found["h", state].offset for state in STATES]))


def figures(found: dict[tuple[str, int], Line]) -> dict[str, float]:
    return {
        "gain_error_h_pct": gain_error_pct(found, "h"),
        "gain_error_l_pct": gain_error_pct(found, "l"),
        "offset_uv":        offset_uv(found),
    }


def measure(path: str | Path, timing: Timing,
            order: str = "state") -> tuple[dict[str, float], dict[tuple[str, int], Line]]:
    found = lines(waveform.read(path, COLUMNS), timing, order)
    return figures(found), found


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="measure.transfer")
    parser.add_argument("record", type=Path)
    parser.add_argument("--settle", type=float, required=True, help="s")
    parser.add_argument("--periods", type=int, required=True, help="chopper periods a reading")
    parser.add_argument("--half-period", type=float, required=True, help="s")
    parser.add_argument("--lead", type=float, required=True, help="s before each half-period end")
    parser.add_argument("--start", type=float, default=0.0, help="s, first segment after power-up")
    parser.add_argument("--order", choices=("state", "sign"), default="state", help="segment order")
    args = parser.parse_args(argv)

    timing = Timing(args.settle, args.periods, args.half_period, args.lead, args.start)
    try:
        values, found = measure(args.record, timing, args.order)
    except (WaveformError, ReadingError) as error:
        print(f"measure.transfer: {error}", file=sys.stderr)
        return 1

    print("# range  state  gain          offset_uv")
    for (name, state), transfer in found.items():
        print(f"# {name:<5}  {state:<5}  {transfer.gain:<12.7g}  {1e6 * transfer.offset:.6g}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
