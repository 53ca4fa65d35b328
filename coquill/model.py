import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from coquill import spectrum, wake

ROOT = Path(__file__).resolve().parents[1]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [ROOT / "model/model_tb.sv", ROOT / "model/coquill_model.sv", ROOT / "rtl/coquill_seq.sv",
           KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]

LOAD_F = 10e-12          # the ADC's sampling capacitor and routing
TIE_SERIES_OHM = 200e3   # series resistor of each tie, from the architecture's power-down plan
GROUPS = ("ca", "cb", "c1", "c2", "c3", "c4")


class ModelError(Exception):
    pass


# NGSPICE

def run_deck(directory, name, text):
    """Writes DIRECTORY/NAME.sp, runs it in batch mode and returns its log."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode} (see {log.name})")
    for line in output.splitlines():
        # A singular matrix means a floating node, which makes the figures meaningless.
        if (re.match(r"\s*(error|Error|ERROR)\b", line) or "simulation(s) aborted" in line
                or "singular matrix" in line):
            raise ModelError(f"{deck}: {line.strip()}")
    return output


def read_table(path, columns):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name. The
    scale of a nested sweep restarts, so it need not rise."""
    try:
        _, vectors = wake.read_wrdata(path, {name: name for name in columns}, scale_rises=False)
    except wake.WakeError as error:
        raise ModelError(str(error))
    return vectors


def measured(log, name):
    """A value printed by ngspice as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise ModelError(f"no value of {name} in the ngspice log")
    return float(found[-1])


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

SUPPLY_ON = """vsup vdd 0 {vdd}
von on 0 {vdd}
vonb on_b 0 0
"""

# The chip's 10 uA reference and the bias block, on from the start
BIAS_ON = SUPPLY_ON + """iref vdd ibias 10u
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias
"""


def own_bias(name):
    """A bias block and its 10 uA reference for one OTA, as each OTA has its own line in the biquad."""
    return (f"iref_{name} vdd ibias_{name} 10u\n"
            f"xbias_{name} vdd 0 ibias_{name} ib1_{name} ib2_{name} vgnd_{name} on on_b il1_{name} il2_{name} bias")


def main_switch(output, plate):
    """The eight open transmission gates of an integrator's main reconnection."""
    return "\n".join(f"xhm{index} {output} {plate} 0 vdd vdd 0 tgate" for index in range(8))


# BLOCK SIMULATIONS

def capacitors(directory, header, netlist):
    """Each group of the capacitor array, from its admittance at 100 kHz."""
    lines = [preamble("Capacitor array groups", header, netlist)]
    ports = " ".join(f"{group}_t {group}_b" for group in GROUPS)
    lines.append(f"xcap {ports} caparray")
    for group in GROUPS:
        lines.append(f"v{group} {group}_b 0 dc 0 ac 1")
        lines.append(f"vt{group} {group}_t 0 0")
    lines.append(CONTROL + "ac lin 1 100k 100k")
    for group in GROUPS:
        lines.append(f"let {group}_f = abs(imag(i(v{group})))/(2*pi*100e3)")
        lines.append(f"print {group}_f")
    lines.append(".endc\n.end\n")
    log = run_deck(directory, "capacitors", "\n".join(lines))
    values = {group: measured(log, f"{group}_f") for group in GROUPS}
    for group, value in values.items():
        if not 10e-15 < value < 20e-12:
            raise ModelError(f"capacitor group {group} reads {value:g} F")
    return values


