# ---------------------------------------------------------------------------
# equations.py    Gain of each DEM state and DEM-averaged records
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

NOMINAL_GAIN      = {"h": 100.0, "l": 20.0}
FULL_SCALE        = {"h": 15e-3, "l": 75e-3}
RANGES            = ("h", "l")
STATES            = (0, 1)
CHOPPER_FREQUENCY = 25e3


class ModelError(ValueError):
    """A parameter set that the model cannot use."""


@dataclass(frozen=True)
class Range:
    """Parameters of one range, all from the same mismatch sample.

    gm_a and gm_b are the chords of pairs A and B over +-full scale of the
    range, in S. loop_gain is the DC loop gain with pair B in the feedback
    path (DEM state 0), divider_ratio is R_total / R_sense, ripple is the
    chopper ripple at the output in V, noise_density is the input-referred
    density at the chopping frequency in V/rtHz, and crossover is the
    frequency at which the loop gain falls to one, in Hz.
    """
    gm_a:          float
    gm_b:          float
    loop_gain:     float
    divider_ratio: float
    ripple:        float
    noise_density: float
    crossover:     float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        for name in ("gm_a", "gm_b", "loop_gain", "divider_ratio", "crossover"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} is {getattr(self, name)!r}, not positive")
        if self.noise_density < 0:
            raise ModelError(f"parameter noise_density is {self.noise_density!r}, negative")


@dataclass(frozen=True)
class Record:
    """Length of the model's records: chopper periods a conversion, readings a sign."""
    periods:  int = 64
    readings: int = 512
    seed:     int = 1

    def __post_init__(self):
        if self.periods < 1 or self.readings < 1:
            raise ModelError(f"a record needs at least one period and one reading, not {self}")


# ---------------------------------------------------------------------------
# Gain of one DEM state
# ---------------------------------------------------------------------------
def transconductances(parameters: Range, state: int) -> tuple[float, float]:
    """Gm_in and Gm_fb of a DEM state."""
    if state == 0:
        return parameters.gm_a, parameters.gm_b
    if state == 1:
        return parameters.gm_b, parameters.gm_a
    raise ModelError(f"unknown DEM state {state!r}")


def loop_gain(parameters: Range, state: int) -> float:
    """T_k, which scales with the feedback pair, T = Gm_fb * Z1 * A2 / ratio."""
    _, gm_fb = transconductances(parameters, state)
    return parameters.loop_gain * gm_fb / parameters.gm_b


def state_gain(parameters: Range, state: int) -> float:
    """G_k = (Gm_in,k / Gm_fb,k) * (R_total / R_sense) * T_k / (1 + T_k)."""
    gm_in, gm_fb = transconductances(parameters, state)
    t = loop_gain(parameters, state)
    return (gm_in / gm_fb) * parameters.divider_ratio * t / (1 + t)


def noise_bandwidth(parameters: Range) -> float:
    # The closed loop is taken as one pole at the loop crossover, so each
    # output sample carries white noise over pi/2 times the crossover.
    return math.pi / 2 * parameters.crossover


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def conversions(parameters: Range, state: int, vin: float, count: int, periods: int,
                generator: np.random.Generator) -> np.ndarray:
    """Means of 2N samples G_k * (v_in + e_n) + r * (-1)^n, one a conversion."""
    gain = state_gain(parameters, state)
    sigma = parameters.noise_density * math.sqrt(noise_bandwidth(parameters))
    n = np.arange(2 * periods)
    noise = generator.normal(0.0, sigma, size=(count, 2 * periods))
    samples = gain * (vin + noise) + parameters.ripple * (-1.0) ** n
    return samples.mean(axis=1)


def readings(parameters: Range, vin: float, record: Record,
             generator: np.random.Generator, first_state: int = 0) -> np.ndarray:
    """Means of DEM pairs of conversions, first_state first in each pair."""
    if first_state not in STATES:
        raise ModelError(f"unknown DEM state {first_state!r}")
    first = conversions(parameters, first_state, vin, record.readings, record.periods, generator)
    second = conversions(parameters, 1 - first_state, vin, record.readings, record.periods, generator)
    return (first + second) / 2


def gain_error_pct(parameters: Range, name: str, record: Record = Record(),
                   generator: np.random.Generator | None = None, first_state: int = 0) -> float:
    """Gain error of long records of readings at +FS and -FS, in % of the nominal gain."""
    if name not in RANGES:
        raise ModelError(f"unknown range {name!r}")
    if generator is None:
        generator = np.random.default_rng(record.seed)

    full_scale = FULL_SCALE[name]
    plus = readings(parameters, full_scale, record, generator, first_state).mean()
    minus = readings(parameters, -full_scale, record, generator, first_state).mean()
    gain = (plus - minus) / (2 * full_scale)
    return float(100 * (gain / NOMINAL_GAIN[name] - 1))


def state_error_pct(parameters: Range, name: str, state: int) -> float:
    return float(100 * (state_gain(parameters, state) / NOMINAL_GAIN[name] - 1))


def figures(ranges: dict[str, Range], record: Record = Record()) -> dict[str, float]:
    """Model gain error of each range, from one seeded generator in range order."""
    missing = [name for name in RANGES if name not in ranges]
    if missing:
        raise ModelError(f"no parameters for range {', '.join(missing)}")
    generator = np.random.default_rng(record.seed)
    return {name: gain_error_pct(ranges[name], name, record, generator) for name in RANGES}


def agreement_pct(model: dict[str, float], transistor: dict[str, float]) -> float:
    """The larger absolute difference of the two ranges' gain errors."""
    differences = []
    for name in RANGES:
        if name not in model or name not in transistor:
            raise ModelError(f"no gain error of range {name!r} to compare")
        difference = model[name] - transistor[name]
        if not math.isfinite(difference):
            raise ModelError(f"gain error of range {name!r} is not finite")
        differences.append(abs(difference))
    return max(differences)


# ---------------------------------------------------------------------------
# Chopped gate charge
# ---------------------------------------------------------------------------
def gate_term_pct(resistance: float, capacitance: float,
                  chopper_frequency: float = CHOPPER_FREQUENCY) -> float:
    """R_th * 2 * f_ch * C_gate, in %, which the sampled gain does not carry."""
    for name, value in (("resistance", resistance), ("capacitance", capacitance)):
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"gate {name} is {value!r}, not a positive number")
    return 100 * resistance * 2 * chopper_frequency * capacitance
