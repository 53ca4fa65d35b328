Sequencer upsets in the whole-macro transient
=============================================

The first whole-macro filter run at tt_027C_1v80 printed a gain of -0.04 dB
with the output swinging from 0.29 V to 1.51 V. A run that wrote the
sequencer's state bits showed the state register leaving RUN on its own: at
37 us ``state_0`` (the STOP bit) rose on a falling clock edge while the
synchronised ``en`` stayed high, and the macro went through STOP, OFF, WAKE
and RELEASE back to RUN, several times in 200 us. The gate netlist passes the
same sequences in Icarus, so the fault was the simulation.

First cause and fix
-------------------

The kit's cell netlists carry no junction or wiring capacitance. On the
falling clock edge the master and slave latches of a kit flip-flop are both
open for about one inverter delay. ngspice took steps of about 1 ns across the
clock edges, longer than that window, so a flip-flop could take its input
half a period early, or lose its state. With the sequencer alone (its own
bench) the charge and truncation tolerances were enough, but in the whole
macro the analog events set the steps.

What was tried, on development copies of the filter deck at tt_027C_1v80
(ngspice time for the transient only):

====================================================  =======================  ==============
Setting                                               State register           Cost
====================================================  =======================  ==============
5 ns pulse clock, default tolerances                  lost in the first 20 us  about 1 s/us
cshunt=1e-15 chgtol=1e-16 trtol=1 (sequencer bench)   right for 20 us          12 s/us
breakpoint at mid-swing of each edge                  upset at 75 us           2.2 s/us
the same with gmin 1e-10, 3e-11 or 1e-11              upset at 75 to 85 us     2.2 s/us
the same with rshunt=1e12                             upset at 39 us           2.7 s/us
chgtol=1e-18                                          right for 50 us          13 s/us
cshunt=1e-15 chgtol=1e-17                             right for 50 us          10 s/us
kit cells extracted with capacitance                  under 12 us in 36 min    not usable
the same on the falling edge only                     ready 12 us early        3.5 s/us
breakpoints every 100 ps, 2.0 to 4.5 ns of each edge  right for 200 us         4.7 s/us
====================================================  =======================  ==============

The falling-edge-only clock was tried in a whole ``signoff run`` at all three
corners: ``ready`` rose at 156 us (tt) and 46 us (ss) instead of 168 us, and
both wake runs were upset after the wake.

The bench clock became a piecewise-linear 5 ns ramp whose points lie on the
straight line, written by ``scripts/make_clock.py`` into
``benches/clock.inc``. Each point is a breakpoint, so ngspice takes steps of
about 100 ps or less through the part of each edge where the flip-flops
switch (note on the wake benches' time-outs for the spacing now used). The filter
bench prints ``clk_en_min`` from 10 us to its end, which stays at the supply
when the state register stays in RUN, and ``t_ready_us``, which is 168 us
when the ready counter after CLEAR ran right.

Junction areas and wire loads
-----------------------------

The design review asked for junction areas and wire loads on the kit cells,
so that a plain clock might serve. ``scripts/seq_spice.py`` now writes into
``build/seq/coquill_seq.spice`` a copy of each kit cell that the sequencer
uses, read from the kit's SPICE at build time and renamed ``coquill_sc_*``,
because ``signoff`` replaces a cell that keeps its kit name with the kit's
bare one. Each transistor gets ad = as = W x 0.29 um and pd = ps =
2 (W + 0.29 um), as the kit's xschem symbols draw an nf=1 device. Each
internal node of a cell gets 0.2 fF to ``vss``, and each net between cells
1 fF plus 0.5 fF for every pin on it. The writer refuses a cell line that is
not a four-terminal transistor with only w and l, or a device whose model the
kit's combined library does not define. ``conb_1`` keeps its two resistors.

The runs below use scratch decks, not committed, and their own copy of
``signoff/coquill.toml``. ``alone`` is the sequencer with 20 fF on each
output, driven by the wake bench's ``clk``, ``rst_n`` and ``en`` (500 kHz,
5 ns edges, each through 50 ohm). A checker reads the state bits and outputs
at the middle of every half period of the 336 us record and compares them
with the RTL's sequence, in which ``clk_en`` rises at 8 us, ``ready`` at
168 us, STOP is entered at 218 us and RUN again at 324 us, with ``ready`` at
328 us. Each row is one ``signoff sim`` of that copy, ``BENCH --corner
CORNER -j 1``.

==========================  =================  =====  ========  ===========  ========  ==========
Bench, setting              Corner             Wrong  clk_en    ready        Points    CPU s
                                               halves rises (us) rises (us)
==========================  =================  =====  ========  ===========  ========  ==========
alone, bare kit cells       tt_027C_1v80       42     8.0       40.0         6,110     66
alone                       tt_027C_1v80       177    6.0       8.0          9,439     128
alone                       ss_n40C_1v62       308    18.0      42.0         9,570     129
alone                       ff_125C_1v98       18     7.0       22.0         9,233     97
alone, chgtol=1e-16         tt_027C_1v80       17     6.0       8.0          14,222    138
alone, chgtol=1e-17         tt_027C_1v80       15     8.0       11.0         17,032    150
alone, chgtol=1e-17 trtol=1 tt_027C_1v80       0      8.0       150.0        102,809   739
alone, method=gear          tt_027C_1v80       74     5.0       9.0          14,262    166
alone, dense clock          tt_027C_1v80       0      8.0       120.0        46,500    304
alone, dense clock, bare    tt_027C_1v80       0      8.0       106.0        43,412    278
==========================  =================  =====  ========  ===========  ========  ==========

