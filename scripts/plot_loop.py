import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from coquill.loopgain import margins, read_loop_gain


def main():
    parser = argparse.ArgumentParser(description="Plots loop gains written by the loop bench (frequency, Re T, Im T).")
    parser.add_argument("records", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--title", required=True, help="names the run that made the records")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    for text in options.records:
        label, path = text.split("=", 1)
        frequency, loop_gain = read_loop_gain(path)
        result = margins(frequency, loop_gain)
        if result["void"]:
            raise SystemExit(f"{path}: no margin can be read ({'; '.join(result['notes'])})")
        keep = frequency >= 1.0
        text_label = f"{label}: PM {result['pm_deg']:.1f} deg, GM {result['gm_db']:.1f} dB"
        magnitude_axis.semilogx(frequency[keep], 20 * np.log10(np.abs(loop_gain[keep])), label=text_label)
        phase_axis.semilogx(frequency[keep], np.degrees(np.unwrap(np.angle(loop_gain)))[keep])
    magnitude_axis.axhline(0, color="0.5", linewidth=0.5)
    phase_axis.axhline(-180, color="0.5", linewidth=0.5)
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    magnitude_axis.set_title(options.title, fontsize=9)
    magnitude_axis.legend(fontsize=7)
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
