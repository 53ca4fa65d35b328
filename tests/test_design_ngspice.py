import io
import os

import pytest

from coquill import design, design_ota, design_spice, design_switch

CASES = os.path.join(os.path.dirname(__file__), "cases", "design")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_switch_of_a_fixed_resistor():
    _, points, worst = design_switch.analyse("ss_n40C_1v62", os.path.join(CASES, "tgate_resistor.spice"))
    assert len(points) == design_switch.STEPS + 1
    for point in points:
        assert point.ohms == pytest.approx(100e3, rel=1e-3)


@pytest.mark.parametrize("name, volts", [("tgate_rising.spice", 1.31), ("tgate_falling.spice", 0.31)])
def test_switch_worst_at_either_end(name, volts):
    _, _, worst = design_switch.analyse("ss_n40C_1v62", os.path.join(CASES, name))
    assert worst.volts == pytest.approx(volts)
    assert worst.ohms == pytest.approx(300e3, rel=1e-2)


def test_switch_command_flags_a_miss():
    out = io.StringIO()
    code = design.main(["switch", "--corner", "ss_n40C_1v62", "--netlist", os.path.join(CASES, "tgate_rising.spice")], out=out)
    assert code == 1
    assert "misses" in out.getvalue()


def test_ota_relations_on_the_schematic():
    netlist = os.path.join(ROOT, design.OTA_NETLIST)
    corner, op, stage, items = design_ota.analyse("tt_027C_1v80", netlist)
    # the integrator's DC condition holds the output at vcm and inm at vgnd
    assert op["out"] == pytest.approx(0.9, abs=5e-3)
    assert op["inm"] == pytest.approx(0.35, abs=5e-3)
    # Co2 at tt is about 25 fF with the 3 fF wire load on o2, and Cc is the
    # 30 um square MIM
    assert stage.co2 == pytest.approx(24.7e-15, rel=0.2)
    assert stage.cc == pytest.approx(2e-15 * 30.15 ** 2, rel=1e-3)
    names = [case.name for case in items]
    assert names == ["integrator1", "integrator2", "follower1", "follower2"]
    follower = items[2]
    assert follower.beta == 1.0 and follower.load == pytest.approx(0.3e-12)
