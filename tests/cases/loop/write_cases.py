import math
from pathlib import Path

# T = 2 / (1 + s/p)^3 with p = 2 pi 1 MHz, 10 points a decade from 1 kHz to
# 1 GHz, in the layout of ngspice wrdata with wr_singlescale and wr_vecnames.
POLE_HZ = 1e6
HEADER = " frequency         t_re              t_im"


def loop_gain(frequency):
    return 2.0 / (1 + 1j * frequency / POLE_HZ) ** 3


def rows():
    for step in range(61):
        frequency = 10 ** (3 + step / 10)
        value = loop_gain(frequency)
        yield [frequency, value.real, value.imag]


def write(name, lines):
    (Path(__file__).parent / name).write_text("\n".join(lines) + "\n")


def formatted(row):
    return " " + "  ".join(f"{value:.10e}" for value in row)


good = [HEADER] + [formatted(row) for row in rows()]
write("three_poles.dat", good)
write("empty.dat", [])
write("no_header.dat", good[1:])
write("garbled.dat", good[:20] + [good[20].replace("e+0", "x+0", 1)] + good[21:])
write("short_row.dat", good[:30] + [" ".join(good[30].split()[:2])] + good[31:])
write("two_columns.dat", [" frequency         t_re"] + [" ".join(line.split()[:2]) for line in good[1:]])
write("frequency_falls.dat", [good[0]] + good[1:][::-1])
write("not_finite.dat", good[:10] + [formatted([float(good[10].split()[0]), math.nan, 0.0])] + good[11:])
