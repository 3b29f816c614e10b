# ---------------------------------------------------------------------------
# test_startup.py    Settling time of synthetic start-up records
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import startup
from measure.waveform import ReadingError, WaveformError

PERIOD    = 40e-6
STEP      = 0.1e-6
T0        = 10e-6
VDD       = 3.3
GAIN      = 20.0
VIN       = 37.5e-3
TAU       = 2e-6
TAU_CM    = 1e-6
TOLERANCE = 0.015
TARGET    = startup.Target(gain=GAIN, vin=VIN, vdd=VDD)

SETTLE = TAU * np.log(GAIN * VIN / TOLERANCE)
END    = 190e-6


def first_order(end: float = 200e-6, ripple: float = 0.05) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Differential and common-mode outputs rising from T0, with a chopper ripple on the former."""
    time = np.arange(0, end + STEP / 2, STEP)
    since = np.maximum(time - T0, 0)
    square = 1 - 2 * (np.floor((time + STEP / 2) / (PERIOD / 2)) % 2)
    differential = GAIN * VIN * (1 - np.exp(-since / TAU)) + ripple * square * (time > T0)
    common = VDD / 2 * (1 - np.exp(-since / TAU_CM))
    return time, differential, common


def outputs(time, differential, common) -> dict[str, np.ndarray]:
    return {"time": time, "v(outp)": common + differential / 2, "v(outn)": common - differential / 2}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_first_order_settling(write_record):
    path = write_record(outputs(*first_order()))

    assert startup.measure(path, PERIOD, T0, TARGET, end=END) == pytest.approx(SETTLE, abs=STEP)


def test_slower_common_mode_sets_time(write_record):
    time, differential, _ = first_order()
    common = VDD / 2 * (1 - np.exp(-np.maximum(time - T0, 0) / 5e-6))
    expected = 5e-6 * np.log(VDD / 2 / TOLERANCE)

    assert startup.measure(write_record(outputs(time, differential, common)), PERIOD, T0, TARGET, end=END) == \
        pytest.approx(expected, abs=STEP)


@pytest.mark.parametrize("sizes, last_over", [((0.040, 0.010), 41e-6), ((0.010, 0.040), 61e-6),
                                              ((0.040, 0.020), 61e-6), ((0.020, 0.040), 61e-6)])
def test_last_excursion_counts(write_record, sizes, last_over):
    time, differential, common = first_order()
    for start, size in zip((40e-6, 60e-6), sizes):
        differential[(time >= start) & (time < start + 1e-6)] += size

    settle = startup.measure(write_record(outputs(time, differential, common)), PERIOD, T0, TARGET, end=END)

    assert settle + T0 == pytest.approx(last_over, abs=STEP)


# ---------------------------------------------------------------------------
# Wrong final states and short records
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("outp, outn, message", [
    (VDD,     VDD,     "differential output ends at 0 V"),
    (VDD,     0.0,     "differential output ends at 3.3 V"),
    (0.0,     0.0,     "differential output ends at 0 V"),
    (2.025,   1.275,   None),
    (1.725,   1.275,   "differential output ends at 0.45 V"),
    (1.375,   0.625,   "output common mode ends at 1 V"),
])
def test_final_state(write_record, outp, outn, message):
    time = np.arange(0, 200e-6, STEP)
    path = write_record({"time": time, "v(outp)": np.full_like(time, outp), "v(outn)": np.full_like(time, outn)})

    if message is None:
        assert startup.measure(path, PERIOD, T0, TARGET, end=END) == pytest.approx(-T0)
    else:
        with pytest.raises(ReadingError, match=message):
            startup.measure(path, PERIOD, T0, TARGET, end=END)


def test_record_shorter_than_two_periods_fails(write_record):
    path = write_record(outputs(*first_order(end=70e-6)))

    with pytest.raises(WaveformError, match="shorter than two periods"):
        startup.measure(path, PERIOD, T0, TARGET, end=70e-6)


def test_record_cut_at_a_row_fails(write_record):
    time, differential, common = first_order()
    kept = time <= 160e-6
    path = write_record(outputs(time[kept], differential[kept], common[kept]))

    assert startup.measure(path, PERIOD, T0, TARGET, end=160e-6) == pytest.approx(SETTLE, abs=STEP)
    with pytest.raises(WaveformError, match="before the end of the bench"):
        startup.measure(path, PERIOD, T0, TARGET, end=200e-6)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def run(root, path, *extra):
    command = [sys.executable, "-m", "measure.startup", str(path), "--period", "40e-6", "--t0", "10e-6",
               "--gain", "20", "--vin", "37.5e-3", "--vdd", "3.3", "--end", "190e-6", *extra]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


def test_command_prints_settling(root, write_record):
    done = run(root, write_record(outputs(*first_order())))
    name, value = done.stdout.strip().split(" = ")

    assert done.returncode == 0
    assert name == "settle_us"
    assert float(value) == pytest.approx(1e6 * SETTLE, abs=1e6 * STEP)


def test_command_names_the_figure(root, write_record):
    done = run(root, write_record(outputs(*first_order())), "--name", "recovery_us")
    name, value = done.stdout.strip().split(" = ")

    assert done.returncode == 0
    assert name == "recovery_us"
    assert float(value) == pytest.approx(1e6 * SETTLE, abs=1e6 * STEP)


def test_command_fails_on_latched_output(root, write_record):
    time = np.arange(0, 200e-6, STEP)
    latched = np.full_like(time, VDD)
    done = run(root, write_record({"time": time, "v(outp)": latched, "v(outn)": latched}))

    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("measure.startup: the differential output ends at 0 V")


def test_command_fails_on_truncated_file(root, write_record):
    path = write_record(outputs(*first_order()))
    path.write_text(path.read_text()[:-30])

    done = run(root, path)

    assert done.returncode != 0
    assert "fields where the header has 3" in done.stderr


def test_command_fails_on_record_cut_at_a_row(root, write_record):
    time, differential, common = first_order()
    kept = time <= 160e-6
    path = write_record(outputs(time[kept], differential[kept], common[kept]))

    done = run(root, path, "--end", "200e-6")

    assert done.returncode != 0
    assert done.stdout == ""
    assert "before the end of the bench at 0.0002 s" in done.stderr
