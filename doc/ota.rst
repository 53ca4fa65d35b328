OTA
===

The OTA is a three-stage amplifier with one Miller capacitor and a nulling
resistor, after Single Miller Capacitor Frequency Compensation with Nulling
Resistor for Three-Stage Amplifiers (Sections II and III). Both integrators of
the biquad use the same cell, ``xschem/ota.sch``. Its inputs sit at ``vgnd``
(about 0.35 V) and its output at ``vcm`` plus the signal.

Topology
--------

- Stage 1 is a folded cascode. The pfet_01v8 pair (M1 at ``inp``, M2 at
  ``inm``) has its body on the tail, which saves the body effect that the
  headroom at ss, -40 C and 1.62 V cannot afford. It folds into NMOS sinks
  (MN1, MN2) and cascodes (MC1, MC2), and a low-voltage PMOS cascode mirror
  (MP1, MP2, MPC1, MPC2) gives the single-ended output ``o1``.
- Stage 2 is the common-source MS2 with the PMOS load ML2. The diode MD2 in
  parallel sets Ro2 to about 20 kOhm, which damps the output pole pair, and it
  fixes ``o2`` at one gate-source voltage.
- Stage 3 is MS3 into the 1:4 PMOS mirror MM3/MO3, which sources current into
  ``out``. The feedforward device MF sinks current from ``out`` and shares its
  gate ``o1`` with MS2.
- Cc (CC, a 30 um square cap_mim_m3_1) in series with Rc (RC, res_high_po)
  runs from ``o1`` to ``out``. The MIM bottom plate is on the resistor side so
  that its parasitic does not load ``o1``.

Every NMOS gated by ``o1`` or ``o2`` has L = 0.5 um and the same current
density, so the size ratios set the quiescent currents. MS3 is twice MD2 and
MF is 1.96 times MS2, which gives 24 uA in the output branch at
tt_027C_1v80. MS3 and MF run at nearly the same current density, so gm3
(through the mirror) is within 3 % of gmf at every corner.

Bias and power-down
-------------------

The bias block draws 5 uA out of ``ib`` through the diode MPB, whose gate line
feeds the tail, the stage-2 load and the cascode bias branches. MB1 drives
4.75 uA through RB1 into the diode MNB, which gives ``vbn`` for the sinks and,
43 kOhm higher, ``vbc`` for the NMOS cascodes. MB2 sinks 2.5 uA from the diode
MPD through RB2 (139 kOhm), which places ``vbpc`` so that the stage-1 mirror
has about 0.28 V across it. ``ib`` sits at 0.44 V at ss_n40C_1v62, above the
0.3 V compliance of the bias block's sink.

With ``en`` low and ``en_b`` high, KP1 to KP4 pull ``ib``, ``vbpc``, ``m`` and
``g3`` to ``vdd``, and KN1 and KN3 pull ``vbn`` and ``o2`` to ``vss``. KN2
pulls ``o1`` down only through the diode KD2, so ``o1`` falls to about a
threshold and not to ground. A full swing of ``o1`` kicked the lightly loaded
output of the first OTA 0.52 V below ground through Cc at ss_n40C_1v62 and
ff_125C_1v98, once the ties no longer held the outputs while the OTAs went
off, and at ff the macro then lost tens of millivolts of held charge. From
there ``o1`` falls only as fast as the diode's current discharges Cc, and
MF carries that current times its ratio to the diode from the output. KD2 is
2.1 um wide, a quarter of MF: at 0.42 um (MF 21 times the diode) ``o1`` was
still 0.54 V after 89 us at ss_n40C_1v62 and MF pulled the output 22 mV from
its tie (see the note on the output pulled from its tie in power-down).
``vbc`` and ``xpc`` follow through RB1 and RB2. KP5 and KP6 pull the mirror's
cascode nodes ``pc1`` and ``pc2`` to ``vdd``. KP7 lifts ``tail`` and the
pair's well to ``vdd``, so the pair's gate capacitance kicks ``inp`` and
``inm`` up, never below ground. KN4 and KN5, on ``en_b``, join the fold nodes
``f1`` and ``f2`` to ``tail``, so they rise with it to about a threshold below
``vdd`` and MN1 and MN2 hold the paths to ``vss``. PMOS clamps on the fold
nodes stopped the biquad's operating point at ss_n40C_1v62 or ff_125C_1v98.
While running, KN4 and KN5 see Vgs of about -0.2 V. Every supply path then
holds a pfet_01v8 or nfet_01v8 with Vgs = 0, except MF and MS2 below their
threshold, and no internal node floats. The
cell holds no tie to ``vcm``.

