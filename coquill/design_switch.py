from dataclasses import dataclass

from coquill import design_spice
from coquill.design_spice import DesignError

BOUND_OHM = 200e3
SWING = 0.5
STEPS = 40
DROP = 0.01  # V across the switch while its resistance is read


@dataclass
class Point:
    volts: float
    ohms: float


def sweep_deck(corner, subckt, steps=STEPS):
    """Resistance of one closed tgate unit from vcm - 0.5 V to vcm + 0.5 V."""
    vcm = corner.vdd / 2
    prints = []
    for k in range(steps + 1):
        level = vcm - SWING + 2 * SWING * k / steps
        prints += [f"alter va dc={level:.6f}", "op", f"let ohms_{k} = {DROP}/abs(i(vdrop))", f"print ohms_{k}"]
    return "\n".join([
        "tgate on-resistance across the signal range",
        design_spice.model_header(corner),
        subckt,
        "vdd vdd 0 {vdd}",
        "vg g 0 {vdd}",
        "vgb g_b 0 0",
        f"va a 0 dc {vcm}",
        "ecopy copy 0 a 0 1",
        f"vdrop copy b dc {DROP}",
        "xdut a b g g_b vdd 0 tgate",
        ".control",
        *prints,
        ".endc",
        ".end",
        "",
    ])


def read_sweep(output, corner, steps=STEPS):
    vcm = corner.vdd / 2
    values = design_spice.parse_values(output, [f"ohms_{k}" for k in range(steps + 1)])
    points = []
    for k in range(steps + 1):
        ohms = values[f"ohms_{k}"]
        if not ohms > 0:
            raise DesignError(f"non-positive resistance {ohms} at step {k}")
        points.append(Point(vcm - SWING + 2 * SWING * k / steps, ohms))
    return points


def worst(points):
    """The point with the highest resistance; the first one on a tie."""
    if not points:
        raise DesignError("no resistance points")
    best = points[0]
    for point in points[1:]:
        if point.ohms > best.ohms:
            best = point
    return best


def analyse(corner_name, netlist_path, keep=None):
    corner = design_spice.corner(corner_name)
    subckt = design_spice.read_subckt(netlist_path)
    output = design_spice.run(sweep_deck(corner, subckt), keep=keep)
    points = read_sweep(output, corner)
    return corner, points, worst(points)
