# ---------------------------------------------------------------------------
# loop_gain.py    Plot of the loop gains of both ranges
# ---------------------------------------------------------------------------

import matplotlib.pyplot as plt

from records import arguments, columns, run_folder

LOOPS = (("loop_h.dat", "range H"), ("loop_l.dat", "range L"), ("loop_cm.dat", "common mode"))


def main() -> None:
    args = arguments("loop_gain").parse_args()

    folder = run_folder(args.runs, "stability", args.corner)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for name, label in LOOPS:
        data = columns(folder / name)
        upper.semilogx(data["frequency"], data["loop_db"], linewidth=0.9, label=label)
        lower.semilogx(data["frequency"], data["loop_deg"], linewidth=0.9, label=label)

    upper.set_ylabel("loop gain (dB)")
    upper.set_ylim(-40, 140)
    upper.axhline(0, color="black", linewidth=0.5)
    upper.legend(fontsize=8)
    upper.grid(linewidth=0.3)
    lower.set_ylabel("phase (degrees)")
    lower.set_ylim(-360, 0)
    lower.set_yticks([-360, -270, -180, -90, 0])
    lower.set_xlim(10, 1e8)
    lower.set_xlabel("frequency (Hz)")
    lower.grid(linewidth=0.3)
    figure.suptitle(f"Loop gains with the ADC load, five blocks extracted, {args.corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
