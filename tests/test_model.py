import shutil

import numpy as np
import pytest

from coquill import model, spectrum, wake, ztransfer
from coquill.model import ModelError, measured, read_table, wake_error_pct

CASES = model.ROOT / "tests" / "cases" / "model"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


# AGREEMENT

def test_wake_error_is_relative_to_the_transistors():
    assert wake_error_pct(7.7, 7.0) == pytest.approx(10.0)
    assert wake_error_pct(6.3, 7.0) == pytest.approx(10.0)
    assert wake_error_pct(7.0, 7.7) == pytest.approx(100 * 0.7 / 7.7)


@pytest.mark.parametrize("times", [(0.0, 7.0), (7.0, 0.0), (-7.0, 7.0), (float("nan"), 7.0)])
def test_wake_error_refuses_a_time_that_is_not_positive(times):
    with pytest.raises(ModelError):
        wake_error_pct(*times)


# NGSPICE OUTPUT

def test_measured_reads_the_last_value():
    assert measured("cplate = 1e-14\ncplate = 2.5e-14\n", "cplate") == pytest.approx(2.5e-14)


def test_measured_fails_on_a_missing_value():
    with pytest.raises(ModelError):
        measured("cplate_other = 1\n", "cplate")


def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("v(out) vid\n0.3 -1e-5\n0.4 -2e-5\n")
    table = read_table(path, ["vid", "v(out)"])
    assert list(table["vid"]) == [-1e-5, -2e-5]
    assert list(table["v(out)"]) == [0.3, 0.4]


@pytest.mark.parametrize("text", ["", "v(out) vid\n0.3 -1e-5\n", "v(out) vid\n0.3 x\n0.4 1\n",
                                  "v(out) vid\n0.3 1\n0.4\n", "v(out) other\n0.3 1\n0.4 2\n"])
def test_table_fails_on_a_garbled_or_missing_record(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(ModelError):
        read_table(path, ["v(out)", "vid"])


# MODEL

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@needs_icarus
def test_model_gain_matches_the_difference_equations(binary, tmp_path):
    time, vin, vout = model.sine_figures(tmp_path, binary, CASES / "ideal.params", 10e3, 0.2, 10, 300.0, "gain")
    units = ztransfer.WORKING_SET
    expected = ztransfer.db(ztransfer.output_response(units, 10e3))
    assert spectrum.gain_db(time, vin, vout, 10e3) == pytest.approx(expected, abs=0.01)


@needs_icarus
def test_model_follows_a_slow_input_with_gain_plus_one(binary, tmp_path):
    time, vin, vout = model.sine_figures(tmp_path, binary, CASES / "ideal.params", 200.0, 0.2, 1, 300.0, "slow")
    assert np.corrcoef(vin, vout)[0, 1] > 0.99
    assert spectrum.gain_db(time, vin, vout, 200.0) == pytest.approx(0.0, abs=0.01)


@needs_icarus
def test_model_wakes_above_and_below_mid_supply(binary, tmp_path):
    for offset in (0.5, -0.5):
        figures = model.model_wake(tmp_path, binary, CASES / "ideal.params", offset, f"wake{offset}")
        assert figures["settled"] == 1.0
        assert figures["reference_v"] == pytest.approx(0.9 + offset, abs=1e-3)
        # en rises at 161.1 us, RUN is entered four periods later
        assert 2.0 < figures["wake_us"] < 10.0


@needs_icarus
@pytest.mark.parametrize("case", ["no_value.params", "unknown.params", "missing_scalar.params", "missing.params"])
def test_model_fails_on_a_bad_parameter_file(binary, tmp_path, case):
    with pytest.raises(ModelError):
        model.sine_figures(tmp_path, binary, CASES / case, 10e3, 0.2, 1, 10.0, "bad")
