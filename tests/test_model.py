# ---------------------------------------------------------------------------
# test_model.py    Error model, its parameters and the model bench
# ---------------------------------------------------------------------------
import itertools
import math

import numpy as np
import pytest

from measure import transfer
from model import bench, equations, parameters
from model.equations import ModelError, Range

GM = 150e-6


def plain(**changes) -> Range:
    """A range with matched pairs, no loop-gain error, no noise and a large ripple."""
    values = dict(gm_a=GM, gm_b=GM, loop_gain=1e12, divider_ratio=100.0, ripple=0.17,
                  noise_density=0.0, crossover=200e3)
    values.update(changes)
    return Range(**values)


# ---------------------------------------------------------------------------
# Gain of one DEM state
# ---------------------------------------------------------------------------
def test_loop_gain_of_999_reads_minus_one_tenth_percent():
    parameters_ = plain(loop_gain=999.0)

    assert equations.state_error_pct(parameters_, "h", 0) == pytest.approx(-0.1, abs=1e-9)
    assert equations.gain_error_pct(parameters_, "h") == pytest.approx(-0.1, abs=1e-9)


def test_divider_ratio_sets_gain():
    parameters_ = plain(divider_ratio=20.04)

    assert equations.gain_error_pct(parameters_, "l") == pytest.approx(0.2, abs=1e-9)


def test_gm_ratio_sets_each_state():
    parameters_ = plain(gm_a=1.02 * GM)

    assert equations.state_error_pct(parameters_, "h", 0) == pytest.approx(2.0, abs=1e-9)
    assert equations.state_error_pct(parameters_, "h", 1) == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-9)


@pytest.mark.parametrize("delta", [0.02, -0.02, 0.005])
def test_dem_pair_leaves_delta_squared_over_two(delta):
    parameters_ = plain(gm_a=(1 + delta) * GM)
    exact = 100 * delta ** 2 / (2 * (1 + delta))

    assert equations.gain_error_pct(parameters_, "h") == pytest.approx(exact, abs=1e-9)
    assert equations.gain_error_pct(parameters_, "h") == pytest.approx(100 * delta ** 2 / 2, rel=0.03)


def test_loop_gain_follows_feedback_pair():
    parameters_ = plain(gm_a=1.01 * GM, loop_gain=1000.0)

    assert equations.loop_gain(parameters_, 0) == pytest.approx(1000.0)
    assert equations.loop_gain(parameters_, 1) == pytest.approx(1010.0)


def test_unknown_state_fails():
    with pytest.raises(ModelError, match="DEM state"):
        equations.state_gain(plain(), 2)


# ---------------------------------------------------------------------------
# DEM order
# ---------------------------------------------------------------------------
def test_swapped_pairs_swap_states():
    forward = plain(gm_a=1.03 * GM, loop_gain=500.0)
    backward = plain(gm_b=1.03 * GM, loop_gain=500.0 * 1.03)

    assert equations.state_gain(forward, 0) == pytest.approx(equations.state_gain(backward, 1))
    assert equations.state_gain(forward, 1) == pytest.approx(equations.state_gain(backward, 0))


def test_dem_order_leaves_readings():
    parameters_ = plain(gm_a=1.03 * GM, loop_gain=700.0)
    record = equations.Record(periods=4, readings=8)

    first = equations.readings(parameters_, 15e-3, record, np.random.default_rng(5), first_state=0)
    second = equations.readings(parameters_, 15e-3, record, np.random.default_rng(5), first_state=1)

    assert first == pytest.approx(second, rel=1e-12)


def test_single_state_would_keep_mismatch():
    parameters_ = plain(gm_a=1.03 * GM)
    generator = np.random.default_rng(1)
    conversions = equations.conversions(parameters_, 0, 15e-3, 4, 64, generator)

    assert list(conversions) == pytest.approx([1.03 * 100 * 15e-3] * 4)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def test_ripple_cancels_in_whole_periods():
    parameters_ = plain(ripple=0.3)
    generator = np.random.default_rng(1)

    assert list(equations.conversions(parameters_, 0, -75e-3, 3, 2, generator)) == pytest.approx([-7.5] * 3, abs=1e-9)


