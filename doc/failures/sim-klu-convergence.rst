Slow Newton convergence under KLU
=================================

The first filter and offset decks with the sequencer's outputs held by a tie
cell ran at tt_027C_1v80 for 15 minutes without finishing 100 us. A 3 us run
of the analog core with ideal RUN levels took 10,112 time points and 564,200
Newton iterations (374 s), about 50 iterations a point with steps of 0.05 to
0.2 ns, on waveforms that were smooth from point to point.

We ruled out, each with a 1 to 3 us run of the same deck:

- the 50 Ohm clock source (none, or 100 fF on the pin): no change
- the gated reference (a plain 10 uA source): no change
- ideal levels in place of the tie cell, with or without 1 kOhm in series:
  no change
- a preset state (``.ic`` on both virtual grounds and outputs): no change
- ``method=gear``: 30 % more iterations
- ``clkgen`` alone with the same clock and levels: 6 iterations a point

Cause. The ``[spice]`` options of the configuration selected ngspice's KLU
solver. With KLU the Newton iterations of this circuit did not converge in
the usual few steps. The same 1 us run without KLU took 100 time points and
514 iterations (0.7 s) instead of 5,341 points and 272,048 iterations
(175 s). The whole macro with the sequencer did not show it: the old 20 us
filter deck took 3,298 points and 13,504 iterations under KLU (49 s) and
3,298 points and 13,510 iterations without it (83 s). So the trouble came to
light only when the sequencer was taken out.

The wake deck showed it too, once its sources had their series resistors and
the sequencer its junction areas: its first 5 us at tt took 1,008 points and
19,579 iterations (177 s) under KLU, and 786 points and 2,861 iterations
(40 s) without it.

Fix. No deck selects KLU. The held filter deck then ran 350 us at tt in 101 s
(17,680 points, 119,018 iterations), and one offset sample of 100 us in about
34 s (``signoff sim``, tt_027C_1v80).
