# ---------------------------------------------------------------------------
# parameters.py    Model parameters from the output of the model deck
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.equations import FULL_SCALE, NOMINAL_GAIN, RANGES, ModelError, Range

PRINTED = re.compile(r"^\s*model_(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted")

SWEEP_STEP   = 2.5e-3
SWEEP_POINTS = 61

# Operating-point check. At zero signal the bridge of the bench still has
# an offset of its own, up to 1.9 mV at 3 sigma, so the differential output
# is checked less the gain times the input. What is left is the chopper
# ripple of the sample, up to 170 mV at 3 sigma in range H. The common mode
# carries the offset of cm_loop, 57 mV in sample 2 at slow.
COMMON_TOLERANCE = 0.15
OUTPUT_TOLERANCE = 0.25

# The held loop must reproduce the closed loop at zero input, where the
# hold sources carry below 1 pA.
FOLD_CURRENT_TOLERANCE   = 1e-9
OUTPUT_CURRENT_TOLERANCE = 1e-6

# A different mismatch sample would move the output by tens of mV.
SAMPLE_TOLERANCE = 1e-3

# The loop gain is read at a frequency where it is still flat.
QUADRATURE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Sweep:
    """Differential current of the folding nodes against a swept source.

    The swept source moves the input or the feedback gates away from the
    closed-loop operating point, and voltage is the differential voltage
    that the pair's gates then see, offsets of the sample included.
    """
    sweep:   np.ndarray
    voltage: np.ndarray
    current: np.ndarray

    def nearest(self, value: float) -> int:
        index = int(np.argmin(np.abs(self.sweep - value)))
        if abs(self.sweep[index] - value) > SWEEP_STEP / 2:
            raise ModelError(f"the sweep has no point near {value:g} V")
        return index

    def chord(self, amplitude: float) -> float:
        """Slope between the points swept to +amplitude and -amplitude, as measured."""
        plus, minus = self.nearest(amplitude), self.nearest(-amplitude)
        if plus == minus:
            raise ModelError(f"the sweep has one point for +-{amplitude:g} V")
        return float((self.current[plus] - self.current[minus]) / (self.voltage[plus] - self.voltage[minus]))


@dataclass(frozen=True)
class Sample:
    """Everything the deck measured in one mismatch sample."""
    values:   dict[str, float]
    input:    Sweep
    feedback: Sweep


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def printed(text: str) -> dict[str, float]:
    """The model_* values that the deck printed, by name without the prefix."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                found[match[1]] = math.nan
    return found


def failures(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def sweep(path: Path) -> Sweep:
    """A wrdata record of a DC sweep: sweep, voltage, and the currents of both folding nodes."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines:
        raise ModelError(f"{path}: empty record")

    header = lines[0].split()
    if len(header) != 4 or header[0].lower() != "v-sweep":
        raise ModelError(f"{path}: header '{lines[0].strip()}' is not that of a sweep with three columns")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: rows that are not numbers") from None
    if table.shape != (SWEEP_POINTS, 4) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: {len(lines) - 1} rows, {SWEEP_POINTS} finite rows of 4 expected")
    if np.any(np.diff(table[:, 1]) <= 0):
        raise ModelError(f"{path}: the swept voltage does not rise")

    return Sweep(sweep=table[:, 0], voltage=table[:, 1], current=table[:, 2] - table[:, 3])


def read(folder: Path, log: str) -> Sample:
    problems = failures(log)
    if problems:
        raise ModelError(f"ngspice reported: {problems[0]}")
    return Sample(values=printed(log), input=sweep(folder / "model_input.dat"),
                  feedback=sweep(folder / "model_feedback.dat"))


