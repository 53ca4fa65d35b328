import json
import math
import os

import pytest

from coquill import design_ota, design_spice, ztransfer
from coquill.design_spice import DesignError

CASES = os.path.join(os.path.dirname(__file__), "cases", "design")


def read(name):
    return open(os.path.join(CASES, name)).read()


# RELATIONS
def test_gbw_of_the_reference_amplifier():
    # Single Miller Capacitor Frequency Compensation with Nulling Resistor for
    # Three-Stage Amplifiers, Section III: gm1 = 22.4 uS and Cc = 2.2 pF give 1.6 MHz
    assert design_ota.gbw_hz(22.4e-6, 2.2e-12) == pytest.approx(1.62e6, rel=5e-3)


def test_phase_margin_with_no_output_pole_term():
    # gm1 = gm3 puts the zero at 45 deg, and gm2 Ro2 = 1 with Cc = CL gives 45 deg more
    assert design_ota.phase_margin_deg(10e-6, 10e-6, 10e-6, 1e-12, 0.0, 1e-12, 1e5) == pytest.approx(90.0)


def test_phase_margin_with_balanced_terms():
    # gm2 gm3 Cc^2 = gm1^2 Co2 CL leaves the zero alone
    assert design_ota.phase_margin_deg(10e-6, 10e-6, 10e-6, 1e-12, 1e-12, 1e-12, 1e5) == pytest.approx(45.0)


def test_phase_margin_follows_ro2_and_the_zero():
    # doubling Ro2 doubles the tangent, and gm3 = 2 gm1 moves the zero term to atan(1/2)
    value = design_ota.phase_margin_deg(10e-6, 10e-6, 20e-6, 1e-12, 0.0, 1e-12, 1e5)
    assert value == pytest.approx(math.degrees(math.atan(0.5) + math.atan(2.0)))
    lower = design_ota.phase_margin_deg(10e-6, 10e-6, 20e-6, 1e-12, 0.0, 2e-12, 1e5)
    assert lower == pytest.approx(math.degrees(math.atan(0.5) + math.atan(1.0)))


def test_damping_known_value():
    assert design_ota.damping(1e-4, 1e-4, 1e-12, 4e-12, 1e4) == pytest.approx(1.0)
    assert design_ota.damping(1e-4, 1e-4, 1e-12, 4e-12, 2e4) == pytest.approx(0.5)
    assert design_ota.damping(1e-4, 1e-4, 1e-12, 16e-12, 1e4) == pytest.approx(2.0)


def test_bound_frequency():
    assert design_ota.bound_hz(1e-12, 1e6 / (2 * math.pi)) == pytest.approx(1e6)


# LOADS
def test_integrator_load_and_feedback_factor():
    case = design_ota.Case("integrator1", 2.25e-12, 0.3e-12, 0.6e-12)
    design_ota.load_case(case, 0.45e-12)
    assert case.beta == pytest.approx(0.75)
    assert case.load == pytest.approx(0.6e-12 + 2.25e-12 * 0.75e-12 / 3.0e-12)


def test_follower_load():
    case = design_ota.Case("follower1", math.inf, 0.0, 0.3e-12)
    design_ota.load_case(case, 0.45e-12)
    assert case.beta == 1.0
    assert case.load == pytest.approx(0.3e-12)


def test_cases_from_the_working_set():
    items = {c.name: c for c in design_ota.cases(ztransfer.WORKING_SET, 150e-15)}
    assert items["integrator1"].feedback == pytest.approx(2.25e-12)
    assert items["integrator1"].shunt == pytest.approx(0.3e-12)
    assert items["integrator2"].feedback == pytest.approx(2.7e-12)
    assert items["integrator2"].shunt == pytest.approx(0.6e-12)
    assert items["integrator2"].output == pytest.approx(10.5e-12)
    assert items["follower2"].output == pytest.approx(10e-12)


def test_worst_in_either_order():
    low = design_ota.Case("a", 1, 0, 0, phase_margin=40.0, zeta=0.9)
    high = design_ota.Case("b", 1, 0, 0, phase_margin=70.0, zeta=0.3)
    for items in ([low, high], [high, low]):
        assert design_ota.worst(items, lambda c: c.phase_margin) is low
        assert design_ota.worst(items, lambda c: c.zeta) is high


def test_worst_of_nothing_fails():
    with pytest.raises(DesignError):
        design_ota.worst([], lambda c: c.zeta)


# NETLIST AND NODES
def test_parse_netlist_fragment():
    devices = design_ota.parse_netlist(design_spice.read_subckt(os.path.join(CASES, "fragment.spice")))
    assert set(devices) == {"MS2", "MD2", "ML2", "CC", "RC", "CWIRE_O2"}
    assert devices["MS2"].nets == ("o2", "o1", "vss", "vss")
    assert devices["MS2"].model == "nfet_01v8"
    assert devices["ML2"].model == "pfet_01v8"
    assert devices["CWIRE_O2"].value == pytest.approx(3e-15)
    assert not devices["CC"].is_mos


def test_node_capacitance_and_conductance():
    devices = design_ota.parse_netlist(design_spice.read_subckt(os.path.join(CASES, "fragment.spice")))
    mos = json.loads(read("fragment_op.json"))
    # MS2 drain 3.5 fF, MD2 as a diode 3.1 fF, ML2 drain 7 fF, wire 3 fF
    assert design_ota.node_capacitance(devices, mos, "o2") == pytest.approx(16.6e-15)
    # the diode counts gm as well as gds
    assert design_ota.node_conductance(devices, mos, "o2") == pytest.approx(43e-6)


def test_node_without_devices_fails():
    devices = design_ota.parse_netlist(design_spice.read_subckt(os.path.join(CASES, "fragment.spice")))
    mos = json.loads(read("fragment_op.json"))
    with pytest.raises(DesignError):
        design_ota.node_conductance(devices, mos, "nowhere")


def test_stage3_transconductance_includes_the_mirror_ratio():
    names = design_ota.MOS_VALUES
    def values(gm, gds=1e-6):
        entry = {n: 0.0 for n in names}
        entry.update(gm=gm, gds=gds)
        return entry
    mos = {
        "M1": values(50e-6), "MS2": values(150e-6), "MS3": values(80e-6),
        "MM3": values(70e-6), "MO3": values(280e-6), "MF": values(350e-6),
    }
    devices = {
        "MS2": design_ota.Device("MS2", "nfet_01v8", ("o2", "o1", "vss", "vss")),
        "M2": design_ota.Device("M2", "pfet_01v8", ("f1", "inm", "tail", "tail")),
    }
    mos["M2"] = values(50e-6)
    mos["M2"]["cgg"] = 400e-15
    stage = design_ota.stages(devices, {"mos": mos, "cc": 1.8e-12, "rc": 4e3})
    assert stage.gm3 == pytest.approx(80e-6 * 4)
    assert stage.gmf == pytest.approx(350e-6)
    assert stage.ro2 == pytest.approx(1e6)
    assert stage.cin == pytest.approx(400e-15)


def test_missing_role_fails():
    with pytest.raises(DesignError):
        design_ota.stages({}, {"mos": {}, "cc": 1e-12, "rc": 1e3})


def test_spice_numbers():
    assert design_ota.spice_number("3f") == pytest.approx(3e-15)
    assert design_ota.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert design_ota.spice_number("10pF") == pytest.approx(10e-12)
    with pytest.raises(DesignError):
        design_ota.spice_number("x3")
