Corner crossings
================

The sign-off runs every row at tt_027C_1v80, ss_n40C_1v62 with high R and C,
and ff_125C_1v98 with low R and C. The operating range (1.62 to 1.98 V, -40
to 125 C) allows combinations that these three leave out, so each block's
shortest benches are also run once at the crossings below before the corners
count as closed. The configuration ``long/crossings.toml`` sits outside
``signoff/``, so CI does not run it. ``make crossings`` runs it with
``signoff run``, two simulations at a time with one ngspice thread each, and
``make check`` leaves it out.

====================  =======  ======  ======  =======
Corner                Process  vdd     Temp    R and C
====================  =======  ======  ======  =======
ss_125C_1v62          ss       1.62 V  125 C   high
ss_125C_1v98          ss       1.98 V  125 C   high
ff_125C_1v62          ff       1.62 V  125 C   low
ss_n40C_1v62_rclow    ss       1.62 V  -40 C   low
ff_125C_1v98_rchigh   ff       1.98 V  125 C   high
====================  =======  ======  ======  =======

The configuration also holds the three sign-off corners, so that every run
carries its own reference.

Benches and rows
----------------

Each block is run through its own testbenches, on the schematic netlists
with their wire loads. The rows are the block's limits and design targets.

========  ===================  ==============================================================
Block     Bench                Rows
========  ===================  ==============================================================
bias      ``bias_wake``        ``vgnd`` in 0.30 to 0.42 V, settled to 1 mV within 2 us of
                               ``en``, power-down current at most 100 nA
switches  ``tgate_ron``        peak over ``vcm`` ± 0.5 V at most 200 kΩ
switches  ``nswitch_ron``      peak over 0.2 to 0.5 V at most 200 kΩ
clkgen    ``clkgen_phases``    six pulses of each phase, positive gap and early lead
clkgen    ``clkgen_controls``  ``fol`` to ``hv`` at least 10 ns, power-down at most 0.2 uA
ota       ``ota_loop``         every phase margin 50 deg, gain margin 8 dB, unity-gain
                               frequency of the second integrator at least 4 MHz
ota       ``ota_settle``       second integrator to 0.1 % within half a clock period
========  ===================  ==============================================================

The figures of each block are in the section Corner crossings of its own
note (Bias, Clock generator, Switches and capacitor array). The OTA's are
below.

The run
-------

All figures here come from
``make crossings`` on 2026-12-25, which ran ``signoff run long/crossings.toml
-j 2`` with ``-D netlists`` naming a folder of netlists that xschem wrote
from the schematics of commit ed01d1a, because the OTA schematic was being
changed in the working tree at the time. The verdict was SIGNOFF FAIL, with
19 of 21 rows met. The two misses are described below. At the three sign-off
corners the run gave the figures of the block notes.

==============================  ==============  ===============  ====================  ======
Row                             Bound           Worst crossing   Where                 Result
==============================  ==============  ===============  ====================  ======
vgnd_window                     0.30 to 0.42 V  0.274, 0.447 V   passive crossings     miss
vgnd_settle                     max 2 us        1.71 us          ff_125C_1v98_rchigh   met
bias_pd_current                 max 100 nA      0.36 nA          ff_125C_1v98_rchigh   met
tgate_ron                       max 200 kΩ      46.7 kΩ          ss_n40C_1v62_rclow    met
nswitch_ron                     max 200 kΩ      4.8 kΩ           ss_125C_1v62          met
phase1_pulses, phase2_pulses    exactly 6       6                every crossing        met
phase_gap                       min 0 ns        17.9 ns          ff_125C_1v98_rchigh   met
early_lead                      min 0 ns        9.0 ns           ff_125C_1v98_rchigh   met
follow_gap                      min 10 ns       18.3 ns          ff_125C_1v98_rchigh   met
clkgen_pd_current               max 0.2 uA      0.039 uA         ff_125C_1v98_rchigh   met
four phase margin rows          min 50 deg      65.0 deg         ff_125C_1v62          met
four gain margin rows           min 8 dB        16.7 dB          ss_n40C_1v62_rclow    met
gbw                             min 4 MHz       3.84 MHz         ss_125C_1v62          miss
settle_integrator2              max 1 us        0.30 us          ss_125C_1v62          met
==============================  ==============  ===============  ====================  ======

Neither switch nor ``clkgen`` holds a kit resistor or capacitor, so their
figures at the two crossings of the passives equal those of ss_n40C_1v62 and
ff_125C_1v98.

OTA
---