def value(sample: Sample, name: str) -> float:
    if name not in sample.values:
        raise ModelError(f"the deck printed no model_{name}")
    number = sample.values[name]
    if not math.isfinite(number):
        raise ModelError(f"model_{name} is not a finite number")
    return number


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def check(sample: Sample) -> None:
    """Operating points, held loop and sample identity, each of which must hold."""
    for name in RANGES:
        for phase in (0, 1):
            vdd = value(sample, f"vdd_{name}_{phase}")
            outp = value(sample, f"outp_{name}_{phase}")
            outn = value(sample, f"outn_{name}_{phase}")
            own = outp - outn - NOMINAL_GAIN[name] * value(sample, f"input_{name}_{phase}")
            if abs((outp + outn) / 2 - vdd / 2) > COMMON_TOLERANCE or abs(own) > OUTPUT_TOLERANCE:
                raise ModelError(f"wrong operating point in range {name.upper()}, chopper phase {phase}: "
                                 f"outputs at {outp:.4f} V and {outn:.4f} V with VDD at {vdd:.4f} V, "
                                 f"{own:.4f} V apart less the gain times the input")

        fold = value(sample, f"open_fold_current_{name}")
        output = value(sample, f"open_output_current_{name}")
        if abs(fold) > FOLD_CURRENT_TOLERANCE or abs(output) > OUTPUT_CURRENT_TOLERANCE:
            raise ModelError(f"the held loop of range {name.upper()} draws {fold:.3g} A at the folding "
                             f"nodes and {output:.3g} A at the outputs, so it is not the closed loop")

        quadrature = value(sample, f"loop_quadrature_{name}") / value(sample, f"loop_gain_{name}")
        if abs(quadrature) > QUADRATURE_TOLERANCE:
            raise ModelError(f"the loop gain of range {name.upper()} is not flat at "
                             f"{value(sample, f'loop_frequency_{name}'):g} Hz")

    static = value(sample, "outp_h_0") - value(sample, "outn_h_0")
    initial = value(sample, "transient_initial_output")
    if abs(static - initial) > SAMPLE_TOLERANCE:
        raise ModelError(f"the transient starts at {initial:.6f} V against {static:.6f} V in the operating "
                         "point, so it does not simulate the same sample")


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def pair_transconductances(sample: Sample, amplitude: float) -> tuple[float, float]:
    """Gm_A and Gm_B as chords over +-amplitude.

    Pair B drains into the folding nodes crossed against pair A, so the
    current at the folding nodes falls with the input and rises with the
    feedback gates.
    """
    gm_a = -sample.input.chord(amplitude)
    gm_b = sample.feedback.chord(amplitude)
    if gm_a <= 0 or gm_b <= 0:
        raise ModelError(f"pairs A and B do not oppose each other at the folding nodes "
                         f"(chords {-gm_a:.4g} S and {gm_b:.4g} S)")
    return gm_a, gm_b


def ripple(sample: Sample, name: str) -> float:
    """Half the change of the differential output between chopper phases 0 and 1."""
    phase_0 = value(sample, f"outp_{name}_0") - value(sample, f"outn_{name}_0")
    phase_1 = value(sample, f"outp_{name}_1") - value(sample, f"outn_{name}_1")
    return (phase_0 - phase_1) / 2


def ranges(sample: Sample) -> dict[str, Range]:
    found = {}
    for name in RANGES:
        gm_a, gm_b = pair_transconductances(sample, FULL_SCALE[name])
        found[name] = Range(
            gm_a=gm_a,
            gm_b=gm_b,
            loop_gain=value(sample, f"loop_gain_{name}"),
            divider_ratio=value(sample, f"divider_ratio_{name}"),
            ripple=ripple(sample, name),
            noise_density=value(sample, f"noise_{name}"),
            crossover=value(sample, f"crossover_{name}"),
        )
    return found


def gate_capacitance(sample: Sample) -> float:
    """C_gate of one side, from the gate impedance R + 1/(j w C)."""
    reactance = value(sample, "gate_impedance_imag")
    if reactance >= 0:
        raise ModelError(f"the gate impedance is not capacitive (imaginary part {reactance:.4g} Ohm)")
    return -1 / (2 * math.pi * value(sample, "gate_frequency") * reactance)


def gate_resistance(sample: Sample, name: str) -> float:
    """R_th, from the taps through the range switch, chopper and multiplexer."""
    return value(sample, f"tap_resistance_{name}") + value(sample, "gate_impedance_real")
