# ---------------------------------------------------------------------------
# transfer_inl.py    Plot of the range H transfer and its INL
# ---------------------------------------------------------------------------

import matplotlib.pyplot as plt
import numpy as np

from records import arguments, columns, run_folder

OUTPUT_SPAN = 3.0


def main() -> None:
    args = arguments("transfer_inl").parse_args()

    data = columns(run_folder(args.runs, "inl", args.corner) / "inl.dat")
    vin = np.concatenate((data["input_falling"], data["input_rising"]))
    vout = np.concatenate((data["output_falling"], data["output_rising"]))
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]

    # endpoint line, as the inl bench draws it
    slope = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    error = 1e6 * (vout - (vout[0] + slope * (vin - vin[0]))) / OUTPUT_SPAN
    vin = 1e3 * vin

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(vin, vout, marker=".", linewidth=0.8)
    upper.set_ylabel("differential output (V)")
    upper.grid(linewidth=0.3)
    lower.plot(vin, error, marker=".", linewidth=0.8)
    lower.set_ylabel("INL (ppm of 3 V)")
    lower.set_xlabel("differential input (mV)")
    lower.grid(linewidth=0.3)
    figure.suptitle(f"Range H transfer, mean of both chopper states, five blocks extracted, {args.corner}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
