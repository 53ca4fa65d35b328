import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

BAND_MV = 5.0
MIN_SWING = 0.5     # V, a logic vector that moves less never switched
ERROR_FLOOR = 1e-9  # V, keeps the log finite when a reading hits the reference exactly


class WakeError(Exception):
    pass


# INPUT

def vector_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, scale_rises=True):
    """The scale (first column) and the named vectors, any column by name.

    A transient's scale must not run backwards. With scale_rises=False the
    scale may restart, as that of a nested DC sweep does.
    """
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WakeError(f"{path}: cannot read ({error})")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WakeError(f"{path}: empty file")
    header = lines[0][1]
    if all(is_number(field) for field in header):
        raise WakeError(f"{path}: no header line of vector names (write it with wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WakeError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WakeError(f"{path}:{number}: a field is not a number")
    if len(rows) < 2:
        raise WakeError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise WakeError(f"{path}: a value is not finite")
    time = data[:, 0]
    if scale_rises and (np.diff(time) < 0).any():
        raise WakeError(f"{path}: time runs backwards")

    columns = {}
    for index, name in enumerate(header):
        key = vector_key(name)
        if key in columns:
            raise WakeError(f"{path}: vector {name} appears twice")
        columns[key] = index
    vectors = {}
    for role, name in names.items():
        index = columns.get(vector_key(name))
        if index is None:
            raise WakeError(f"{path}: no vector {name} for {role}")
        vectors[role] = data[:, index]
    return time, vectors


# EDGES

def crossings(time, signal, rising):
    low, high = signal.min(), signal.max()
    if high - low < MIN_SWING:
        return np.array([])
    level = (low + high) / 2
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


# WAKE TIME

class Readings(NamedTuple):
    wake: float         # en rises
    times: np.ndarray   # ADC sampling instants after the wake
    reference: float    # output at the last sampling instant before power-down
    errors: np.ndarray  # output less the reference, at each instant
    end: float          # end of the record, or the next power-down


def readings_after_wake(time, vout, en, clk):
    """Readings of the first wake after a power-down."""
    falls = crossings(time, en, rising=False)
    if not falls.size:
        raise WakeError("en never falls")
    power_down = falls[0]
    rises = crossings(time, en, rising=True)
    rises = rises[rises > power_down]
    if not rises.size:
        raise WakeError("en never rises after it falls")
    wake = rises[0]
    later_falls = falls[falls > wake]
    end = later_falls[0] if later_falls.size else time[-1]

    readings = crossings(time, clk, rising=False)
    if not readings.size:
        raise WakeError("clk never falls")
    before = readings[readings < power_down]
    if not before.size:
        raise WakeError("no reading before en falls")
    reference = np.interp(before[-1], time, vout)
    after = readings[(readings > wake) & (readings <= end)]
    if not after.size:
        raise WakeError("no reading after en rises")
    return Readings(wake, after, reference, np.interp(after, time, vout) - reference, end)


def measure(time, vout, en, clk, band=BAND_MV * 1e-3):
    wake, after, reference, error, end = readings_after_wake(time, vout, en, clk)
    outside = np.abs(error) >= band

    # An output still outside the band at the last reading reads as the whole
    # record after the wake, so that the row fails and the run's other figures
    # stand.
    if outside[-1]:
        inside_from = end
    elif not outside.any():
        inside_from = after[0]
    else:
        last = np.nonzero(outside)[0][-1]
        start, stop = after[last], after[last + 1]
        high = math.log(abs(error[last]))
        low = math.log(max(abs(error[last + 1]), ERROR_FLOOR))
        inside_from = start + (stop - start) * (high - math.log(band)) / (high - low)

    return {
        "wake_us": (inside_from - wake) * 1e6,
        "settled": 0.0 if outside[-1] else 1.0,
        "reference_v": reference,
        "wake_start_us": wake * 1e6,
        "final_error_mv": error[-1] * 1e3,
        "readings": len(after),
    }


def split_file_argument(text):
    """LABEL=PATH, or PATH labelled by its stem."""
    label, sep, path = text.partition("=")
    if not sep:
        return Path(text).stem, text
    if not label.isidentifier():
        raise WakeError(f"{text}: the label before '=' must be a plain name")
    return label, path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coquill.wake",
        description="Wake-up time from ngspice wrdata files (wr_singlescale, wr_vecnames). "
                    "With several files, each figure is printed with the file's label as a "
                    "suffix, and wake_us is the worst (longest) of them.")
    parser.add_argument("files", nargs="+", metavar="[LABEL=]FILE")
    parser.add_argument("--vout", default="vout", help="output vector (default vout)")
    parser.add_argument("--en", default="en", help="enable vector (default en)")
    parser.add_argument("--clk", default="clk", help="clock vector, read at its falling edges (default clk)")
    parser.add_argument("--band-mv", type=float, default=BAND_MV, help="settling band (default 5 mV)")
    options = parser.parse_args(argv)
    names = {"vout": options.vout, "en": options.en, "clk": options.clk}
    results = []
    try:
        labels = [split_file_argument(text) for text in options.files]
        if len({label for label, _ in labels}) != len(labels):
            raise WakeError("two files have the same label")
        for label, path in labels:
            time, vectors = read_wrdata(path, names)
            try:
                figures = measure(time, vectors["vout"], vectors["en"], vectors["clk"],
                                  options.band_mv * 1e-3)
            except WakeError as error:
                raise WakeError(f"{path}: {error}")
            if not figures["settled"]:
                print(f"wake: {path}: never settled, the last reading is {figures['final_error_mv']:.3f} mV "
                      f"from the reference, so wake_us is the record's length after the wake", file=sys.stderr)
            results.append((label, figures))
    except WakeError as error:
        print(f"wake: error: {error}", file=sys.stderr)
        return 1
    if len(results) == 1:
        for name, value in results[0][1].items():
            print(f"{name} = {value:.6g}")
        return 0
    for label, figures in results:
        for name, value in figures.items():
            print(f"{name}_{label} = {value:.6g}")
    print(f"wake_us = {max(figures['wake_us'] for _, figures in results):.6g}")
    print(f"settled = {min(figures['settled'] for _, figures in results):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