def ota_transfer(directory, header, netlist, vdd):
    """Input (vp - vm) that holds the OTA's output at each level, in the output
    OTA's load. A bench-only servo sets the inverting input."""
    low, high = 0.15, vdd - 0.15
    text = preamble("OTA DC transfer", header, netlist) + BIAS_ON + f"""
xota vdd 0 vgnd inm out ib2 on on_b ota
cload out 0 {LOAD_F}
vtarget target 0 {vdd / 2}
bservo inm 0 v = v(vgnd) + (v(out) - v(target))
.options reltol=1e-7 vntol=1e-12 abstol=1e-16
{CONTROL}dc vtarget {low:.3f} {high:.3f} 0.01
let vid = v(vgnd) - v(inm)
wrdata transfer.dat v(out) vid
.endc
.end
"""
    run_deck(directory, "transfer", text)
    table = read_table(directory / "transfer.dat", ["v(out)", "vid"])
    out, vid = table["v(out)"], table["vid"]
    order = np.argsort(out)
    out, vid = out[order], vid[order]
    if (np.diff(out) <= 0).any():
        raise ModelError("the OTA transfer's output does not rise with its target")
    return out, vid


def ota_speed(directory, header, netlist, vdd, loads):
    """Unity-gain frequency in each load (AC, servo through 1 GOhm) and the
    input capacitance."""
    lines = [preamble("OTA unity-gain frequency and input capacitance", header, netlist), SUPPLY_ON]
    for name, load in loads.items():
        lines.append(f"""{own_bias(name)}
xota_{name} vdd 0 vgnd_{name} inm_{name} out_{name} ib1_{name} on on_b ota
cload_{name} out_{name} 0 {load}
bservo_{name} fb_{name} 0 v = v(vgnd_{name}) + (v(out_{name}) - {vdd / 2})
rservo_{name} fb_{name} inm_{name} 1e9
cac_{name} inm_{name} ac_{name} 1
vac_{name} ac_{name} 0 dc 0 ac 1""")
    lines.append(CONTROL + "ac dec 40 1k 200meg")
    for name in loads:
        lines.append(f"let gain_{name} = abs(v(out_{name})/v(inm_{name}))")
        lines.append(f"meas ac fu_{name} when gain_{name}=1 fall=1")
        lines.append(f"let phase_{name} = 180/pi*cph(v(out_{name})/v(inm_{name}))")
        lines.append(f"meas ac pm_{name} find phase_{name} at=fu_{name}")
        # At 1 MHz the servo's current through 1 GOhm is negligible.
        lines.append(f"let admittance_{name} = abs(imag(i(vac_{name})))")
        lines.append(f"meas ac cin_{name} find admittance_{name} at=1meg")
        lines.append(f"let cin_{name} = cin_{name}/(2*pi*1e6)")
        lines.append(f"print cin_{name}")
    lines.append(".endc\n.end\n")
    log = run_deck(directory, "speed", "\n".join(lines))
    result = {}
    for name in loads:
        result[name] = {key: measured(log, f"{key}_{name}") for key in ("fu", "cin", "pm")}
        # The output is inverted, so its phase starts at 180 deg and the
        # margin is the phase left at the unity-gain frequency.
        if not result[name]["fu"] > 1e4 or not 0 < result[name]["cin"] < 5e-12 or not 0 < result[name]["pm"] < 90:
            raise ModelError(f"OTA in load {name}: {result[name]}")
    return result


