# ---------------------------------------------------------------------------
# bridge_step.py    Plot of the bridge step and its sampled readings
# ---------------------------------------------------------------------------

import matplotlib.pyplot as plt

from measure import bridge, chopper, waveform
from records import arguments, run_folder

TIMING = bridge.Timing(half_period=20e-6, halves=2, lead=0.2e-6)
END    = 172.0875e-6


def main() -> None:
    args = arguments("bridge_step").parse_args()

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for select, (axis, name, gain) in enumerate(zip(axes, ("H", "L"), (100, 20))):
        folder = run_folder(args.runs, "bridge", f"{args.corner}_range_select_{select}")
        data = waveform.read(folder / "bridge.dat", bridge.COLUMNS, END)
        output = data["v(outp)"] - data["v(outn)"]
        time_ms = 1e3 * data["time"]

        restarts = bridge.restarts(data, 4, TIMING)[:4]
        instants = [t for restart in restarts
                    for t in chopper.instants(restart, TIMING.half_period, TIMING.halves, TIMING.lead)]
        samples = waveform.sample(data["time"], output, instants)

        axis.plot(time_ms, output, linewidth=0.6, label="output")
        axis.plot(time_ms, gain * (data["v(inp)"] - data["v(inn)"]), linewidth=0.8, label=f"{gain} x bridge")
        axis.plot([1e3 * t for t in instants], samples, linestyle="none", marker="o", markersize=3,
                  color="black", label="ADC samples")
        axis.set_ylabel(f"range {name} (V)")
        axis.legend(loc="upper left", fontsize=7)
        axis.grid(linewidth=0.3)

    axes[-1].set_xlabel("time (ms)")
    figure.suptitle(f"Bridge pressure step, whole circuit, five blocks extracted, {args.corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
