import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from coquill import ztransfer
from coquill.sweeps import SweepError, read_csv


def transistor_point(text):
    try:
        freq, gain = (float(field) for field in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("give FREQ_HZ,GAIN_DB, for example 10e3,-2.96")
    if not 0 < freq <= ztransfer.CLOCK_HZ / 2:
        raise argparse.ArgumentTypeError(f"{freq} Hz is not between DC and half the clock")
    return freq, gain


def main():
    parser = argparse.ArgumentParser(description="Plots the model's magnitude response against the ideal z-domain one.")
    parser.add_argument("csv", nargs="?", default="build/model/response.csv")
    parser.add_argument("--output", default="doc/response.png")
    parser.add_argument("--run", required=True, help="names the run that made the CSV")
    parser.add_argument("--transistor", type=transistor_point, metavar="FREQ_HZ,GAIN_DB",
                        help="a point of the transistor-level filter")
    options = parser.parse_args()
    try:
        rows = read_csv(options.csv)
    except SweepError as error:
        sys.exit(f"plot_response: {error}")
    points = sorted((row["freq_hz"], row["gain_db"]) for row in rows if row["kind"] == "response")
    if len(points) < 2:
        sys.exit(f"plot_response: {options.csv} holds fewer than two response points")
    freqs, gains = np.array(points).T

    # IDEAL CURVE
    grid = np.geomspace(freqs[0], ztransfer.CLOCK_HZ / 2, 400)
    ideal = [ztransfer.db(ztransfer.output_response(ztransfer.WORKING_SET, freq)) for freq in grid]

    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    axis.semilogx(grid, ideal, "-", color="0.6", linewidth=1.5, label="ideal H(z) of the capacitor ratios")
    axis.semilogx(freqs, gains, "o", markersize=4, color="C0", label="real-number model")
    if options.transistor:
        freq, gain = options.transistor
        axis.semilogx([freq], [gain], "s", markersize=7, markerfacecolor="none", markeredgewidth=1.5,
                      color="C3", label=f"transistors, {gain:.2f} dB at {freq / 1e3:g} kHz")
    axis.axhline(-3.0, color="0.8", linewidth=0.8, linestyle="--")
    axis.set_xlim(freqs[0], ztransfer.CLOCK_HZ / 2)
    axis.set_ylim(-55, 5)
    axis.set_xlabel("input frequency (Hz)")
    axis.set_ylabel("gain at the ADC's readings (dB)")
    axis.set_title(f"Coquill magnitude response\n{options.run}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
