# ---------------------------------------------------------------------------
# noise.py    Plot of the input noise density, range H
# ---------------------------------------------------------------------------

import matplotlib.pyplot as plt

from records import arguments, columns, run_folder

CHOPPING_FREQUENCY = 25e3


def main() -> None:
    args = arguments("noise").parse_args()

    data = columns(run_folder(args.runs, "noise", args.corner) / "noise.dat")
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.loglog(data["frequency"], data["input_density_nv"], linewidth=0.9)
    axis.axvline(CHOPPING_FREQUENCY, color="black", linewidth=0.6, linestyle="--")
    axis.text(CHOPPING_FREQUENCY * 1.1, axis.get_ylim()[1] * 0.6, "chopping frequency", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input density (nV/√Hz)")
    axis.grid(which="both", linewidth=0.3)
    axis.set_title(f"Input noise of the unchopped amplifier with the bridge, range H, {args.corner}",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
