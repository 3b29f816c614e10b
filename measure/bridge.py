# ---------------------------------------------------------------------------
# bridge.py    Pressure step error from the whole-circuit bridge bench
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import chopper, waveform
from measure.waveform import ReadingError, WaveformError

NOMINAL_GAIN       = {0: 100.0, 1: 20.0}
COLUMNS            = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(dem_gate)", "v(chop_gate)"]
DEM_TOLERANCE      = 0.01
CHOPPER_TOLERANCE  = 0.02


@dataclass(frozen=True)
class Timing:
    half_period: float
    halves:      int
    lead:        float

    @property
    def conversion_length(self) -> float:
        return self.halves * self.half_period


@dataclass(frozen=True)
class Pair:
    first: int
    vin:   float
    vout:  float


@dataclass(frozen=True)
class Result:
    step_error_pct: float
    baseline:       Pair
    step:           Pair
    state_changes:  tuple[float, float]
    restarts:       np.ndarray
    rows:           int


# ---------------------------------------------------------------------------
# Conversion restarts
# ---------------------------------------------------------------------------
def restarts(record: dict[str, np.ndarray], needed: int, timing: Timing) -> np.ndarray:
    """DEM gate edges, each the restart of one conversion, checked for spacing."""
    gate = record["v(dem_gate)"]
    found = chopper.edges(record["time"], gate, chopper.threshold(gate))
    if len(found) < needed:
        raise ReadingError(f"{len(found)} DEM gate edges in the record, {needed} needed")

    spacing = np.diff(found)
    wrong = np.abs(spacing - timing.conversion_length) > DEM_TOLERANCE * timing.conversion_length
    if np.any(wrong):
        i = int(np.argmax(wrong))
        raise ReadingError(f"DEM gate edges at {found[i]:.9g} s and {found[i + 1]:.9g} s are "
                           f"{spacing[i]:.6g} s apart, not one conversion of {timing.conversion_length:.6g} s")
    return found


def check_chopper(record: dict[str, np.ndarray], toggles: np.ndarray, restart: float, timing: Timing) -> None:
    """The chopper restarts in phase 0 and toggles every half-period of the conversion."""
    half = timing.half_period
    inside = toggles[(toggles >= restart + half / 2) & (toggles < restart + timing.conversion_length - half / 2)]
    if len(inside) != timing.halves - 1:
        raise ReadingError(f"the chopper gate has {len(inside)} edges in the conversion from {restart:.9g} s, "
                           f"{timing.halves - 1} expected at one every {half:.6g} s")

    if abs(inside[0] - restart - half) > CHOPPER_TOLERANCE * half:
        raise ReadingError(f"the first chopper edge after the restart at {restart:.9g} s comes "
                           f"{inside[0] - restart:.6g} s later, not one half-period")

    gate = record["v(chop_gate)"]
    if waveform.sample(record["time"], gate, [restart + half / 2])[0] > chopper.threshold(gate):
        raise ReadingError(f"the chopper is in phase 1 after the restart at {restart:.9g} s")

    spacing = np.diff(inside)
    wrong = np.abs(spacing - half) > CHOPPER_TOLERANCE * half
    if np.any(wrong):
        i = int(np.argmax(wrong))
        raise ReadingError(f"chopper edges at {inside[i]:.9g} s and {inside[i + 1]:.9g} s are "
                           f"{spacing[i]:.6g} s apart, not one half-period")


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------
def conversion(record: dict[str, np.ndarray], restart: float, timing: Timing) -> tuple[float, float]:
    """Chopper means of the differential input and output over one conversion."""
    def reading(positive: str, negative: str) -> float:
        difference = record[positive] - record[negative]
        return chopper.mean(record["time"], difference, restart, timing.half_period, timing.halves, timing.lead)

    return reading("v(inp)", "v(inn)"), reading("v(outp)", "v(outn)")


