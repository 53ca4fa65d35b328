Sequencer upsets in the whole-macro transient
=============================================

The first whole-macro filter run at tt_027C_1v80 printed a gain of -0.04 dB
with the output swinging from 0.29 V to 1.51 V. A run that wrote the
sequencer's state bits showed the state register leaving RUN on its own: at
37 us ``state_0`` (the STOP bit) rose on a falling clock edge while the
synchronised ``en`` stayed high, and the macro went through STOP, OFF, WAKE
and RELEASE back to RUN, several times in 200 us. The gate netlist passes the
same sequences in Icarus, so the fault was the simulation.

Cause. The kit's cell netlists carry no junction or wiring capacitance. On the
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

Fix. The bench clock is a piecewise-linear 5 ns ramp whose points lie on the
straight line, written by ``scripts/make_clock.py`` into
``benches/clock.inc``. Each point is a breakpoint, so ngspice steps at most
100 ps through the part of each edge where the flip-flops switch. The
waveform is the same 5 ns edge as before. The filter bench prints
``clk_en_min`` from 10 us to its end, which stays at the supply when the state
register stays in RUN, and ``t_ready_us``, which is 168 us when the ready
counter after CLEAR ran right.

The cost of a simulated microsecond of the whole macro sets what the CI run
can hold (see the datasheet, Simulation time).
