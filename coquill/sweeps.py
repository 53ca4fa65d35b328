import argparse
import csv
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from coquill import model, ztransfer

CLOCK_HZ = ztransfer.CLOCK_HZ
PERIOD_S = 1 / CLOCK_HZ
BOLTZMANN = 1.380649e-23
AMPLITUDE = 0.2          # V, the filter bench's input level
RESIDUE = 1e-5           # start transient left in the record, against the input amplitude
MIN_READINGS = 200
SNAP = 2e-3              # largest relative move of a requested frequency onto a coherent one
ALIAS_HZ = (490e3, 495e3, 499e3, 501e3, 505e3, 510e3)
CSV_FIELDS = ("kind", "freq_hz", "output_hz", "cycles", "readings", "gain_db", "phase_deg", "ideal_db")


class SweepError(Exception):
    pass


# PARAMETER FILE

def read_params(path):
    """Scalar lines (name value) of a model parameter file. Table and comment
    lines are skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")
    params = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 or fields[0].startswith("#"):
            continue
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise SweepError(f"{path}:{number}: {fields[0]} is not a number")
    missing = [name for name in ("ca", "cb", "c1", "c2", "c3", "c4", "cpar1", "cpar2", "cout1", "cout2")
               if name not in params]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return params


# COHERENT RECORDS

def coherent_record(freq_hz, min_readings=MIN_READINGS, clock_hz=CLOCK_HZ, snap=SNAP):
    """Cycles, readings and frequency of the shortest record of at least
    min_readings readings and one cycle that holds a whole number of cycles,
    with the frequency moved by at most `snap` of itself."""
    if not 0 < freq_hz <= clock_hz / 2:
        raise SweepError(f"{freq_hz} Hz is not between DC and half the clock")
    first = max(min_readings, math.ceil(clock_hz / freq_hz - 1e-9))
    best = None
    for readings in range(first, 4 * first + 1):
        cycles = max(1, round(freq_hz * readings / clock_hz))
        if 2 * cycles > readings:
            continue
        actual = cycles * clock_hz / readings
        error = abs(actual - freq_hz) / freq_hz
        if best is None or error < best[3]:
            best = (cycles, readings, actual, error)
        if error <= snap:
            break
    return best[:3]


def phasor(time, signal, freq_hz):
    """Complex amplitude at freq_hz of evenly spaced readings that span a whole
    number of its cycles. At half the reading rate only the part in phase
    with the readings is seen."""
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError):
        raise SweepError("a reading is not a number")
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise SweepError("times and readings must be two sequences of equal length, at least 4")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise SweepError("a reading is not finite")
    # Recorded times carry seven digits, so the readings are put back on a
    # uniform grid once their spacing and cycle count are close enough.
    size = time.size
    step = (time[-1] - time[0]) / (size - 1)
    if not step > 0 or np.abs(np.diff(time) - step).max() > 1e-2 * step:
        raise SweepError("readings must be evenly spaced in rising time")
    span = freq_hz * step * size
    cycles = round(span)
    if not freq_hz > 0 or cycles < 1 or abs(span - cycles) > 1e-3:
        raise SweepError(f"the record does not hold a whole number of cycles of {freq_hz} Hz")
    if 2 * cycles > size:
        raise SweepError(f"{freq_hz} Hz is above half the reading rate")
    weight = (1 if 2 * cycles == size else 2) / size
    angle = 2 * math.pi * (freq_hz * time[0] + cycles * np.arange(size) / size)
    return weight * np.sum(signal * np.exp(-1j * angle))


def response_gain(time, vin, vout, freq_hz):
    """Complex gain of vout over vin at freq_hz, both read at the same instants."""
    source = phasor(time, vin, freq_hz)
    if abs(source) == 0:
        raise SweepError("the input has no component at the frequency")
    return phasor(time, vout, freq_hz) / source


def crossing(freqs, gains_db, level=-3.0):
    """First frequency at which the gain falls through `level`, straight
    between the points on a log frequency scale."""
    freqs = np.asarray(freqs, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if freqs.size < 2 or freqs.shape != gains_db.shape or (np.diff(freqs) <= 0).any():
        raise SweepError("the points must rise in frequency, at least two")
    for index in range(freqs.size - 1):
        high, low = gains_db[index], gains_db[index + 1]
        if high >= level > low:
            share = (high - level) / (high - low)
            return math.exp(math.log(freqs[index]) + share * math.log(freqs[index + 1] / freqs[index]))
    raise SweepError(f"the gain never falls through {level} dB")


# SWITCHED-CAPACITOR NETWORK
# The model's charge equations with ideal OTAs, plus the noise inputs. Each
# period is phase 2 (ending at the rising clock edge) then phase 1 (ending at
# the falling edge, where the ADC reads vout). Voltages are small signals
# against vcm. A sampled input is a voltage error frozen on capacitors as
# their switches open: across C1 and C2 (charge1) or C3 and C4 (charge2),
# weighted by their sizes, as they leave the virtual ground, on C1 or C3 and
# C4 as they are reset, on C2 as it takes the output, and the ADC's reading.
# The ota and vgnd inputs move a virtual ground or vgnd itself.
INPUTS = ("vin", "reset1", "sample2", "charge1", "reset34", "charge2", "reading",
          "ota1_integrate", "ota1_hold", "ota2_integrate", "ota2_hold", "vgnd_rise", "vgnd_fall")
STATES = ("q1", "a1", "q2", "a2", "c2_held", "c1_reset", "c34_reset", "reading")
RISING = ("reset1", "sample2", "charge2", "ota1_hold", "ota2_integrate", "vgnd_rise")


class Network:
    def __init__(self, ca, cb, c1, c2, c3, c4, cpar1=0.0, cpar2=0.0):
        self.ca, self.cb, self.c1, self.c2, self.c3, self.c4 = ca, cb, c1, c2, c3, c4
        self.cpar1, self.cpar2 = cpar1, cpar2
        size = len(STATES)
        self.a = np.column_stack([self.period(np.eye(size)[i], np.zeros(len(INPUTS))) for i in range(size)])
        self.b = np.column_stack([self.period(np.zeros(size), np.eye(len(INPUTS))[k]) for k in range(len(INPUTS))])
        self.c = np.zeros(size)
        self.c[[STATES.index("q2"), STATES.index("a2"), STATES.index("reading")]] = 1.0
        radius = max(abs(np.linalg.eigvals(self.a)))
        if radius >= 1:
            raise SweepError(f"the network is unstable (pole radius {radius:.4f})")
        self.radius = radius

    @classmethod
    def from_params(cls, params):
        return cls(*(params[name] for name in ("ca", "cb", "c1", "c2", "c3", "c4", "cpar1", "cpar2")))

    def period(self, state, inputs):
        q1, a1, q2, a2, c2_held, c1_reset, c34_reset, _ = state
        source = dict(zip(INPUTS, inputs))

        # phase 2 ends: OTA1 holds, OTA2 integrates C3 and C4
        vgnd = source["vgnd_rise"]
        a1_new = vgnd + source["ota1_hold"]
        q1 += self.cpar1 * (a1_new - a1) / self.ca
        a1 = a1_new
        v1 = a1 + q1
        a2_new = vgnd + source["ota2_integrate"]
        q2 = (self.cb * q2 + self.cpar2 * (a2_new - a2) + self.c3 * (a2_new - v1 - c34_reset)
              - self.c4 * c34_reset) / (self.cb + self.c4)
        q2 += (self.c3 + self.c4) * source["charge2"] / self.cb
        a2 = a2_new
        c2_held = a2 + q2 - vgnd + source["sample2"]
        c1_reset = vgnd + source["reset1"]

        # phase 1 ends: OTA1 integrates C1 and C2, OTA2 holds
        vgnd = source["vgnd_fall"]
        a1_new = vgnd + source["ota1_integrate"]
        q1 += (self.cpar1 * (a1_new - a1) + self.c1 * (a1_new - source["vin"] - c1_reset)
               + self.c2 * (a1_new + c2_held) + (self.c1 + self.c2) * source["charge1"]) / self.ca
        a1 = a1_new
        a2_new = vgnd + source["ota2_hold"]
        q2 += self.cpar2 * (a2_new - a2) / self.cb
        a2 = a2_new
        c34_reset = vgnd + source["reset34"]
        return np.array([q1, a1, q2, a2, c2_held, c1_reset, c34_reset, source["reading"]])

    def transfer(self, weights, freqs_hz):
        """Output phasor at each frequency for a sine that reaches the inputs
        with the given weights, each input taken at its own edge. Phases are
        referred to the falling edge."""
        freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
        omega = 2 * math.pi * freqs
        drive = np.zeros((freqs.size, len(INPUTS)), dtype=complex)
        for name, weight in weights.items():
            delay = PERIOD_S / 2 if name in RISING else 0.0
            drive[:, INPUTS.index(name)] = weight * np.exp(-1j * omega * delay)
        back = np.exp(-1j * omega * PERIOD_S)
        matrix = np.eye(len(STATES))[None] - self.a[None] * back[:, None, None]
        state = np.linalg.solve(matrix, (drive @ self.b.T)[..., None])[..., 0]
        return state @ self.c

    def white_gain(self, name, other=None, periods=20000):
        """Output variance for a unit-variance sample at one input every
        period, or with `other` the output covariance of two inputs that
        carry the same unit sample."""
        first = self.b[:, INPUTS.index(name)].copy()
        second = self.b[:, INPUTS.index(other or name)].copy()
        total = 0.0
        for _ in range(periods):
            total += float(self.c @ first) * float(self.c @ second)
            first, second = self.a @ first, self.a @ second
            if max(np.abs(first).max(), np.abs(second).max()) < 1e-12:
                break
        return total

    def settle_periods(self, residue=RESIDUE):
        return math.ceil(math.log(residue) / math.log(self.radius))


def ideal_units(params):
    """The parameter file's capacitors as a ztransfer unit set, in units of C1."""
    unit = params["c1"]
    return ztransfer.Units(*(params[name] / unit for name in ("ca", "cb", "c1", "c2", "c3", "c4")))