``ota_loop`` takes the Tian loop gain of four OTAs (the first integrator in
phase 1 with 0.6 pF, the second in phase 2 with 10.5 pF, and followers with
0.3 pF and 10 pF). ``ota_settle`` steps both followers by 0.5 V and the
second integrator by 0.5 V through 0.6 pF, which moves its output by 111 mV.
Both benches bias each OTA with an ideal 5 uA and hold ``vgnd`` at 0.35 V.

=====================================  ============  ============  ============  ==================  ===================
Figure                                 ss_125C_1v62  ss_125C_1v98  ff_125C_1v62  ss_n40C_1v62_rclow  ff_125C_1v98_rchigh
=====================================  ============  ============  ============  ==================  ===================
Unity-gain frequency, integrator 2     3.84 MHz      3.99 MHz      4.62 MHz      5.58 MHz            4.03 MHz
Phase margin, integrator 1 (deg)       85.6          86.1          78.3          78.6                87.2
Gain margin, integrator 1 (dB)         27.3          25.7          33.9          33.1                25.3
Phase margin, integrator 2 (deg)       78.4          79.2          69.0          70.0                79.4
Gain margin, integrator 2 (dB)         22.8          22.8          18.7          18.6                23.3
Phase margin, follower 0.3 pF (deg)    85.2          85.8          76.6          76.8                87.2
Gain margin, follower 0.3 pF (dB)      20.7          18.1          28.5          27.7                18.4
Phase margin, follower 10 pF (deg)     76.4          77.4          65.0          66.0                77.9
Gain margin, follower 10 pF (dB)       20.5          20.5          16.8          16.7                20.9
Loop gain at 1 Hz, integrator 2 (dB)   120.0         121.8         113.4         116.6               120.9
Follower 0.5 V rise to 1 mV (us)       0.49          0.47          0.39          0.36                0.45
Follower 0.5 V fall to 1 mV (us)       0.38          0.37          0.34          0.32                0.35
Same with 10 pF, rise / fall (us)      0.49 / 0.42   0.48 / 0.41   0.38 / 0.34   0.35 / 0.34         0.46 / 0.38
Integrator 2 step to 0.1 % (us)        0.30          0.30          0.19          0.12                0.30
=====================================  ============  ============  ============  ==================  ===================

Every margin meets its limit and the aim of 60 deg and 10 dB. The lowest are
65.0 deg for the 10 pF follower at ff_125C_1v62 and 16.7 dB for the same case
at ss_n40C_1v62_rclow. Low passives shrink Cc, which raises the unity-gain
frequency and takes about 12 deg off the margins of the 10 pF follower, as at
ff_125C_1v98.

Known misses
------------

``vgnd`` window
~~~~~~~~~~~~~~~

``bias_wake`` gives ``vgnd`` of 0.274 V at ss_n40C_1v62_rclow and 0.447 V at
ff_125C_1v98_rchigh, outside the window of 0.30 to 0.42 V. It is the
reference current times an absolute res_high_po resistance, and the two
crossings are a ratio of 1.63 apart against the 1.40 that the window allows
(Bias, Corner crossings).

We ran ``ota_loop_vgnd``, the loop bench with ``vgnd`` as a parameter, at
each of those crossings with its own ``vgnd``, on 2026-12-25::

    signoff sim long/crossings.toml ota_loop_vgnd --corner ss_n40C_1v62_rclow \
        --at vgnd_level=0.2744 -D netlists=NETLISTS -j 1

and the same at ff_125C_1v98_rchigh with ``vgnd_level=0.4469``, where
NETLISTS is the folder of netlists of commit ed01d1a.

=================================  ============  ============  =============  =============
Figure                             rclow 0.35 V  rclow 0.274   rchigh 0.35 V  rchigh 0.447
=================================  ============  ============  =============  =============
Unity-gain frequency (MHz)         5.58          5.66          4.03           4.00
Lowest phase margin (deg)          66.0          65.5          77.9           78.1
Lowest gain margin (dB)            16.7          16.5          18.4           18.6
Loop gain at 1 Hz, int. 2 (dB)     116.6         117.1         120.9          120.9
=================================  ============  ============  =============  =============

No margin moves by more than 0.5 deg or 0.3 dB, so the OTA takes the whole
spread. The cost of the low end is the room under the virtual grounds in
RELEASE, which must stay 0.1 V above ground and start 76 mV closer to it at
0.274 V. That row is not built yet. The miss stays listed until it is, and
then either the window is set from that row or the ``vgnd`` current is made
to track the poly sheet resistance.

