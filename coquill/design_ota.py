import cmath
import math
import re
from dataclasses import dataclass, field

from coquill import design_spice
from coquill.design_spice import DesignError
from coquill import ztransfer

# ROLES IN THE SCHEMATIC
PAIR = "M1"            # input device at inp
PAIR_INVERTING = "M2"  # input device at inm
STAGE2 = "MS2"
STAGE3 = "MS3"
MIRROR3 = "MM3"
OUTPUT3 = "MO3"
FEEDFORWARD = "MF"
MILLER_CAP = "CC"
MILLER_RES = "RC"
STAGE1_NET = "o1"
STAGE2_NET = "o2"
INPUT_NET = "inm"
MIRROR_INPUT = "MP1"   # gate at the mirror node, its diode through MPC1
MIRROR_NET = "m"
FOLD_DIRECT = "f2"     # fold node that feeds o1 through MC2
FOLD_MIRRORED = "f1"   # fold node that feeds the mirror through MC1
MIRROR_OUTPUT = "pc2"  # cascode source between MP2 and MPC2

MOS_VALUES = (
    "gm", "gds", "gmbs", "id",
    "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb",
    "csg", "csd", "css", "csb", "cbg", "cbd", "cbs", "cbb",
    "capbd", "capbs", "cgso", "cgdo", "cgbo",
)
TERMINALS = ("d", "g", "s", "b")

# LOADS
# Output parasitics of each case (switch junctions, plate and route capacitance)
# come on top of the capacitor network and the ADC.
FIRST_OUTPUT_F = 0.6e-12
SECOND_OUTPUT_F = 0.5e-12
ADC_F = 10e-12
FOLLOWER_SMALL_F = 0.3e-12
VGND = 0.35


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    value: float = 0.0  # capacitors only

    @property
    def is_mos(self):
        return "fet" in self.model


def parse_netlist(text):
    """Devices of the first subcircuit: kit MOS, resistors, MIM and plain capacitors."""
    joined = re.sub(r"\n\+", " ", text)
    devices = {}
    inside = False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            break
        if not inside or head.startswith("*"):
            continue
        if head.startswith("x"):
            models = [k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
            if not models:
                raise DesignError(f"no kit model on line: {line}")
            k = models[0]
            devices[words[0][1:].upper()] = Device(words[0][1:].upper(), words[k][len("sky130_fd_pr__"):], tuple(words[1:k]))
        elif head.startswith("c"):
            if len(words) < 4:
                raise DesignError(f"short capacitor line: {line}")
            devices[words[0].upper()] = Device(words[0].upper(), "capacitor", tuple(words[1:3]), spice_number(words[3]))
    if not devices:
        raise DesignError("no devices found in the netlist")
    return devices


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word.lower())
    if not match:
        raise DesignError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def probe(device, value):
    return f"@m.xdut.x{device.name.lower()}.msky130_fd_pr__{device.model}[{value}]"


def op_deck(corner, subckt, devices):
    """Operating point in the second integrator's DC condition (out at vcm, inm at vgnd)."""
    prints = []
    for device in devices.values():
        if device.is_mos:
            prints.append("print " + " ".join(probe(device, v) for v in MOS_VALUES))
    res = f"@r.xdut.x{MILLER_RES.lower()}"
    return "\n".join([
        "OTA operating point for the sizing relations",
        design_spice.model_header(corner),
        subckt,
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "venb en_b 0 0",
        f"vgnd inp 0 {VGND}",
        "iib ib 0 5u",
        "xdut vdd 0 inp inm out ib en en_b ota",
        f"bdc dc 0 v = v(out) - ({{vdd}}/2 - {VGND})",
        "rdc dc inm 1",
        ".control",
        "op",
        "print v(out) v(inm)",
        *prints,
        f"print {res}.rhead[resistance] {res}.rbody[resistance]",
        f"print @c.xdut.x{MILLER_CAP.lower()}.c1[capacitance]",
        ".endc",
        ".end",
        "",
    ])


