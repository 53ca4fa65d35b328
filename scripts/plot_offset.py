import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_offset(path):
    found = re.findall(r"^offset_mv\s*=\s*([-+0-9.eE]+)", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{path}: {len(found)} offset_mv lines where one is expected")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description="Histogram of the offset bench's samples.")
    parser.add_argument("logs", nargs="+", help="run.log of each sample")
    parser.add_argument("--title", required=True, help="names the run that made the samples")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    values = np.array([read_offset(path) for path in options.logs])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.hist(values, bins=np.arange(np.floor(values.min()) - 0.5, np.ceil(values.max()) + 1.0, 0.5),
              color="0.6", edgecolor="0.2")
    axis.set_xlabel("output offset from vcm (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{options.title}\n{values.size} samples, mean {values.mean():.2f} mV, "
                   f"sigma {values.std(ddof=1):.2f} mV", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    sys.exit(main())