def test_noise_scatters_about_noiseless_answer():
    noisy = plain(loop_gain=999.0, noise_density=30e-9)
    record = equations.Record(periods=64, readings=512, seed=3)

    error = equations.gain_error_pct(noisy, "h", record)
    sigma_sample = 30e-9 * math.sqrt(math.pi / 2 * 200e3)
    sigma_gain_pct = 100 * sigma_sample / math.sqrt(2 * 128 * 512) / 15e-3

    assert error == pytest.approx(-0.1, abs=5 * sigma_gain_pct)
    assert error != pytest.approx(-0.1, abs=1e-12)
    assert equations.gain_error_pct(noisy, "h", record) == error


def test_figures_need_both_ranges():
    with pytest.raises(ModelError, match="range l"):
        equations.figures({"h": plain()})


# ---------------------------------------------------------------------------
# Agreement, the larger of two ranges
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("model, transistor", [
    ({"h": 0.10, "l": 0.00}, {"h": 0.06, "l": 0.01}),
    ({"h": 0.00, "l": 0.10}, {"h": 0.01, "l": 0.06}),
    ({"h": -0.02, "l": 0.01}, {"h": 0.02, "l": 0.00}),
    ({"h": 0.01, "l": -0.02}, {"h": 0.00, "l": 0.02}),
])
def test_agreement_takes_larger_difference(model, transistor):
    assert equations.agreement_pct(model, transistor) == pytest.approx(0.04)


def test_agreement_needs_both_ranges():
    with pytest.raises(ModelError, match="range 'l'"):
        equations.agreement_pct({"h": 0.0}, {"h": 0.0, "l": 0.0})