OTA settling at ss and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unity-gain frequency of the second integrator's OTA is 3.84 MHz at
ss_125C_1v62 and 3.99 MHz at ss_125C_1v98, below the floor of 4 MHz that was
set for half-period settling to 0.1 % with a feedback factor of 0.6. At
ff_125C_1v98_rchigh it is 4.03 MHz, and 4.00 MHz (3.997) with that crossing's
own ``vgnd``. High capacitors make Cc about 12 % larger, and heat lowers the
input pair's gm at its fixed current.

The settling that the floor stands for is still met. The second integrator
reaches 0.1 % of its step in 0.30 us at ss_125C_1v62, against a phase 2 pulse
of at least 963 ns there (Clock generator, Corner crossings). The miss is
therefore one of the design floor and not of a row of the specification.

A smaller Cc would restore the floor. We netlisted a copy of the OTA with Cc
drawn 29 um square instead of 30 um (about 1.70 pF at tt_027C_1v80 instead of
1.82 pF) into a scratch folder NETLISTS_CC29, outside the tree, and ran, on
2026-12-25::

    signoff sim long/crossings.toml ota_loop ota_settle -D netlists=NETLISTS_CC29 -j 2

=====================================  ===========  ===========
Figure, over all eight corners         Cc 30 x 30   Cc 29 x 29
=====================================  ===========  ===========
Lowest unity-gain frequency (MHz)      3.84         4.09
Lowest phase margin (deg)              65.0         62.9
Lowest gain margin (dB)                16.7         15.9
Slowest integrator 2 step to 0.1 %     0.30 us      0.27 us
=====================================  ===========  ===========

The lowest figures sit at ss_125C_1v62 (frequency and settling),
ff_125C_1v62 (phase) and ss_n40C_1v62_rclow (gain). The change was not made,
because the OTA schematic is being changed for other reasons. With it, the
kicked transient and the loop rows of the biquad must be run again, and the
inner Miller loop checked with Ro2 raised (OTA, Limits and open points).

Run after the reconnection changes
---------------------------------

After the changes to ``bias`` (sink clamps), ``clkgen`` (the limiter's
enable ``hl``) and the OTA (KD2 2.1 um wide), ``make crossings`` was run
again on 2026-12-25 on the tree of commit 70afea3, with the netlists that
``make`` writes into ``build/xschem``. The verdict is the same, SIGNOFF FAIL
with 19 of 21 rows met and the same two misses:

==============================  ==============  ===============  ====================  ======
Row                             Bound           Worst crossing   Where                 Result
==============================  ==============  ===============  ====================  ======
vgnd_window                     0.30 to 0.42 V  0.274, 0.447 V   passive crossings     miss
vgnd_settle                     max 2 us        1.74 us          ff_125C_1v98_rchigh   met
bias_pd_current                 max 100 nA      0.36 nA          ff_125C_1v98          met
tgate_ron                       max 200 kΩ      46.7 kΩ          ss_n40C_1v62          met
nswitch_ron                     max 200 kΩ      4.8 kΩ           ss_125C_1v62          met
phase_gap                       min 0 ns        17.9 ns          ff_125C_1v98          met
early_lead                      min 0 ns        9.0 ns           ff_125C_1v98          met
follow_gap                      min 10 ns       18.9 ns          ff_125C_1v98          met
clkgen_pd_current               max 0.2 uA      0.040 uA         ff_125C_1v98          met
four phase margin rows          min 50 deg      64.8 deg         ff_125C_1v62          met
four gain margin rows           min 8 dB        15.9 dB          ss_n40C_1v62_rclow    met
gbw                             min 4 MHz       3.84 MHz         ss_125C_1v62          miss
settle_integrator2              max 1 us        0.30 us          ss_125C_1v62          met
==============================  ==============  ===============  ====================  ======

The lowest margins moved from 65.0 deg and 16.7 dB to 64.8 deg and 15.9 dB
(both the 10 pF follower), still above the aim of 60 deg and 10 dB. The
limiter, the hold switch and the tie switch have no block bench and were not
run at the crossings; they are judged in the whole macro only.

Not run
-------

- The whole-macro benches (``filter``, ``offset``, ``wake``, ``wake_below``,
  ``kick`` and the biquad ``loop``) were not run at the crossings.
- ``bias_compliance``, the switches' leakage, injection and hold benches, the
  capacitor array, and the OTA's swing, wake and offset benches were not run
  at the crossings.
- No mismatch was run, and every figure is from the schematic.