def read_op(output, devices):
    names = ["v(out)", "v(inm)"]
    for device in devices.values():
        if device.is_mos:
            names += [probe(device, v) for v in MOS_VALUES]
    res = f"@r.xdut.x{MILLER_RES.lower()}"
    cap = f"@c.xdut.x{MILLER_CAP.lower()}.c1[capacitance]"
    names += [f"{res}.rhead[resistance]", f"{res}.rbody[resistance]", cap]
    raw = design_spice.parse_values(output, names)
    data = {}
    for device in devices.values():
        if device.is_mos:
            data[device.name] = {v: raw[probe(device, v)] for v in MOS_VALUES}
    return {
        "mos": data,
        "rc": raw[f"{res}.rhead[resistance]"] + raw[f"{res}.rbody[resistance]"],
        "cc": raw[cap],
        "out": raw["v(out)"],
        "inm": raw["v(inm)"],
    }


def node_capacitance(devices, mos, net):
    """Capacitance from one net to AC ground with every other net held.

    The intrinsic part sums the charge derivatives dQi/dVj over the terminals on
    the net, so a diode-connected device counts its gate-drain coupling once.
    Overlap and junction capacitances count where exactly one end is on the net.
    """
    total = 0.0
    for device in devices.values():
        if device.model == "capacitor":
            if net in device.nets and device.nets[0] != device.nets[1]:
                total += device.value
            continue
        if not device.is_mos or net not in device.nets:
            continue
        values = mos[device.name]
        on = {t for t, n in zip(TERMINALS, device.nets) if n == net}
        for i in on:
            for j in on:
                total += values["c" + i + j]
        for a, b, name in (("g", "s", "cgso"), ("g", "d", "cgdo"), ("g", "b", "cgbo"), ("b", "d", "capbd"), ("b", "s", "capbs")):
            if (a in on) != (b in on):
                total += values[name]
    return total


def node_conductance(devices, mos, net):
    """Small-signal conductance at a net: drains (diodes with their gm) and cascode sources."""
    total = 0.0
    for device in devices.values():
        if not device.is_mos:
            continue
        d, g, s, b = device.nets
        values = mos[device.name]
        if d == net and s != net:
            total += values["gds"]
            if g == net:
                total += values["gm"]
        elif s == net and d != net:
            total += values["gm"] + values["gmbs"] + values["gds"]
    if total <= 0:
        raise DesignError(f"no conductance at {net}")
    return total


