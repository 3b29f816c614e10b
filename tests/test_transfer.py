# ---------------------------------------------------------------------------
# test_transfer.py    Gain error and offset of synthetic chopped records
# ---------------------------------------------------------------------------
import itertools
import subprocess
import sys

import numpy as np
import pytest

from measure import chopper, transfer, waveform
from measure.waveform import ReadingError, WaveformError

TIMING = transfer.Timing(settle=60e-6, periods=4, half_period=20e-6, lead=1e-6)
STEP   = 0.5e-6
RIPPLE = 0.17
CM     = 1.65

FULL_SCALE = {"h": (15.1e-3, -14.9e-3), "l": (75.2e-3, -74.7e-3)}
GAINS      = {("h", 0): 100.30, ("h", 1): 99.90, ("l", 0): 19.98, ("l", 1): 19.96}
OFFSETS    = {("h", 0): 30e-6, ("h", 1): -10e-6, ("l", 0): 5e-6, ("l", 1): 45e-6}

GAIN_ERROR_H = 100 * (100.10 / 100 - 1)
GAIN_ERROR_L = 100 * (19.97 / 20 - 1)
OFFSET_UV    = 10.0

STATE_ERRORS     = {("h", 0): 0.30, ("h", 1): -0.10, ("l", 0): -0.10, ("l", 1): -0.20}
HALF_DIFFERENCES = {"h": 0.20, "l": 0.05}

END = 8 * TIMING.segment_length


