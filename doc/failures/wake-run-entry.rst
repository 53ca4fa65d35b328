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

Third cause: the plate pairs drift down in power-down
-----------------------------------------------------

In power-down both plates of an integrating capacitor float, and anything
that moves the pair together is harmless to the held charge only while the
virtual-ground plate stays clear of the rails. The whole runs of commit
10d84ce ended power-down with ``ca_t`` at -0.024 V (tt_027C_1v80) and the
RELEASE loop then had to lift the pair through the limiter's weak direction.
A development copy of the core with the sequencer's outputs from PWL sources
on the RTL's timing (89 us of power-down, not committed) reproduced those
runs within a few millivolts at every corner and showed three mechanisms,
largest first:

- When the bias turned off, the falling gates of the limiter's 50 nA sink
  stack kicked ``il1`` and ``il2`` 0.39 V below ground (ss_n40C_1v62). The
  disabled sink switch MSINK then conducted from ``g``, and the replica diode
  MREP drained the plate pair into it for the whole of power-down (``ca_t``
  from 0.29 V to 0.05 V at ss_n40C_1v62, -40 C, where no junction leaks).
- MRES, a PMOS, cannot tie ``g`` to a plate below its threshold, so for held
  outputs near ``vgnd`` the gate line floated.
- Taking the limiter off drew the charge of its gates (L = 4 um) from the
  plate while the hold switch was still opening, so each power-down started
  with the pair about 0.1 V lower.

Fixes: M28 and M29 in ``bias`` clamp both sinks to ground while the bias is
off; MRESN, an NMOS beside MRES, ties ``g`` to the plate at any plate
voltage; MLIM and MREP are 1 um long; and ``clkgen`` drives the limiter from
its own enable ``hl``, a gap after the virtual-ground switch on both edges,
so that the charge its gates move reaches the floating pair only after the
virtual-ground plate is isolated. The plates now end power-down 0.17 to
0.34 V above ground in the development copy at the three corners.

Fourth cause: the limiter cannot pass current from a low plate
--------------------------------------------------------------

Below about 0.6 V at ss_n40C_1v62 the PMOS replica runs out of headroom, ``g``
sits at ground, and MLIM passes only a few nA from the plate. With the input
above mid-supply at ss the first OTA's held output is 0.07 V above ``vgnd``,
so its plate sits near 0.4 V. The RELEASE loop lifted the pair through the
limiter's free direction, overshot, and then could not bring it down: the
OTA output ran to ground and the main tgates closed on a 0.48 V gap, with
``a1`` at -0.041 V. A limiter twice as wide (MLIM 1.68 um) had left ``a1`` at
-0.042 V in the same copy, so the width was not the lever. The fix is a
second, NMOS path in ``limiter`` (MLN with the replica MREPN and a 45 nA
source copied from the OTA's bias), which limits the current from the plate
towards a low OTA output. In the development copy ``a1`` then stayed above
0.19 V at ss_n40C_1v62.

Fifth cause: the hold switch's dummy on the plate
-------------------------------------------------

With the pair no longer drifting, the held-charge error at ff_125C_1v98 still
read 1.1 mV (development copy), a third of it the junction leakage of the
virtual-ground plate in power-down and most of the rest taken at RELEASE.
The hold switch now has its own cell, ``holdswitch``, without the dummy on
the plate side, which had two of the plate's three diffusions. In the
development copy the held-charge errors then read 0.02 to 0.79 mV at the three
corners with both input signs.

Still open: the output has not followed its plate at the end of RELEASE
-----------------------------------------------------------------------

The row release_follow (5 mV) reads the gap between each output and its plate
just before the main tgates close. It stays missed. Part of the gap is steady:
the PMOS replica draws its 50 nA from the plate, and the limiter's resistance
near zero drop is at least n Vt over its current, about 0.2 MOhm, which puts
about 10 mV between output and plate. The rest is the RELEASE loop of the
second integrator ringing at about 1 MHz: the same 0.2 MOhm with the plate and
virtual-ground capacitance puts a pole inside the loop. A device that limits
the current to the 0.15 to 0.2 uA that the virtual-ground dip allows cannot
have a lower resistance near zero drop, because in weak inversion the product
of the two is n Vt at best. The gap does no harm that the other rows see: the
main tgates close on it while the loop holds the virtual ground, and the held
charge and wake rows are met. Attempts, each in the development copy with
figures at the three corners:

================================================  ==================================
Attempt                                           release_follow, worst (mV)
================================================  ==================================
(1) MLIM twice as wide (1.68 um), PMOS path only  not read; ``a1`` -0.042 V at ss as before
(2) No drift in power-down, NMOS path (above)     46 at tt, 28 at ss, 13 at ff
(3) Both paths twice as strong (about 200 nA)     23 at ff, 16 at tt, 10.5 at ss
================================================  ==================================

Attempt 3 also brought the lowest virtual ground during RELEASE to 0.107 V at
ff_125C_1v98 (limit 0.1 V), so it was not kept.

In the ``signoff run`` that ``.ci/run`` made of commit ea43b9e, with the
sequencer on transistors and the extracted OTA, every reconnection and
power-down row but release_follow was met at the three corners with both
input signs: the lowest virtual ground 0.147 V, the held voltages moved by
0.69 mV at most, the plates ended power-down 0.19 V or more clear of the
rails, and the tied nodes sat within 1.5 mV of ``vcm``. release_follow read
120.7 mV at ss_n40C_1v62 (above mid-supply, the second integrator) and
37.3 mV at tt_027C_1v80 (below). Each attempt has its record in
``doc/attempts/``.
