import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coquill.wake import WakeError, main, measure, read_wrdata

CASES = Path(__file__).parent / "cases" / "wake"
PERIOD = 2e-6
STEP = 5e-9
POWER_DOWN = 20.3e-6
WAKE = 60.3e-6
REFERENCE = 1.4


# SYNTHETIC RECORDS
# Falling clk edges cross mid-supply at odd microseconds, on the time grid.

def ramp(time, centre, rising):
    fraction = np.clip((time - centre) / 10e-9 + 0.5, 0.0, 1.0)
    return fraction if rising else 1.0 - fraction


def clock(time):
    phase = np.mod(time + PERIOD / 4, PERIOD) - PERIOD / 4
    return 1.8 * np.minimum(ramp(phase, 0.0, True), ramp(phase, PERIOD / 2, False))


def enable(time, fall=POWER_DOWN, rise=WAKE):
    return 1.8 * np.maximum(ramp(time, fall, False), ramp(time, rise, True))


def record(settling, drift=0.0, end=200e-6, disturb_rising=0.0):
    time = np.arange(0.0, end + STEP / 2, STEP)
    vout = np.where(time < POWER_DOWN, REFERENCE + drift * (time - 19e-6) / 1e-6, 0.9)
    after = time > WAKE
    vout[after] = REFERENCE + settling(time[after])

    # Disturbance around rising edges only, invisible at the falling edges.
    phase = np.mod(time + PERIOD / 4, PERIOD) - PERIOD / 4
    vout = vout + np.where(np.abs(phase) < 0.3e-6, disturb_rising, 0.0)
    return time, vout, enable(time), clock(time)


def exponential(amplitude, tau, start):
    def settling(time):
        return np.where(time < start, 0.3, amplitude * np.exp(-(time - start) / tau))
    return settling


def stepped(errors, first=61e-6):
    def settling(time):
        index = np.clip(np.floor((time - first + PERIOD / 2) / PERIOD).astype(int), 0, len(errors) - 1)
        return np.asarray(errors)[index]
    return settling


def write_record(path, time, vout, en, clk, names=("v(vout)", "v(en)", "v(clk)")):
    rows = np.column_stack([time, vout, en, clk])
    header = " time " + " ".join(names)
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")
    return path


# KNOWN ANSWERS
# A pure exponential is exact under log interpolation, so the answer is the
# analytic crossing: 80 mV decaying with 3 us from 61 us meets 5 mV at
# 61 + 3 ln 16 us, 9.0178 us after en rises.

EXPECTED_EXPONENTIAL = 61.0 + 3.0 * math.log(16.0) - 60.3


@pytest.mark.parametrize("amplitude", [0.08, -0.08])
def test_exponential_error_both_signs(amplitude):
    time, vout, en, clk = record(exponential(amplitude, 3e-6, 61e-6))
    figures = measure(time, vout, en, clk)
    assert figures["wake_us"] == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)
    assert figures["reference_v"] == pytest.approx(REFERENCE, abs=1e-9)
    assert figures["wake_start_us"] == pytest.approx(60.3, abs=1e-6)


def test_time_constant_scales_answer():
    time, vout, en, clk = record(exponential(0.08, 6e-6, 61e-6))
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(61.0 + 6.0 * math.log(16.0) - 60.3, abs=1e-3)


def test_reads_falling_edges_only():
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6), disturb_rising=0.02)
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_reference_is_last_reading_before_power_down(drift):
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6), drift=drift)
    figures = measure(time, vout, en, clk)
    assert figures["reference_v"] == pytest.approx(REFERENCE, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)


# The error leaves the band again after a first entry, so the crossing lies
# after the last reading outside, in either order of the outside values.
@pytest.mark.parametrize("errors, last_outside, index", [
    ([0.04, -0.02, 0.003, -0.006, 0.002, -0.001, 0.0005], 0.006, 3),
    ([0.04, -0.006, 0.003, -0.02, 0.002, -0.001, 0.0005], 0.02, 3),
])
def test_last_reading_outside_band(errors, last_outside, index):
    time, vout, en, clk = record(stepped(errors + [0.0005] * 60))
    reading = 61.0 + 2.0 * index
    expected = reading + 2.0 * math.log(last_outside / 0.005) / math.log(last_outside / 0.002) - 60.3
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(expected, abs=1e-6)


def test_inside_from_first_reading():
    time, vout, en, clk = record(stepped([0.001] * 60))
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(61.0 - 60.3, abs=1e-6)


def test_reading_on_reference_stays_finite():
    time, vout, en, clk = record(stepped([0.02, 0.0] + [0.0] * 60))
    assert 61.0 - 60.3 < measure(time, vout, en, clk)["wake_us"] < 63.0 - 60.3


def test_wider_band_settles_earlier():
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    assert measure(time, vout, en, clk, band=0.01)["wake_us"] == pytest.approx(61.0 + 3.0 * math.log(8.0) - 60.3, abs=1e-3)


def test_first_wake_counts_and_ends_at_next_power_down():
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    en = np.minimum(en, 1.8 * np.maximum(ramp(time, 150.3e-6, False), ramp(time, 170.3e-6, True)))
    vout = np.where(time > 150.3e-6, REFERENCE + 0.05, vout)
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)


@pytest.mark.parametrize("end", [200e-6, 120e-6])
def test_never_settled_reads_the_record_length(end):
    time, vout, en, clk = record(exponential(0.08, 60e-6, 61e-6), end=end)
    figures = measure(time, vout, en, clk)
    assert figures["wake_us"] == pytest.approx((end - WAKE) * 1e6, abs=1e-3)
    assert figures["settled"] == 0
    assert figures["final_error_mv"] > 5


