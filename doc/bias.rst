Bias
====

The bias block takes the chip's 10 uA reference, sinks 5 uA from each OTA and
makes ``vgnd``, the virtual-ground level of the OTAs. Everything runs from the
reference, so the block has no start-up loop of its own. Ports are as listed in
Blocks and interfaces.

Circuit
-------

The reference enters through a series switch, M1 and M2 in parallel, and
drives the diode M3 and M4. The diode gate ``ref`` is shared by three copies of
one unit. M6 and M7 sink the OTA currents at ``ib1`` and ``ib2``, and M8 feeds
the PMOS diode M9. Its copy M10 pushes 5 uA into the poly resistor R1, which
sets ``vgnd``. Three MIM capacitors decouple ``vgnd``.

The series switch is led by a PMOS because neither device type conducts well
on its own at ss_n40C_1v62. The diode then sits at 0.78 V, which leaves an NMOS
with 0.84 V of gate drive against a body-affected threshold of about 0.85 V.
The PMOS conducts because the pin rises until it does. The pin then sits at
1.29 V, so a chip reference must keep 0.33 V of headroom at 1.62 V. M2 lowers
the pin to 0.73 to 0.79 V at the other corners.

=========  ============  ======  ======  ===========================================
Device     Model         W (um)  L (um)  Reason
=========  ============  ======  ======  ===========================================
M1         pfet_01v8     8       0.5     series switch, passes 10 uA at ss and -40 C
M2         nfet_01v8     2       0.5     lowers the pin voltage at tt and ff
M3, M4     nfet_01v8     4       4       input diode, two mirror units
M5         nfet_01v8     1       0.5     clamp of ``ref``, drives a gate only
M6, M7     nfet_01v8     4       4       one unit each, L = 4 for output resistance
M8         nfet_01v8     4       4       one unit for the ``vgnd`` branch
M9         pfet_01v8     16      2       wide, keeps M8 saturated at 1.62 V
M10        pfet_01v8     16      2       copy of M9
M11        pfet_01v8     1       0.5     clamp of ``pgate``, drives a gate only
R1         res_high_po   0.35    69      0.35 V at 5 uA, about 69 kΩ
C1 to C3   cap_mim_m3_1  18.8    18.8    2.15 pF, 0.15 us with R1
M12 to 27  nfet_01v8     0.42    5       limiter sinks, eight in series for W/L 1/95
M28, M29   nfet_01v8     0.42    0.5     clamp each limiter sink to ground when off
=========  ============  ======  ======  ===========================================

The limiter sinks ``il1`` and ``il2`` copy the unit at the same current
density, eight 5 um devices in series, which gives about 50 nA each. The
kit's bin for 0.42 um by 8 to 20 um has a negative Pclm at ss and -40 C, and
ngspice stops on it, so no device uses that bin. They share the clamp of ``ref`` in power-down.
When ``ref`` falls, the gates of the stack kicked ``il1`` and ``il2`` 0.39 V
below ground (ss_n40C_1v62), and the limiter's disabled sink switch then
conducted from the floating plate pair, so M28 and M29 hold both sinks at
ground while the bias is off.

The time constant of ``vgnd`` is 0.2 us with the 0.6 pF of OTA input gates
and switch junctions that the bench adds. Internal wire loads are estimated as
5 fF on ``ref``, 2 fF on ``pgate`` and 10 fF on ``vgnd``.

Power-down
----------

With ``en`` low the reference is off and the pin is pulled to ``vdd`` through
the bench's 10 MΩ. M5 clamps ``ref`` to ``vss`` and M11 clamps ``pgate`` to
``vdd``. Every supply path then holds a standard-Vt device at Vgs = 0.

=================================  ==========================================
Path                               Device held at Vgs = 0
=================================  ==========================================
``vdd``, 10 MΩ, pin, ``ref``       M1 (gate and source at ``vdd``), M2 (gate and source at ``vss``)
``vdd``, M9, M8                    M8 (gate on the clamped ``ref``)
``vdd``, M10, R1                   M10 (gate on the clamped ``pgate``)
OTA diode, ``ib1`` or ``ib2``      M6 or M7
=================================  ==========================================

``vgnd`` discharges through R1 and sits at 0 V.

Figures
-------

The bench ``bias_wake`` holds the block in power-down for 20 us and then
raises ``en`` and the reference together, with 5 ns edges. The OTA inputs are
PMOS diodes on their own supply, and ``vgnd`` carries 0.6 pF. Currents are
averaged over 1 us at the end of the run, and the power-down current over the
5 us before the wake. The settling time runs from ``en`` rising to the last
time ``vgnd`` leaves a 1 mV band around its final value. The bench
``bias_compliance`` sweeps the ``ib1`` pin in a DC run.