def ota_slew(directory, header, netlist, vdd, loads):
    """Slew rate up and down between vcm -/+ 0.35 V, in each load."""
    lines = [preamble("OTA slew rate", header, netlist), SUPPLY_ON]
    for name, load in loads.items():
        lines.append(f"""{own_bias(name)}
xslew_{name} vdd 0 vgnd_{name} sm_{name} sout_{name} ib1_{name} on on_b ota
cslew_{name} sout_{name} 0 {load}
cf_{name} sout_{name} sm_{name} 2.25p
ci_{name} sm_{name} step 2.25p
bdc_{name} sdc_{name} 0 v = v(vgnd_{name}) + (v(sout_{name}) - {vdd / 2 - 0.45})
rdc_{name} sdc_{name} sm_{name} 1e12""")
    # An inverting stage of gain -1 takes a 0.9 V step, so each output slews
    # across vcm -/+ 0.45 V inside its swing. The 50 ns ramps are faster than
    # any slew and keep the virtual ground above ground.
    lines.append("vstep step 0 pwl(0 0 1u 0 1.05u -0.9 4u -0.9 4.05u 0)")
    lines.append(CONTROL + "tran 5n 7u")
    mid = vdd / 2
    for name in loads:
        lines.append(f"meas tran tup1_{name} when v(sout_{name})={mid - 0.35} rise=1 td=1u")
        lines.append(f"meas tran tup2_{name} when v(sout_{name})={mid + 0.35} rise=1 td=1u")
        lines.append(f"meas tran tdown1_{name} when v(sout_{name})={mid + 0.35} fall=1 td=4u")
        lines.append(f"meas tran tdown2_{name} when v(sout_{name})={mid - 0.35} fall=1 td=4u")
        lines.append(f"let slew_down_{name} = 0.7/(tdown2_{name} - tdown1_{name})")
        lines.append(f"let slew_up_{name} = 0.7/(tup2_{name} - tup1_{name})")
        lines.append(f"print slew_down_{name} slew_up_{name}")
    lines.append("rusage all\n.endc\n.end\n")
    log = run_deck(directory, "slew", "\n".join(lines))
    result = {}
    for name in loads:
        result[name] = {key: measured(log, f"{key}_{name}") for key in ("slew_down", "slew_up")}
        if min(result[name].values()) <= 0:
            raise ModelError(f"OTA slew in load {name}: {result[name]}")
    return result


def bias_wake(directory, header, netlist, vdd):
    """vgnd and both followers as the bias turns on at 1 us, and vgnd as it
    turns off again at 6 us. The outputs start tied to vcm."""
    load1 = 0.1e-12
    text = preamble("Bias start-up with both OTAs as followers", header, netlist) + f"""vsup vdd 0 {{vdd}}
von on 0 pwl(0 0 1u 0 1.005u {{vdd}} 6u {{vdd}} 6.005u 0)
vonb on_b 0 pwl(0 {{vdd}} 1u {{vdd}} 1.005u 0 6u 0 6.005u {{vdd}})
gref vdd ibias on 0 {{10u/vdd}}
rref vdd ibias 10meg
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias
xota1 vdd 0 vgnd a1 a1 ib1 on on_b ota
xota2 vdd 0 vgnd a2 a2 ib2 on on_b ota
c1 a1 0 {load1}
c2 a2 0 {LOAD_F}
vcm cm 0 {{vdd/2}}
stie1 a1 cm tie 0 tieswitch
stie2 a2 cm tie 0 tieswitch
vtie tie 0 pwl(0 1 0.99u 1 0.995u 0)
.model tieswitch sw vt=0.5 vh=0 ron={TIE_SERIES_OHM} roff=1e15
{CONTROL}tran 2n 12u
meas tran vgnd_final find v(vgnd) at=5.9u
meas tran vgnd_before find v(vgnd) at=0.99u
meas tran vgnd_end find v(vgnd) at=12u
let level10 = vgnd_before + 0.1*(vgnd_final - vgnd_before)
let level90 = vgnd_before + 0.9*(vgnd_final - vgnd_before)
let level_off = vgnd_final - 0.632*(vgnd_final - vgnd_end)
meas tran t10 when v(vgnd)=level10 rise=1 td=1u
meas tran t90 when v(vgnd)=level90 rise=1 td=1u
meas tran t_off when v(vgnd)=level_off fall=1 td=6u
let t_bias = t10 - 1.005u
let tau_vgnd = (t90 - t10)/ln(9)
let tau_vgnd_off = t_off - 6.005u
print vgnd_final vgnd_end t_bias tau_vgnd tau_vgnd_off
.endc
.end
"""
    log = run_deck(directory, "bias", text)
    values = {name: measured(log, name)
              for name in ("vgnd_final", "vgnd_end", "t_bias", "tau_vgnd", "tau_vgnd_off")}
    if not 0.1 < values["vgnd_final"] < 0.8 or min(values["t_bias"], values["tau_vgnd"]) <= 0:
        raise ModelError(f"bias start-up reads {values}")
    return values


