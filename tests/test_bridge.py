# ---------------------------------------------------------------------------
# test_bridge.py    Pressure step error of synthetic whole-circuit records
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import bridge
from measure.waveform import ReadingError, WaveformError

TIMING = bridge.Timing(half_period=20e-6, halves=16, lead=1e-6)
STEP   = 0.25e-6
EDGE   = 4 * STEP
FIRST  = 100e-6
VDD    = 3.3
CM     = 1.65
RIPPLE = 0.17

BASELINE_VIN = 5.0e-3
STEP_VIN     = 12.0e-3
END          = FIRST + 4 * TIMING.conversion_length


def bridge_record(piecewise, gains=(100.20, 99.95), offset=2e-3, step_vin=STEP_VIN,
                  chopper_rate=1.0, chopper_shift=0.0, chopper_inverted=False,
                  dem_edges=None, conversions=4, step_at=2, timing=TIMING) -> dict[str, np.ndarray]:
    """Conversions from FIRST, each in one DEM state, with the input step at one of them."""
    length = timing.conversion_length
    time = np.arange(0, FIRST + conversions * length + 10e-6, STEP)
    if dem_edges is None:
        dem_edges = FIRST + length * np.arange(conversions + 1)

    half = timing.half_period / chopper_rate
    lead_in = FIRST - half * np.arange(int(FIRST / half), 0, -1)
    inside = [start + half * np.arange(1, int(length / half) + 1) for start in dem_edges[:conversions]]
    toggles = np.concatenate([lead_in, *inside])
    toggles = toggles[toggles > EDGE] + chopper_shift
    phase = piecewise(time, toggles, np.arange(1, len(toggles) + 1) % 2, 0, EDGE)
    dem = piecewise(time, dem_edges, np.arange(len(dem_edges)) % 2, 1, EDGE)

    conversion = np.searchsorted(dem_edges, time, side="right") - 1
    state = np.where(conversion % 2 == 0, 0, 1)
    vin = np.where(conversion >= step_at, step_vin, BASELINE_VIN) + 10e-6 * (1 - 2 * phase)
    vout = np.choose(state, gains) * vin + offset + RIPPLE * (1 - 2 * phase)

    gate = VDD * (1 - phase if chopper_inverted else phase)
    return {"time": time, "v(outp)": CM + vout / 2, "v(outn)": CM - vout / 2,
            "v(inp)": CM + vin / 2, "v(inn)": CM - vin / 2,
            "v(dem_gate)": VDD * dem, "v(chop_gate)": gate}


def step_error(gains, gain_nominal=100.0) -> float:
    return 100 * (np.mean(gains) / gain_nominal - 1)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_step_error(write_record, piecewise):
    result = bridge.measure(write_record(bridge_record(piecewise)), 0, TIMING, end=END)

    assert result.step_error_pct == pytest.approx(step_error((100.20, 99.95)), abs=1e-6)
    assert result.step.vin - result.baseline.vin == pytest.approx(STEP_VIN - BASELINE_VIN, abs=1e-12)
    assert result.restarts[:4] == pytest.approx(FIRST + TIMING.conversion_length * np.arange(4), abs=1e-12)


def test_swapped_dem_order_gives_same_error(write_record, piecewise):
    result = bridge.measure(write_record(bridge_record(piecewise, gains=(99.95, 100.20))), 0, TIMING, end=END)

    assert result.step_error_pct == pytest.approx(step_error((100.20, 99.95)), abs=1e-6)


def test_falling_step_and_low_gain(write_record, piecewise):
    path = write_record(bridge_record(piecewise, gains=(99.70, 99.90), step_vin=-4e-3))
    result = bridge.measure(path, 0, TIMING, end=END)

    assert result.step_error_pct == pytest.approx(step_error((99.70, 99.90)), abs=1e-6)
    assert result.state_changes == pytest.approx((-9e-3, -9e-3), abs=1e-12)


def test_range_l_nominal_gain(write_record, piecewise):
    path = write_record(bridge_record(piecewise, gains=(20.03, 20.01), step_vin=60e-3))

    assert bridge.measure(path, 1, TIMING, end=END).step_error_pct == pytest.approx(step_error((20.03, 20.01), 20), abs=1e-6)


