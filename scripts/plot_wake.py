import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from coquill.wake import read_wrdata, readings_after_wake


def main():
    parser = argparse.ArgumentParser(description="Plots the output around a wake from wake bench records.")
    parser.add_argument("records", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--title", required=True, help="names the run that made the records")
    parser.add_argument("--output", required=True)
    parser.add_argument("--trace", action="store_true", help="also draw vout against time")
    options = parser.parse_args()

    # With --trace, the output itself is drawn above the readings.
    if options.trace:
        figure, (trace_axis, axis) = plt.subplots(2, 1, figsize=(6, 5.2), dpi=100, sharex=True)
    else:
        figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for text in options.records:
        label, path = text.split("=", 1)
        time, vectors = read_wrdata(path, {"vout": "vout", "en": "en", "clk": "clk"})
        readings = readings_after_wake(time, vectors["vout"], vectors["en"], vectors["clk"])
        axis.plot(1e6 * (readings.times - readings.wake), 1e3 * readings.errors, "o-", markersize=3, label=label)
        if options.trace:
            shown = (time > readings.wake - 1e-6) & (time < readings.wake + 14e-6)
            trace_axis.plot(1e6 * (time[shown] - readings.wake), vectors["vout"][shown], label=label)
    axis.axhspan(-5, 5, color="0.9", label="5 mV band")
    axis.set_ylim(-60, 60)
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("error at ADC sampling (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    if options.trace:
        trace_axis.set_ylabel("vout (V)")
        trace_axis.set_title(options.title, fontsize=9)
        trace_axis.grid(True, linewidth=0.3)
        trace_axis.legend(fontsize=8)
    else:
        axis.set_title(options.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)

if __name__ == "__main__":
    main()
