import argparse
import math
import sys

from coquill import design_ota, design_switch, ztransfer
from coquill.design_spice import DesignError

OTA_NETLIST = "build/xschem/ota.spice"
TGATE_NETLIST = "build/xschem/tgate.spice"


def _engineering(value, unit):
    if value == 0 or math.isinf(value):
        return f"{value:g} {unit}"
    prefixes = ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def _units_line(units):
    u = units
    return f"CA {u.ca}  CB {u.cb}  C1 {u.c1}  C2 {u.c2}  C3 {u.c3}  C4 {u.c4}  ({u.total} units of {_engineering(ztransfer.UNIT_F, 'F')})"


def command_caps(args, out):
    chosen = ztransfer.choose(ztransfer.candidates(equal=not args.unequal))
    f = chosen
    print("chosen " + _units_line(f.units), file=out)
    print(f"f0 = {f.f0_hz / 1e3:.3f} kHz", file=out)
    print(f"Q = {f.q:.4f}", file=out)
    print(f"gain at {ztransfer.CORNER_HZ / 1e3:g} kHz = {f.gain_db:.3f} dB (window {ztransfer.TARGET_DB:+.1f} +/- {ztransfer.WINDOW_DB} dB)", file=out)
    print(f"output peak = {f.peak_out:.4f}", file=out)
    print(f"first integrator peak = {f.peak_first:.4f}", file=out)
    dc = abs(ztransfer.output_response(f.units, 0.0))
    print(f"DC gain = {dc:.4f}", file=out)
    return 0


def command_ota(args, out):
    units = ztransfer.choose().units
    corner, op, stage, items = design_ota.analyse(args.corner, args.netlist, units=units, keep=args.keep)
    s = stage
    print(f"corner {corner.name} (process {corner.process}, passives {corner.passives}, {corner.temp:g} C, {corner.vdd:g} V)", file=out)
    print(f"operating point: out {op['out']:.4f} V, inm {op['inm']:.4f} V", file=out)
    for label, value, unit in (
        ("gm1", s.gm1, "S"), ("gm2", s.gm2, "S"), ("gm3", s.gm3, "S"), ("gmf", s.gmf, "S"),
        ("Ro2", s.ro2, "Ohm"), ("Co2", s.co2, "F"), ("Cc", s.cc, "F"), ("Rc", s.rc, "Ohm"), ("Cin", s.cin, "F"),
    ):
        print(f"{label} = {_engineering(value, unit)}", file=out)
    print(f"gmf*Rc = {s.gmf * s.rc:.3f} (at least 1; relation (3) assumes exactly 1)", file=out)
    print(f"GBW = gm1/Cc = {_engineering(design_ota.gbw_hz(s.gm1, s.cc), 'Hz')}", file=out)
    bound = design_ota.bound_hz(s.co2, s.ro2)
    print(f"bound 1/(Co2 Ro2) = {_engineering(bound, 'Hz')} (GBW/bound {design_ota.gbw_hz(s.gm1, s.cc) / bound:.3f})", file=out)
    print(f"Co1 = {_engineering(s.co1, 'F')}, pole Co1 Rc at {_engineering(1 / (2 * math.pi * s.co1 * s.rc), 'Hz')}", file=out)
    for label, value in (("fold node f2", s.pole_direct), ("fold node f1", s.pole_fold),
                         ("mirror node m", s.pole_mirror), ("mirror cascode pc2", s.pole_cascode)):
        print(f"pole at {label}: {_engineering(value / (2 * math.pi), 'Hz')}", file=out)
    print("loads: output capacitance plus the feedback capacitor in series with inm, from "
          + _units_line(units), file=out)
    print(f"output capacitance: {_engineering(design_ota.FIRST_OUTPUT_F, 'F')} on the first integrator, "
          f"{_engineering(design_ota.ADC_F + design_ota.SECOND_OUTPUT_F, 'F')} on the second, "
          f"{_engineering(design_ota.FOLLOWER_SMALL_F, 'F')} and {_engineering(design_ota.ADC_F, 'F')} on the followers", file=out)
    bench = design_ota.bench_margins(args.bench, corner.name) if args.bench else None
    print("PM (3) is the reference's relation; PM (poles) is the phase of T with the stage-1 poles at its unity-gain frequency", file=out)
    head = f"{'case':12} {'beta':>6} {'CL':>10} {'PM (3)':>8} {'PM (poles)':>11} {'UGF':>10} {'zeta':>7}"
    print(head + (f" {'bench':>7} {'(3)-bench':>10} {'poles-bench':>12}" if bench else ""), file=out)
    for case in items:
        line = (f"{case.name:12} {case.beta:6.3f} {_engineering(case.load, 'F'):>10} {case.relation:8.1f} "
                f"{case.phase_margin:11.1f} {_engineering(case.ugf_hz, 'Hz'):>10} {case.zeta:7.3f}")
        if bench:
            line += (f" {bench[case.name]:7.1f} {case.relation - bench[case.name]:+10.1f}"
                     f" {case.phase_margin - bench[case.name]:+12.1f}")
        print(line, file=out)
    low_pm = design_ota.worst(items, lambda c: c.phase_margin)
    low_zeta = design_ota.worst(items, lambda c: c.zeta)
    print(f"worst phase margin: {low_pm.name} ({low_pm.phase_margin:.1f} deg with the poles)", file=out)
    print(f"worst damping: {low_zeta.name} (zeta {low_zeta.zeta:.3f})", file=out)
    if bench:
        for label, margin in (("relation (3)", lambda c: c.relation), ("with the poles", lambda c: c.phase_margin)):
            case, difference = design_ota.largest_difference(items, bench, margin)
            print(f"largest difference from the loop bench, {label}: {case.name} ({difference:+.1f} deg)", file=out)
    return 0


