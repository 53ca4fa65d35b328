import cmath
import itertools
import math
from dataclasses import dataclass

CLOCK_HZ = 500e3
CORNER_HZ = 10e3
TARGET_DB = -3.0
WINDOW_DB = 0.2
UNIT_F = 150e-15

# Butterworth poles have Q = 1/sqrt(2). The window keeps the passband flat, because
# the gain window alone admits droopy pairs with fewer units.
Q_NOMINAL = 1 / math.sqrt(2)
Q_TOLERANCE = 0.03


@dataclass(frozen=True)
class Units:
    ca: int
    cb: int
    c1: int
    c2: int
    c3: int
    c4: int

    @property
    def total(self):
        return self.ca + self.cb + self.c1 + self.c2 + self.c3 + self.c4


WORKING_SET = Units(ca=15, cb=15, c1=1, c2=1, c3=4, c4=3)


def _z(freq_hz, clock_hz=CLOCK_HZ):
    return cmath.exp(2j * math.pi * freq_hz / clock_hz)


def denominator(units):
    """Coefficients (z^2, z, 1) of the denominator of H(z)."""
    u = units
    return (u.ca * (u.cb + u.c4), -(u.ca * (2 * u.cb + u.c4) - u.c2 * u.c3), u.ca * u.cb)


def output_response(units, freq_hz, clock_hz=CLOCK_HZ):
    """H(z) = C1 C3 z^2 / (CA (CB + C4) z^2 - (CA (2 CB + C4) - C2 C3) z + CA CB)."""
    z = _z(freq_hz, clock_hz)
    a2, a1, a0 = denominator(units)
    return units.c1 * units.c3 * z * z / (a2 * z * z + a1 * z + a0)


def first_response(units, freq_hz, clock_hz=CLOCK_HZ):
    """X1/Xin = -(CB (1 - z^-1) + C4) / C3 * H(z)."""
    z = _z(freq_hz, clock_hz)
    u = units
    return -(u.cb * (1 - 1 / z) + u.c4) / u.c3 * output_response(units, freq_hz, clock_hz)


def db(value):
    return 20 * math.log10(abs(value))


def poles(units, clock_hz=CLOCK_HZ):
    """Pole frequency (Hz) and Q of the s-plane pair mapped by z = exp(sT)."""
    a2, a1, a0 = denominator(units)
    root = cmath.sqrt(a1 * a1 - 4 * a2 * a0)
    z_pole = (-a1 + root) / (2 * a2)
    if abs(z_pole) >= 1:
        raise ValueError(f"unstable poles for {units}")
    s_pole = cmath.log(z_pole) * clock_hz
    omega = abs(s_pole)
    if s_pole.imag == 0:
        other = cmath.log((-a1 - root) / (2 * a2)) * clock_hz
        omega = math.sqrt(abs(s_pole * other))
        q = omega / abs(s_pole.real + other.real)
    else:
        q = omega / (-2 * s_pole.real)
    return omega / (2 * math.pi), q


def peak(response, units, clock_hz=CLOCK_HZ, points=400):
    """Largest magnitude from DC to half the clock, on a log grid."""
    low, high = 1.0, clock_hz / 2
    best = abs(response(units, 0.0, clock_hz))
    for k in range(points + 1):
        freq = low * (high / low) ** (k / points)
        best = max(best, abs(response(units, freq, clock_hz)))
    return best


@dataclass(frozen=True)
class Figures:
    units: Units
    f0_hz: float
    q: float
    gain_db: float
    peak_out: float
    peak_first: float

    @property
    def meets(self):
        return (
            abs(self.gain_db - TARGET_DB) <= WINDOW_DB
            and self.peak_first <= self.peak_out
            and abs(self.q - Q_NOMINAL) <= Q_TOLERANCE * Q_NOMINAL
        )


def figures(units, clock_hz=CLOCK_HZ, corner_hz=CORNER_HZ):
    f0, q = poles(units, clock_hz)
    return Figures(
        units=units,
        f0_hz=f0,
        q=q,
        gain_db=db(output_response(units, corner_hz, clock_hz)),
        peak_out=peak(output_response, units, clock_hz),
        peak_first=peak(first_response, units, clock_hz),
    )


def candidates(integrator=range(4, 31), input_units=range(1, 4), coupling=range(1, 13), damping=range(1, 13), equal=True):
    """Unit sets with DC gain 1 (C1 = C2), in order of total units.

    With equal=True both integrating capacitors have the same count.
    """
    sets = []
    for ca, cb, c1, c3, c4 in itertools.product(integrator, integrator, input_units, coupling, damping):
        if equal and ca != cb:
            continue
        sets.append(Units(ca, cb, c1, c1, c3, c4))
    sets.sort(key=lambda u: (u.total, u.ca + u.cb, u.c3, u.c4, u.ca))
    return sets


def choose(sets=None, clock_hz=CLOCK_HZ, corner_hz=CORNER_HZ):
    """Fewest units that meet the gain window, the Q window and the first-integrator peak.

    Among sets of the same total, the one closest to the target gain wins.
    """
    sets = candidates() if sets is None else sorted(sets, key=lambda units: units.total)
    best = None
    for units in sets:
        if best is not None and units.total > best.units.total:
            break
        a2, a1, a0 = denominator(units)
        if a1 * a1 - 4 * a2 * a0 >= 0:
            continue
        gain = db(output_response(units, corner_hz, clock_hz))
        if abs(gain - TARGET_DB) > WINDOW_DB:
            continue
        result = figures(units, clock_hz, corner_hz)
        if not result.meets:
            continue
        if best is None or abs(result.gain_db - TARGET_DB) < abs(best.gain_db - TARGET_DB):
            best = result
    if best is None:
        raise ValueError("no unit set meets the gain, Q and swing windows")
    return best