"Wrong halves" counts the half periods (of 336) in which the state register
differs from the RTL. The junction areas did not make the plain clock serve,
and neither did the dense clock on the sequencer alone, whose counter lost
24 cycles (31 with the bare cells) although the state register kept its
order.

Why the flip-flops still fail
-----------------------------

We saved the internal nodes of the flip-flops that went wrong first.

- ``sync_stage`` (``X_154_``, ``dfrtp_1`` on ``free_clk``), plain clock, tt.
  ngspice stepped from 3001.5 ns to 3002.8 ns into the falling edge at 3 us.
  At the end of that one step ``free_clk`` was still at 1.76 V, the cell's own
  clock nodes still held the master closed and the slave open, and yet the
  master node ``a_543_47#`` had gone from 1.80 V to 0.09 V, so ``en`` reached
  the output half a period early.
- ``count_0`` (``X_141_``, ``dfrtp_1`` on ``gated_clk``), dense clock, tt.
  The dense points start 2 ns into each edge. In the 1.45 ns step from the
  breakpoint at 62.000 us, while the bench clock rose to 0.52 V and
  ``gated_clk`` stayed at 0 V, the slave latch flipped. The count read 52
  instead of 53 when the edge came, and one cycle was lost.

In both cases the latch was closed and nothing drove it. A latch node holds
about 2 fF against about 100 uS of loop transconductance, a time constant of
about 20 ps. Over a 1 ns step the capacitor's companion conductance (C/h,
about 2 uS) is far weaker than the loop, so the equations at the end of the
step have both latch states as solutions, and Newton can converge to the
wrong one when other nodes move in the same step. The charge on such a node
(about 4 fC) is below the default chgtol of 10 fC, so the truncation-error
test accepts the jump. By the kit's junction parameters the new areas and the
0.2 fF load add about 1 fF to a latch node, which changes neither ratio.
Tightening chgtol only reduces the upsets, because the test acts after a
wrong step, and trtol=1 costs 11 times the points of the default run and
still lost 9 counts.

The state register stays right only where every step across a clock edge,
including the first part of the edge, is short. In the whole macro the
analog blocks force short steps of their own, which is the likely reason
that the dense clock held there but not on the sequencer alone.

The dense clock rows used ``benches/clock.inc`` as it then was, driving
``clk`` with no series resistance. The rows above ran with the KLU solver,
which the configuration then selected. The plain-clock run of the sequencer
alone at tt was repeated without KLU and gave 178 wrong halves instead of
177, so the solver is not the cause of the upsets (see the note on KLU for
what it did cause).

Plain clock in the whole macro
------------------------------

The whole wake bench of that time (342 us, input 0.5 V above mid-supply) was
run with the plain clock through 50 Ohm, under KLU, at tt and ff. At
tt_027C_1v80 ``ready`` rose at 50 us instead of 168 us and the state register
left RUN at 128 us, 90 us before ``en`` fell. At ff_125C_1v98 it left RUN at
84 us, and the macro drew 62 uA in the window meant for power-down, because
the sequence was out of step with ``en``. The two runs took 13,300 s and
10,547 s of ngspice. The ss run was stopped after 3 hours of CPU.

Fix. The whole-macro benches keep the dense-breakpoint clock, now driven
through 50 Ohm (``benches/clock.inc`` from ``scripts/make_clock.py``). The
filter and offset benches hold the sequencer's outputs with a tie cell and
use a plain clock, because no flip-flop is simulated there. The wake benches
hold project rows on the state register staying in RUN (``run_held``) and on
the follow-to-reconnect gap at every corner. Their cost is in the note on the
wake bench.

Repeating clock source
----------------------

The sequencer's own bench, run for 210 us with ``benches/clock.inc``, raised
``ready`` at 140 us instead of 168 us at tt_027C_1v80. ngspice's repeating
PWL source (``r=0``) set no breakpoint at about one rising edge in five
after 60 us (21 of 198 edges in 200 us), and steps of up to 11 ns then
crossed those edges. A 4-bit counter of the same cells on the gated clock
counted 16 times wrong at tt and twice at ff with the repeating source, and
never with the same points written out period by period
(``benches/seq/unroll_clock.py``). The sequencer bench now uses the
written-out clock.

The whole-macro wake benches kept the repeating source until the same loss
struck there. In a ``signoff sim`` of ``wake_below`` on 2026-12-25 (the
development tree with the NMOS path of ``limiter``, before the limiter got
its own enable) at ss_n40C_1v62, ``hv`` fell 2 ns after ``clk_en`` at STOP
(62.0 us), four periods early, and the held voltage of CA moved 64 mV; the
same deck with more nodes saved moved it 820 mV, so the outcome hung on the
steps the simulator happened to take. The wake benches now include the
written-out clock of the sequencer bench (210 us, ``build/seq/sequence_clock.inc``).
