# ---------------------------------------------------------------------------
# startup.py    Settling time after the supply ramp
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import ReadingError, WaveformError

COLUMNS = ["time", "v(outp)", "v(outn)"]


@dataclass(frozen=True)
class Target:
    gain:           float
    vin:            float
    vdd:            float
    gain_tolerance: float = 0.02
    cm_tolerance:   float = 0.05


# ---------------------------------------------------------------------------
# Final state
# ---------------------------------------------------------------------------
def check_final(time: np.ndarray, differential: np.ndarray, common: np.ndarray,
                period: float, target: Target) -> None:
    """The last period must hold the expected output, so that a latched amplifier fails."""
    end = time[-1]
    expected = target.gain * target.vin
    if expected == 0:
        raise ReadingError("the expected differential output is 0 V, which cannot tell a working amplifier")

    final = waveform.average(time, differential, end - period, end)
    if abs(final - expected) > target.gain_tolerance * abs(expected):
        raise ReadingError(f"the differential output ends at {final:.6g} V, not {expected:.6g} V "
                           f"within {100 * target.gain_tolerance:g} %")

    final = waveform.average(time, common, end - period, end)
    if abs(final - target.vdd / 2) > target.cm_tolerance:
        raise ReadingError(f"the output common mode ends at {final:.6g} V, not {target.vdd / 2:.6g} V "
                           f"within {1e3 * target.cm_tolerance:g} mV")


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def reference(time: np.ndarray, values: np.ndarray, period: float) -> np.ndarray:
    """Values at t + k*period, with k putting that instant in the last period."""
    end = time[-1]
    shifts = np.maximum(np.ceil((end - period - time) / period), 0)
    return np.interp(np.minimum(time + shifts * period, end), time, values)


def settle_time(time: np.ndarray, differential: np.ndarray, common: np.ndarray,
                period: float, tolerance: float) -> float:
    """First time after which both outputs stay within the tolerance of their last period.

    The time is interpolated between the last record point outside the
    tolerance and the next one.
    """
    excess = np.maximum(np.abs(differential - reference(time, differential, period)),
                        np.abs(common - reference(time, common, period))) - tolerance
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return float(time[0])

    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def measure(path: str | Path, period: float, t0: float, target: Target, tolerance: float = 0.015, *,
            end: float) -> float:
    """Settling time in s after t0."""
    record = waveform.read(path, COLUMNS, end)
    time = record["time"]
    if time[-1] - time[0] < 2 * period:
        raise WaveformError(f"{path}: the record spans {time[-1] - time[0]:.6g} s, "
                            f"shorter than two periods of {period:.6g} s")

    differential = record["v(outp)"] - record["v(outn)"]
    common = (record["v(outp)"] + record["v(outn)"]) / 2
    check_final(time, differential, common, period, target)
    return settle_time(time, differential, common, period, tolerance) - t0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="measure.startup")
    parser.add_argument("record", type=Path)
    parser.add_argument("--period", type=float, required=True, help="chopper period, s")
    parser.add_argument("--t0", type=float, required=True, help="start of the supply ramp or the release, s")
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--vin", type=float, required=True, help="differential input, V")
    parser.add_argument("--vdd", type=float, required=True, help="V")
    parser.add_argument("--tolerance", type=float, default=0.015, help="V")
    parser.add_argument("--gain-tolerance", type=float, default=0.02, help="fraction of gain * vin")
    parser.add_argument("--cm-tolerance", type=float, default=0.05, help="V")
    parser.add_argument("--name", default="settle_us", help="name of the printed figure")
    parser.add_argument("--end", type=float, required=True, help="s, end of the simulated record")
    args = parser.parse_args(argv)

    target = Target(args.gain, args.vin, args.vdd, args.gain_tolerance, args.cm_tolerance)
    try:
        settle = measure(args.record, args.period, args.t0, target, args.tolerance, end=args.end)
    except (WaveformError, ReadingError) as error:
        print(f"measure.startup: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {1e6 * settle:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
