OTA output pulled from its tie in power-down
============================================

In the ``signoff run`` that ``.ci/run`` made of commit 10d84ce, the row
pd_tie_error missed at ss_n40C_1v62: at the end of power-down ``v1`` sat
22.1 mV below ``vcm`` with the input above mid-supply, and ``vout`` 23.8 mV
below it with the input below. In both cases it was the output that had been
low in RUN.

Cause
-----

In power-down the first-stage output ``o1`` is pulled down only through the
diode KD2 and the switch KN2, so that Cc does not kick the output below
ground (see the note on the output clamp). ``o1`` then falls quickly to about
one threshold and from there only as fast as the diode's subthreshold current
discharges Cc (1.8 pF). The feed-forward device MF, 21 times KD2 with the same
length, carries 21 times that current from the output. In a development copy
of the core with the sequencer's outputs from PWL sources (not committed),
``o1`` was still 0.54 V at the end of 89 us of power-down at
ss_n40C_1v62, and MF sank about 100 nA through the 200 kOhm tie. The output
that was low in RUN had its ``o1`` highest, so it stayed lowest.

Fix
---

KD2 is 2.1 um wide instead of 0.42 um, a quarter of MF, so that MF carries
four times the decay current of ``o1`` instead of 21 times. In the
development copy, tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98:

=================================  ==================  =================  ==============  =====
Clamp under ``o1``                 pd_tie_error (mV)   pd_entry_low (V)   wake kick (V)   runs
=================================  ==================  =================  ==============  =====
KD2 0.42 um (before)               17.4 to 21.8 at ss  0.20 at ss         1.37 at tt      six
RK2 of 320 kOhm alone              0.06 at most        -0.041 at ss                       five
KD2 0.42 um and 320 kOhm           0.05 at most        0.027 at ss        1.67 at tt      five
KD2 0.42 um and 640 kOhm           0.04 at most        0.067 at ss                        three
KD2 2.1 um (built)                 1.57 at most        0.21 at ss         1.46 at tt      four
=================================  ==================  =================  ==============  =====

The wake kick is the highest ``v1`` in the first microsecond of WAKE, with
the input below mid-supply, where the OTA starts from the clamped ``o1``. A resistor beside the diode (RK2, res_xhigh_po) took ``o1`` to ground
and met pd_tie_error by far, and 640 kOhm was drawn and passed LVS. But an
OTA that wakes with ``o1`` at ground drives its output towards ``vdd`` until
its first stage has slewed Cc: the kick rose to 1.67 V. In a whole
``wake_below`` run at tt_027C_1v80 with RK2 (two ngspice threads), ``a1``
was at 1.81 V just after the follower opened, and CA lost 194 mV; a second
run that differed only in the nodes saved did not. The resistor was taken
out, and the wider diode kept, which leaves ``o1`` near a threshold.

A slip in the layout script
---------------------------

The first drawing of RK2 had six segments. The script joins a resistor's
segments alternately at the bottom and the top and takes the lower end of the
last segment as the bottom net, which is the far end of the chain only for
an odd count. LVS found two resistors, one end on ``k2`` in the middle of the
chain and one end open. The script now says that the count must be odd.
