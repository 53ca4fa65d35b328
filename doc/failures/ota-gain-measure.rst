OTA: open-loop gain read from the input difference was noise
============================================================

The first loop bench read the DC gain as v(out)/(v(inp) - v(inm)) at 1 Hz
with the AC source on inp. Over 20 mismatch samples at tt_027C_1v80 it spread
from 72 to 115 dB, and the same sample gave 72 or 97 dB depending on the
frequency grid of an earlier analysis. The input difference is about 1e-5 of
the common-mode signal, so the ratio is dominated by rounding.

The benches now read the loop gain from the Tian probe at 1 Hz (120 dB at
tt_027C_1v80 in every sample checked) and keep the input-difference ratio only
for the unity-gain frequency, where it is well conditioned.