def test_one_chopper_period_a_conversion(write_record, piecewise):
    timing = bridge.Timing(half_period=20e-6, halves=2, lead=0.2e-6)
    path = write_record(bridge_record(piecewise, timing=timing))

    result = bridge.measure(path, 0, timing, end=FIRST + 4 * timing.conversion_length)

    assert result.step_error_pct == pytest.approx(step_error((100.20, 99.95)), abs=1e-6)
    assert result.restarts[:4] == pytest.approx(FIRST + timing.conversion_length * np.arange(4), abs=1e-12)


def test_pairs_counted_from_first_edge(write_record, piecewise):
    path = write_record(bridge_record(piecewise, conversions=5, step_at=3))

    result = bridge.measure(path, 0, TIMING, baseline=1, step=3, end=END)

    assert (result.baseline.first, result.step.first) == (1, 3)
    assert result.step_error_pct == pytest.approx(step_error((100.20, 99.95)), abs=1e-6)


def test_overlapping_pairs_refused(write_record, piecewise):
    with pytest.raises(ReadingError, match="must follow"):
        bridge.measure(write_record(bridge_record(piecewise)), 0, TIMING, baseline=1, step=2, end=END)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    ({"dem_edges": np.array([])},                         "0 DEM gate edges in the record, 4 needed"),
    ({"dem_edges": FIRST + 320e-6 * np.array([0, 1, 2.05, 3, 4])}, "DEM gate edges at .* apart"),
    ({"chopper_rate": 0.5},                               "chopper gate has 7 edges"),
    ({"chopper_rate": 0.0001},                            "chopper gate has 0 edges"),
    ({"chopper_shift": 3e-6},                             "first chopper edge after the restart"),
    ({"chopper_inverted": True},                          "chopper is in phase 1"),
])
def test_bad_timing_fails(write_record, piecewise, change, message):
    with pytest.raises(ReadingError, match=message):
        bridge.measure(write_record(bridge_record(piecewise, **change)), 0, TIMING, end=END)


def test_no_step_fails(write_record, piecewise):
    with pytest.raises(ReadingError, match="input does not change"):
        bridge.measure(write_record(bridge_record(piecewise, step_vin=BASELINE_VIN)), 0, TIMING, end=END)


def test_record_cut_short_fails(write_record, piecewise):
    record = bridge_record(piecewise)
    kept = record["time"] < FIRST + 3.5 * TIMING.conversion_length
    path = write_record({name: values[kept] for name, values in record.items()})

    with pytest.raises(WaveformError, match="ends at"):
        bridge.measure(path, 0, TIMING, end=FIRST + 3 * TIMING.conversion_length)


def test_record_cut_at_a_row_fails(write_record, piecewise):
    record = bridge_record(piecewise)
    bench_end = record["time"][-1]
    kept = record["time"] <= bench_end - 5e-6
    path = write_record({name: values[kept] for name, values in record.items()})

    assert bridge.measure(path, 0, TIMING, end=END).step_error_pct == pytest.approx(step_error((100.20, 99.95)), abs=1e-6)
    with pytest.raises(WaveformError, match="before the end of the bench"):
        bridge.measure(path, 0, TIMING, end=bench_end)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def run(root, path, *extra):
    command = [sys.executable, "-m", "measure.bridge", str(path), "--range-select", "0", "--half-period", "20e-6",
               "--halves", "16", "--lead", "1e-6", "--baseline", "0", "--step", "2", "--end", f"{END!r}", *extra]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


def test_command_prints_step_error(root, write_record, piecewise):
    done = run(root, write_record(bridge_record(piecewise)))
    figures = [line for line in done.stdout.splitlines() if not line.startswith("# ")]

    assert done.returncode == 0
    assert len(figures) == 1
    assert figures[0].startswith("step_error_pct = ")
    assert float(figures[0].split(" = ")[1]) == pytest.approx(step_error((100.20, 99.95)), abs=1e-4)
    assert "# record rows:  " in done.stdout


def test_command_fails_on_garbled_file(root, write_record, piecewise):
    path = write_record(bridge_record(piecewise))
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "e*", 1)
    path.write_text("\n".join(lines) + "\n")

    done = run(root, path)

    assert done.returncode != 0
    assert done.stdout == ""
    assert "is not a finite number" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_command_fails_on_record_cut_at_a_row(root, write_record, piecewise):
    record = bridge_record(piecewise)
    kept = record["time"] <= END + 1e-6
    path = write_record({name: values[kept] for name, values in record.items()})

    done = run(root, path, "--end", f"{END + 5e-6!r}")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "before the end of the bench" in done.stderr
