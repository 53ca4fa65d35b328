import math

import numpy as np


class SpectrumError(Exception):
    pass


def _record(samples, minimum):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("a sample is not a number")
    if values.ndim != 1:
        raise SpectrumError("samples must be one sequence")
    if values.size < minimum:
        raise SpectrumError(f"{values.size} samples where at least {minimum} are needed")
    if not np.isfinite(values).all():
        raise SpectrumError("a sample is not finite")
    return values


# SINE FIT

def sine_fit(time, signal, freq_hz):
    """Amplitude, phase (rad, of a cosine) and mean of a sine of known frequency.

    Least squares on cos, sin and a constant, so that the readings need not span
    whole periods or be evenly spaced.
    """
    if not freq_hz > 0:
        raise SpectrumError("the frequency must be positive")
    time = _record(time, 4)
    signal = _record(signal, 4)
    if time.size != signal.size:
        raise SpectrumError(f"{time.size} times and {signal.size} readings")
    if (np.diff(time) <= 0).any():
        raise SpectrumError("reading times must rise")
    omega = 2 * math.pi * freq_hz
    if omega * (time[-1] - time[0]) < math.pi:
        raise SpectrumError("the readings span less than half a period")
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (a, b, mean), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), mean


def gain_db(time, vin, vout, freq_hz):
    """Gain of vout over vin at freq_hz, both read at the same instants."""
    amplitude_in, _, _ = sine_fit(time, vin, freq_hz)
    amplitude_out, _, _ = sine_fit(time, vout, freq_hz)
    if amplitude_in <= 0 or amplitude_out <= 0:
        raise SpectrumError("a sine with no amplitude")
    return 20 * math.log10(amplitude_out / amplitude_in)


# DISTORTION

def harmonics(samples, cycles, count=5):
    """Amplitudes of the fundamental and its harmonics in a coherent record.

    The record holds exactly `cycles` periods, evenly sampled, so each harmonic
    falls on its own DFT bin and no window is needed. Harmonics that would fold
    past half the sampling rate are left out.
    """
    samples = _record(samples, 8)
    if int(cycles) != cycles or cycles < 1:
        raise SpectrumError("the record must hold a whole number of periods")
    cycles = int(cycles)
    size = samples.size
    if 2 * cycles >= size:
        raise SpectrumError("the fundamental is not below half the sampling rate")
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / size
    amplitudes = []
    for order in range(1, count + 1):
        index = order * cycles
        if 2 * index >= size:
            break
        amplitudes.append(abs(spectrum[index]))
    return amplitudes


def thd_dbc(samples, cycles, count=5):
    """Total harmonic distortion against the fundamental, in dBc."""
    amplitudes = harmonics(samples, cycles, count)
    if len(amplitudes) < 2:
        raise SpectrumError("no harmonic lies below half the sampling rate")
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise SpectrumError("the record has no fundamental")
    distortion = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-15) / fundamental)
