import argparse
import math
import sys
from pathlib import Path

import numpy as np

REAL_TOLERANCE_DEG = 10.0  # T at the lowest frequency must lie this close to the positive real axis
LEAD_TOLERANCE_DEG = 20.0  # phase lead allowed over the minimum phase that |T| implies
FAILED_SHIFT_DEG = 180.0   # printed for the DC path's shift when either margin is void
MAGNITUDE_FLOOR = 1e-300   # keeps the log finite where T is exactly zero


class LoopGainError(Exception):
    pass


# INPUT

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_loop_gain(path):
    """Frequency and complex T from a wrdata file of frequency, real part and imaginary part."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopGainError(f"{path}: cannot read ({error})")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise LoopGainError(f"{path}: empty file")
    if all(is_number(field) for field in lines[0][1]):
        raise LoopGainError(f"{path}: no header line of vector names (write it with wr_vecnames)")
    if len(lines[0][1]) != 3:
        raise LoopGainError(f"{path}: the header has {len(lines[0][1])} columns, not frequency, real and imaginary part")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != 3:
            raise LoopGainError(f"{path}:{number}: {len(fields)} columns where 3 are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopGainError(f"{path}:{number}: a field is not a number")
    if len(rows) < 3:
        raise LoopGainError(f"{path}: fewer than three frequencies")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise LoopGainError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise LoopGainError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


# MINIMUM PHASE

def coth_integral(x):
    """Integral of ln coth(v/2) from 0 to x, for x >= 0."""
    x = np.asarray(x, dtype=float)
    result = np.zeros_like(x)

    # Series of ln coth(v/2) = -ln(v/2) + v^2/12 near zero
    small = (x > 0) & (x < 0.2)
    result[small] = x[small] * (1 - np.log(x[small] / 2)) + x[small] ** 3 / 36

    # ln coth(v/2) = 2 (e^-v + e^-3v/3 + e^-5v/5 + ...) elsewhere
    large = x >= 0.2
    odd = np.arange(1, 400, 2)[:, None]
    decay = np.exp(-x[large])[None, :]
    result[large] = math.pi ** 2 / 4 - 2 * np.sum(decay ** odd / odd ** 2, axis=0)
    return result


def minimum_phase_deg(frequency, loop_gain, at_hz):
    """Phase that |T| alone implies at at_hz, by Bode's gain-phase relation.

    The slope of ln|T| against ln f is taken as constant between samples and
    beyond both ends of the sweep.
    """
    log_f = np.log(frequency)
    log_magnitude = np.log(np.maximum(np.abs(loop_gain), MAGNITUDE_FLOOR))
    slope = np.diff(log_magnitude) / np.diff(log_f)
    start = log_f[:-1] - math.log(at_hz)
    stop = log_f[1:] - math.log(at_hz)
    weight = np.where(start >= 0, coth_integral(np.abs(stop)) - coth_integral(np.abs(start)),
                      np.where(stop <= 0, coth_integral(np.abs(start)) - coth_integral(np.abs(stop)),
                               coth_integral(np.abs(start)) + coth_integral(np.abs(stop))))
    outer = math.pi ** 2 / 4 - coth_integral(np.array([-start[0], stop[-1]]))
    total = np.sum(slope * weight) + slope[0] * outer[0] + slope[-1] * outer[1]
    return math.degrees(total / math.pi)


# MARGINS

def interpolate(x, x0, x1, y0, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def margins(frequency, loop_gain):
    """Phase and gain margin of a loop gain T, where a stable negative feedback loop reads PM = 180 + phase.

    Returns pm_deg, gm_db, ugf_hz (nan without a single crossing), void (the
    premise failed, so both margins read 0) and notes, the reasons for any value
    that is not a plain reading.
    """
    log_frequency = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.maximum(np.abs(loop_gain), MAGNITUDE_FLOOR))
    phase_deg = np.degrees(np.unwrap(np.angle(loop_gain)))
    result = {"pm_deg": 0.0, "gm_db": 0.0, "ugf_hz": math.nan, "void": True, "notes": []}

    # Right sign at low frequency
    if abs(phase_deg[0]) > REAL_TOLERANCE_DEG:
        result["notes"].append(
            f"T at {frequency[0]:.3g} Hz has a phase of {phase_deg[0]:.1f} deg, not real and positive")
        return result

    # Exactly one unity-gain crossing, from above
    above = magnitude_db > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if not above[0]:
        result["notes"].append(f"|T| is below 0 dB at {frequency[0]:.3g} Hz")
        return result
    if len(changes) != 1:
        listed = ", ".join(f"{frequency[index]:.3g} Hz" for index in changes[:5])
        result["notes"].append(f"|T| crosses 0 dB {len(changes)} times" + (f", near {listed}" if listed else ""))
        return result

    index = changes[0]
    x_unity = interpolate(0.0, magnitude_db[index], magnitude_db[index + 1],
                          log_frequency[index], log_frequency[index + 1])
    phase_unity = interpolate(x_unity, log_frequency[index], log_frequency[index + 1],
                              phase_deg[index], phase_deg[index + 1])
    result["ugf_hz"] = 10 ** x_unity

    # Unwrapped phase below zero at the crossing
    if phase_unity >= 0:
        result["notes"].append(
            f"the unwrapped phase is {phase_unity:.1f} deg at the unity-gain crossing, not below zero")
        return result

    # No lead over the minimum phase at the crossing
    # A stable T can only lag the phase that its magnitude implies, because
    # delays and right-half-plane zeros add lag. A clear lead means poles in
    # the right half plane (an OTA unstable on its own), where 180 + phase is
    # no margin at all.
    lead = phase_unity - minimum_phase_deg(frequency, loop_gain, result["ugf_hz"])
    if lead > LEAD_TOLERANCE_DEG:
        result["notes"].append(
            f"the phase at the unity-gain crossing leads the minimum phase of |T| by {lead:.1f} deg "
            f"(poles in the right half plane)")
        return result
    result["pm_deg"] = 180.0 + phase_unity
    result["void"] = False

    # Gain margin at the first -180 deg crossing above the unity-gain frequency
    if phase_unity <= -180:
        result["notes"].append("the phase is already below -180 deg at the unity-gain crossing, "
                               "so the gain margin reads 0")
        return result
    points_x = np.concatenate([[x_unity], log_frequency[index + 1:]])
    points_phase = np.concatenate([[phase_unity], phase_deg[index + 1:]])
    points_db = np.concatenate([[0.0], magnitude_db[index + 1:]])
    below = np.nonzero(points_phase <= -180)[0]
    if below.size:
        last = below[0]
        x_phase = interpolate(-180.0, points_phase[last - 1], points_phase[last],
                              points_x[last - 1], points_x[last])
        result["gm_db"] = -interpolate(x_phase, points_x[last - 1], points_x[last],
                                       points_db[last - 1], points_db[last])
    else:
        # With one unity-gain crossing |T| stays below 1 up to the top of the
        # sweep, and the loss there is what the margin would be if the phase
        # reached -180 deg at that frequency.
        result["gm_db"] = -magnitude_db[-1]
        result["notes"].append(f"the phase stays above -180 deg up to {frequency[-1]:.3g} Hz, "
                               f"so the gain margin reads the loss at that frequency")
    return result


def dc_path_shift(main, weak):
    if main["void"] or weak["void"]:
        return FAILED_SHIFT_DEG
    return abs(main["pm_deg"] - weak["pm_deg"])


# COMMAND LINE

def split_file_argument(text):
    label, sep, path = text.partition("=")
    if not sep or not path:
        raise LoopGainError(f"{text}: expected LABEL=FILE")
    if not label.isalnum():
        raise LoopGainError(f"{text}: the label must be letters and digits")
    return label, path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m coquill.loopgain",
        description="Phase and gain margin from ngspice wrdata files of a Tian loop gain "
                    "(frequency, real part, imaginary part, with wr_singlescale and wr_vecnames). "
                    "LABEL=FILE prints pmLABEL_deg and gmLABEL_db. A margin whose premise fails "
                    "prints 0 with a reason line. The exit code is non-zero only when a file "
                    "cannot be read.")
    parser.add_argument("files", nargs="+", metavar="LABEL=FILE")
    parser.add_argument("--weak-path", action="append", default=[], metavar="LABEL=FILE",
                        help="the same loop with the bench's DC path weakened; prints "
                             "dc_path_pm_shift_deg, the largest phase margin shift over all such files")
    options = parser.parse_args(argv)

    try:
        loops = [split_file_argument(text) for text in options.files]
        weak_loops = [split_file_argument(text) for text in options.weak_path]
        labels = [label for label, _ in loops]
        if len(set(labels)) != len(labels):
            raise LoopGainError("two files have the same label")
        for label, _ in weak_loops:
            if label not in labels:
                raise LoopGainError(f"--weak-path {label}: no loop of that label")
        records = {label: read_loop_gain(path) for label, path in loops}
        weak_records = {label: read_loop_gain(path) for label, path in weak_loops}
    except LoopGainError as error:
        print(f"loopgain: error: {error}", file=sys.stderr)
        return 1

    results = {}
    for label, record in records.items():
        result = margins(*record)
        results[label] = result
        if result["void"]:
            print(f"loop {label}: {result['notes'][0]}, so pm{label}_deg and gm{label}_db read 0")
        else:
            for note in result["notes"]:
                print(f"loop {label}: {note}")
        print(f"pm{label}_deg = {result['pm_deg']:.6g}")
        print(f"gm{label}_db = {result['gm_db']:.6g}")
        if math.isfinite(result["ugf_hz"]):
            print(f"ugf{label}_mhz = {result['ugf_hz'] / 1e6:.6g}")

    if weak_records:
        shifts = []
        for label, record in weak_records.items():
            weak = margins(*record)
            shift = dc_path_shift(results[label], weak)
            if weak["void"]:
                print(f"loop {label} with the weak DC path: {weak['notes'][0]}")
            if results[label]["void"] or weak["void"]:
                print(f"loop {label}: a phase margin is void, so its DC path shift reads {FAILED_SHIFT_DEG:g}")
            print(f"pm{label}_dc_path_shift_deg = {shift:.6g}")
            shifts.append(shift)
        print(f"dc_path_pm_shift_deg = {max(shifts):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