def limiter_current(directory, header, netlist, vdd, drops):
    """Current that the limiter draws from its plate, against the output's
    distance from the plate, at three plate levels, with the bias on."""
    step = drops[1] - drops[0]
    text = preamble("Limiter current against its drop", header, netlist) + BIAS_ON + f"""
xlim p o il2 ib2 on on_b vdd 0 limiter
xota vdd 0 vgnd fol fol ib2 on on_b ota
cfol fol 0 {LOAD_F}
vplate p 0 {vdd / 2}
vdrop drop 0 0
eout o 0 vol = 'v(p) + v(drop)'
{CONTROL}dc vdrop {drops[0]:.4f} {drops[-1] + step / 2:.4f} {step:.4f} vplate {vdd / 2 - 0.5:.4f} {vdd / 2 + 0.5:.4f} 0.5
let plate_current = -i(vplate)
wrdata limiter.dat v(p) v(drop) plate_current
.endc
.end
"""
    run_deck(directory, "limiter", text)
    table = read_table(directory / "limiter.dat", ["v(p)", "v(drop)", "plate_current"])
    plates = np.unique(np.round(table["v(p)"], 6))
    if plates.size != 3 or table["plate_current"].size != 3 * len(drops):
        raise ModelError("the limiter sweep has the wrong number of points")
    return plates, table["plate_current"].reshape(3, len(drops))


def switch_resistance(directory, header, netlist, vdd, levels):
    """On-resistance of one transmission gate with 1 mV across it."""
    text = preamble("Transmission gate on-resistance", header, netlist) + f"""vsup vdd 0 {{vdd}}
vg g 0 {{vdd}}
vgb gb 0 0
xtg a b g gb vdd 0 tgate
va a 0 0.9
vab b a 1m
{CONTROL}dc va {levels[0]:.4f} {levels[-1] + 0.001:.4f} {levels[1] - levels[0]:.4f}
let ron = 1m/abs(i(vab))
wrdata ron.dat v(a) ron
.endc
.end
"""
    run_deck(directory, "ron", text)
    table = read_table(directory / "ron.dat", ["v(a)", "ron"])
    return table["v(a)"], table["ron"]


def plate_capacitance(directory, header, netlist, vdd):
    """Capacitance of an output plate with the main switch (eight
    transmission gates) open and the limiter on, from its admittance."""
    text = preamble("Output plate capacitance", header, netlist) + BIAS_ON + f"""
{main_switch("out", "p")}
xlim p out il2 ib2 on on_b vdd 0 limiter
xota vdd 0 vgnd fol fol ib2 on on_b ota
cfol fol 0 {LOAD_F}
vout out 0 {vdd / 2 + 0.5}
vp p 0 dc {vdd / 2 + 0.5} ac 1
{CONTROL}ac lin 1 1meg 1meg
let cplate = abs(imag(i(vp)))/(2*pi*1e6)
print cplate
.endc
.end
"""
    log = run_deck(directory, "plate", text)
    value = measured(log, "cplate")
    if not 0 < value < 1e-12:
        raise ModelError(f"plate capacitance reads {value:g} F")
    return value