Ports
-----

=======  =====  ================================================
Port     Dir    Function
=======  =====  ================================================
vdd      in     supply
vss      in     ground
inp      in     non-inverting input, at vgnd
inm      in     inverting input
out      out    output
ib       in     5 uA drawn out of the pin by the bias block
en       in     1 runs the OTA
en_b     in     complement of en
=======  =====  ================================================

Sizes
-----

========  ===========  ======  ===================================================
Device    W/L (um)     nf      Reason
========  ===========  ======  ===================================================
M1, M2    150/0.8      8       120 um^2 per device for offset, W/L 190 for headroom
MT        8.4/0.5      1       tail, 1.4 times MPB
MN1, MN2  16/8         1       4.6 uA sinks, 128 um^2 for offset, Vdsat 0.13 V
MC1, MC2  4/0.5        1       1.5 uA cascodes, short L for fast fold nodes
MP1, MP2  4/3          1       small mirror, its pole stays near 15 MHz
MPC1, 2   5/0.5        1       0.30 uA/um, a little over MPD's density
ML2       19.2/0.5     1       14 uA stage-2 load
MS2       4.5/0.5      1       gm2, density of MF
MD2       1.1/0.5      1       sets Ro2, half of MS3
MS3       2.2/0.5      1       stage-3 driver
MM3       3.3/0.35     1       mirror diode, short L for a fast gate node
MO3       13.2/0.35    1       four times MM3, output source
MF        8.8/0.5      1       gmf
MPB       6/0.5        1       ib diode
MB1       5.7/0.5      1       vbn and vbc branch
MNB       16/8         1       copy of the sinks
MB2       8.4/8        1       vbpc branch
MPD       10/0.5       1       vbpc diode, 0.25 uA/um
CC        30 x 30      1       1.82 pF, GBW 4.6 MHz
RC        1.41 x 16.7  1       4.13 kOhm, gmf Rc at least 1.1 at every corner
RB1       0.35 x 42    1       43 kOhm, fold nodes near 0.2 V
RB2       0.35 x 139   1       139 kOhm, 0.28 V across MP1 and MP2
K*        0.42/0.5     1       clamps, small with L 0.5 for low leakage
KD2       2.1/0.5      1       diode under the o1 clamp, a quarter of MF
========  ===========  ======  ===================================================

Every internal net carries a 3 fF ``Cwire_*`` capacitor, which is about 30 um
of route at 0.1 fF/um. The pair's n-well junction to the substrate is
``Cwell_tail``, 94 fF on ``tail``, worked out from the drawn well (775 um²,
114 um of edge) with the kit's ps2nw coefficients at 1.0 V reverse bias. It is
a capacitor because signoff calls every kit device as a subcircuit, and the
kit gives ps2nw as a model only. The LVS netlist leaves out both kinds of
estimate, and the extracted OTA has its own.

Results
-------

All figures are from the schematic netlist with its wire estimates. The loop,
settling, wake and swing benches are in ``benches/ota/``, and each was run with
``signoff sim`` as the simulator driver at the corner named in the column.
The four loop cases are the first integrator in phase 1 (CA 2.25 pF feedback,
C1 and C2 on ``inm``, 0.6 pF at ``out``), the second integrator in phase 2 (CB
and C4 as feedback, C3 on ``inm``, 10.5 pF), a follower with 0.3 pF and a
follower with 10 pF. C4 has its bottom plate on ``vout`` in phase 2, so it
counts as feedback and the second integrator's feedback factor is about 0.73.

