# ---------------------------------------------------------------------------
# startup.py    Plot of the start-up from the supply ramp
# ---------------------------------------------------------------------------

import matplotlib.pyplot as plt

from measure import startup, waveform
from records import arguments, run_folder

PERIOD = 40e-6
END    = 120e-6
VIN    = 0.0375
GAIN   = 20


def main() -> None:
    parser = arguments("startup")
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()

    record = run_folder(args.runs, "startup", args.corner) / "startup_l.dat"
    data = waveform.read(record, startup.COLUMNS, END)
    settle = startup.measure(record, PERIOD, 0, startup.Target(GAIN, VIN, args.vdd), end=END)

    time_us = 1e6 * data["time"]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time_us, data["v(outp)"] - data["v(outn)"], linewidth=0.7, label="differential output")
    axis.plot(time_us, (data["v(outp)"] + data["v(outn)"]) / 2, linewidth=0.7, label="output common mode")
    axis.axvline(1e6 * settle, color="black", linewidth=0.6, linestyle="--")
    axis.text(1e6 * settle + 3, 0.2, f"settled at {1e6 * settle:.1f} µs", fontsize=8)
    axis.set_xlabel("time from the start of the supply ramp (µs)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(linewidth=0.3)
    axis.set_title(f"Start-up in range L at half of full scale, whole circuit, five blocks extracted, {args.corner}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