def ideal_db(units, freq_hz):
    return ztransfer.db(ztransfer.output_response(units, freq_hz))


def ideal_corner_hz(units, level=-3.0):
    low, high = 1e3, CLOCK_HZ / 2
    if not ideal_db(units, low) > level > ideal_db(units, high):
        raise SweepError("the ideal response does not cross the level")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ideal_db(units, middle) > level else (low, middle)
    return math.sqrt(low * high)


# MODEL SWEEPS

class Runner:
    def __init__(self, directory, params_path, settle_us, vdd):
        self.directory = Path(directory).resolve()
        self.directory.mkdir(parents=True, exist_ok=True)
        self.params_path = Path(params_path).resolve()
        self.settle_us = settle_us
        self.vdd = vdd
        self.binary = model.compile_model(self.directory)
        self.count = 0

    def record(self, freq_hz, cycles, readings, settle_us=None):
        self.count += 1
        name = f"run{self.count:03d}"
        time_s, vin, vout = model.sine_figures(self.directory, self.binary, self.params_path, repr(freq_hz), AMPLITUDE,
                                               cycles, settle_us or self.settle_us, name, vdd=self.vdd)
        if time_s.size != readings:
            raise SweepError(f"{name}: {time_s.size} readings where {readings} were asked for")
        return time_s, vin, vout


