# ---------------------------------------------------------------------------
# bench.py    Model deck, error model and transistor agreement
# ---------------------------------------------------------------------------
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

from measure import transfer, waveform
from measure.waveform import ReadingError, WaveformError
from model import equations, parameters
from model.equations import RANGES, STATES, ModelError

ROOT           = Path(__file__).resolve().parent.parent
TEMPLATE       = ROOT / "benches" / "model.sp"
STANDARD_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
DECK           = "model.sp"
LOG            = "model.log"
RECORD         = "model_transfer.dat"

# The deck restarts the chopper at 0 and every 40 us, and runs range H and
# then range L, each as +FS in DEM states 0 and 1 and then -FS in both.
TIMING      = transfer.Timing(settle=0.0, periods=1, half_period=20e-6, lead=0.2e-6, start=0.0)
ORDER       = "sign"
FIRST_STATE = 0
END         = 8 * TIMING.segment_length - 0.1e-6


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
def setting(name: str) -> str:
    text = os.environ.get(name, "")
    if not text:
        raise ModelError(f"${name} is not set")
    return text


def write_deck(folder: Path, header: Path, netlist: Path, cells: Path) -> Path:
    text = TEMPLATE.read_text()
    for placeholder, path in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                              ("$STANDARD_CELLS", cells)):
        if placeholder not in text:
            raise ModelError(f"{TEMPLATE} has no {placeholder}")
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
        text = text.replace(placeholder, str(path))
    deck = folder / DECK
    deck.write_text(text)
    return deck


def simulate(deck: Path) -> str:
    log = deck.with_name(LOG)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with status {done.returncode}; see {log}")
    return text


def transistor_lines(folder: Path) -> dict[tuple[str, int], transfer.Line]:
    try:
        record = waveform.read(folder / RECORD, transfer.COLUMNS, END)
        return transfer.lines(record, TIMING, ORDER, FIRST_STATE)
    except (WaveformError, ReadingError) as error:
        raise ModelError(f"transistor record: {error}") from None


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def parameter_lines(sample: parameters.Sample, ranges: dict[str, equations.Range]) -> list[str]:
    balance_a, balance_b = parameters.pair_transconductances(sample, parameters.SWEEP_STEP)
    text = [f"# pairs at balance      gm_a_us {1e6 * balance_a:.5f}  gm_b_us {1e6 * balance_b:.5f}  "
            f"delta_pct {100 * (balance_a / balance_b - 1):+.5f}"]

    text.append("# range  gm_a_us     gm_b_us     delta_pct  loop_gain   divider_ratio  "
                "ripple_mv  chopped_offset_uv  noise_nv  crossover_khz")
    for name in RANGES:
        p = ranges[name]
        offset = 1e6 * p.ripple / equations.NOMINAL_GAIN[name]
        text.append(f"# {name:<5}  {1e6 * p.gm_a:<10.5f}  {1e6 * p.gm_b:<10.5f}  "
                    f"{100 * (p.gm_a / p.gm_b - 1):<+9.5f}  {p.loop_gain:<10.1f}  "
                    f"{p.divider_ratio:<13.7f}  {1e3 * p.ripple:<+9.4f}  {offset:<+17.2f}  "
                    f"{1e9 * p.noise_density:<8.3f}  {1e-3 * p.crossover:.1f}")

    capacitance = parameters.gate_capacitance(sample)
    text.append(f"# gate   c_gate_pf {1e12 * capacitance:.4f}  "
                f"r_switches_kohm {1e-3 * parameters.value(sample, 'gate_impedance_real'):.4f}")
    for name in RANGES:
        resistance = parameters.gate_resistance(sample, name)
        term = equations.gate_term_pct(resistance, capacitance)
        text.append(f"# gate   range {name}  r_th_kohm {1e-3 * resistance:.4f}  "
                    f"r_th_2fch_cgate_pct {term:.5f}  (not a term of the sampled gain)")
    return text


def gain_lines(ranges: dict[str, equations.Range], found: dict[tuple[str, int], transfer.Line],
               model: dict[str, float], measured: dict[str, float]) -> list[str]:
    text = ["# range  state  model_gain    model_pct    transistor_gain  transistor_pct"]
    for name in RANGES:
        for state in STATES:
            text.append(f"# {name:<5}  {state:<5}  {equations.state_gain(ranges[name], state):<12.7f}  "
                        f"{equations.state_error_pct(ranges[name], name, state):<+11.5f}  "
                        f"{found[name, state].gain:<15.7f}  "
                        f"{transfer.state_error_pct(found, name, state):+.5f}")
    text.append("# range  model_mean_pct  transistor_mean_pct  difference_pct")
    for name in RANGES:
        text.append(f"# {name:<5}  {model[name]:<+14.5f}  {measured[name]:<+19.5f}  "
                    f"{model[name] - measured[name]:+.5f}")
    return text


def figures(folder: Path, log: str, record: equations.Record) -> tuple[dict[str, float], list[str]]:
    sample = parameters.read(folder, log)
    parameters.check(sample)
    ranges = parameters.ranges(sample)

    found = transistor_lines(folder)
    measured = {name: transfer.gain_error_pct(found, name) for name in RANGES}
    model = equations.figures(ranges, record)

    values = {
        "gain_agreement_pct": equations.agreement_pct(model, measured),
        "gain_error_h_pct":   model["h"],
        "gain_error_l_pct":   model["l"],
    }
    for name, number in values.items():
        if not math.isfinite(number):
            raise ModelError(f"{name} is not finite")

    text = parameter_lines(sample, ranges) + gain_lines(ranges, found, model, measured)
    text.append(f"# records  {record.readings} readings a sign, conversions of {record.periods} "
                f"chopper periods, seed {record.seed}")
    return values, text


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--read", action="store_true", help="read the folder's last run, simulate nothing")
    parser.add_argument("--periods", type=int, default=equations.Record.periods)
    parser.add_argument("--readings", type=int, default=equations.Record.readings)
    parser.add_argument("--seed", type=int, default=equations.Record.seed)
    args = parser.parse_args(argv)

    try:
        folder = args.folder or Path(setting("SIGNOFF_DIR"))
        record = equations.Record(args.periods, args.readings, args.seed)
        if args.read:
            log = (folder / LOG).read_text(errors="replace")
        else:
            cells = Path(setting("PDK_ROOT")) / STANDARD_CELLS
            deck = write_deck(folder, Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST")), cells)
            log = simulate(deck)
        values, text = figures(folder, log, record)
    except (ModelError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in text:
        print(line)
    if not args.read:
        print(f"# ngspice cpu_s {seconds.ru_utime + seconds.ru_stime:.1f}")
    for name, number in values.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