=======================================  =======  =======  =======  ==================
Figure                                   tt       ss       ff       Bench
=======================================  =======  =======  =======  ==================
``vgnd`` (V)                             0.351    0.366    0.335    ``bias_wake``
``vgnd`` settling to 1 mV (us)           1.20     1.44     0.99     ``bias_wake``
``ib1``, ``ib2`` into the diodes (uA)    5.12     5.02     5.18     ``bias_wake``
block current from ``vdd`` (uA)          10.08    9.82     10.25    ``bias_wake``
reference current into the pin (uA)      10.10    10.03    10.13    ``bias_wake``
pin voltage (V)                          0.79     1.29     0.73     ``bias_wake``
power-down current (nA)                  0.010    0.007    0.36     ``bias_wake``
``ib1`` at vdd - 0.8 V (uA)              5.10     5.02     5.13     ``bias_compliance``
``ib1`` at vdd - 1.0 V (uA)              5.06     4.98     5.11     ``bias_compliance``
``ib1`` at vdd - 0.6 V (uA)              5.13     5.06     5.16     ``bias_compliance``
output resistance (MΩ)                   5.9      4.8      7.4      ``bias_compliance``
compliance knee (V)                      0.30     0.26     0.37     ``bias_compliance``
=======================================  =======  =======  =======  ==================

The knee is the pin voltage at which the current falls 1 % below the line
through its values at vdd - 1.0 V and vdd - 0.6 V. It is well below the OTA
pin range of vdd - 1.0 V to vdd - 0.6 V at every corner.

The active current from the block's ``vdd`` is 10.1 uA at tt, and 20.2 uA
with the reference, against a budget of 25 uA. The power-down current counts
the block's ``vdd`` and the reference branch with its 10 MΩ. Together with the
n-well leakage of the 46 ``tgate`` units of the biquad, 3.8 pA each at
ff_125C_1v98 from an operating point in ``tgate_leak``, bias and switches draw
about 0.5 nA in power-down against a budget of 0.2 uA.

Corner crossings
----------------

``bias_wake`` was run once at each crossing of the operating range by
``make crossings`` on 2026-12-25, with ``CROSSINGS_NETLISTS`` naming a folder
of netlists that xschem wrote from the schematics of commit ed01d1a. The
target runs ``signoff run long/crossings.toml``. The crossings are ss
at 125 C with high R and C at 1.62 V and at 1.98 V, ff at 125 C and 1.62 V
with low R and C, and the two outer sign-off corners with their passives at
the other end (ss with low R and C, ff with high R and C). The configuration
holds ``vgnd`` to its window of 0.30 to 0.42 V, its settling to the 2 us of
the shortest WAKE, and the power-down current to the 0.1 uA budget of bias and
switches.

=====================================  ============  ============  ============  ==================  ===================
Figure                                 ss_125C_1v62  ss_125C_1v98  ff_125C_1v62  ss_n40C_1v62_rclow  ff_125C_1v98_rchigh
=====================================  ============  ============  ============  ==================  ===================
``vgnd`` (V)                           0.408         0.417         0.329         0.274 (miss)        0.447 (miss)
``vgnd`` settling to 1 mV (us)         1.59          1.59          0.98          0.84                1.71
``ib1``, ``ib2`` into the diodes (uA)  5.08          5.15          5.11          5.02                5.18
block current from ``vdd`` (uA)        10.03         10.22         10.08         9.83                10.25
reference current into the pin (uA)    10.07         10.12         10.08         10.03               10.13
pin voltage (V)                        0.94          0.77          0.78          1.29                0.73
power-down current (nA)                0.30          0.31          0.34          0.007               0.36
=====================================  ============  ============  ============  ==================  ===================

The same run reproduced the figures of the three sign-off corners in the
table under Figures. Every crossing starts, settles within 1.71 us and keeps
the power-down current below 0.4 nA. The currents stay within 0.2 uA of 5 uA,
because they are mirrored from the reference and no passive sets them.

``vgnd`` leaves its window at the two crossings with passives against
transistors, at 0.274 V and 0.447 V. It is the reference current times an
absolute poly resistance. The kit gives res_high_po ±14 %, and its
temperature coefficient adds 6 % at 125 C and takes 3 % at -40 C. The two
crossings are a ratio of 1.63 apart while the window allows 1.40, so
centring cannot fix it.

The miss is listed and not mended. We ran the OTA loop bench with ``vgnd``
set to the value of each of the two crossings (``ota_loop_vgnd``, see the
note Corner crossings). No phase margin moved by more than 0.5 deg and no
gain margin by more than 0.3 dB against the run at 0.35 V, so the OTA itself
takes the whole spread. What the low end costs is room below the virtual
grounds in RELEASE, which must stay 0.1 V above ground and start 76 mV
closer to it at 0.274 V. That row is not built yet. Once it is, the window
can be set from it, or the ``vgnd`` current can be made to track the poly
sheet resistance, for example as a voltage across a resistor of the same
kind.
