# ---------------------------------------------------------------------------
# bridge_step.py    Plot of the bridge bench's output and input
# ---------------------------------------------------------------------------
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import waveform

COLUMNS = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]


def main() -> None:
    parser = argparse.ArgumentParser(prog="bridge_step")
    parser.add_argument("records", type=Path, nargs=2, help="bridge.dat of range H, then range L")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/bridge_step.png"))
    args = parser.parse_args()

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for axis, record, name, gain in zip(axes, args.records, ("H", "L"), (100, 20)):
        data = waveform.read(record, COLUMNS)
        time_ms = 1e3 * data["time"]
        axis.plot(time_ms, data["v(outp)"] - data["v(outn)"], linewidth=0.6, label="output")
        axis.plot(time_ms, gain * (data["v(inp)"] - data["v(inn)"]), linewidth=0.8,
                  label=f"{gain} x bridge")
        axis.set_ylabel(f"range {name} (V)")
        axis.legend(loc="upper left", fontsize=8)
    axes[-1].set_xlabel("time (ms)")
    figure.suptitle("Bridge pressure step, whole circuit, extracted gm_core, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