=====================================  ==============  ==============  ==============  ========
Figure                                 tt_027C_1v80    ss_n40C_1v62    ff_125C_1v98    Bench
=====================================  ==============  ==============  ==============  ========
Phase margin, integrator 1 (deg)       83.8            87.5            78.8            loop
Gain margin, integrator 1 (dB)         28.4            26.2            32.3            loop
Phase margin, integrator 2 (deg)       75.9            79.9            69.8            loop
Gain margin, integrator 2 (dB)         21.7            22.6            19.0            loop
Phase margin, follower 0.3 pF (deg)    83.1            87.5            77.3            loop
Gain margin, follower 0.3 pF (dB)      22.4            20.1            26.5            loop
Phase margin, follower 10 pF (deg)     73.4            78.2            66.1            loop
Gain margin, follower 10 pF (dB)       19.5            20.2            17.1            loop
Unity-gain frequency, integrator 2     4.59 MHz        4.68 MHz        4.83 MHz        loop
Loop gain at 1 Hz, integrator 2 (dB)   120.3           123.2           115.5           loop
Loop gain at vcm - 0.5 V (dB)          119.4           121.9           114.9           swing
Loop gain at vcm + 0.5 V (dB)          118.1           120.6           113.4           swing
Follower 0.5 V rise to 1 mV (us)       0.42            0.45            0.38            settle
Follower 0.5 V fall to 1 mV (us)       0.36            0.37            0.33            settle
Same with 10 pF, rise / fall (us)      0.41 / 0.37     0.45 / 0.38     0.37 / 0.33     settle
Integrator 2 step to 0.1 % (us)        0.23            0.27            0.17            settle
Supply current, follower (uA)          65.2            63.9            66.6            wake
Power-down current (uA)                0.0002          0.0002          0.0016          wake
Restart to 1 mV, vgnd recovering (us)  1.36            1.29            1.42            wake
Restart to 1 mV, vgnd held (us)        1.04            1.00            1.09            wake
=====================================  ==============  ==============  ==============  ========

- The wake rows were run again after the clamps KP5 to KP7, KN4 and KN5 and
  the pair's well capacitor were added (``signoff sim`` of
  ``benches/ota/wake.sp`` at each corner, 2026-12-25). The other rows are from
  the schematic before them, with 10 fingers in the pair.
- The supply current includes the 5 uA of the ``ib`` branch. The power-down
  figure includes 0.2 nA through the bench's 10 GOhm on ``ib``.
- The restart starts at ``en`` rising with ``out`` tied at ``vcm``. The
  ``vgnd`` model recovers with a 0.2 us time constant and takes about 1.2 us
  to come within 1 mV, so the first restart row is mostly that recovery.
- The offset bench (``benches/ota/offset.sp``, a follower) gives a sigma of
  1.14 mV over 20 mismatch samples at tt_027C_1v80. The same 20 samples of the
  loop bench keep every phase margin above 68 deg and every gain margin above
  17 dB.
- The loop bench was also run with ``vgnd`` at 0.28, 0.42 and 0.45 V at
  ss_n40C_1v62 and ff_125C_1v98. No phase margin moved by more than 1 deg
  and no gain margin by more than 1.2 dB, and the unity-gain frequency stayed
  at 4.49 MHz or more.

Design relations
----------------

``python3 -m coquill.design ota --corner NAME`` reads an operating point of
the schematic in the second integrator's DC condition and applies the
reference paper's relations (Section II A, equations 3 and 4). The loads come
from the capacitor set, and each case scales gm1 by its feedback factor.

================  ==============  ==============  ==============
Value             tt_027C_1v80    ss_n40C_1v62    ff_125C_1v98
================  ==============  ==============  ==============
gm1               55.3 uS         61.8 uS         53.4 uS
gm2               175 uS          190 uS          155 uS
gm3               366 uS          414 uS          319 uS
gmf               375 uS          423 uS          320 uS
Ro2               19.5 kOhm       16.8 kOhm       23.2 kOhm
Co2               24.7 fF         26.0 fF         23.3 fF
Cc                1.82 pF         2.04 pF         1.61 pF
Rc                4.13 kOhm       4.66 kOhm       3.55 kOhm
gmf Rc            1.55            1.97            1.14
GBW = gm1/Cc      4.84 MHz        4.82 MHz        5.28 MHz
1/(Co2 Ro2)       330 MHz         364 MHz         294 MHz
zeta, 0.3 pF      0.35            0.36            0.35
zeta, 10 pF       2.04            2.08            2.01
Co1               48.5 fF         49.9 fF         47.4 fF
fold nodes        46 MHz          55 to 56 MHz    34 to 35 MHz
mirror node m     17.7 MHz        19.9 MHz        15.6 MHz
cascode pc2       296 MHz         354 MHz         251 MHz
================  ==============  ==============  ==============

