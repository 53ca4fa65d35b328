import argparse
import math
import sys
from pathlib import Path

from coquill.design_spice import CORNERS, DesignError, corner, model_header, parse_values, read_subckt, run

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ota", "bias", "tgate", "nswitch", "caparray")

# DESIGN AIM
# The specification's limits are 50 deg and 8 dB. The plan aims for 60 deg and
# 10 dB, so that a lost compensation zero shows up before a limit is reached.
AIM = {
    "pm1_deg": 60.0, "pm2_deg": 60.0, "pmf1_deg": 60.0, "pmf2_deg": 60.0,
    "gm1_db": 10.0, "gm2_db": 10.0, "gmf1_db": 10.0, "gmf2_db": 10.0,
}


def loop_deck(corner_name, bench=ROOT / "benches" / "loop.sp", netlists=ROOT / "build" / "xschem"):
    lines = Path(bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include ../spice/"):
            line = f".include {ROOT / 'spice' / line.split('/')[-1]}"
        body.append(line)
    cells = "".join(read_subckt(str(Path(netlists) / f"{cell}.spice")) for cell in CELLS)
    return "\n".join([lines[0], model_header(corner(corner_name)).rstrip(), ".option klu", cells] + body) + "\n"


def shortfalls(results, aim=AIM):
    """(corner, figure, value, aim) for every figure below its aim; a missing figure is an error."""
    misses = []
    for corner_name, figures in results.items():
        for name, bound in aim.items():
            if name not in figures:
                raise DesignError(f"{corner_name}: no figure {name}")
            value = figures[name]
            if not math.isfinite(value) or value < bound:
                misses.append((corner_name, name, value, bound))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coquill.loopaim",
        description="Runs the loop bench at each corner and fails if a margin is below the design aim.")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (default: all three)")
    options = parser.parse_args(argv)
    results = {}
    try:
        for corner_name in options.corner or list(CORNERS):
            output = run(loop_deck(corner_name))
            results[corner_name] = parse_values(output, list(AIM))
        misses = shortfalls(results)
    except DesignError as error:
        print(f"loopaim: error: {error}", file=sys.stderr)
        return 2
    for corner_name, figures in results.items():
        print(corner_name + " " + " ".join(f"{name}={value:.4g}" for name, value in figures.items()))
    for corner_name, name, value, bound in misses:
        print(f"below the design aim: {name} = {value:.4g} at {corner_name}, aim {bound:g}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