def response_point(runner, units, target_hz, min_readings=MIN_READINGS, settle_us=None, snap=SNAP):
    cycles, readings, freq = coherent_record(target_hz, min_readings, snap=snap)
    time_s, vin, vout = runner.record(freq, cycles, readings, settle_us)
    gain = response_gain(time_s, vin, vout, freq)
    return {"kind": "response", "freq_hz": freq, "output_hz": freq, "cycles": cycles, "readings": readings,
            "gain_db": 20 * math.log10(abs(gain)), "phase_deg": math.degrees(np.angle(gain)),
            "ideal_db": ideal_db(units, freq)}


def alias_point(runner, units, input_hz):
    cycles, readings, output = coherent_record(abs(input_hz - CLOCK_HZ))
    above = input_hz > CLOCK_HZ
    freq = CLOCK_HZ + output if above else CLOCK_HZ - output
    input_cycles = readings + cycles if above else readings - cycles
    time_s, _, vout = runner.record(freq, input_cycles, readings)
    gain = phasor(time_s, vout, output) / AMPLITUDE
    return {"kind": "alias", "freq_hz": freq, "output_hz": output, "cycles": input_cycles, "readings": readings,
            "gain_db": 20 * math.log10(abs(gain)), "phase_deg": math.degrees(np.angle(gain)),
            "ideal_db": ideal_db(units, output)}