def release_block(directory, header, netlist, vdd, vgnd, wires):
    """The output integrator alone through RELEASE: its OTA as a follower at
    vgnd with 10 pF, the held plate pair 0.5 V above mid-supply, then the
    follower opens, the virtual-ground switch closes and the limiter
    reconnects the plate. From the plate's first dip come the capacitance
    that the limiter's current sees and the share of a plate step that
    reaches the virtual ground, and from the output's rise its slope."""
    held = vdd / 2 + 0.5 - vgnd
    text = preamble("Output integrator through RELEASE", header, netlist) + BIAS_ON + f"""
xota vdd 0 vgnd a2 vout ib2 on on_b ota
cload vout 0 {LOAD_F}
xcap 0 0 cb_t cb_b 0 0 0 0 0 0 0 0 caparray
xhv cb_t a2 hv hv_b 0 holdswitch
vplate_meas cb_b plate_l 0
xlim plate_l vout il2 ib2 hl hl_b vdd 0 limiter
xfol vout a2 fol fol_b vdd 0 tgate
{main_switch("vout", "cb_b")}
cwire_plate cb_b 0 {wires["cb_b"]}
cwire_a a2 0 {wires["a2"]}
cwire_out vout 0 {wires["vout"]}
vfol fol 0 pwl(0 {{vdd}} 1u {{vdd}} 1.003u 0)
vfolb fol_b 0 pwl(0 0 1u 0 1.003u {{vdd}})
vhv hv 0 pwl(0 0 1.02u 0 1.023u {{vdd}})
vhvb hv_b 0 pwl(0 {{vdd}} 1.02u {{vdd}} 1.023u 0)
vhl hl 0 pwl(0 0 1.04u 0 1.043u {{vdd}})
vhlb hl_b 0 pwl(0 {{vdd}} 1.04u {{vdd}} 1.043u 0)
.ic v(cb_b)={vgnd + held:.4f} v(cb_t)={vgnd:.4f}
{CONTROL}tran 2n 3u
meas tran plate0 find v(cb_b) at=1.0u
meas tran a0 find v(a2) at=1.0u
meas tran a_low min v(a2) from=1.04u to=1.9u
meas tran t_low min_at v(a2) from=1.04u to=1.9u
meas tran plate_low find v(cb_b) at=t_low
meas tran charge integ i(vplate_meas) from=1.04u to=t_low
let c_release = charge/(plate0 - plate_low)
let k_release = (a0 - a_low)/(plate0 - plate_low)
meas tran t_from when v(vout)={vgnd + 0.3 * held:.4f} rise=1 td=1.04u
meas tran t_to when v(vout)={vgnd + 0.7 * held:.4f} rise=1 td=1.04u
let slew_release = {0.4 * held:.5f}/(t_to - t_from)
print c_release k_release slew_release
wrdata release.dat v(vout) v(a2) v(cb_b) i(vplate_meas)
.endc
.end
"""
    log = run_deck(directory, "release", text)
    values = {name: measured(log, name) for name in ("c_release", "k_release", "slew_release")}
    if (not 0 < values["c_release"] < 5e-12 or not 0.2 < values["k_release"] <= 1.0
            or not values["slew_release"] > 0):
        raise ModelError(f"the RELEASE block reads {values}")
    return values


def wire_loads(path=ROOT / "spice/biquad.spice"):
    """The estimated wire capacitors (cwire_NET) of the biquad composition."""
    loads = {}
    units = {"f": 1e-15, "p": 1e-12}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"cwire_(\w+)\s+\S+\s+\S+\s+([0-9.]+)([fp])\s*$", line)
        if match:
            loads[match.group(1)] = float(match.group(2)) * units[match.group(3)]
    for net in ("a1", "a2", "v1", "vout", "ca_b", "cb_b"):
        if net not in loads:
            raise ModelError(f"{path}: no wire load on {net}")
    return loads


# PARAMETERS

DROPS = np.round(np.arange(-0.6, 0.6001, 0.05), 4)


