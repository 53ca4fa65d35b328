import math
from pathlib import Path

import numpy as np
import pytest

from coquill.loopgain import (FAILED_SHIFT_DEG, LoopGainError, dc_path_shift, main, margins, minimum_phase_deg,
                              read_loop_gain)

CASES = Path(__file__).parent / "cases" / "loop"
POLE = 1e6


# LOOP GAINS WITH KNOWN ANSWERS

def sweep(start=1e1, stop=1e10, per_decade=40):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def poles(frequency, gain, *pole_hz):
    value = gain * np.ones_like(frequency, dtype=complex)
    for pole in pole_hz:
        value = value / (1 + 1j * frequency / pole)
    return value


def resonance(frequency, centre, zeta_zero, zeta_pole):
    s = 1j * frequency / centre
    return (s * s + 2 * zeta_zero * s + 1) / (s * s + 2 * zeta_pole * s + 1)


def three_equal_poles(gain):
    # |T| = gain / (1 + w^2)^1.5 and phase = -3 atan(w), with w = f / POLE
    unity = math.sqrt(gain ** (2 / 3) - 1)
    return 180 - 3 * math.degrees(math.atan(unity)), 20 * math.log10(8 / gain)


def bisect(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# KNOWN ANSWERS

@pytest.mark.parametrize("gain", [2.0, 4.0, 6.0])
def test_three_equal_poles(gain):
    pm, gm = three_equal_poles(gain)
    result = margins(sweep(), poles(sweep(), gain, POLE, POLE, POLE))
    assert not result["void"] and result["notes"] == []
    assert result["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert result["gm_db"] == pytest.approx(gm, abs=0.02)
    assert result["ugf_hz"] == pytest.approx(POLE * math.sqrt(gain ** (2 / 3) - 1), rel=2e-3)


def test_a_factor_of_two_moves_both_margins():
    frequency = sweep()
    once = margins(frequency, poles(frequency, 2.0, POLE, POLE, POLE))
    twice = margins(frequency, poles(frequency, 4.0, POLE, POLE, POLE))
    assert once["gm_db"] - twice["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert once["pm_deg"] - twice["pm_deg"] > 20


def test_dominant_pole_and_a_double_pole_against_bisection():
    # T = 1e4 / ((1 + s/p1) (1 + s/p2)^2), references from the analytic
    # magnitude and phase, with no sampling and no unwrapping
    gain, p1, p2 = 1e4, 100.0, 5e6

    def magnitude(f):
        return gain / (math.sqrt(1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))

    def phase(f):
        return -math.degrees(math.atan(f / p1) + 2 * math.atan(f / p2))

    unity = bisect(lambda f: magnitude(f) - 1, 1e3, 1e9)
    crossing = bisect(lambda f: phase(f) + 180, unity, 1e10)
    frequency = sweep(1e-2, 1e10)
    result = margins(frequency, poles(frequency, gain, p1, p2, p2))
    assert result["pm_deg"] == pytest.approx(180 + phase(unity), abs=0.05)
    assert result["gm_db"] == pytest.approx(-20 * math.log10(magnitude(crossing)), abs=0.05)


def test_case_file_at_ten_points_a_decade():
    pm, gm = three_equal_poles(2.0)
    result = margins(*read_loop_gain(CASES / "three_poles.dat"))
    assert result["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert result["gm_db"] == pytest.approx(gm, abs=0.2)


# PREMISES

def test_wrong_sign_is_void():
    frequency = sweep()
    result = margins(frequency, -poles(frequency, 2.0, POLE, POLE, POLE))
    assert result["void"]
    assert (result["pm_deg"], result["gm_db"]) == (0.0, 0.0)
    assert "not real and positive" in result["notes"][0]


def test_sweep_starting_above_the_first_pole_is_void():
    frequency = sweep(1e3)
    result = margins(frequency, poles(frequency, 1e4, 10.0, POLE))
    assert result["void"] and "not real and positive" in result["notes"][0]


def test_two_crossings_are_void():
    # Falls through 0 dB near 1.4 kHz and climbs back above it before 1 GHz
    frequency = sweep(1e1, 1e9)
    value = poles(frequency, 2.0, 1e3, 1e3) * (1 + 1j * frequency / 1e5) ** 3
    result = margins(frequency, value)
    assert result["void"] and "crosses 0 dB 2 times" in result["notes"][0]


def test_three_crossings_are_void():
    # A 40 dB resonance lifts |T| above 0 dB again at three times the pole
    frequency = sweep()
    value = poles(frequency, 2.0, POLE, POLE, POLE) * resonance(frequency, 3 * POLE, 1.0, 0.01)
    result = margins(frequency, value)
    assert result["void"] and "crosses 0 dB 3 times" in result["notes"][0]


def test_no_crossing_is_void():
    frequency = sweep()
    result = margins(frequency, poles(frequency, 0.5, POLE))
    assert result["void"] and "below 0 dB" in result["notes"][0]


def test_phase_above_zero_at_the_crossing_is_void():
    # A right-half-plane pole: |T| falls as usual but the phase rises to +60 deg
    frequency = sweep()
    value = 2.0 / (1 - 1j * frequency / POLE)
    result = margins(frequency, value)
    assert result["void"] and "not below zero" in result["notes"][0]


def test_right_half_plane_pole_with_a_phase_below_zero_is_void():
    # 1e4 / ((1 + s/100) (1 - s/1e3) (1 + s/1e6)^2) crosses near 32 kHz at
    # about -4 deg, which would read as 176 deg. |T| implies about -180 deg.
    frequency = sweep(1e-2, 1e10)
    value = poles(frequency, 1e4, 100.0, 1e6, 1e6) / (1 - 1j * frequency / 1e3)
    result = margins(frequency, value)
    assert result["void"] and (result["pm_deg"], result["gm_db"]) == (0.0, 0.0)
    assert "leads the minimum phase" in result["notes"][0]


def test_a_delay_lags_and_is_read():
    # 2 / (1 + s/p)^3 with 20 ns of delay: the crossing stays put and the
    # phase there loses 360 f tau degrees
    delay = 20e-9
    unity = POLE * math.sqrt(2 ** (2 / 3) - 1)
    frequency = sweep(1e1, 1e7, 400)
    value = poles(frequency, 2.0, POLE, POLE, POLE) * np.exp(-2j * math.pi * frequency * delay)
    result = margins(frequency, value)
    assert not result["void"]
    assert result["pm_deg"] == pytest.approx(three_equal_poles(2.0)[0] - 360 * unity * delay, abs=0.05)


@pytest.mark.parametrize("at_hz", [1.0, 1e4, 1e8])
def test_minimum_phase_of_an_integrator(at_hz):
    frequency = sweep(1e-3, 1e10)
    assert minimum_phase_deg(frequency, 1e6 / (1j * frequency), at_hz) == pytest.approx(-90.0, abs=0.01)


@pytest.mark.parametrize("at_hz", [1e3, 1e6, 3e6])
def test_minimum_phase_from_the_magnitude(at_hz):
    frequency = sweep(1e-3, 1e10)
    value = poles(frequency, 1e4, 100.0, 5e6, 5e6)
    expected = -math.degrees(math.atan(at_hz / 100.0) + 2 * math.atan(at_hz / 5e6))
    assert minimum_phase_deg(frequency, value, at_hz) == pytest.approx(expected, abs=0.05)


def test_a_phase_wrapped_once_is_not_read_as_192_degrees():
    # 2 / (1 + s/p)^2 with a delay crosses at p with an unwrapped phase of
    # -348 deg, whose principal value of +12 deg would read as 192 deg
    delay = math.radians(258) / (2 * math.pi * POLE)
    frequency = sweep(1e1, 1.2e6, 400)
    value = poles(frequency, 2.0, POLE, POLE) * np.exp(-2j * math.pi * frequency * delay)
    result = margins(frequency, value)
    assert not result["void"]
    assert result["pm_deg"] == pytest.approx(-168.0, abs=0.1)
    assert result["gm_db"] == 0.0 and "already below -180" in result["notes"][0]


def test_phase_below_minus_180_at_the_crossing_reads_a_negative_margin():
    # 100 / (1 + s/p)^4 crosses at 3 p with a phase of -4 atan(3)
    frequency = sweep()
    result = margins(frequency, poles(frequency, 100.0, POLE, POLE, POLE, POLE))
    assert result["pm_deg"] == pytest.approx(180 - 4 * math.degrees(math.atan(3)), abs=0.05)
    assert result["gm_db"] == 0.0


def test_gain_margin_at_the_top_of_the_sweep():
    # Two poles never reach -180 deg, so the margin reads the loss at 10 GHz
    gain, p1, p2 = 1e3, 1e3, 1e7
    frequency = sweep(1e-1, 1e10)
    result = margins(frequency, poles(frequency, gain, p1, p2))
    loss = 20 * math.log10(math.sqrt(1 + (1e10 / p1) ** 2) * math.sqrt(1 + (1e10 / p2) ** 2) / gain)
    assert result["gm_db"] == pytest.approx(loss, abs=1e-6)
    assert "stays above -180" in result["notes"][0]
    # |T|^2 = 1 is a quadratic in w^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(unity / p1) + math.atan(unity / p2))
    assert result["pm_deg"] == pytest.approx(pm, abs=0.05)


def test_first_phase_crossing_above_the_unity_crossing():
    # A notch at 100 MHz pulls the phase below -180 deg, lifts it above again
    # at the notch, and a pole at 1 GHz takes it down for good. The margin is
    # read at the first crossing, found here from the analytic phase.
    notch, third = 1e8, 1e9

    def value(f):
        return complex(poles(np.array([f]), 2.0, POLE, POLE, third)[0] * resonance(f, notch, 0.1, 1.0))

    def phase(f):
        w = f / notch
        return (-2 * math.degrees(math.atan(f / POLE)) - math.degrees(math.atan(f / third))
                + math.degrees(math.atan2(0.2 * w, 1 - w * w) - math.atan2(2 * w, 1 - w * w)))

    unity = bisect(lambda f: abs(value(f)) - 1, 1e5, 1e8)
    grid = unity * 10 ** (np.arange(1, 10001) / 2000)
    above = [phase(f) > -180 for f in grid]
    changes = [index for index in range(len(grid) - 1) if above[index] != above[index + 1]]
    assert len(changes) == 3
    first, last = (bisect(lambda f: phase(f) + 180, grid[index], grid[index + 1]) for index in (changes[0], changes[2]))
    first_db, last_db = (-20 * math.log10(abs(value(f))) for f in (first, last))
    assert abs(first_db - last_db) > 3

    frequency = sweep()
    result = margins(frequency, np.array([value(f) for f in frequency]))
    assert not result["void"]
    assert result["gm_db"] == pytest.approx(first_db, abs=0.05)


# DC PATH SHIFT

def test_dc_path_shift_is_the_margin_difference():
    frequency = sweep()
    main_loop = margins(frequency, poles(frequency, 2.0, POLE, POLE, POLE))
    weak_loop = margins(frequency, poles(frequency, 2.0, POLE, POLE, 2 * POLE))
    expected = abs(main_loop["pm_deg"] - weak_loop["pm_deg"])
    assert expected > 1
    assert dc_path_shift(main_loop, weak_loop) == pytest.approx(expected)
    assert dc_path_shift(weak_loop, main_loop) == pytest.approx(expected)


def test_dc_path_shift_of_a_void_margin_fails():
    frequency = sweep()
    good = margins(frequency, poles(frequency, 2.0, POLE, POLE, POLE))
    void = margins(frequency, -poles(frequency, 2.0, POLE, POLE, POLE))
    assert dc_path_shift(good, void) == FAILED_SHIFT_DEG
    assert dc_path_shift(void, good) == FAILED_SHIFT_DEG


# FILES

@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty file"),
    ("no_header.dat", "no header line"),
    ("garbled.dat", "not a number"),
    ("short_row.dat", "2 columns where 3"),
    ("two_columns.dat", "not frequency, real and imaginary"),
    ("frequency_falls.dat", "not positive and rising"),
    ("not_finite.dat", "not finite"),
    ("missing.dat", "cannot read"),
])
def test_unreadable_files_fail(name, message):
    with pytest.raises(LoopGainError, match=message):
        read_loop_gain(CASES / name)


def write_loop(path, frequency, value):
    rows = np.column_stack([frequency, value.real, value.imag])
    np.savetxt(path, rows, fmt="%.10e", header=" frequency t_re t_im", comments="")
    return path


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return figures


def test_command_line_prints_every_figure(tmp_path, capsys):
    frequency = sweep(1e-1, 1e10)
    good = write_loop(tmp_path / "good.dat", frequency, poles(frequency, 2.0, POLE, POLE, POLE))
    wrong = write_loop(tmp_path / "wrong.dat", frequency, -poles(frequency, 2.0, POLE, POLE, POLE))
    weak = write_loop(tmp_path / "weak.dat", frequency, poles(frequency, 2.0, POLE, POLE, 2 * POLE))
    code = main([f"1={good}", f"f2={wrong}", "--weak-path", f"1={weak}"])
    output = capsys.readouterr().out
    figures = printed(output)
    pm, gm = three_equal_poles(2.0)
    assert code == 0
    assert figures["pm1_deg"] == pytest.approx(pm, abs=0.05)
    assert figures["gm1_db"] == pytest.approx(gm, abs=0.02)
    assert figures["pmf2_deg"] == 0 and figures["gmf2_db"] == 0
    assert "loop f2: T at" in output and "pmf2_deg and gmf2_db read 0" in output
    assert 1 < figures["dc_path_pm_shift_deg"] < 10


def test_command_line_shift_reads_the_worst_loop(tmp_path, capsys):
    frequency = sweep(1e-1, 1e10)
    files = {}
    for name, third in [("a", POLE), ("a_weak", 1.02 * POLE), ("b", POLE), ("b_weak", 1.2 * POLE)]:
        files[name] = write_loop(tmp_path / f"{name}.dat", frequency, poles(frequency, 2.0, POLE, POLE, third))
    shifts = []
    for order in (["a", "b"], ["b", "a"]):
        arguments = [f"{label}={files[label]}" for label in order]
        for label in order:
            arguments += ["--weak-path", f"{label}={files[label + '_weak']}"]
        assert main(arguments) == 0
        figures = printed(capsys.readouterr().out)
        assert figures["dc_path_pm_shift_deg"] == figures["pmb_dc_path_shift_deg"]
        assert figures["pmb_dc_path_shift_deg"] > figures["pma_dc_path_shift_deg"]
        shifts.append(figures["dc_path_pm_shift_deg"])
    assert shifts[0] == shifts[1]


def test_command_line_void_weak_path_prints_a_failing_shift(tmp_path, capsys):
    frequency = sweep(1e-1, 1e10)
    good = write_loop(tmp_path / "good.dat", frequency, poles(frequency, 2.0, POLE, POLE, POLE))
    wrong = write_loop(tmp_path / "wrong.dat", frequency, -poles(frequency, 2.0, POLE, POLE, POLE))
    assert main([f"1={good}", "--weak-path", f"1={wrong}"]) == 0
    assert printed(capsys.readouterr().out)["dc_path_pm_shift_deg"] == FAILED_SHIFT_DEG


@pytest.mark.parametrize("name", ["missing.dat", "garbled.dat", "empty.dat"])
def test_command_line_fails_on_an_unreadable_file(name, capsys):
    assert main([f"1={CASES / 'three_poles.dat'}", f"2={CASES / name}"]) == 1
    captured = capsys.readouterr()
    assert "loopgain: error" in captured.err and "pm1_deg" not in captured.out


def test_command_line_fails_on_an_unreadable_weak_path(capsys):
    assert main([f"1={CASES / 'three_poles.dat'}", "--weak-path", f"1={CASES / 'garbled.dat'}"]) == 1
    assert "pm1_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [
    ["1=a.dat", "1=b.dat"],
    ["a.dat"],
    ["x-1=a.dat"],
    [f"1={CASES / 'three_poles.dat'}", "--weak-path", f"2={CASES / 'three_poles.dat'}"],
])
def test_command_line_rejects_bad_labels(arguments, capsys):
    assert main(arguments) == 1
    assert "loopgain: error" in capsys.readouterr().err
