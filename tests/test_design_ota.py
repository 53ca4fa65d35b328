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


# LOOP GAIN WITH THE STAGE-1 POLES
def plain_stage(**changes):
    # gmf Rc = 1 with a tiny Rc puts the zero far above every crossing, and
    # Co2 = Co1 = 0 with no stage-1 poles leaves T = gm1/(s Cc)/(1 + s a1).
    values = dict(gm1=1e-4, gm2=1e-3, gm3=1e-3, gmf=1e3, ro2=1e4, co2=0.0, cc=1e-12, rc=1e-3, cin=0.0)
    values.update(changes)
    return design_ota.Stages(**values)


def test_margin_of_one_pole_at_the_crossing():
    # gm1/Cc = 1e8 rad/s and a1 = sqrt(2)/1e8 s put the output pole exactly at
    # the unity-gain frequency, so the margin is 45 deg.
    pole = 1e8 / math.sqrt(2)
    load = 1e-3 * 1e-3 * 1e4 / pole
    ugf, margin = design_ota.margin_with_poles(plain_stage(), 1.0, load)
    assert margin == pytest.approx(45.0, abs=0.01)
    assert ugf == pytest.approx(pole / (2 * math.pi), rel=1e-4)
    # twice the transconductance moves the crossing to 1.55 times the pole
    _, doubled = design_ota.margin_with_poles(plain_stage(gm1=2e-4), 1.0, load)
    assert doubled == pytest.approx(32.8, abs=0.2)
    # the feedback factor scales the loop like gm1
    _, halved = design_ota.margin_with_poles(plain_stage(gm1=2e-4), 0.5, load)
    assert halved == pytest.approx(45.0, abs=0.01)


def test_mirror_doublet_lags_by_its_known_phase():
    # half the signal through one pole at omega = p: 0.5 + 0.5/(1 + j) = 0.75 - 0.25j
    stage = plain_stage(pole_mirror=1e7)
    phase = design_ota.loop_phase_deg(stage, 1.0, 1e-18, 1e7)
    assert phase == pytest.approx(-90.0 - math.degrees(math.atan(1 / 3)), abs=1e-3)
    # the same pole on both paths lags the whole signal
    stage = plain_stage(pole_direct=1e7, pole_fold=1e7)
    assert design_ota.loop_phase_deg(stage, 1.0, 1e-18, 1e7) == pytest.approx(-135.0, abs=1e-3)


def test_numerator_keeps_the_s2_term_off_the_premise():
    # gmf Rc = 2: b1 = Cc Rc + Cc/(gm2 gm3 Ro2), b2 = Cc Co2/(gm2 gm3)
    stage = plain_stage(gmf=2e-3, rc=1e3, co2=1e-14)
    _, factors = design_ota.loop_factors(stage, 1.0, 1e-12, 1e8)
    b1 = 1e-12 * 1e3 + 1e-12 / (1e-6 * 1e4)
    b2 = 1e-12 * 1e-14 / 1e-6
    assert factors[0] == pytest.approx(1 + 1j * 1e8 * b1 - 1e16 * b2)
    # gmf Rc = 0.5 turns the s^2 term round, which puts a zero in the right half plane
    stage = plain_stage(gmf=0.5e-3, rc=1e3, co2=1e-14)
    _, factors = design_ota.loop_factors(stage, 1.0, 1e-12, 1e8)
    assert factors[0].real == pytest.approx(1 + 0.5e16 * b2)


def test_loop_without_a_crossing_fails():
    with pytest.raises(DesignError):
        design_ota.margin_with_poles(plain_stage(gm1=1e-20), 1.0, 1e-12)


# BENCH FIGURES
def test_bench_margins_at_one_corner():
    found = design_ota.bench_margins(os.path.join(CASES, "loop_values.csv"), "tt_027C_1v80")
    assert found == {"integrator1": 82.7668, "integrator2": 75.0065, "follower1": 82.2735, "follower2": 72.9593}


@pytest.mark.parametrize("name, corner, reason", [
    ("loop_values_garbled.csv", "tt_027C_1v80", "is not a number"),
    ("loop_values_missing.csv", "tt_027C_1v80", "has no pm_follower2 at tt_027C_1v80"),
    ("loop_values.csv", "ss_n40C_1v62", "has no pm_integrator2"),
    ("fragment.spice", "tt_027C_1v80", "no header"),
    ("absent.csv", "tt_027C_1v80", "cannot read"),
])
def test_bad_bench_figures_fail(name, corner, reason):
    with pytest.raises(DesignError, match=reason):
        design_ota.bench_margins(os.path.join(CASES, name), corner)


def test_largest_difference_in_either_order():
    over = design_ota.Case("integrator1", 1, 0, 0, phase_margin=70.0)
    under = design_ota.Case("follower2", 1, 0, 0, phase_margin=60.0)
    bench = {"integrator1": 65.0, "follower2": 70.0}
    for items in ([over, under], [under, over]):
        case, difference = design_ota.largest_difference(items, bench)
        assert case is under and difference == pytest.approx(-10.0)


def test_largest_difference_of_the_relation():
    # the relation reads high on integrator1 and low on follower2
    high = design_ota.Case("integrator1", 1, 0, 0, relation=80.0, phase_margin=66.0)
    low = design_ota.Case("follower2", 1, 0, 0, relation=64.0, phase_margin=71.0)
    bench = {"integrator1": 65.0, "follower2": 70.0}
    for items in ([high, low], [low, high]):
        case, difference = design_ota.largest_difference(items, bench, lambda c: c.relation)
        assert case is high and difference == pytest.approx(15.0)


def test_difference_without_a_bench_margin_fails():
    case = design_ota.Case("follower1", 1, 0, 0, phase_margin=70.0)
    with pytest.raises(DesignError, match="follower1"):
        design_ota.largest_difference([case], {"integrator1": 65.0})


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


def test_cascode_source_counts_gm_gmbs_and_gds():
    devices = {
        "MC2": design_ota.Device("MC2", "nfet_01v8", ("o1", "vbc", "f2", "vss")),
        "MN2": design_ota.Device("MN2", "nfet_01v8", ("f2", "vbn", "vss", "vss")),
    }
    zero = {name: 0.0 for name in design_ota.MOS_VALUES}
    mos = {"MC2": dict(zero, gm=30e-6, gmbs=6e-6, gds=1e-6), "MN2": dict(zero, gm=50e-6, gmbs=9e-6, gds=0.2e-6)}
    assert design_ota.node_conductance(devices, mos, "f2") == pytest.approx(37.2e-6)


def test_missing_mirror_device_fails():
    with pytest.raises(DesignError):
        design_ota.add_stage1_poles(plain_stage(), {}, {"mos": {}})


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