def test_agreement_refuses_nan():
    with pytest.raises(ModelError, match="not finite"):
        equations.agreement_pct({"h": 0.0, "l": math.nan}, {"h": 0.0, "l": 0.0})


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["gm_a", "gm_b", "loop_gain", "divider_ratio", "ripple",
                                  "noise_density", "crossover"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_parameter_not_finite_fails(name, bad):
    with pytest.raises(ModelError, match=f"parameter {name} is"):
        plain(**{name: bad})


@pytest.mark.parametrize("name", ["gm_a", "gm_b", "loop_gain", "divider_ratio", "crossover"])
def test_parameter_not_positive_fails(name):
    with pytest.raises(ModelError, match=f"parameter {name} is"):
        plain(**{name: 0.0})


def test_gate_term():
    assert equations.gate_term_pct(10e3, 1e-12) == pytest.approx(0.05)


@pytest.mark.parametrize("resistance, capacitance", [(0.0, 1e-12), (1e3, math.nan), (-1e3, 1e-12)])
def test_gate_term_refuses_bad_values(resistance, capacitance):
    with pytest.raises(ModelError, match="gate"):
        equations.gate_term_pct(resistance, capacitance)


# ---------------------------------------------------------------------------
# Deck output
# ---------------------------------------------------------------------------
def pair_current(voltage: np.ndarray, gm: float) -> np.ndarray:
    """Differential current of a pair that compresses as tanh."""
    scale = 0.1
    return gm * scale * np.tanh(voltage / scale)


def sweep_text(sweep: np.ndarray, current: np.ndarray, voltage: np.ndarray | None = None) -> str:
    voltage = sweep if voltage is None else voltage
    rows = [" v-sweep             v(inp,inn)          i(vhold_fp)         i(vhold_fn)"]
    rows += [f" {s: .12e} {v: .12e} {i / 2: .12e} {-i / 2: .12e}" for s, v, i in zip(sweep, voltage, current)]
    return "\n".join(rows) + "\n"


def deck_values(**changes) -> dict[str, float]:
    values = {
        "vdd_h_0": 3.3, "outp_h_0": 1.70, "outn_h_0": 1.60,
        "vdd_h_1": 3.3, "outp_h_1": 1.62, "outn_h_1": 1.68,
        "vdd_l_0": 3.3, "outp_l_0": 1.66, "outn_l_0": 1.64,
        "vdd_l_1": 3.3, "outp_l_1": 1.65, "outn_l_1": 1.65,
        "input_h_0": 0.0, "input_h_1": 0.0, "input_l_0": 0.0, "input_l_1": 0.0,
        "loop_gain_h": 1e9, "loop_quadrature_h": 1.0, "loop_frequency_h": 1e-3, "crossover_h": 200e3,
        "loop_gain_l": 1e9, "loop_quadrature_l": 1.0, "loop_frequency_l": 1e-3, "crossover_l": 1e6,
        "noise_h": 0.0, "noise_l": 0.0,
        "open_fold_current_h": 1e-13, "open_output_current_h": 1e-12,
        "open_fold_current_l": 1e-13, "open_output_current_l": 1e-12,
        "gate_impedance_real": 1500.0, "gate_impedance_imag": -1 / (2 * math.pi * 1e6 * 1e-12),
        "gate_frequency": 1e6,
        "divider_ratio_h": 100.1, "divider_ratio_l": 19.99,
        "tap_resistance_h": 1000.0, "tap_resistance_l": 5000.0,
        "transient_initial_output": 0.1, "transient_stop": 642e-6,
    }
    values.update(changes)
    return values


def log_text(values: dict[str, float]) -> str:
    lines = ["Circuit: * model", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"model_{name} = {value:.12e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def write_sweeps(folder, gm_a=GM, gm_b=GM):
    voltage = np.linspace(-75e-3, 75e-3, 61)
    (folder / "model_input.dat").write_text(sweep_text(voltage, -pair_current(voltage, gm_a)))
    (folder / "model_feedback.dat").write_text(sweep_text(voltage, pair_current(voltage, gm_b)))


def test_printed_values():
    text = "model_loop_gain_h = 1.2e+04\nloop_gain = 3\n  model_noise_h = 3.1e-08 \nmodel_x = garbage\n"
    found = parameters.printed(text)

    assert found["loop_gain_h"] == 1.2e4
    assert found["noise_h"] == 3.1e-8
    assert math.isnan(found["x"])
    assert "loop_gain" not in found


@pytest.mark.parametrize("line", ["Error: no such vector", "doAnalyses: TRAN:  Timestep too small; time = 8e-05",
                                  "ngspice: simulation(s) aborted"])
def test_failed_analysis_fails(tmp_path, line):
    write_sweeps(tmp_path)

    with pytest.raises(ModelError, match="ngspice reported"):
        parameters.read(tmp_path, log_text(deck_values()) + line + "\n")


def test_chords_of_compressing_pairs(tmp_path):
    write_sweeps(tmp_path, gm_a=1.01 * GM)
    sample = parameters.read(tmp_path, log_text(deck_values()))

    gm_a, gm_b = parameters.pair_transconductances(sample, 75e-3)
    chord = GM * 0.1 * math.tanh(0.75) / 75e-3

    assert gm_a == pytest.approx(1.01 * chord, rel=1e-9)
    assert gm_b == pytest.approx(chord, rel=1e-9)
    assert parameters.pair_transconductances(sample, 15e-3)[1] == pytest.approx(
        GM * 0.1 * math.tanh(0.15) / 15e-3, rel=1e-9)


def test_pairs_in_same_sense_fail(tmp_path):
    write_sweeps(tmp_path)
    voltage = np.linspace(-75e-3, 75e-3, 61)
    (tmp_path / "model_feedback.dat").write_text(sweep_text(voltage, -pair_current(voltage, GM)))
    sample = parameters.read(tmp_path, log_text(deck_values()))

    with pytest.raises(ModelError, match="do not oppose"):
        parameters.pair_transconductances(sample, 15e-3)


@pytest.mark.parametrize("case, message", [
    ("model_sweep_truncated.dat", "61 finite rows"),
    ("model_sweep_garbled.dat", "not numbers"),
    ("model_sweep_no_header.dat", "not that of a sweep"),
])
def test_bad_sweep_fails(tmp_path, cases, case, message):
    write_sweeps(tmp_path)
    (tmp_path / "model_input.dat").write_text((cases / case).read_text())

    with pytest.raises(ModelError, match=message):
        parameters.read(tmp_path, log_text(deck_values()))


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "model_feedback.dat").unlink()

    with pytest.raises(ModelError, match="cannot be read"):
        parameters.read(tmp_path, log_text(deck_values()))


def test_ripple(tmp_path):
    write_sweeps(tmp_path)
    sample = parameters.read(tmp_path, log_text(deck_values()))

    assert parameters.ripple(sample, "h") == pytest.approx(0.08)
    assert parameters.ripple(sample, "l") == pytest.approx(0.01)


def test_chord_taken_at_swept_points_with_offset(tmp_path):
    write_sweeps(tmp_path)
    sweep = np.linspace(-75e-3, 75e-3, 61)
    voltage = sweep - 1.2e-3
    (tmp_path / "model_input.dat").write_text(sweep_text(sweep, -pair_current(voltage, GM), voltage))
    sample = parameters.read(tmp_path, log_text(deck_values()))

    current = pair_current(np.array([15e-3 - 1.2e-3, -15e-3 - 1.2e-3]), GM)
    assert parameters.pair_transconductances(sample, 15e-3)[0] == pytest.approx(
        (current[0] - current[1]) / 30e-3, rel=1e-9)


def test_gate_capacitance_and_resistance(tmp_path):
    write_sweeps(tmp_path)
    sample = parameters.read(tmp_path, log_text(deck_values()))

    assert parameters.gate_capacitance(sample) == pytest.approx(1e-12)
    assert parameters.gate_resistance(sample, "l") == pytest.approx(6500.0)


@pytest.mark.parametrize("changes, message", [
    ({"outp_h_0": 1.95, "outn_h_0": 1.85}, "wrong operating point in range H, chopper phase 0"),
    ({"outp_l_1": 1.80, "outn_l_1": 1.50}, "wrong operating point in range L, chopper phase 1"),
    ({"input_h_1": -5e-3}, "wrong operating point in range H, chopper phase 1"),
    ({"open_fold_current_l": 2e-9}, "held loop of range L"),
    ({"open_output_current_h": -2e-6}, "held loop of range H"),
    ({"loop_quadrature_h": 2e7}, "not flat"),
    ({"transient_initial_output": 0.05}, "same sample"),
])
def test_check_fails(tmp_path, changes, message):
    write_sweeps(tmp_path)
    sample = parameters.read(tmp_path, log_text(deck_values(**changes)))

    with pytest.raises(ModelError, match=message):
        parameters.check(sample)


def test_check_leaves_out_the_bridge_offset(tmp_path):
    write_sweeps(tmp_path)
    changes = {"outp_h_0": 1.80, "outn_h_0": 1.50, "input_h_0": 3e-3, "transient_initial_output": 0.3}
    sample = parameters.read(tmp_path, log_text(deck_values(**changes)))

    parameters.check(sample)


@pytest.mark.parametrize("name", ["loop_gain_l", "divider_ratio_h", "noise_l", "crossover_h"])
def test_missing_value_fails(tmp_path, name):
    write_sweeps(tmp_path)
    values = deck_values()
    del values[name]
    sample = parameters.read(tmp_path, log_text(values))

    with pytest.raises(ModelError, match=f"printed no model_{name}"):
        parameters.ranges(sample)


def test_nan_value_fails(tmp_path):
    write_sweeps(tmp_path)
    text = log_text(deck_values()).replace("model_noise_h = 0.000000000000e+00", "model_noise_h = nan")
    sample = parameters.read(tmp_path, text)

    with pytest.raises(ModelError, match="model_noise_h is not a finite number"):
        parameters.ranges(sample)


# ---------------------------------------------------------------------------
# Model bench on a synthetic run folder
# ---------------------------------------------------------------------------
TRANSISTOR_GAINS = {("h", 0): 100.12, ("h", 1): 100.06, ("l", 0): 19.985, ("l", 1): 19.987}
FULL_SCALE       = {"h": 15e-3, "l": 75e-3}


def transistor_record(gains: dict) -> dict[str, np.ndarray]:
    """Eight conversions in the deck's order, each one read chopper period."""
    timing = bench.TIMING
    length = timing.segment_length
    step = 0.5e-6
    time = np.arange(0, 8 * length + 2e-6 + step / 2, step)
    index = np.minimum((time // length).astype(int), 7)
    phase = 1 - 2 * (np.floor(time / timing.half_period) % 2)

    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for (r, name), state, sign in itertools.product(enumerate(transfer.RANGES), transfer.STATES, (0, 1)):
        inside = index == transfer.segment_index(r, state, sign, bench.ORDER, bench.FIRST_STATE)
        vin[inside] = FULL_SCALE[name] * (1 - 2 * sign)
        vout[inside] = gains[name, state] * vin[inside]
    vout += 0.17 * phase
    return {"time": time, "v(outp)": 1.65 + vout / 2, "v(outn)": 1.65 - vout / 2,
            "v(inp)": 1.65 + vin / 2, "v(inn)": 1.65 - vin / 2}


def run_folder(tmp_path, write_record, gains=TRANSISTOR_GAINS, **changes):
    write_sweeps(tmp_path)
    write_record(transistor_record(gains), name=bench.RECORD)
    (tmp_path / bench.LOG).write_text(log_text(deck_values(**changes)))
    return tmp_path


def test_bench_figures(tmp_path, write_record):
    folder = run_folder(tmp_path, write_record)
    values, text = bench.figures(folder, (folder / bench.LOG).read_text(), equations.Record())

    assert values["gain_error_h_pct"] == pytest.approx(0.1, abs=1e-6)
    assert values["gain_error_l_pct"] == pytest.approx(-0.05, abs=1e-6)
    assert values["gain_agreement_pct"] == pytest.approx(0.02, abs=1e-6)
    assert all(line.startswith("#") and "=" not in line for line in text)


def test_bench_agreement_from_range_h(tmp_path, write_record):
    gains = {("h", 0): 100.00, ("h", 1): 100.02, ("l", 0): 19.990, ("l", 1): 19.988}
    folder = run_folder(tmp_path, write_record, gains)
    values, _ = bench.figures(folder, (folder / bench.LOG).read_text(), equations.Record())

    assert values["gain_agreement_pct"] == pytest.approx(0.09, abs=1e-6)


def test_bench_command_prints_figures(tmp_path, write_record, capsys):
    folder = run_folder(tmp_path, write_record)

    assert bench.main(["--folder", str(folder), "--read"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["gain_agreement_pct"]) == pytest.approx(0.02, abs=1e-6)
    assert float(printed["gain_error_h_pct"]) == pytest.approx(0.1, abs=1e-6)
    assert float(printed["gain_error_l_pct"]) == pytest.approx(-0.05, abs=1e-6)


def test_bench_command_fails_on_short_record(tmp_path, write_record, capsys):
    folder = run_folder(tmp_path, write_record)
    record = transistor_record(TRANSISTOR_GAINS)
    short = {name: column[record["time"] < bench.END - 2 * bench.TIMING.half_period]
             for name, column in record.items()}
    write_record(short, name=bench.RECORD)

    assert bench.main(["--folder", str(folder), "--read"]) == 1
    assert "transistor record" in capsys.readouterr().err


def test_bench_command_fails_on_record_cut_at_a_row(tmp_path, write_record, capsys):
    folder = run_folder(tmp_path, write_record)
    record = transistor_record(TRANSISTOR_GAINS)
    cut = {name: column[record["time"] <= bench.END - 0.5e-6] for name, column in record.items()}
    write_record(cut, name=bench.RECORD)

    assert bench.main(["--folder", str(folder), "--read"]) == 1
    assert "before the end of the bench" in capsys.readouterr().err


def test_bench_command_fails_on_missing_value(tmp_path, write_record, capsys):
    folder = run_folder(tmp_path, write_record)
    text = (folder / bench.LOG).read_text()
    (folder / bench.LOG).write_text("\n".join(line for line in text.splitlines()
                                              if not line.startswith("model_divider_ratio_l")))

    assert bench.main(["--folder", str(folder), "--read"]) == 1
    assert "printed no model_divider_ratio_l" in capsys.readouterr().err