def refine_corner(runner, units, points, level=-3.0, steps=3):
    """-3 dB frequency from the sweep's bracket, narrowed by secant steps on
    the model itself."""
    freqs = [point["freq_hz"] for point in points]
    gains = [point["gain_db"] for point in points]
    estimate = crossing(freqs, gains, level)
    index = int(np.searchsorted(freqs, estimate))
    below, above = points[index - 1], points[index]
    extra = []
    for _ in range(steps):
        point = response_point(runner, units, estimate, min_readings=500, snap=1e-4)
        if point["freq_hz"] in (below["freq_hz"], above["freq_hz"]):
            break
        point["kind"] = "corner"
        extra.append(point)
        if point["gain_db"] > level:
            below = point if point["freq_hz"] > below["freq_hz"] else below
        else:
            above = point if point["freq_hz"] < above["freq_hz"] else above
        estimate = crossing([below["freq_hz"], above["freq_hz"]], [below["gain_db"], above["gain_db"]], level)
    return estimate, extra


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=CSV_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_csv(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error})")
    if not rows or tuple(rows[0].keys()) != CSV_FIELDS:
        raise SweepError(f"{path}: no rows, or not the columns {', '.join(CSV_FIELDS)}")
    table = []
    for number, row in enumerate(rows, 2):
        try:
            entry = {key: (row[key] if key == "kind" else float(row[key])) for key in CSV_FIELDS}
        except (TypeError, ValueError):
            raise SweepError(f"{path}:{number}: a field is not a number")
        if not all(math.isfinite(entry[key]) for key in CSV_FIELDS[1:]):
            raise SweepError(f"{path}:{number}: a field is not finite")
        table.append(entry)
    return table