def characterise(directory, header, netlist, vdd):
    """Every model parameter from block simulations at this corner."""
    caps = capacitors(directory, header, netlist)
    out, vid = ota_transfer(directory, header, netlist, vdd)
    wires = wire_loads()
    cplate = plate_capacitance(directory, header, netlist, vdd)
    loads = {"int1": wires["v1"] + 2 * cplate,
             "int2": LOAD_F + wires["vout"] + caps["c2"] + caps["c4"]}
    speed = ota_speed(directory, header, netlist, vdd, loads)
    slew = ota_slew(directory, header, netlist, vdd, loads)
    bias = bias_wake(directory, header, netlist, vdd)
    release = release_block(directory, header, netlist, vdd, bias["vgnd_final"], wires)
    plates, currents = limiter_current(directory, header, netlist, vdd, DROPS)
    levels, ron = switch_resistance(directory, header, netlist, vdd, np.round(np.arange(0.1, vdd - 0.05, 0.1), 3))

    cin = speed["int2"]["cin"]
    cpar1 = cin + wires["a1"]
    cpar2 = cin + wires["a2"]
    # Feedback factor of each integrating phase
    beta1 = caps["ca"] / (caps["ca"] + caps["c1"] + caps["c2"] + cpar1)
    beta2 = (caps["cb"] + caps["c4"]) / (caps["cb"] + caps["c3"] + caps["c4"] + cpar2)
    omega1 = 2 * math.pi * speed["int1"]["fu"]
    omega2 = 2 * math.pi * speed["int2"]["fu"]
    params = dict(caps)
    params.update({
        "cpar1": cpar1, "cpar2": cpar2,
        "cout1": loads["int1"], "cout2": loads["int2"],
        "slew_up1": slew["int1"]["slew_up"], "slew_down1": slew["int1"]["slew_down"],
        "slew_up2": slew["int2"]["slew_up"], "slew_down2": slew["int2"]["slew_down"],
        "tau1": 1 / (beta1 * omega1), "tau2": 1 / (beta2 * omega2),
        "tau_follow1": 1 / omega1, "tau_follow2": 1 / omega2,
        "omega1": omega1, "omega2": omega2,
        "vgnd_on": bias["vgnd_final"], "vgnd_off": bias["vgnd_end"],
        "tau_vgnd": bias["tau_vgnd"], "tau_vgnd_off": bias["tau_vgnd_off"],
        "t_bias": bias["t_bias"],
        "r_tie": TIE_SERIES_OHM,
        # Both plates are alike, so the first integrator takes the output
        # integrator's figures.
        "c_release1": release["c_release"], "c_release2": release["c_release"],
        "k_release1": release["k_release"], "k_release2": release["k_release"],
        # The output's slope while the virtual ground is dipped, from 30 to 70 %
        # of its way to the plate
        "slew_release2": release["slew_release"],
        # A single non-dominant pole p2 leaves PM = 90 - atan(wu/p2).
        "tau_lag1": math.tan(math.radians(90 - speed["int1"]["pm"])) / omega1,
        "tau_lag2": math.tan(math.radians(90 - speed["int2"]["pm"])) / omega2,
    })
    tables = {"transfer": list(zip(out, vid)), "ron": list(zip(levels, ron)),
              "limiter_plate": list(plates), "limiter_drop": list(DROPS),
              "limiter_current": list(currents.ravel())}
    return params, tables


def write_params(path, params, tables, comment=None):
    lines = [f"# {comment}"] if comment else []
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    for name in ("transfer", "ron"):
        lines += [f"{name} {index} {x:.9e} {y:.9e}" for index, (x, y) in enumerate(tables[name])]
    for name in ("limiter_plate", "limiter_drop", "limiter_current"):
        lines += [f"{name} {index} {value:.9e}" for index, value in enumerate(tables[name])]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUNS

def compile_model(directory):
    binary = directory / "model.vvp"
    for source in SOURCES:
        if not source.exists():
            raise ModelError(f"{source}: missing")
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "model_tb",
                             "-o", str(binary)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return binary