def pair(record: dict[str, np.ndarray], found: np.ndarray, first: int, timing: Timing) -> Pair:
    vin, vout = np.mean([conversion(record, found[i], timing) for i in (first, first + 1)], axis=0)
    return Pair(first=first, vin=float(vin), vout=float(vout))


def input_change(record: dict[str, np.ndarray], found: np.ndarray, before: int, after: int, timing: Timing) -> float:
    return conversion(record, found[after], timing)[0] - conversion(record, found[before], timing)[0]


def step_error_pct(baseline: Pair, step: Pair, gain: float) -> float:
    change = step.vin - baseline.vin
    if change == 0:
        raise ReadingError("the input does not change between the baseline and the step pair")
    return 100 * ((step.vout - baseline.vout) / (gain * change) - 1)


def measure(path: str | Path, range_select: int, timing: Timing, baseline: int = 0, step: int = 2, *,
            end: float) -> Result:
    if range_select not in NOMINAL_GAIN:
        raise ReadingError(f"range select {range_select} is neither 0 (range H) nor 1 (range L)")
    if timing.halves < 2 or timing.halves % 2:
        raise ReadingError(f"a conversion needs whole chopper periods, not {timing.halves} half-periods")
    if not 0 <= baseline <= step - 2:
        raise ReadingError(f"the step pair ({step}) must follow the whole baseline pair ({baseline})")

    record = waveform.read(path, COLUMNS, end)
    found = restarts(record, step + 2, timing)
    last = found[step + 1] + timing.conversion_length - timing.lead
    if last > record["time"][-1]:
        raise WaveformError(f"{path}: the record ends at {record['time'][-1]:.9g} s, "
                            f"before the last reading of conversion {step + 1} at {last:.9g} s")

    gate = record["v(chop_gate)"]
    toggles = chopper.edges(record["time"], gate, chopper.threshold(gate))
    for restart in found[:step + 2]:
        check_chopper(record, toggles, restart, timing)

    before, after = pair(record, found, baseline, timing), pair(record, found, step, timing)
    changes = tuple(input_change(record, found, baseline + i, step + i, timing) for i in (0, 1))
    return Result(step_error_pct(before, after, NOMINAL_GAIN[range_select]), before, after,
                  changes, found, len(record["time"]))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="measure.bridge")
    parser.add_argument("record", type=Path)
    parser.add_argument("--range-select", type=lambda text: int(float(text)), required=True,
                        help="0 for range H, 1 for range L")
    parser.add_argument("--half-period", type=float, required=True, help="s")
    parser.add_argument("--halves", type=int, default=128, help="chopper half-periods a conversion")
    parser.add_argument("--lead", type=float, required=True, help="s before each half-period end")
    parser.add_argument("--baseline", type=int, default=0, help="first conversion of the baseline pair")
    parser.add_argument("--step", type=int, default=2, help="first conversion of the step pair")
    parser.add_argument("--end", type=float, required=True, help="s, end of the simulated record")
    args = parser.parse_args(argv)

    timing = Timing(args.half_period, args.halves, args.lead)
    try:
        result = measure(args.record, args.range_select, timing, args.baseline, args.step, end=args.end)
    except (WaveformError, ReadingError) as error:
        print(f"measure.bridge: {error}", file=sys.stderr)
        return 1

    for name, reading in (("baseline", result.baseline), ("step", result.step)):
        print(f"# {name} pair {reading.first}, {reading.first + 1}:  "
              f"vout {reading.vout:.9g} V  vin {reading.vin:.9g} V")
    print(f"# input change by DEM state:  {result.state_changes[0]:.9g} V  {result.state_changes[1]:.9g} V")
    print(f"# input change of the pair:  {result.step.vin - result.baseline.vin:.9g} V")
    print(f"# DEM edges (s):  {' '.join(f'{t:.9g}' for t in result.restarts)}")
    print(f"# record rows:  {result.rows}")
    print(f"step_error_pct = {result.step_error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
