from pathlib import Path

# Each period of 2 us holds one output value, read at its falling edge.
# en falls at 4.505 us and rises at 8.505 us.
EN = [(1.8, 1.8), (1.8, 1.8), (1.8, 0.0), (0.0, 0.0), (0.0, 1.8), (1.8, 1.8), (1.8, 1.8), (1.8, 1.8)]
VOUT = [1.39, 1.40, 0.90, 0.90, 1.44, 1.41, 1.398, 1.401]
CLOCK_ROWS = [(0.0, 0.0, 0), (0.01, 1.8, 0), (1.0, 1.8, 1), (1.01, 0.0, 1)]


def write(name, vout=VOUT, en=EN, header=("time", "v(vout)", "v(en)", "v(clk)")):
    lines = [" " + " ".join(header)]
    for period in range(8):
        for offset, clk, half in CLOCK_ROWS:
            row = [(2.0 * period + offset) * 1e-6, vout[period], en[period][half], clk]
            lines.append(" " + " ".join(f"{value:.6e}" for value in row[:len(header)]))
    (Path(__file__).parent / name).write_text("\n".join(lines) + "\n")


write("settles.wrdata")
write("settles_bare_names.wrdata", header=("time", "vout", "en", "clk"))
write("never_settled.wrdata", vout=VOUT[:7] + [1.41])
write("no_rise.wrdata", en=EN[:4] + [(0.0, 0.0)] * 4)
write("no_fall.wrdata", en=[(1.8, 1.8)] * 8)
write("no_clk.wrdata", header=("time", "v(vout)", "v(en)"))