def run_model(directory, binary, params_path, record, *arguments, vdd=1.8):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+vdd={vdd}",
                             f"+record={record}", *arguments], cwd=directory, capture_output=True, text=True)
    (directory / f"{Path(record).stem}.vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "fatal" in result.stderr.lower():
        raise ModelError(f"model run {record} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return directory / record


def read_readings(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read ({error})")
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise ModelError(f"{path}: {data.shape[0]} readings of {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 2]


def sine_figures(directory, binary, params_path, freq_hz, amplitude, cycles, settle_us, name, vdd=1.8):
    record = run_model(directory, binary, params_path, f"{name}.txt", f"+sine_hz={freq_hz}",
                       f"+amplitude={amplitude}", f"+cycles={cycles}", f"+settle_us={settle_us}", vdd=vdd)
    return read_readings(record)


def wake_figures(record):
    """The wake bench's figures of a record of vout, en and clk."""
    time, vectors = wake.read_wrdata(record, {"vout": "v(vout)", "en": "v(en)", "clk": "v(clk)"})
    return wake.measure(time, vectors["vout"], vectors["en"], vectors["clk"])


def model_wake(directory, binary, params_path, offset, name, vdd=1.8):
    return wake_figures(run_model(directory, binary, params_path, f"{name}.dat", "+wake",
                                  f"+offset={offset}", vdd=vdd))


# BENCHES

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    directory = Path(os.environ["SIGNOFF_DIR"])
    return (directory, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]))


def prepare_model(directory, header, netlist, vdd):
    """The parameter file from this corner's block simulations, and the compiled model."""
    params, tables = characterise(directory, header, netlist, vdd)
    params_path = directory / "model_params.txt"
    write_params(params_path, params, tables)
    return compile_model(directory), params_path


def model_bench(directory, header, netlist, vdd):
    binary, params_path = prepare_model(directory, header, netlist, vdd)
    time, vin, vout = sine_figures(directory, binary, params_path, 10e3, 0.2, 10, 300.0, "gain_10k", vdd)
    gain = spectrum.gain_db(time, vin, vout, 10e3)
    _, _, vout = sine_figures(directory, binary, params_path, 1e3, 0.5, 2, 300.0, "thd_1k", vdd)
    thd = spectrum.thd_dbc(vout, 2)
    print(f"gain_10k_db = {gain:.4f}")
    print(f"thd_dbc = {thd:.2f}")


def agreement_bench(directory, header, netlist, vdd):
    binary, params_path = prepare_model(directory, header, netlist, vdd)
    model = model_wake(directory, binary, params_path, 0.5, "wake_model", vdd)

    # The transistor wake: the wake bench's deck, rerun at the same corner
    deck = (f"Coquill wake, transistor part of the agreement bench\n.include {header}\n.include {netlist}\n"
            f".param vin_offset=0.5\n.control\nset datfile = wake_transistor.dat\n.endc\n"
            f".include {ROOT / 'benches/wake_macro.sp'}\n.end\n")
    run_deck(directory, "wake_transistor", deck)
    transistor = wake_figures(directory / "wake_transistor.dat")
    if not transistor["settled"]:
        print("agreement: the transistor output never settled, so its wake_us is the record's length",
              file=sys.stderr)
    error = wake_error_pct(model["wake_us"], transistor["wake_us"])
    print(f"wake_us_model = {model['wake_us']:.4f}")
    print(f"wake_us_transistor = {transistor['wake_us']:.4f}")
    print(f"wake_error_pct = {error:.3f}")


def wake_error_pct(model_us, transistor_us):
    """Magnitude of the model's wake-up time error against the transistors'."""
    if not transistor_us > 0 or not model_us > 0:
        raise ModelError(f"wake times must be positive ({model_us}, {transistor_us})")
    return 100 * abs(model_us - transistor_us) / transistor_us


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coquill.model",
                                     description="Block simulations at signoff's corner, then the real-number model.")
    parser.add_argument("bench", choices=("model", "agreement"))
    options = parser.parse_args(argv)
    try:
        if shutil.which("ngspice") is None or shutil.which("iverilog") is None:
            raise ModelError("ngspice and iverilog must be on PATH")
        directory, header, netlist, vdd = environment()
        if options.bench == "model":
            model_bench(directory, header, netlist, vdd)
        else:
            agreement_bench(directory, header, netlist, vdd)
    except (ModelError, wake.WakeError, spectrum.SpectrumError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