The phase-margin relation (equation 3) assumes gmf Rc = 1, which cancels the
s² term of the numerator of equation 1 and leaves out the stage-1 poles. Here
gmf Rc is 1.14 to 1.97, so the script also builds T from equation 1 as it
stands, with the pole at Co1 Rc and the stage-1 paths: half the signal
reaches ``o1`` through the fold node ``f2``, and half through ``f1``, the
mirror node ``m`` and the cascode node ``pc2``, so the mirror path is a
doublet. Each pole is its node's conductance over its capacitance at the
operating point. The script reads the phase of that T at its own unity-gain
frequency, and with ``--bench`` it takes the loop bench's ``values.csv`` at
the same corner and prints both differences:

============  ======  =======  =====  =========  ===========  ============
Case          Corner  (3)      poles  loop.sp    (3) - bench  poles - bench
============  ======  =======  =====  =========  ===========  ============
integrator1   tt      95.3     88.7   82.7       +12.6        +6.0
integrator2   tt      85.0     78.8   75.0       +10.0        +3.8
follower1     tt      98.2     89.4   82.3       +15.9        +7.1
follower2     tt      84.9     76.5   73.0       +11.9        +3.5
integrator1   ss      95.3     93.5   82.7       +12.6        +10.9
integrator2   ss      85.6     83.9   79.1       +6.5         +4.8
follower1     ss      98.1     95.7   85.8       +12.3        +10.0
follower2     ss      85.5     83.0   77.0       +8.5         +6.0
integrator1   ff      95.8     82.8   78.6       +17.2        +4.1
integrator2   ff      83.6     71.6   69.6       +14.0        +2.1
follower1     ff      99.0     82.2   77.1       +21.9        +5.0
follower2     ff      83.3     67.6   66.3       +16.9        +1.2
============  ======  =======  =====  =========  ===========  ============

All margins are in degrees, from ``python3 -m coquill.design ota --corner
NAME --bench VALUES``, where VALUES is the values.csv of the loop runs
below (2026-12-25). The relation reads 6.5 to 22 deg above the loop bench,
most at ff_125C_1v98, where the fold-node poles are lowest. With the poles
the difference falls to 1.2 to 7.1 deg at tt_027C_1v80 and
ff_125C_1v98 and to 4.8 to 10.9 deg at ss_n40C_1v62. What remains is the
bench's switches and wiring, which the script leaves out, and the script's
poles taken one node at a time. Neither figure is used for sign-off.

Loop margins in the biquad
--------------------------

The sign-off reads the margins from ``benches/loop.sp``, which takes the Tian
loop gain T of each OTA inside the biquad, with real switches, the 10 pF load
and the wire loads. The switches are frozen in each integrator's integrating
phase and in WAKE, where each OTA is a follower, and the loop is broken at the
OTA output. A bench-only path of 1 GH in parallel with 10 GOhm runs from each
output to its inverting input and sets the operating point, shifted by
``vcm`` - ``vgnd`` while integrating. The resistor damps the inductor's
resonance with the integrating capacitor near 3 Hz. Without it the feedback
changes sign over a narrow band there and the unwrapped phase is ambiguous.
Every state runs again with the path ten times weaker near the crossing, and
``dc_path_pm_shift_deg`` is the largest change of phase margin that results.

The sweep runs from 1 uHz, far below the OTA's dominant pole, to 10 GHz at 40
points a decade. ``python3 -m coquill.loopgain`` unwraps the phase of each T
from the low-frequency end and reads a margin only if:

- T at 1 uHz lies within 10 deg of the positive real axis,
- |T| crosses 0 dB exactly once,
- the unwrapped phase at that crossing is below zero, and
- the phase there leads the minimum phase that |T| implies (Bode's gain-phase
  relation) by no more than 20 deg.

Otherwise both margins of that state print 0 and the run log gives the reason.
The last condition catches an OTA that is unstable on its own. Its T has poles
in the right half plane, which lift the phase, and 180 deg plus the phase is
then no margin. With Cc on ``o2`` at ss_n40C_1v62 the first OTA passes the
other three conditions and would read 156.5 deg and 70.8 dB, while its phase
leads the minimum phase by 184 deg. In the clean OTA's twelve loop gains
(four states at three corners) the phase lags by 2.7 to 4.4 deg instead.