# RELATIONS
def gbw_hz(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def phase_margin_deg(gm1, gm2, gm3, cc, co2, cl, ro2):
    """tan(PM - atan(gm1/gm3)) = (gm2 gm3 Cc^2 - gm1^2 Co2 CL) Ro2 / (gm1 Cc CL)."""
    ratio = (gm2 * gm3 * cc * cc - gm1 * gm1 * co2 * cl) * ro2 / (gm1 * cc * cl)
    return math.degrees(math.atan(gm1 / gm3) + math.atan(ratio))


def bound_hz(co2, ro2):
    """The stability bound GBW < 1/(Co2 Ro2), as a frequency."""
    return 1 / (2 * math.pi * co2 * ro2)


def damping(gm2, gm3, co2, cl, ro2):
    """zeta = sqrt(CL/(gm2 gm3 Co2)) / (2 Ro2)."""
    return math.sqrt(cl / (gm2 * gm3 * co2)) / (2 * ro2)


# LOOP GAIN WITH THE STAGE-1 POLES
def loop_factors(stage, beta, cl, omega):
    """The factors of T(j omega), from the reference's transfer function (1) with gmf Rc left free.

    The numerator keeps the s^2 term that gmf Rc = 1 removes, and the pole at
    Co1 Rc stays. The folded cascode splits the signal current in two halves:
    one reaches o1 through the fold node f2, the other through f1, the mirror
    node and the mirror's cascode node, so the mirror path is a doublet.
    Returns the integrator term and the factors that multiply it.
    """
    s = 1j * omega
    g = stage
    product = g.gm2 * g.gm3
    b1 = g.cc * g.rc + g.cc * (g.gmf * g.rc - 1) / (product * g.ro2)
    b2 = (g.gmf * g.rc - 1) * g.cc * g.co2 / product
    a1 = cl / (product * g.ro2)
    a2 = g.co2 * cl / product
    direct = 0.5 / (1 + s / g.pole_direct)
    mirrored = 0.5 / ((1 + s / g.pole_fold) * (1 + s / g.pole_mirror) * (1 + s / g.pole_cascode))
    integrator = beta * g.gm1 / (s * g.cc)
    return integrator, [1 + s * b1 + s * s * b2, 1 / (1 + s * a1 + s * s * a2), 1 / (1 + s * g.co1 * g.rc), direct + mirrored]


def loop_gain(stage, beta, cl, omega):
    integrator, factors = loop_factors(stage, beta, cl, omega)
    return integrator * math.prod(factors)


def loop_phase_deg(stage, beta, cl, omega):
    """Phase of T summed factor by factor, so that it never wraps."""
    _, factors = loop_factors(stage, beta, cl, omega)
    return -90.0 + sum(math.degrees(cmath.phase(factor)) for factor in factors)


def crossing(stage, beta, cl, low=1e3, high=1e13):
    """Unity-gain angular frequency of T, by bisection on log frequency."""
    if not abs(loop_gain(stage, beta, cl, low)) > 1 > abs(loop_gain(stage, beta, cl, high)):
        raise DesignError(f"|T| does not fall through 1 between {low:g} and {high:g} rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(stage, beta, cl, middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def margin_with_poles(stage, beta, cl):
    """(unity-gain frequency in Hz, phase margin in deg) of T with the stage-1 poles."""
    omega = crossing(stage, beta, cl)
    return omega / (2 * math.pi), 180.0 + loop_phase_deg(stage, beta, cl, omega)


@dataclass
class Case:
    name: str
    feedback: float   # F, from the output to inm
    shunt: float      # F, from inm to AC ground, without the OTA input
    output: float     # F, at the output
    beta: float = 0.0
    load: float = 0.0
    relation: float = 0.0      # deg, the reference's relation (3)
    phase_margin: float = 0.0  # deg, loop_gain with the stage-1 poles
    ugf_hz: float = 0.0
    zeta: float = 0.0
    extras: dict = field(default_factory=dict)


def cases(units=ztransfer.WORKING_SET, unit_f=ztransfer.UNIT_F):
    """Feedback networks of both integrating phases and both wake-up followers.

    In phase 1 the first OTA integrates on CA with C1 and C2 on its input. In
    phase 2 the second integrates on CB and C4 (whose bottom plate is on vout)
    with C3 on its input. A follower has no network.
    """
    u = units
    return [
        Case("integrator1", u.ca * unit_f, (u.c1 + u.c2) * unit_f, FIRST_OUTPUT_F),
        Case("integrator2", (u.cb + u.c4) * unit_f, u.c3 * unit_f, ADC_F + SECOND_OUTPUT_F),
        Case("follower1", math.inf, 0.0, FOLLOWER_SMALL_F),
        Case("follower2", math.inf, 0.0, ADC_F),
    ]


def load_case(case, cin):
    """Feedback factor and the load that the output drives.

    The load is the output capacitance plus the feedback capacitor in series with
    everything on inm, the OTA's own input capacitance included.
    """
    if math.isinf(case.feedback):
        case.beta = 1.0
        case.load = case.output
    else:
        rest = case.shunt + cin
        case.beta = case.feedback / (case.feedback + rest)
        case.load = case.output + case.feedback * rest / (case.feedback + rest)
    return case


def worst(items, key):
    """The item with the smallest key; the first one on a tie."""
    if not items:
        raise DesignError("no cases to compare")
    best = items[0]
    for item in items[1:]:
        if key(item) < key(best):
            best = item
    return best


@dataclass
class Stages:
    gm1: float
    gm2: float
    gm3: float
    gmf: float
    ro2: float
    co2: float
    cc: float
    rc: float
    cin: float
    co1: float = 0.0
    pole_direct: float = math.inf   # rad/s, each pole of the stage-1 paths
    pole_fold: float = math.inf
    pole_mirror: float = math.inf
    pole_cascode: float = math.inf


def pole(devices, mos, net, conductance=None):
    """Pole of a node in rad/s, from its own conductance unless one is given."""
    capacitance = node_capacitance(devices, mos, net)
    if capacitance <= 0:
        raise DesignError(f"no capacitance at {net}")
    if conductance is None:
        conductance = node_conductance(devices, mos, net)
    return conductance / capacitance


def stages(devices, op):
    mos = op["mos"]
    for name in (PAIR, STAGE2, STAGE3, MIRROR3, OUTPUT3, FEEDFORWARD):
        if name not in mos:
            raise DesignError(f"device {name} missing from the OTA netlist")
    mirror = mos[OUTPUT3]["gm"] / mos[MIRROR3]["gm"]
    return Stages(
        gm1=mos[PAIR]["gm"],
        gm2=mos[STAGE2]["gm"],
        gm3=mos[STAGE3]["gm"] * mirror,
        gmf=mos[FEEDFORWARD]["gm"],
        ro2=1 / node_conductance(devices, mos, STAGE2_NET),
        co2=node_capacitance(devices, mos, STAGE2_NET),
        cc=op["cc"],
        rc=op["rc"],
        cin=node_capacitance(devices, mos, INPUT_NET),
    )


def add_stage1_poles(stage, devices, op):
    """The fold, mirror and cascode poles, and the capacitance at o1."""
    mos = op["mos"]
    if MIRROR_INPUT not in mos:
        raise DesignError(f"device {MIRROR_INPUT} missing from the OTA netlist")
    stage.co1 = node_capacitance(devices, mos, STAGE1_NET)
    stage.pole_direct = pole(devices, mos, FOLD_DIRECT)
    stage.pole_fold = pole(devices, mos, FOLD_MIRRORED)
    # MP1 holds the mirror node through its cascode, so its gm sets the pole
    # although it is not wired as a diode.
    stage.pole_mirror = pole(devices, mos, MIRROR_NET, mos[MIRROR_INPUT]["gm"])
    stage.pole_cascode = pole(devices, mos, MIRROR_OUTPUT)
    return stage


def evaluate(stage, items):
    """Each case with the loop's transconductance scaled by its feedback factor."""
    for case in items:
        load_case(case, stage.cin)
        gm1 = case.beta * stage.gm1
        case.relation = phase_margin_deg(gm1, stage.gm2, stage.gm3, stage.cc, stage.co2, case.load, stage.ro2)
        case.ugf_hz, case.phase_margin = margin_with_poles(stage, case.beta, case.load)
        case.zeta = damping(stage.gm2, stage.gm3, stage.co2, case.load, stage.ro2)
    return items


# BENCH FIGURES
BENCH_ROWS = {"integrator1": "pm_integrator1", "integrator2": "pm_integrator2",
              "follower1": "pm_follower1", "follower2": "pm_follower2"}


def bench_margins(path, corner_name):
    """Phase margins of the loop bench at one corner, from the values.csv that signoff sim writes."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise DesignError(f"{path} has no header row,where,value")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise DesignError(f"{path}:{number}: short line")
        if fields[1] != corner_name or fields[0] not in BENCH_ROWS.values():
            continue
        try:
            value = float(fields[2])
        except ValueError:
            raise DesignError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DesignError(f"{path}:{number}: {fields[0]} is not finite")
        found[fields[0]] = value
    missing = [row for row in BENCH_ROWS.values() if row not in found]
    if missing:
        raise DesignError(f"{path} has no {', '.join(missing)} at {corner_name}")
    return {case: found[row] for case, row in BENCH_ROWS.items()}


def largest_difference(items, bench, margin=lambda case: case.phase_margin):
    """(case, its margin minus the bench's) of the case where they differ most."""
    if not items:
        raise DesignError("no cases to compare")
    missing = [case.name for case in items if case.name not in bench]
    if missing:
        raise DesignError(f"the loop bench has no margin of {', '.join(missing)}")
    return max(((case, margin(case) - bench[case.name]) for case in items), key=lambda pair: abs(pair[1]))


def analyse(corner_name, netlist_path, units=ztransfer.WORKING_SET, keep=None):
    corner = design_spice.corner(corner_name)
    subckt = design_spice.read_subckt(netlist_path)
    devices = parse_netlist(subckt)
    output = design_spice.run(op_deck(corner, subckt, devices), keep=keep)
    op = read_op(output, devices)
    stage = add_stage1_poles(stages(devices, op), devices, op)
    return corner, op, stage, evaluate(stage, cases(units))
