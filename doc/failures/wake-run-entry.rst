Charge lost when the held capacitors reconnect
==============================================

In the ``signoff run`` that ``.ci/run`` made of commit 5df129f (2026-12-25),
the output had not settled 25.9 us after the wake at ff_125C_1v98 with
either input sign (14 mV and 69 mV off at the end of the record), and took
18.1 us at tt_027C_1v80 with the input above mid-supply.

First cause: the reconnection step
----------------------------------

In WAKE each OTA is a follower at ``vgnd``, up to 1.2 V from its held output
plate. Four series tgates (about 20 kOhm) joined the plate to the OTA output
at RELEASE. The OTA output is stiff for fast steps (Cc and the feedforward
device hold it) and moves only at its slew rate, so the plate was dragged to
it within nanoseconds, and the virtual ground followed through the
integrating capacitor. A development copy of the core, with the sequencer's
outputs from PWL sources and 10 us of power-down (not committed), showed
``a2`` at -0.488 V at ff_125C_1v98 and a first reading 170 mV off, as in the
whole runs. Junctions and off switches at the virtual ground then conduct.

Fix: the current-limited path ``limiter`` (see Switches and capacitor array),
which passes at most about 150 nA from the plate while the OTA slews. In the
same development copy ``a1`` and ``a2`` stayed above 0.24 V at ff_125C_1v98
with both input signs.

Second cause: the main tgates opening on a live virtual ground
--------------------------------------------------------------

With the limiter in place the output still came back 8 mV high at
ff_125C_1v98 (input above mid-supply) and the held voltage of CB had moved by
7.8 mV, all of it at the instant the plates were isolated. ``hold`` and
``hold_main`` rose together, and the eight main tgates released about 20 fC
of PMOS channel charge onto ``cb_b`` while ``cb_t`` was still joined to
``a2``. The OTA could no longer hold ``a2``, which rose 62 mV, and that part
of the charge was isolated on the plate an instant later.

Fix: the main tgates open one period before the limiter and the
virtual-ground switches (state STOP_MAIN), while the loop still holds each
virtual ground through the limiter. In the development copy every reading
from the first one after RUN entry was then within 2.7 mV of the held value
at ff_125C_1v98 and within 1.1 mV at tt_027C_1v80 and ss_n40C_1v62, for both
input signs.

Open: the floating plates drift towards ground
----------------------------------------------

In power-down both plates of an integrating capacitor float, and leakage
moves the pair together. That is harmless for the held charge only while the
virtual-ground plate stays clear of the rails, because below ground its off
NMOS switch starts to conduct. The first whole runs with the limiter ended
power-down with ``cb_t`` at -0.035 V at tt_027C_1v80 and 0.020 V at
ff_125C_1v98 (wake bench, input above mid-supply). In the development copy at
ff_125C_1v98 ``ca_t`` fell from 0.20 V to 0.00 V in 40 us of power-down.

Tying the outputs to ``vdd`` instead of ``vcm`` in power-down kept both plates
high (``ca_t`` at 1.72 V and ``cb_t`` at 0.91 V at the end), but the wake at
ff_125C_1v98 with the input above mid-supply then ended 62 mV off, the macro
drew 7.0 uA in power-down, and the development copy showed a 7.6 mV error
from the first clock phases on, so the ties went back to ``vcm``. The row
pd_plate_margin holds the plates 0.1 V clear of both rails and stays open.

Open: the output has not followed its plate at the end of RELEASE
------------------------------------------------------------------

In the ``signoff run`` of commit 10d84ce every wake row was met (6.6 to
7.3 us), but at the end of the single RELEASE period an output was still up
to 486 mV from its plate (ss_n40C_1v62, input above mid-supply) and 392 mV
(tt_027C_1v80, below), so the main tgates closed on that gap and ``a1``
touched -0.043 V. In the development copy at ss_n40C_1v62 the first OTA's
output ran to ground during RELEASE while its plate, drifted to 0.15 V in
power-down, needed charge from the OTA: below about 0.6 V the limiter's
replica cannot put its gate a Vsg under the plate, and the path is weak in
that direction. A limiter twice as wide (MLIM 1.68 um) left ``a1`` at
-0.042 V in the same copy, so the width is not the lever. Still to try:
keeping the plate pairs from drifting in power-down, and a second RELEASE
period.