The phase margin is 180 deg plus the phase at the crossing, so a phase already
below -180 deg there prints a negative margin, and the gain margin then prints
0. The gain margin is the loss at the first -180 deg crossing above the
unity-gain frequency. Where the phase stays above -180 deg up to 10 GHz, the
gain margin prints the loss at 10 GHz and the log says so. With a single
crossing |T| stays below 1 up to there, so the figure is the margin the loop
would have if its phase reached -180 deg at the top of the sweep.

A pole in the right half plane far above the crossing hardly moves the phase
there, so the loop gain cannot show it, and a kicked transient backs the
margins. ``benches/kick.sp`` closes the loops of the same four states, takes
its operating point through bench-only switches that open 2 ns into each run,
and drives a 2 ns current pulse into the inverting input: 10 fC while integrating,
4 fC into the first follower and 6 fC into the second. This moves the OTA
input by up to 13 mV at tt_027C_1v80. Each ``ringing_*`` figure is the
output's peak-to-peak swing from 1.0 to 1.25 us after the kick over its swing
in the first 0.25 us. A damped loop reads near 0 and a loop that keeps
oscillating reads near 1 or above. An early swing under 0.25 mV means the kick
never reached the output, and the figure then reads 10.

In WAKE both outputs sit at ``vgnd``, below ``vcm`` - 0.5 V at tt_027C_1v80
and ff_125C_1v98, so only the integrating states print a swing figure
(``swing1_v``, ``swing2_v``). It is the distance of the output from the nearer
edge of ``vcm`` ± 0.5 V at the operating point.

The figures below are from ``signoff sim signoff/coquill.toml loop kick
--corner NAME`` at the three corners on 2026-12-25, without device bypass, on
the schematic with the clamps KP5 to KP7, KN4 and KN5, the pair in 8 fingers
and its well capacitor.

=====================================  ==============  ==============  ==============
Figure                                 tt_027C_1v80    ss_n40C_1v62    ff_125C_1v98
=====================================  ==============  ==============  ==============
pm1_deg, integrator 1                  82.70           82.67           78.61
gm1_db                                 29.96           26.94           28.94
pm2_deg, integrator 2                  74.99           79.14           69.56
gm2_db                                 21.35           19.40           19.16
pmf1_deg, follower 1                   82.32           85.79           77.11
gmf1_db                                31.00           32.05           30.23
pmf2_deg, follower 2 with 10 pF        72.98           77.01           66.34
gmf2_db                                17.74           17.85           15.96
dc_path_pm_shift_deg                   3.2e-5          2.7e-5          3.6e-5
swing1_v, swing2_v                     0.49998         0.49993         0.49993
ringing_int1                           1.6e-4          3.8e-4          0.064
ringing_int2                           1.0e-3          5.6e-4          0.034
ringing_fol1                           1.5e-5          5.3e-5          1.4e-3
ringing_fol2                           9.1e-6          1.9e-5          9.0e-4
=====================================  ==============  ==============  ==============

Against the OTA before these changes, the phase margins moved by less than
0.1 deg, but the gain margins of the first integrator fell by 3.4 to 10 dB
(33.35, 36.94 and 35.64 dB before) and the others by up to 1.7 dB. The netlist
with the new pair and well capacitor but without the new clamps already read
27.0 dB for gm1_db at ss_n40C_1v62, so the clamps are not the cause. At
ff_125C_1v98 the integrators' ringing figures rose from 0.023 and 0.011 to
0.064 and 0.034, against a limit of 0.1. Both are open points below.

With the planted fault ``cc_o2`` (Cc on ``o2``) pm2_deg reads -101.3, -116.1
and -103.5 deg at the three corners, every other margin is 0 or negative, and
the ringing figures read 0.87 to 1.20, the outputs swinging 1.1 to 1.95 V peak
to peak.

Layout
------

The drawn OTA is ``layout/ota.tcl``, a Magic script that places the kit's
device generators and wires them. ``make ota-layout`` writes the GDS, the
Magic cells and a C-only extraction into ``build/layout``, and the LVS
netlist (the schematic without its capacitor estimates) into
``build/xschem/lvs``. ``make ota-layout-png`` draws ``doc/ota_layout.png``.
The cell is 117 um by 139 um (16,358 um² by the LVS check).

.. image:: ota_layout.png
   :width: 60 %

