import math

import pytest

from coquill import ztransfer
from coquill.ztransfer import Units


# TIME-DOMAIN CHARGE MODEL
# The switch network of the biquad, one clock period at a time, with ideal
# OTAs. Phase 1 dumps C1 (sampling vin) and C2 (carrying vout from phase 2) into
# CA, and phase 2 dumps C3 (sampling v1) and C4 (sampling vout) into CB.
def charge_run(units, freq_hz, periods=3000, settle=2000):
    u = units
    v1 = 0.0
    vout = 0.0
    first = []
    output = []
    for n in range(periods):
        vin = math.sin(2 * math.pi * freq_hz * n / ztransfer.CLOCK_HZ)
        v1 = v1 + (u.c2 * vout - u.c1 * vin) / u.ca
        vout = (u.cb * vout - u.c3 * v1) / (u.cb + u.c4)
        if n >= settle:
            first.append((n, v1))
            output.append((n, vout))
    return amplitude(first, freq_hz), amplitude(output, freq_hz)


def amplitude(samples, freq_hz):
    cc = ss = cs = yc = ys = 0.0
    for n, y in samples:
        c = math.cos(2 * math.pi * freq_hz * n / ztransfer.CLOCK_HZ)
        s = math.sin(2 * math.pi * freq_hz * n / ztransfer.CLOCK_HZ)
        cc += c * c
        ss += s * s
        cs += c * s
        yc += y * c
        ys += y * s
    det = cc * ss - cs * cs
    a = (yc * ss - ys * cs) / det
    b = (ys * cc - yc * cs) / det
    return math.hypot(a, b)


SETS = [
    ztransfer.WORKING_SET,
    Units(23, 5, 1, 1, 2, 1),
    Units(17, 10, 1, 1, 3, 2),
    Units(12, 12, 2, 2, 5, 4),
]


@pytest.mark.parametrize("units", SETS)
@pytest.mark.parametrize("freq_hz", [1e3, 10e3, 37e3])
def test_formula_matches_charge_model(units, freq_hz):
    first, output = charge_run(units, freq_hz)
    assert abs(ztransfer.output_response(units, freq_hz)) == pytest.approx(output, rel=2e-3)
    assert abs(ztransfer.first_response(units, freq_hz)) == pytest.approx(first, rel=2e-3)


def test_working_set_figures():
    result = ztransfer.figures(ztransfer.WORKING_SET)
    assert result.f0_hz == pytest.approx(10.137e3, abs=5)
    assert result.q == pytest.approx(0.6987, abs=5e-4)
    assert result.gain_db == pytest.approx(-2.986, abs=2e-3)
    assert result.peak_out == pytest.approx(1.0, abs=1e-9)
    assert result.peak_first == pytest.approx(0.767, abs=2e-3)
    assert result.meets


def test_dc_gain_is_ratio_of_input_and_feedback():
    assert abs(ztransfer.output_response(Units(15, 15, 1, 1, 4, 3), 0.0)) == pytest.approx(1.0)
    assert abs(ztransfer.output_response(Units(15, 15, 2, 1, 4, 3), 0.0)) == pytest.approx(2.0)
    assert abs(ztransfer.first_response(Units(15, 15, 1, 1, 4, 3), 0.0)) == pytest.approx(0.75)


def test_pole_radius_follows_damping():
    # |z| = sqrt(CB/(CB + C4)), so f0 and Q follow from the mapped pole
    u = ztransfer.WORKING_SET
    a2, a1, a0 = ztransfer.denominator(u)
    radius = math.sqrt(a0 / a2)
    assert radius == pytest.approx(math.sqrt(15 / 18))
    f0, q = ztransfer.poles(u)
    sigma = -math.log(radius) * ztransfer.CLOCK_HZ
    assert q == pytest.approx(2 * math.pi * f0 / (2 * sigma))


def test_chosen_set_meets_windows_in_the_charge_model():
    chosen = ztransfer.choose().units
    _, output = charge_run(chosen, ztransfer.CORNER_HZ)
    assert abs(20 * math.log10(output) - ztransfer.TARGET_DB) <= ztransfer.WINDOW_DB
    peak_first = peak_output = 0.0
    for k in range(25):
        freq = 500 * (60e3 / 500) ** (k / 24)
        first, output = charge_run(chosen, freq, periods=2500, settle=1500)
        peak_first = max(peak_first, first)
        peak_output = max(peak_output, output)
    assert peak_first <= peak_output
    assert abs(ztransfer.output_response(chosen, 0.0)) == pytest.approx(1.0)


def test_chosen_set_is_the_working_set():
    assert ztransfer.choose().units == ztransfer.WORKING_SET


def test_search_takes_the_fewest_units_in_either_order():
    fewer = Units(23, 5, 1, 1, 2, 1)
    more = ztransfer.WORKING_SET
    failing = Units(10, 10, 1, 1, 1, 1)
    for order in ([fewer, more, failing], [failing, more, fewer]):
        assert ztransfer.choose(order).units == fewer


def test_search_prefers_the_closer_gain_on_equal_totals(monkeypatch):
    # no two sets of one total meet the real windows, so they are widened here
    monkeypatch.setattr(ztransfer, "WINDOW_DB", 0.6)
    monkeypatch.setattr(ztransfer, "Q_TOLERANCE", 0.1)
    closer = Units(17, 10, 1, 1, 3, 2)
    farther = Units(18, 9, 1, 1, 3, 2)
    a = ztransfer.figures(closer)
    b = ztransfer.figures(farther)
    assert a.meets and b.meets
    assert abs(a.gain_db + 3) < abs(b.gain_db + 3)
    assert ztransfer.choose([closer, farther]).units == closer
    assert ztransfer.choose([farther, closer]).units == closer


def test_search_rejects_a_wide_first_integrator():
    # damping of 1 unit on 4-unit integrators swings the first integrator above the output
    wide = Units(11, 11, 1, 1, 1, 1)
    result = ztransfer.figures(wide)
    assert result.peak_first > result.peak_out
    assert not result.meets


def test_search_fails_when_nothing_meets():
    with pytest.raises(ValueError):
        ztransfer.choose([Units(4, 4, 1, 1, 1, 1)])