def test_never_settled_before_next_power_down():
    time, vout, en, clk = record(exponential(0.08, 60e-6, 61e-6))
    en = np.minimum(en, 1.8 * ramp(time, 150.3e-6, False))
    assert measure(time, vout, en, clk)["wake_us"] == pytest.approx(150.3 - 60.3, abs=1e-3)


def test_settled_flag():
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    assert measure(time, vout, en, clk)["settled"] == 1


# FILES

def test_typed_case():
    time, vectors = read_wrdata(CASES / "settles.wrdata", {"vout": "vout", "en": "en", "clk": "clk"})
    figures = measure(time, vectors["vout"], vectors["en"], vectors["clk"])
    assert figures["wake_us"] == pytest.approx(11.005 + 2.0 * math.log(2.0) / math.log(5.0) - 8.505, abs=1e-6)
    assert figures["reference_v"] == pytest.approx(1.40)
    assert figures["final_error_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["settles.wrdata", "settles_bare_names.wrdata"])
def test_vector_spellings(name, capsys):
    assert main([str(CASES / name), "--vout", "v(vout)", "--en", "en"]) == 0
    assert "wake_us = 3.36135" in capsys.readouterr().out


def test_custom_names(tmp_path):
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    path = write_record(tmp_path / "named.wrdata", time, vout, en, clk, ("v(out2)", "v(enable)", "v(phi)"))
    assert main([str(path)]) == 1
    assert main([str(path), "--vout", "out2", "--en", "enable", "--clk", "phi"]) == 0


def test_command_line(tmp_path):
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    path = write_record(tmp_path / "record.wrdata", time, vout, en, clk)
    result = subprocess.run([sys.executable, "-m", "coquill.wake", str(path)],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode == 0
    value = float(result.stdout.split("wake_us =")[1].split()[0])
    assert value == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("missing.wrdata", "cannot read"),
    ("empty.wrdata", "empty file"),
    ("garbled.wrdata", "not a number"),
    ("short_row.wrdata", "3 columns where the header has 4"),
    ("no_header.wrdata", "no header line"),
    ("no_clk.wrdata", "no vector clk"),
    ("no_fall.wrdata", "en never falls"),
    ("no_rise.wrdata", "en never rises"),
])
def test_bad_inputs_fail(name, message, capsys):
    assert main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "wake_us" not in captured.out


def test_never_settled_file_prints_a_failing_figure(capsys):
    # The case's record ends at 15.01 us and en rises at 8.505 us.
    assert main([str(CASES / "never_settled.wrdata")]) == 0
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["wake_us"]) == pytest.approx(15.01 - 8.505)
    assert float(printed["settled"]) == 0
    assert "never settled" in captured.err


def test_bad_input_exit_status():
    result = subprocess.run([sys.executable, "-m", "coquill.wake", str(CASES / "no_clk.wrdata")],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode != 0
    assert "no vector clk" in result.stderr


# SEVERAL FILES
# The wake bench writes one record for each input sign; the worse one is wake_us.

def worst_of(capsys, arguments):
    assert main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_of_two_files_in_either_order(tmp_path, capsys, order):
    taus = {"fast": 2e-6, "slow": 4e-6}
    paths = {}
    for label, tau in taus.items():
        time, vout, en, clk = record(exponential(0.08 if label == "fast" else -0.08, tau, 61e-6))
        paths[label] = write_record(tmp_path / f"{label}.wrdata", time, vout, en, clk)
    figures = worst_of(capsys, [f"{label}={paths[label]}" for label in order])
    single = {}
    for label in taus:
        single[label] = worst_of(capsys, [str(paths[label])])["wake_us"]
    assert single["slow"] > single["fast"] + 2
    assert figures["wake_us"] == pytest.approx(single["slow"])
    assert figures["wake_us_fast"] == pytest.approx(single["fast"])
    assert figures["wake_us_slow"] == pytest.approx(single["slow"])


def test_files_labelled_by_stem(tmp_path, capsys):
    time, vout, en, clk = record(exponential(0.08, 3e-6, 61e-6))
    first = write_record(tmp_path / "wake_pos.dat", time, vout, en, clk)
    second = write_record(tmp_path / "wake_neg.dat", time, vout, en, clk)
    figures = worst_of(capsys, [str(first), str(second)])
    assert figures["wake_us"] == pytest.approx(EXPECTED_EXPONENTIAL, abs=1e-3)
    assert "wake_us_wake_pos" in figures and "wake_us_wake_neg" in figures


@pytest.mark.parametrize("order", [("good", "open"), ("open", "good")])
def test_unsettled_file_is_the_worst_in_either_order(capsys, order):
    files = {"good": CASES / "settles.wrdata", "open": CASES / "never_settled.wrdata"}
    figures = worst_of(capsys, [f"{label}={files[label]}" for label in order])
    assert figures["wake_us"] == pytest.approx(15.01 - 8.505)
    assert figures["settled"] == 0
    assert figures["settled_good"] == 1


@pytest.mark.parametrize("bad", ["no_rise.wrdata", "missing.wrdata"])
@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_file_fails_all(capsys, bad, bad_first):
    files = [f"good={CASES / 'settles.wrdata'}", f"bad={CASES / bad}"]
    if bad_first:
        files.reverse()
    assert main(files) == 1
    captured = capsys.readouterr()
    assert "wake_us" not in captured.out
    assert bad in captured.err


def test_duplicate_or_bad_labels_fail(capsys):
    good = str(CASES / "settles.wrdata")
    assert main([f"a={good}", f"a={good}"]) == 1
    assert "same label" in capsys.readouterr().err
    assert main([f"a b={good}"]) == 1
    assert "plain name" in capsys.readouterr().err