The devices stand in six rows, each in its own guard ring: n taps on the
row's well for the PMOS rows and p taps on ``vss`` for the others. From the
top:

=====  ==================================================  =================
Row    Content                                             Order
=====  ==================================================  =================
1      MPB, MB1, MT, ML2, MPD, MM3, MO3, KP1 to KP7        ``vdd`` well
2      stage-1 mirror MP1, MP2 and cascodes MPC1, MPC2     ABBA, ABBA
3      input pair, 4 units of 2 fingers each               D ABBAABBA D
4      cascodes MC1, MC2, then MS2, MF, MD2, MS3, KN1-KN5  ABBA
5      sinks MN1, MN2 between the halves of MNB, then MB2  B ABBA B
6      RB2 (7 segments), RB1 (3), RC                       p substrate
=====  ==================================================  =================

- The pair has its own n-well on ``tail``, 34 by 23 um, with a dummy finger
  at each end whose gate, source and drain are on ``tail``. A is M1
  (``inp``, drain ``f2``) and B is M2 (``inm``, drain ``f1``), so both
  devices share one centroid. Each unit has its drain in the middle and its
  sources outside, which gives each device 4 drain strips as in the
  schematic.
- MN1, MN2, MNB, MP1, MP2, MPC1, MPC2, MC1 and MC2 are split into two
  fingers each, drawn as single-finger devices that LVS joins in parallel.
- Cc (30 um square) stands right of the pair. Its bottom plate is on ``cz``
  next to the Rc side, and ``o1`` reaches the top plate on metal 4.
- Every strip leaves upwards and every gate downwards on metal 1 to a metal 2
  track in the channel between the rows, so stubs from above and below never
  meet. Nets that use more than one channel have a metal 3 spine on the left,
  or on the right for ``o1`` and ``cz``. Every port is labelled on metal in
  the top cell.

``signoff run signoff/ota.toml`` checks the layout with KLayout's and Magic's
DRC decks, matches Magic's extraction against the LVS netlist with netgen (40
devices and 8 ports after parallel devices are joined and the dummies
dropped), and runs ``benches/ota_loop.sp`` on the extracted OTA. That bench
is the biquad's loop bench for the output OTA alone: the loop opened at its
output in the integrating phase, with its switches, the capacitors and
10 pF, and the margins read by the same rules. The planted fault
``crossed_pair_drains`` crosses the drains of two inner units of the pair in
the script, and LVS catches it.

``signoff run signoff/ota.toml`` ended SIGNOFF PASS on 2026-12-25, after the
diode KD2 was added under the ``o1`` clamp and with the limiter and tie
switches of the biquad, with these figures of the extracted OTA:

=====================================  ==============  ==============  ==============
Figure                                 tt_027C_1v80    ss_n40C_1v62    ff_125C_1v98
=====================================  ==============  ==============  ==============
pm_deg (row pm_ota, at least 50)       73.98           77.68           68.66
gm_db (row gm_ota, at least 8)         19.71           18.14           17.79
=====================================  ==============  ==============  ==============

Limits and open points
----------------------

- With the new clamps the integrators' ringing at ff_125C_1v98 rose to 0.064
  and 0.034 in a kick bench that still took its operating point through 1 GH
  inductors. Their own slow tail reached the late window; with switches in
  their place the ringing reads 0.0024 and 0.0035 (see the note on the kick
  bench's first time points).
- The extracted OTA reads a lower unity-gain frequency than the schematic in
  the output integrator (2.79 MHz against 3.16 MHz at ss_n40C_1v62) and 0.9
  to 1.4 deg less phase margin. Every row of the macro's configuration now
  runs on the extracted OTA.

- The inner Miller loop (stage 2, the stage-3 mirror, Rc and Cc) oscillates
  near 270 MHz with a 0.3 pF load if Ro2 is raised by about 1.5 times, and a
  Tian loop gain does not show it. The kick bench kicks the first OTA as a
  follower with its real load at every corner. That case has not been run
  through it with Ro2 raised.
- At ss with 125 C (a crossing outside the three corners) the unity-gain
  frequency of the second integrator is 3.84 MHz. Settling there has not been
  run.
- At wake-up ``out`` rises towards ``vdd`` for about 0.25 us while ``vbn``
  charges about 2.5 pF of sink gates, and then slews down to ``vgnd``.