def sweep(params_path, out, vdd, points=25, low_hz=100.0, high_hz=CLOCK_HZ / 2):
    started = time.time()
    params = read_params(params_path)
    network = Network.from_params(params)
    units = ideal_units(params)
    settle_periods = network.settle_periods()
    settle_us = 10 * math.ceil(settle_periods * PERIOD_S * 1e6 / 10)
    runner = Runner(Path(out) / "runs", params_path, settle_us, vdd)
    print(f"pole radius {network.radius:.4f} a period, so a start transient falls to {RESIDUE:g} of the input "
          f"in {settle_periods} periods: each run settles {settle_us} us")

    targets = sorted(set(np.geomspace(low_hz, high_hz, points).tolist()) | {10e3})
    response = [response_point(runner, units, target) for target in targets]
    check = response_point(runner, units, 10e3, settle_us=2 * settle_us)
    reference = next(point for point in response if point["freq_hz"] == check["freq_hz"])
    corner_hz, extra = refine_corner(runner, units, response)
    alias = [alias_point(runner, units, freq) for freq in ALIAS_HZ]
    write_csv(Path(out) / "response.csv", response + extra + alias)

    print("\nRESPONSE (model at the parameter file's corner, input 0.2 V)")
    print(f"{'freq_hz':>12} {'cycles':>6} {'readings':>8} {'gain_db':>9} {'ideal_db':>9} {'phase_deg':>9}")
    for point in response:
        print(f"{point['freq_hz']:12.2f} {point['cycles']:6d} {point['readings']:8d} {point['gain_db']:9.3f} "
              f"{point['ideal_db']:9.3f} {point['phase_deg']:9.2f}")
    print("\nALIASES (gain of the output at |f - 500 kHz| against the input amplitude)")
    print(f"{'input_hz':>12} {'output_hz':>10} {'gain_db':>9} {'rejection_db':>12} {'ideal_db':>9}")
    for point in alias:
        print(f"{point['freq_hz']:12.1f} {point['output_hz']:10.1f} {point['gain_db']:9.3f} "
              f"{-point['gain_db']:12.3f} {point['ideal_db']:9.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print()
    print(f"gain_10k_db = {reference['gain_db']:.4f}")
    print(f"settling_check_db = {check['gain_db'] - reference['gain_db']:.2e}")
    print(f"f3db_hz = {corner_hz:.1f}")
    print(f"ideal_f3db_hz = {ideal_corner_hz(units):.1f}")
    print(f"worst_alias_rejection_db = {min(-point['gain_db'] for point in alias):.3f}")
    print(f"model_runs = {runner.count}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


# NOISE BENCH
# Output noise estimated from .noise runs, because ngspice has no periodic
# noise analysis and its devices are silent in transient.
HALF_CLOCK_HZ = CLOCK_HZ / 2
NOISE_LOW_HZ = 10.0
NOISE_HIGH_HZ = 10e9
GROUPS = ("ota1", "ota2", "bias", "switches", "bench")

# Sampled voltage errors, each with the phase in which the biquad is frozen
# to read it and its probe
SAMPLED = {
    "charge1": (1, "v(c12)"),
    "reading": (1, "v(vout)"),
    "reset34": (1, "v(c34)"),
    "charge2": (2, "v(c34)"),
    "sample2": (2, "v(xbq.c2_b,xbq.c2_t)"),
    "reset1": (2, "v(xbq.c1_t,xbq.c1_b)"),
}


def noise_deck(header, netlist, params):
    p = params
    lines = [f"""Coquill noise: the biquad frozen in each phase, the OTAs in open loop and vgnd
.include {header}
.include {netlist}
.include {model.ROOT / 'spice/biquad.spice'}
.param sp1=1 sp2=0 shold=1 sfol=0
* KLU breaks .noise
.options sparse
.include {model.ROOT / 'benches/frozen.inc'}

* BIQUAD
* vgnd reaches the biquad through a noiseless 1 GOhm and 1 F, because its own
* noise is carried to the output by its own transfer. The DC paths set the
* held state and are open at the analysis frequencies.
xbq vdd vdd vdd 0 vin vcm vgnd_quiet v1 v1 vout vout a1 a2 ib1 ib2
+ il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b hl hl_b biquad
xbias vdd 0 ibias ib1 ib2 vgnd on on_b il1 il2 bias
rquiet vgnd vgnd_quiet 1e9 noisy=0
cquiet vgnd_quiet 0 1
bdc1 dc1 0 v = v(v1) - (v(vcm) - v(vgnd_quiet))
ldc1 dc1 a1 1g
rdc1 dc1 a1 10g noisy=0
bdc2 dc2 0 v = v(vout) - (v(vcm) - v(vgnd_quiet))
ldc2 dc2 a2 1g
rdc2 dc2 a2 10g noisy=0
bc12 c12 0 v = ({p['c1']}*v(xbq.c1_t,xbq.c1_b) + {p['c2']}*v(xbq.c2_t,xbq.c2_b))/{p['c1'] + p['c2']}
bc34 c34 0 v = ({p['c3']}*v(xbq.c3_t,xbq.c3_b) + {p['c4']}*v(xbq.c4_t,xbq.c4_b))/{p['c3'] + p['c4']}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1 noisy=0
"""]

    # OTAs IN OPEN LOOP
    for index, load in (("1", p["cout1"]), ("2", p["cout2"])):
        name = f"open{index}"
        lines.append(f"""iref_{name} vdd ibias_{name} 10u
xbias_{name} vdd 0 ibias_{name} ib1_{name} ib2_{name} vgnd_{name} on on_b il1_{name} il2_{name} bias
rquiet_{name} vgnd_{name} inp_{name} 1e9 noisy=0
cquiet_{name} inp_{name} 0 1
xota_{name} vdd 0 inp_{name} inm_{name} out_{name} ib{index}_{name} on on_b ota
cload_{name} out_{name} 0 {load}
bservo_{name} fb_{name} 0 v = v(inp_{name}) + (v(out_{name}) - v(vcm))
rservo_{name} fb_{name} inm_{name} 1e9 noisy=0
cac_{name} inm_{name} ac_{name} 1
vac_{name} ac_{name} 0 dc 0 ac 1""")

    # VGND ALONE
    lines.append("""iref_vgnd vdd ibias_vgnd 10u
xbias_vgnd vdd 0 ibias_vgnd ib1_vgnd ib2_vgnd vgnd_alone on on_b il1_vgnd il2_vgnd bias
cwire_vgnd vgnd_alone 0 30f""")

    sweep = f"dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}"
    lines.append(model.CONTROL + "set filetype=ascii\nop\nprint v(v1) v(vout) v(a1) v(a2) v(out_open1) v(out_open2)")
    plot = 0
    for name, probe in (("open1", "v(out_open1) vac_open1"), ("open2", "v(out_open2) vac_open2"),
                        ("vgnd", "v(vgnd_alone) vnoise")):
        lines.append(f"noise {probe} {sweep}\nsetplot noise{plot + 1}\n"
                     f"wrdata noise_{name}.dat inoise_spectrum onoise_spectrum")
        plot += 2

    # Integrated from half the clock upwards, device by device
    for phase in (1, 2):
        lines.append(f"alterparam sp1={int(phase == 1)}\nalterparam sp2={int(phase == 2)}\nreset")
        for name, (frozen, probe) in SAMPLED.items():
            if frozen == phase:
                lines.append(f"noise {probe} vnoise dec 20 {HALF_CLOCK_HZ:g} {NOISE_HIGH_HZ:g} 1\n"
                             f"setplot noise{plot + 2}\nwrite noise_{name}.raw")
                plot += 2
    lines.append("rusage all\n.endc\n.end\n")
    return "\n".join(lines)


def read_integrated(path):
    """Integrated output noise squared (V^2) of every noise source of every
    device, from an ascii rawfile of ngspice's Integrated Noise plot."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})")
    if "Plotname: Integrated Noise" not in text or "Values:" not in text:
        raise SweepError(f"{path}: not an integrated noise plot")
    head, body = text.split("Values:", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[-1], re.MULTILINE)
    try:
        values = [float(field) for field in body.split()[1:]]
    except ValueError:
        raise SweepError(f"{path}: a value is not a number")
    if len(values) != len(names) or not names:
        raise SweepError(f"{path}: {len(values)} values for {len(names)} vectors")

    total = None
    devices = {}
    for name, value in zip(names, values):
        if name == "v(onoise_total)":
            total = value
        match = re.fullmatch(r"v\(onoise_total[._](.+)\)", name)
        if match:
            devices[match.group(1)] = value
    if total is None or not devices:
        raise SweepError(f"{path}: no output noise by device")

    # A device's total and its parts share its name, the parts with a suffix,
    # so only names that begin no other name are kept.
    stems = {name[:index] for name in devices for index, character in enumerate(name) if character in "._"}
    sources = {name: value ** 2 for name, value in devices.items() if name not in stems}
    if abs(sum(sources.values()) - total ** 2) > 0.01 * total ** 2:
        raise SweepError(f"{path}: the devices' noise does not add up to the total")
    return sources


def device_group(name):
    path = name.split(".")[1:]
    if "xota1" in path:
        return "ota1"
    if "xota2" in path:
        return "ota2"
    if path[:1] == ["xbias"]:
        return "bias"
    if path[:1] == ["xbq"]:
        return "switches"
    return "bench"


def by_group(sources):
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, value in sources.items():
        groups[device_group(name)] += value
    return groups


def density_on(freqs, table_freqs, table_density):
    """Noise density (V^2/Hz) on a new frequency grid, straight between the
    table's points on log scales."""
    power = np.maximum(table_density, 1e-30) ** 2
    return 10 ** np.interp(np.log10(freqs), np.log10(table_freqs), np.log10(power))


def band_power(table_freqs, table_density, low, high, points=2000):
    freqs = np.geomspace(low, high, points)
    return np.trapezoid(density_on(freqs, table_freqs, table_density), freqs)


def ideal_ktc(params, temperature_c):
    """kT/C of each switched capacitor, once as it is charged and once as it
    is dumped, as the sampled inputs that carry it."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    p = params
    share12 = {"c1": p["c1"] / (p["c1"] + p["c2"]), "c2": p["c2"] / (p["c1"] + p["c2"])}
    share34 = {"c3": p["c3"] / (p["c3"] + p["c4"]), "c4": p["c4"] / (p["c3"] + p["c4"])}
    return {
        "c1": {"reset1": kt / p["c1"], "charge1": share12["c1"] ** 2 * kt / p["c1"]},
        "c2": {"sample2": kt / p["c2"], "charge1": share12["c2"] ** 2 * kt / p["c2"]},
        "c3": {"reset34": share34["c3"] ** 2 * kt / p["c3"], "charge2": share34["c3"] ** 2 * kt / p["c3"]},
        "c4": {"reset34": share34["c4"] ** 2 * kt / p["c4"], "charge2": share34["c4"] ** 2 * kt / p["c4"]},
    }


def output_noise(params, sampled, spectra, temperature_c):
    """Output noise variance (V^2) of each part, over the output's Nyquist band.

    sampled maps each name of SAMPLED to the variance above half the clock
    of each noise source (read_integrated). spectra maps open1, open2 and
    vgnd to (freqs, density V/sqrt(Hz)): each OTA's open-loop input-referred
    noise, and vgnd's."""
    network = Network.from_params(params)
    gains = {name: network.white_gain(name) for name in SAMPLED}
    groups = {name: by_group(sources) for name, sources in sampled.items()}
    parts = {}

    # Sampled at each phase end as white noise
    for group in GROUPS:
        parts[group] = sum(groups[name][group] * gains[name] for name in SAMPLED)

    # Below half the clock each OTA's noise is one waveform at its virtual
    # ground, seen at both phase ends
    grid = np.geomspace(NOISE_LOW_HZ, HALF_CLOCK_HZ, 600)
    for ota in ("1", "2"):
        freqs, density = spectra[f"open{ota}"]
        gain = network.transfer({f"ota{ota}_integrate": 1.0, f"ota{ota}_hold": 1.0}, grid)
        parts[f"ota{ota}_low"] = np.trapezoid(density_on(grid, freqs, density) * np.abs(gain) ** 2, grid)

    # vgnd, on a grid fine enough for the transfer's ripple at the clock
    # frequency, then the mean of that ripple over the rest of the band
    freqs, density = spectra["vgnd"]
    weights = {"vgnd_rise": 1.0, "vgnd_fall": 1.0}
    top = min(20e6, freqs[-1])
    grid = np.concatenate([np.geomspace(NOISE_LOW_HZ, 1e5, 300)[:-1], np.arange(1e5, top, CLOCK_HZ / 200)])
    power = np.trapezoid(density_on(grid, freqs, density) * np.abs(network.transfer(weights, grid)) ** 2, grid)
    ripple = np.abs(network.transfer(weights, np.linspace(top, top + 2 * CLOCK_HZ, 400))) ** 2
    parts["vgnd"] = power + ripple.mean() * band_power(freqs, density, top, freqs[-1])

    # Errors frozen at one edge by one device are correlated, and the sum
    # above leaves their covariance out. Its largest size is kept instead.
    bound = 0.0
    names = list(SAMPLED)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if (first in RISING) != (second in RISING):
                continue
            cross = abs(network.white_gain(first, second))
            shared = [source for source in sampled[first].keys() & sampled[second].keys()
                      if device_group(source) != "bench"]
            bound += 2 * cross * sum(math.sqrt(sampled[first][source] * sampled[second][source]) for source in shared)

    ideal = {cap: sum(variance * gains[name] for name, variance in inputs.items())
             for cap, inputs in ideal_ktc(params, temperature_c).items()}
    return parts, ideal, gains, groups, bound


def noise_bench(params_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SweepError(f"not run by signoff: {name} unset")
    directory = Path(os.environ["SIGNOFF_DIR"])
    temperature_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    params = read_params(params_path)
    text = noise_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params)
    model.run_deck(directory, "noise", text)

    spectra = {}
    for name in ("open1", "open2", "vgnd"):
        table = model.read_table(directory / f"noise_{name}.dat", ["frequency", "inoise_spectrum", "onoise_spectrum"])
        column = "inoise_spectrum" if name.startswith("open") else "onoise_spectrum"
        if (table[column] <= 0).any():
            raise SweepError(f"{name}: a noise density is not positive")
        spectra[name] = (table["frequency"], table[column])
    sampled = {name: read_integrated(directory / f"noise_{name}.raw") for name in SAMPLED}
    parts, ideal, gains, groups, bound = output_noise(params, sampled, spectra, temperature_c)
    report_noise(spectra, groups, gains, parts, ideal, bound)


def uv(variance):
    return 1e6 * math.sqrt(variance)


def report_noise(spectra, sampled, gains, parts, ideal, bound):
    checkpoints = np.array([1e2, 1e3, 1e4, 1e5, 1e6])
    print("INPUT-REFERRED NOISE OF EACH OTA, AND VGND (nV/sqrt(Hz))")
    print(f"{'':>6}" + "".join(f"{label:>10}" for label in ("100 Hz", "1 kHz", "10 kHz", "100 kHz", "1 MHz")))
    for name, label in (("open1", "ota1"), ("open2", "ota2"), ("vgnd", "vgnd")):
        densities = np.sqrt(density_on(checkpoints, *spectra[name]))
        print(f"{label:>6}" + "".join(f"{1e9 * value:10.1f}" for value in densities))

    print("\nSAMPLED ERRORS ABOVE 250 kHz (uV rms a sample) AND THEIR OUTPUT GAIN")
    print(f"{'':>8}" + "".join(f"{group:>9}" for group in GROUPS) + f"{'gain':>9}")
    for name in SAMPLED:
        print(f"{name:>8}" + "".join(f"{uv(sampled[name][group]):9.1f}" for group in GROUPS)
              + f"{math.sqrt(gains[name]):9.3f}")

    print("\nOUTPUT NOISE OVER 0 TO 250 kHz (estimate, uV rms)")
    for key, value in parts.items():
        print(f"{key:>9} {uv(value):8.1f}")
    print("\nIDEAL kT/C, TWICE PER SWITCHED CAPACITOR (uV rms at the output)")
    for key, value in ideal.items():
        print(f"{key:>9} {uv(value):8.1f}")

    circuit = sum(value for key, value in parts.items() if key != "bench")
    print()
    print(f"noise_ota1_uv = {uv(parts['ota1'] + parts['ota1_low']):.1f}")
    print(f"noise_ota2_uv = {uv(parts['ota2'] + parts['ota2_low']):.1f}")
    print(f"noise_bias_uv = {uv(parts['bias']):.1f}")
    print(f"noise_switches_uv = {uv(parts['switches']):.1f}")
    print(f"noise_vgnd_uv = {uv(parts['vgnd']):.1f}")
    print(f"noise_bench_uv = {uv(parts['bench']):.1f}")
    print(f"noise_ktc_ideal_uv = {uv(sum(ideal.values())):.1f}")
    print(f"noise_total_uv = {uv(circuit):.1f}")
    print(f"noise_total_low_uv = {uv(max(circuit - bound, 0.0)):.1f}")
    print(f"noise_total_high_uv = {uv(circuit + bound):.1f}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coquill.sweeps",
                                     description="Sweeps of the model, and the output noise estimate.")
    commands = parser.add_subparsers(dest="command", required=True)
    response = commands.add_parser("response", help="frequency response and aliases of the model")
    response.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    response.add_argument("--out", required=True, help="folder for response.csv and the runs")
    response.add_argument("--vdd", type=float, default=1.8, help="the corner's supply (V)")
    response.add_argument("--points", type=int, default=25)
    noise = commands.add_parser("noise", help="output noise estimate, run by signoff as a command bench")
    noise.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    options = parser.parse_args(argv)
    try:
        if options.command == "response":
            sweep(options.params, options.out, options.vdd, options.points)
        else:
            noise_bench(options.params)
    except (SweepError, model.ModelError) as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