def command_switch(args, out):
    corner, points, worst = design_switch.analyse(args.corner, args.netlist, keep=args.keep)
    print(f"corner {corner.name}: tgate on-resistance, vcm = {corner.vdd / 2:.3f} V", file=out)
    for point in points:
        print(f"{point.volts:7.3f} V  {_engineering(point.ohms, 'Ohm')}", file=out)
    verdict = "meets" if worst.ohms < design_switch.BOUND_OHM else "misses"
    print(f"worst {_engineering(worst.ohms, 'Ohm')} at {worst.volts:.3f} V, {verdict} the {_engineering(design_switch.BOUND_OHM, 'Ohm')} bound", file=out)
    return 0 if worst.ohms < design_switch.BOUND_OHM else 1


def parser():
    top = argparse.ArgumentParser(prog="python3 -m coquill.design")
    commands = top.add_subparsers(dest="command", required=True)

    caps = commands.add_parser("caps", help="capacitor unit counts from the z-domain transfer function")
    caps.add_argument("--unequal", action="store_true", help="let the two integrating capacitors differ")
    caps.set_defaults(run=command_caps)

    ota = commands.add_parser("ota", help="sizing relations from an ngspice operating point of the OTA")
    ota.add_argument("--corner", required=True)
    ota.add_argument("--netlist", default=OTA_NETLIST)
    ota.add_argument("--keep", help="folder that keeps the ngspice deck")
    ota.add_argument("--bench", help="values.csv of a signoff sim run of the loop bench at the same corner, "
                                     "to print the difference from its phase margins")
    ota.set_defaults(run=command_ota)

    switch = commands.add_parser("switch", help="transmission-gate on-resistance across vcm +/- 0.5 V")
    switch.add_argument("--corner", required=True)
    switch.add_argument("--netlist", default=TGATE_NETLIST)
    switch.add_argument("--keep", help="folder that keeps the ngspice deck")
    switch.set_defaults(run=command_switch)
    return top


def main(argv=None, out=sys.stdout):
    args = parser().parse_args(argv)
    try:
        return args.run(args, out)
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