def chopped_record(gains: dict, offsets: dict, order: str = "state", first_state: int = 0) -> dict[str, np.ndarray]:
    """Eight segments with vout = G*(vin + offset) and a chopper ripple on both sides."""
    length = TIMING.segment_length
    time = np.arange(0, 8 * length + STEP / 2, STEP)
    index = np.minimum((time // length).astype(int), 7)
    since = time - index * length - TIMING.settle
    phase = 1 - 2 * (np.floor(since / TIMING.half_period) % 2)

    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for (r, name), state, sign in itertools.product(enumerate(transfer.RANGES), transfer.STATES, (0, 1)):
        inside = index == transfer.segment_index(r, state, sign, order, first_state)
        vin[inside] = FULL_SCALE[name][sign]
        vout[inside] = gains[name, state] * (vin[inside] + offsets[name, state])

    vin += 20e-6 * phase
    vout += RIPPLE * phase
    vout[since < 0] = 3.0
    return {"time": time, "v(outp)": CM + vout / 2, "v(outn)": CM - vout / 2,
            "v(inp)": CM + vin / 2, "v(inn)": CM - vin / 2}


def swapped(table: dict) -> dict:
    return {(name, 1 - state): value for (name, state), value in table.items()}


@pytest.fixture
def record(write_record):
    return write_record(chopped_record(GAINS, OFFSETS))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_gain_error_and_offset(record):
    values, found = transfer.measure(record, TIMING, end=END)

    assert values["gain_error_h_pct"] == pytest.approx(GAIN_ERROR_H, abs=1e-6)
    assert values["gain_error_l_pct"] == pytest.approx(GAIN_ERROR_L, abs=1e-6)
    assert values["offset_uv"] == pytest.approx(OFFSET_UV, abs=1e-3)
    assert found["h", 0].gain == pytest.approx(100.30, abs=1e-7)
    assert found["h", 0].offset == pytest.approx(30e-6, abs=1e-10)


def test_offset_sign_follows_output(write_record):
    negative = {key: -value for key, value in OFFSETS.items()}
    values, _ = transfer.measure(write_record(chopped_record(GAINS, negative)), TIMING, end=END)

    assert values["offset_uv"] == pytest.approx(-OFFSET_UV, abs=1e-3)


def test_swapped_dem_order_gives_same_figures(write_record):
    values, found = transfer.measure(write_record(chopped_record(swapped(GAINS), swapped(OFFSETS))), TIMING, end=END)

    assert found["h", 0].gain == pytest.approx(99.90, abs=1e-7)
    assert values["gain_error_h_pct"] == pytest.approx(GAIN_ERROR_H, abs=1e-6)
    assert values["gain_error_l_pct"] == pytest.approx(GAIN_ERROR_L, abs=1e-6)
    assert values["offset_uv"] == pytest.approx(OFFSET_UV, abs=1e-3)


def test_sign_order_gives_same_figures(write_record):
    path = write_record(chopped_record(GAINS, OFFSETS, order="sign"))
    values, _ = transfer.measure(path, TIMING, order="sign", end=END)
    assert values["gain_error_h_pct"] == pytest.approx(GAIN_ERROR_H, abs=1e-4)
    assert values["gain_error_l_pct"] == pytest.approx(GAIN_ERROR_L, abs=1e-4)
    assert values["offset_uv"] == pytest.approx(OFFSET_UV, abs=0.05)


def test_first_state_labels_each_dem_state(write_record):
    path = write_record(chopped_record(GAINS, OFFSETS, order="sign", first_state=1))
    values, found = transfer.measure(path, TIMING, order="sign", first_state=1, end=END)

    assert found["h", 0].gain == pytest.approx(100.30, abs=1e-4)
    assert found["h", 1].gain == pytest.approx(99.90, abs=1e-4)
    assert found["l", 0].gain == pytest.approx(19.98, abs=1e-5)
    assert values["gain_error_h_pct"] == pytest.approx(GAIN_ERROR_H, abs=1e-4)


def test_first_state_left_out_swaps_the_states(write_record):
    path = write_record(chopped_record(GAINS, OFFSETS, order="sign", first_state=1))
    _, found = transfer.measure(path, TIMING, order="sign", end=END)

    assert found["h", 0].gain == pytest.approx(99.90, abs=1e-4)
    assert transfer.dem_half_difference_pct(found, "h") == pytest.approx(-0.20, abs=1e-4)


def test_unknown_first_state_fails():
    with pytest.raises(ReadingError, match="DEM state"):
        transfer.segment_index(0, 0, 0, "sign", first_state=2)


def test_state_errors_and_half_differences(record):
    _, found = transfer.measure(record, TIMING, end=END)

    assert found["h", 1].ripple == pytest.approx(RIPPLE, rel=1e-9)
    assert found["l", 0].ripple == pytest.approx(RIPPLE, rel=1e-9)

    for (name, state), expected in STATE_ERRORS.items():
        assert transfer.state_error_pct(found, name, state) == pytest.approx(expected, abs=1e-6)
    for name, expected in HALF_DIFFERENCES.items():
        assert transfer.dem_half_difference_pct(found, name) == pytest.approx(expected, abs=1e-6)


def test_sign_order_read_as_state_order_fails(write_record):
    path = write_record(chopped_record(GAINS, OFFSETS, order="sign"))
    with pytest.raises(ReadingError, match="equal"):
        transfer.measure(path, TIMING, order="state", end=END)


def test_odd_half_periods_would_read_the_ripple(record):
    data = waveform.read(record, transfer.COLUMNS)
    vout = data["v(outp)"] - data["v(outn)"]
    restart = TIMING.settle
    instants = chopper.instants(restart, TIMING.half_period, 8, TIMING.lead)[:-1]

    odd = np.mean(waveform.sample(data["time"], vout, instants))
    even = chopper.mean(data["time"], vout, restart, TIMING.half_period, 8, TIMING.lead)

    assert abs(odd - even) == pytest.approx(RIPPLE / 7, rel=1e-6)


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------
def test_record_cut_short_fails(write_record):
    data = chopped_record(GAINS, OFFSETS)
    kept = data["time"] < 7.5 * TIMING.segment_length
    path = write_record({name: values[kept] for name, values in data.items()})

    with pytest.raises(WaveformError, match="ends at"):
        transfer.measure(path, TIMING, end=7 * TIMING.segment_length)


def test_record_cut_at_a_row_fails(write_record):
    data = chopped_record(GAINS, OFFSETS)
    path = write_record(data)

    values, _ = transfer.measure(path, TIMING, end=END)
    assert values["gain_error_h_pct"] == pytest.approx(GAIN_ERROR_H, abs=1e-6)
    with pytest.raises(WaveformError, match="before the end of the bench"):
        transfer.measure(path, TIMING, end=END + 2e-6)


def run(root, path, *extra):
    command = [sys.executable, "-m", "measure.transfer", str(path), "--settle", "60e-6", "--periods", "4",
               "--half-period", "20e-6", "--lead", "1e-6", "--end", f"{END!r}", *extra]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


def test_command_prints_three_figures(root, record):
    done = run(root, record)
    figures = [line for line in done.stdout.splitlines() if not line.startswith("# ")]
    names = [line.split(" = ")[0] for line in figures]
    values = [float(line.split(" = ")[1]) for line in figures]

    assert done.returncode == 0
    assert names == ["gain_error_h_pct", "gain_error_l_pct", "offset_uv"]
    assert values == pytest.approx([GAIN_ERROR_H, GAIN_ERROR_L, OFFSET_UV], abs=1e-4)
    assert len(done.stdout.splitlines()) == 11


def comment_table(text: str, header: str) -> dict[str, list[str]]:
    """Rows of one commented table, keyed by range and state or by range."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split() == ["#", *header.split()])
    table = {}
    for line in lines[start + 1:]:
        words = line.split()
        if len(words) < 2 or words[0] != "#" or words[1] not in transfer.RANGES:
            break
        table[" ".join(words[1:3]) if "state" in header else words[1]] = words[2:]
    return table


def test_command_prints_each_dem_state(root, record):
    done = run(root, record)
    states = comment_table(done.stdout, "range state gain error_pct offset_uv")
    means = comment_table(done.stdout, "range mean_error_pct half_difference_pct ripple_mv")

    assert done.returncode == 0
    for (name, state), expected in STATE_ERRORS.items():
        gain, error, offset = (float(word) for word in states[f"{name} {state}"][1:])
        assert gain == pytest.approx(GAINS[name, state], rel=1e-6)
        assert error == pytest.approx(expected, abs=1e-5)
        assert offset == pytest.approx(1e6 * OFFSETS[name, state], abs=1e-3)
    assert float(means["h"][0]) == pytest.approx(GAIN_ERROR_H, abs=1e-5)
    assert float(means["l"][0]) == pytest.approx(GAIN_ERROR_L, abs=1e-5)
    for name, expected in HALF_DIFFERENCES.items():
        assert float(means[name][1]) == pytest.approx(expected, abs=1e-5)
        assert float(means[name][2]) == pytest.approx(1e3 * RIPPLE, rel=1e-3)


def test_command_first_state_moves_the_labels(root, write_record):
    path = write_record(chopped_record(GAINS, OFFSETS, order="sign", first_state=1))
    done = run(root, path, "--order", "sign", "--first-state", "1")
    states = comment_table(done.stdout, "range state gain error_pct offset_uv")

    assert done.returncode == 0
    assert float(states["h 0"][1]) == pytest.approx(100.30, rel=1e-6)
    assert float(states["h 1"][1]) == pytest.approx(99.90, rel=1e-6)


@pytest.mark.parametrize("damage", ["cut", "garble"])
def test_command_fails_on_damaged_file(root, record, damage):
    text = record.read_text()
    middle = len(text) // 2
    record.write_text(text[:middle] if damage == "cut" else text[:middle] + "x" + text[middle + 1:])

    done = run(root, record)

    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("measure.transfer: ")


def test_command_fails_on_record_cut_at_a_row(root, record):
    done = run(root, record, "--end", f"{END + 2e-6!r}")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "before the end of the bench" in done.stderr
