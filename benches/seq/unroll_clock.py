import argparse
import re

# In ngspice a repeating PWL source (r=0) sets no breakpoints for about one
# rising edge in five once the time passes 60 us. Steps of up to 11 ns then
# cross those edges, and the kit flip-flops take their inputs early. The
# sequencer bench therefore gets every period written out.
POINT = re.compile(r"(\S+)n\s+(\{[^}]*\})")
POINTS_PER_LINE = 12


def read_clock(path):
    text = open(path).read()
    source = re.search(r"(?m)^(\w+ \w+ \w+) pwl\((.*)\) r=0\s*$", text)
    if not source:
        raise SystemExit(f"{path}: no repeating PWL source")
    points = [(float(time), level) for time, level in POINT.findall(source[2])]
    if not points or points[0][0] != 0.0 or points[0][1] != points[-1][1]:
        raise SystemExit(f"{path}: the PWL must start at 0 and end at its first level")
    return source[1], points


def unrolled(points, until_ns):
    period = points[-1][0]
    periods = int(-(-until_ns // period))
    every = [points[0]]
    for index in range(periods):
        every += [(index * period + time, level) for time, level in points[1:]]
    return every


def main():
    parser = argparse.ArgumentParser(description="Writes a repeating PWL clock with every period spelt out.")
    parser.add_argument("clock", help="include with one PWL source and r=0")
    parser.add_argument("--until-us", type=float, required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    head, points = read_clock(options.clock)
    fields = [f"{time:.1f}n {level}" for time, level in unrolled(points, options.until_us * 1000)]
    lines = [" ".join(fields[start:start + POINTS_PER_LINE]) for start in range(0, len(fields), POINTS_PER_LINE)]
    with open(options.output, "w") as handle:
        handle.write(f"* Written by benches/seq/unroll_clock.py from {options.clock}, {options.until_us:g} us.\n")
        handle.write(f"{head} pwl({lines[0]}\n")
        handle.writelines(f"+ {line}\n" for line in lines[1:])
        handle.write("+ )\n")


if __name__ == "__main__":
    main()
