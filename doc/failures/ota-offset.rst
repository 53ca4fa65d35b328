OTA: offset sigma at the budget
===============================

With a 96 um^2 input pair, 6 uA of tail current and a 1.5 pF Cc, the offset
bench gave a sigma of 1.43 mV over 20 samples at tt_027C_1v80 (1.34 mV over
100), against a 1.5 mV budget. A sensitivity run put 0.85 mV on the pair,
0.51 mV on the NMOS sinks and 0.78 mV on the small stage-1 mirror.

We widened the pair to 150/0.8 (120 um^2) and raised the tail to 7 uA, which
lowers the sinks' and the mirror's share, and raised Cc to 1.8 pF to keep the
GBW. The same bench now gives 1.14 mV over 20 samples.
