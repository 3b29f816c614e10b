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
    vin:    float
    vout:   float
    ripple: float = 0.0


@dataclass(frozen=True)
class Line:
    """Two-point transfer, vout = gain * (vin + offset).

    The offset is the input-referred intercept, positive when the output
    reads high at zero input. The ripple is the mean chopper ripple at the
    output of both points.
    """
    gain:   float
    offset: float
    ripple: float = 0.0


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
    """Chopper means of the differential input and output in one segment.

    The ripple is half the difference of the output samples in the two
    chopper phases, as a magnitude.
    """
    restart = timing.start + index * timing.segment_length + timing.settle
    count = 2 * timing.periods

    def reading(positive: str, negative: str) -> float:
        difference = record[positive] - record[negative]
        return chopper.mean(record["time"], difference, restart, timing.half_period, count, timing.lead)

    instants = chopper.instants(restart, timing.half_period, count, timing.lead)
    samples = waveform.sample(record["time"], record["v(outp)"] - record["v(outn)"], instants)
    ripple = abs(float(np.mean(samples[0::2] - samples[1::2]))) / 2

    return Point(vin=reading("v(inp)", "v(inn)"), vout=reading("v(outp)", "v(outn)"), ripple=ripple)


def line(plus: Point, minus: Point) -> Line:
    span = plus.vin - minus.vin
    if span == 0:
        raise ReadingError("the +full-scale and -full-scale inputs are equal")

    gain = (plus.vout - minus.vout) / span
    if gain == 0:
        raise ReadingError("the output does not move with the input")

    intercept = plus.vout - gain * plus.vin
    return Line(gain=gain, offset=intercept / gain, ripple=(plus.ripple + minus.ripple) / 2)


def segment_index(r: int, state: int, sign: int, order: str, first_state: int = 0) -> int:
    """Position of a segment in the record.

    Order "state" records each DEM state at +FS and then -FS. Order "sign"
    records +FS in both states and then -FS in both, as a sequencer that
    toggles DEM at every conversion does. first_state is the DEM state of
    the first segment of each range.
    """
    if first_state not in STATES:
        raise ReadingError(f"unknown DEM state {first_state!r}")
    position = state ^ first_state
    if order == "state":
        return 4 * r + 2 * position + sign
    if order == "sign":
        return 4 * r + 2 * sign + position
    raise ReadingError(f"unknown segment order {order!r}")


def lines(record: dict[str, np.ndarray], timing: Timing, order: str = "state",
          first_state: int = 0) -> dict[tuple[str, int], Line]:
    """Transfer of each range and DEM state."""
    found = {}
    for r, name in enumerate(RANGES):
        for state in STATES:
            plus = segment(record, segment_index(r, state, 0, order, first_state), timing)
            minus = segment(record, segment_index(r, state, 1, order, first_state), timing)
            found[name, state] = line(plus, minus)
    return found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def gain_error_pct(found: dict[tuple[str, int], Line], name: str) -> float:
    gain = np.mean([found[name, state].gain for state in STATES])
    return float(100 * (gain / NOMINAL_GAIN[name] - 1))


def state_error_pct(found: dict[tuple[str, int], Line], name: str, state: int) -> float:
    return float(100 * (found[name, state].gain / NOMINAL_GAIN[name] - 1))


def dem_half_difference_pct(found: dict[tuple[str, int], Line], name: str) -> float:
    """Half the gain difference of the DEM states, state 0 minus state 1.

    This is close to the Gm mismatch of the pairs, which DEM removes from
    the mean, so it tells that part apart from the error both states share.
    """
    difference = found[name, 0].gain - found[name, 1].gain
    return float(100 * difference / (2 * NOMINAL_GAIN[name]))


def offset_uv(found: dict[tuple[str, int], Line]) -> float:
    return float(1e6 * np.mean([found["h", state].offset for state in STATES]))


def figures(found: dict[tuple[str, int], Line]) -> dict[str, float]:
    return {
        "gain_error_h_pct": gain_error_pct(found, "h"),
        "gain_error_l_pct": gain_error_pct(found, "l"),
        "offset_uv":        offset_uv(found),
    }


def measure(path: str | Path, timing: Timing, order: str = "state", first_state: int = 0, *,
            end: float) -> tuple[dict[str, float], dict[tuple[str, int], Line]]:
    found = lines(waveform.read(path, COLUMNS, end), timing, order, first_state)
    return figures(found), found


def report(found: dict[tuple[str, int], Line]) -> list[str]:
    """Comment lines with the gain of each DEM state, which no row judges."""
    text = ["# range  state  gain          error_pct    offset_uv"]
    for (name, state), transfer in found.items():
        text.append(f"# {name:<5}  {state:<5}  {transfer.gain:<12.7g}  "
                    f"{state_error_pct(found, name, state):<+11.5f}  {1e6 * transfer.offset:.6g}")

    text.append("# range  mean_error_pct  half_difference_pct  ripple_mv")
    for name in RANGES:
        ripple = np.mean([found[name, state].ripple for state in STATES])
        text.append(f"# {name:<5}  {gain_error_pct(found, name):<+14.5f}  "
                    f"{dem_half_difference_pct(found, name):<+19.5f}  {1e3 * ripple:.4g}")
    return text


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
    parser.add_argument("--first-state", type=int, choices=STATES, default=0,
                        help="DEM state of the first segment of each range")
    parser.add_argument("--end", type=float, required=True, help="s, end of the simulated record")
    args = parser.parse_args(argv)

    timing = Timing(args.settle, args.periods, args.half_period, args.lead, args.start)
    try:
        values, found = measure(args.record, timing, args.order, args.first_state, end=args.end)
    except (WaveformError, ReadingError) as error:
        print(f"measure.transfer: {error}", file=sys.stderr)
        return 1

    for text in report(found):
        print(text)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
