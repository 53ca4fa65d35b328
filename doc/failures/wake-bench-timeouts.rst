Wake benches over their time-outs on slower machines
=====================================================

On other machines of the same kind, ``.ci/run`` of 9da029f ended with SIGNOFF
FAIL for coquill in its spec group. Here one run of the wake bench alone
(``signoff sim signoff/coquill.toml wake --corner tt_027C_1v80 -j 1``) reached
its 25-minute time-out after 1,504 CPU-s. The longest wake run of the recorded
CI run took 603 s.

Cause
-----

There are two causes.

- The machines differ in speed, and the time-outs of the wake, agreement and
  sequence benches were about 2.5 times those benches' runs on the machine of
  the recorded run. Load slows a run further: in an 8-job sign-off on a
  machine of this kind an offset sample took 117 s, against 52.8 s alone.
- Almost every time point of the whole-macro decks lay in a clock edge. The
  bench clock had a breakpoint every 0.1 ns from 2.0 to 4.5 ns of each edge.
  After a breakpoint ngspice restarts at a tenth of the gap to the next one, and
  at most doubles each step, so every gap took four or five steps (8, 16, 32 and
  44 ps). In the first 6 us of the wake deck at tt, an edge took about 130
  points and the 995 ns between two edges took 9.

Fix
---

``scripts/make_clock.py`` now spaces the points 0.2 ns apart, from 2.0 to
4.6 ns of each edge. In the first 6 us of the wake deck at tt the longest step
in the dense part was 107 ps, against 53 ps with the old points, and an edge
took about 80 points. The flip-flops kept their sequence with these steps in
the wake and sequence benches at all three corners (below). ``patience = 3`` in ``signoff/coquill.toml`` triples every
time-out.

One run of each bench at tt_027C_1v80, alone on this machine (``signoff sim
... --corner tt_027C_1v80 -j 1``):

===========  ===========================  ======================  ===========
Bench        Clock points                 Points, iterations      CPU s
===========  ===========================  ======================  ===========
wake         0.1 ns (recorded run)        about 28,600, 106,000   603 to 685
wake         0.1 ns                       not finished            over 1,500
wake         0.2 ns                       18,940, 78,255          1,149
sequence     0.2 ns                       18,226, 64,070          669
===========  ===========================  ======================  ===========

The first row comes from the note on the wake bench's cost and the recorded
run's logs, made on another machine. Every wake row held at tt with the new
clock, with ``run_held`` at 0.9998 and ``gap_follow_hold_ns`` at 24.0. The
figures moved by the step pattern: the wake time went from 7.03 to 7.00 us,
the peak current of the vcm pin from 7.0 to 6.8 uA and the distance of an
output from its plate at the end of RELEASE from 25.1 to 24.5 mV. The sequence
bench gave no order error and its first ready exactly 80 periods after RUN
entry.

In the ``.ci/run`` of 9eeeb2c on 8 cores every wake and sequence row held at
the three corners (datasheet's results table), and the wake runs took 1,383
to 1,466 s of ngspice each, with every core busy. The whole run took 52 min
46 s and 22,994 CPU-s, over the budget of 30 minutes and 12,000 CPU-s. It was
not run on two cores. Its CPU time is more than two cores give in 120
minutes (14,400 s), so on a two-core machine of this speed the sign-off is
likely to outlast the CI's limit, even though a run takes less CPU time
with fewer cores busy.
