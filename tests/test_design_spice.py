import os

import pytest

from coquill import design_spice, design_switch
from coquill.design_spice import DesignError

CASES = os.path.join(os.path.dirname(__file__), "cases", "design")
NAMES = ["v(out)", "v(inm)", "@m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm]"]


def read(name):
    return open(os.path.join(CASES, name)).read()


def test_parse_good_output():
    values = design_spice.parse_values(read("op_good.txt"), NAMES)
    assert values["v(out)"] == pytest.approx(0.9000306)
    assert values["@m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm]"] == pytest.approx(55.25361e-6)


@pytest.mark.parametrize("name", ["op_garbled.txt", "op_truncated.txt", "op_twice.txt"])
def test_parse_bad_output_fails(name):
    with pytest.raises(DesignError):
        design_spice.parse_values(read(name), NAMES)


def test_unknown_corner_fails():
    with pytest.raises(DesignError):
        design_spice.corner("tt")


def test_corner_header_swaps_passives(monkeypatch, tmp_path):
    base = tmp_path / "sky130A" / "libs.tech" / "combined"
    base.mkdir(parents=True)
    (base / "sky130.lib.spice").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    slow = design_spice.model_header(design_spice.corner("ss_n40C_1v62"))
    assert "parameters_fet_ss.spice" in slow
    assert "parameters_res_high.spice" in slow and "parameters_cap_high.spice" in slow
    assert ".temp -40" in slow and ".param vdd=1.62" in slow
    fast = design_spice.model_header(design_spice.corner("ff_125C_1v98"))
    assert "parameters_res_low.spice" in fast and "res_low__cap_low.spice" in fast
    typical = design_spice.model_header(design_spice.corner("tt_027C_1v80"))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError):
        design_spice.read_subckt(str(tmp_path / "none.spice"))


def test_netlist_without_subckt_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("R1 a b 1k\n.end\n")
    with pytest.raises(DesignError):
        design_spice.read_subckt(str(path))


def test_sweep_reading_and_worst_in_either_order():
    corner = design_spice.corner("ss_n40C_1v62")
    text = "\n".join(f"ohms_{k} = {100e3 + 1e3 * k:e}" for k in range(design_switch.STEPS + 1))
    points = design_switch.read_sweep(text, corner)
    assert points[0].volts == pytest.approx(0.31)
    assert points[-1].volts == pytest.approx(1.31)
    assert design_switch.worst(points).volts == pytest.approx(1.31)
    assert design_switch.worst(list(reversed(points))).volts == pytest.approx(1.31)


def test_sweep_with_a_missing_point_fails():
    corner = design_spice.corner("ss_n40C_1v62")
    text = "\n".join(f"ohms_{k} = 1e5" for k in range(design_switch.STEPS))
    with pytest.raises(DesignError):
        design_switch.read_sweep(text, corner)


def test_sweep_with_a_negative_resistance_fails():
    corner = design_spice.corner("ss_n40C_1v62")
    text = "\n".join(f"ohms_{k} = {-1e5 if k == 3 else 1e5}" for k in range(design_switch.STEPS + 1))
    with pytest.raises(DesignError):
        design_switch.read_sweep(text, corner)
