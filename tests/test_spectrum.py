import math

import numpy as np
import pytest

from coquill.spectrum import SpectrumError, gain_db, harmonics, sine_fit, thd_dbc

CLOCK_HZ = 500e3


def readings(freq_hz, periods, amplitude=1.0, phase=0.0, mean=0.9):
    time = np.arange(int(round(periods * CLOCK_HZ / freq_hz))) / CLOCK_HZ
    return time, mean + amplitude * np.cos(2 * math.pi * freq_hz * time + phase)


# SINE FIT

def test_fit_reads_amplitude_phase_and_mean():
    time, signal = readings(10e3, 3.3, amplitude=0.2, phase=-0.7, mean=0.85)
    amplitude, phase, mean = sine_fit(time, signal, 10e3)
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert phase == pytest.approx(-0.7, abs=1e-9)
    assert mean == pytest.approx(0.85, abs=1e-9)


def test_gain_of_half_amplitude_is_minus_six_db():
    time, vin = readings(10e3, 4, amplitude=0.2)
    _, vout = readings(10e3, 4, amplitude=0.1, phase=-2.0)
    assert gain_db(time, vin, vout, 10e3) == pytest.approx(-6.0206, abs=1e-3)


def test_gain_sign_follows_the_ratio():
    time, vin = readings(10e3, 4, amplitude=0.1)
    _, vout = readings(10e3, 4, amplitude=0.2, phase=math.pi)
    assert gain_db(time, vin, vout, 10e3) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("bad", [
    ([0.0, 1e-6, 2e-6], [1.0, 0.0, -1.0]),                  # too few readings
    ([0.0, 2e-6, 1e-6, 3e-6], [1.0, 0.0, -1.0, 0.0]),       # time runs backwards
    ([0.0, 1e-6, 2e-6, 3e-6], [1.0, float("nan"), 0.0, 1.0]),
    ([0.0, 1e-6, 2e-6, 3e-6], ["a", "b", "c", "d"]),
])
def test_fit_refuses_a_garbled_record(bad):
    with pytest.raises(SpectrumError):
        sine_fit(bad[0], bad[1], 10e3)


def test_fit_refuses_less_than_half_a_period():
    time, signal = readings(1e3, 0.2)
    with pytest.raises(SpectrumError):
        sine_fit(time, signal, 1e3)


# DISTORTION

def test_harmonics_land_on_their_orders():
    time, fundamental = readings(1e3, 2, amplitude=0.5)
    second = 0.005 * np.cos(2 * math.pi * 2e3 * time)
    third = 0.0005 * np.sin(2 * math.pi * 3e3 * time)
    amplitudes = harmonics(fundamental + second + third, 2)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-9)
    assert amplitudes[1] == pytest.approx(0.005, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.0005, rel=1e-6)
    assert amplitudes[3] == pytest.approx(0.0, abs=1e-12)


def test_thd_of_known_harmonics():
    time, fundamental = readings(1e3, 2, amplitude=0.5)
    signal = fundamental + 0.005 * np.cos(4 * math.pi * 1e3 * time) + 0.0005 * np.cos(6 * math.pi * 1e3 * time)
    expected = 20 * math.log10(math.sqrt(0.005 ** 2 + 0.0005 ** 2) / 0.5)
    assert thd_dbc(signal, 2) == pytest.approx(expected, abs=1e-6)


def test_thd_does_not_depend_on_which_harmonic_is_larger():
    time, fundamental = readings(1e3, 2, amplitude=0.5)
    low = 0.001 * np.cos(4 * math.pi * 1e3 * time) + 0.004 * np.cos(6 * math.pi * 1e3 * time)
    high = 0.004 * np.cos(4 * math.pi * 1e3 * time) + 0.001 * np.cos(6 * math.pi * 1e3 * time)
    assert thd_dbc(fundamental + low, 2) == pytest.approx(thd_dbc(fundamental + high, 2), abs=1e-9)


def test_thd_needs_a_whole_number_of_periods():
    _, signal = readings(1e3, 2)
    with pytest.raises(SpectrumError):
        thd_dbc(signal, 2.5)


def test_thd_refuses_a_record_without_a_fundamental():
    with pytest.raises(SpectrumError):
        thd_dbc(np.full(1000, 0.9), 2)


def test_thd_refuses_a_fundamental_past_half_the_rate():
    _, signal = readings(1e3, 2)
    with pytest.raises(SpectrumError):
        thd_dbc(signal[:3], 2)
