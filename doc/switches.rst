Switches and capacitor array
============================

The biquad uses two unit switches and one array of unit capacitors. Larger
switches repeat the unit in parallel and weaker ones repeat it in series, so
every switch in the macro is characterised by the figures below. Ports are as
listed in Blocks and interfaces.

Figures come from ``signoff sim`` on the schematic netlists, one bench at one
corner per run. The corners are tt_027C_1v80, ss_n40C_1v62 (high R and C) and
ff_125C_1v98 (low R and C). No mismatch run and no extraction was made for
these cells.

Transmission gate
-----------------

``tgate`` is one NMOS and one PMOS in parallel. The PMOS n-well is on ``vdd``
and the NMOS body is on ``vss``. Both devices are low-Vt. With standard-Vt
devices at minimum size a first sweep at ss_n40C_1v62 peaked at 3.8 MΩ near
0.85 V, because body effect leaves both devices close to off at mid-supply.

======  ===============  ======  ======  ===============================
Device  Model            W (um)  L (um)  Reason
======  ===============  ======  ======  ===============================
M1      nfet_01v8_lvt    0.42    0.15    minimum size keeps junctions small
M2      pfet_01v8_lvt    0.84    0.35    minimum L, twice W halves the Ron peak
======  ===============  ======  ======  ===============================

On-resistance is measured with the gate fully on and 10 mV across the switch
(bench ``tgate_ron``). The signal range is ``vcm`` ± 0.5 V.

==========================  =======  =======  =======
Ron (kΩ)                    tt       ss       ff
==========================  =======  =======  =======
at 0.3 V                    3.0      3.7      2.8
at 0.5 V                    3.7      5.5      3.0
at 0.7 V                    4.6      17.2     3.3
at 0.9 V                    7.0      32.7     3.8
at 1.1 V                    11.2     14.6     4.9
at 1.3 V                    8.9      9.7      7.0
at 1.5 V                    7.2      7.6      7.1
peak over vcm ± 0.5 V       11.2     46.7     7.4
peak over 0.3 to 1.5 V      11.2     46.7     7.4
==========================  =======  =======  =======

The worst case is 46.7 kΩ at ss_n40C_1v62, a factor of 4.3 below the 200 kΩ
that a sampling capacitor can afford. Two units in series stay below 100 kΩ.

Off leakage is taken from an operating point with the gate off and the two
ends at ``vcm`` + 0.5 V and ``vcm`` - 0.5 V (bench ``tgate_leak``). The bench
lowers gmin to 1e-15 S, because the default adds about 1 pA per volt.

===================================  =======  =======  =======
Off leakage per unit (pA)            tt       ss       ff
===================================  =======  =======  =======
into the node at vcm - 0.5 V         0.002    0.001    3.7
out of the node at vcm + 0.5 V       0.003    0.001    14.5
from vdd through the n-well          0.002    0.002    3.8
===================================  =======  =======  =======

Charge injection is the step on one unit capacitor (about 150 fF) when the gate
opens with 1 ns edges through 1 kΩ, the other end driven through 1 kΩ (bench
``tgate_inject``).

============================  =======  =======  =======
Injection step (mV)           tt       ss       ff
============================  =======  =======  =======
at vcm - 0.5 V                -1.9     -1.4     -1.9
at vcm                        1.0      -0.6     3.8
at vcm + 0.5 V                5.8      3.1      9.4
============================  =======  =======  =======

The step depends on the signal, because the PMOS carries most of the channel
charge at the top of the range. On the bottom plates this does no harm, since
the OTA-side switches have already opened on the early phase and the charge
goes to the low-impedance driving node. Weak series strings of the unit will
inject less per unit, but a large parallel switch on a held node would not be
acceptable.

NMOS switch
-----------

``nswitch`` is a standard-Vt NMOS with a half-size dummy on each terminal. The
dummies have drain and source shorted and take ``g_b``, so they absorb the
channel charge that the main device releases. The main device has two fingers,
which puts terminal ``a`` on the single shared drain and gives it half the
junction of terminal ``b``. A held plate must therefore go on ``a``.

======  ===========  ======  ======  ====  ===================================
Device  Model        W (um)  L (um)  nf    Reason
======  ===========  ======  ======  ====  ===================================
M1      nfet_01v8    0.84    0.15    2     standard Vt for low off leakage, a on the shared drain
M2      nfet_01v8    0.42    0.15    1     dummy on a, half of M1
M3      nfet_01v8    0.42    0.15    1     dummy on b, half of M1
======  ===========  ======  ======  ====  ===================================

==================================  =======  =======  =======  ==================
Figure                              tt       ss       ff       Bench
==================================  =======  =======  =======  ==================
Ron at 0.35 V (kΩ)                  1.8      2.5      1.7      ``nswitch_ron``
Ron peak over 0.2 to 0.5 V (kΩ)     2.2      4.1      1.8      ``nswitch_ron``
Ron at vcm (kΩ)                     20.9     1131     5.2      ``nswitch_ron``
injection at 0.35 V (mV)            0.07     -0.11    0.44     ``nswitch_inject``
injection at vcm (mV)               -0.005   -0.02    -0.001   ``nswitch_inject``
hold drift over 100 us (uV)         -0.1     -0.1     -985     ``nswitch_hold``
==================================  =======  =======  =======  ==================

The unit is not suited to mid-supply nodes at ss_n40C_1v62, where it reaches
1.1 MΩ. The ties therefore use ``tgate``.

The hold bench models the virtual-ground plate in power-down. The plate is the
15-unit CA group of ``caparray`` on terminal ``a``, charged to 0.35 V. The gate
then falls to 0 V, terminal ``b`` moves to ``vcm``, and the drift is read over
the next 100 us. At ff_125C_1v98 the plate loses 0.985 mV, which misses the
aim of staying far below 1 mV. The channel is not the cause, since the gate is
0.35 V below the source. The loss is junction leakage to the substrate, about
19 pA. An operating point of the devices alone at ff_125C_1v98 puts 5 pA on
the shared drain of M1 and 14 pA on the dummy M2, whose two diffusions both
sit on the plate. With a single-finger M1 the loss was 1.31 mV. The crossing
runs gave -0.75 mV at ss and 125 C, -0.99 mV at ff and 125 C at 1.62 V, and
-0.75 mV at ff with high passives. From the same breakdown, a hold switch
without the dummy on the plate side would lose about 0.27 mV. Its injection
on the plate would then be uncancelled, which we estimate at about 0.2 mV on
2.25 pF.

That variant is now the hold switch of the biquad, the cell ``holdswitch``,
because the macro's held-charge rows missed at ff_125C_1v98 with the plate
pairs no longer drifting (see the note on charge lost at reconnection). The
hold bench above still runs ``nswitch``; ``holdswitch`` is judged in the whole
macro by the held-charge rows. The other switches on the virtual grounds keep
both dummies, since no charge is held on their terminals.

Current-limited reconnection
----------------------------

``limiter`` is the first path from each output plate (``ca_b``, ``cb_b``) to
its OTA output. It closes at RELEASE, a period before the main tgates, and
limits the current that the plate gives up while the OTA slews from ``vgnd``
to the held voltage. That current comes out of the virtual-ground node
through the integrating capacitor, so it sets how far the virtual ground
dips. With about 0.3 pF on that node and up to 0.6 us of slewing for the
second OTA with its 10 pF, a dip of 0.25 V allows about 0.15 uA. A resistor
would have to be several MΩ for that, and its pole with the plate would sit
inside the loop, so the limit comes from a saturated PMOS whose gate follows
the plate.

MREP is a diode from the plate ``p`` to the gate line ``g``, which a 50 nA sink
in ``bias`` pulls down through MSINK while the path is enabled. MLIM, twice
MREP, then passes at most about 100 nA from the plate to the OTA output.
Once the output has caught up, MLIM leaves saturation and the loop closes
through it. Both devices are lvt with their well on the plate. Their length
is 1 um: the charge that their gates take from the plate when the path opens
and closes moves the floating plate pair, and at L = 4 um it moved the pair
by about 0.1 V at each power-down.

The PMOS path needs the plate a Vsg above its gate line, and the sink needs
some headroom under it, so below about 0.6 V at ss_n40C_1v62 the replica
runs out of room and MLIM passes only a few nA from the plate. Plates sit
that low whenever the held output is near ``vgnd``. The NMOS path covers them:
MREPN is a diode from the gate line ``gn`` down to the OTA side ``x``, fed
with about 45 nA by MSRC, a copy of the OTA's own bias diode, and MLN, twice MREPN,
passes at most about 100 nA from the plate towards the OTA output whenever
that output is low. Each path conducts freely in the other direction, as the
PMOS path alone did.

The path is enabled by ``hl``, which ``clkgen`` makes from ``hv`` a gap
later on both edges: at power-down the virtual-ground plate is isolated
before the limiter's gates move, so the charge they take from the output
plate moves the floating pair together and not the held charge. While the
path is disabled, MRES and MRESN tie ``g`` to the plate at any plate
voltage, MRN ties ``gn`` to ``x``, MSINK and MSW stop the two replica
currents, and the series tgate MN, MP on the OTA side keeps the plate's own
nodes at the plate voltage through power-down. With MRES alone, a plate
below the lvt threshold left ``g`` floating, and the sink's node, kicked
0.39 V below ground when the bias turned off, drained the plate pair through
MREP (see the note on charge lost at reconnection).

======  ===============  ======  ======  ========================================
Device  Model            W (um)  L (um)  Reason
======  ===============  ======  ======  ========================================
MLIM    pfet_01v8_lvt    0.84    1       twice MREP, limit of about 100 nA
MREP    pfet_01v8_lvt    0.42    1       replica diode, one Vsg below the plate
MRES    pfet_01v8_lvt    0.42    0.5     ties g to a plate above Vth when disabled
MRESN   nfet_01v8        0.42    0.5     ties g to a plate below vdd - Vth
MSINK   nfet_01v8        0.42    2       passes the bias sink only when enabled
MLN     nfet_01v8_lvt    0.84    1       twice MREPN, limit towards a low output
MREPN   nfet_01v8_lvt    0.42    1       replica diode, one Vgs above the OTA side
MSRC    pfet_01v8        0.42    4       about 45 nA, 1/114 of the OTA bias diode
MSW     pfet_01v8        0.42    0.5     passes the source only when enabled
MRN     nfet_01v8        0.42    0.5     ties gn to x when disabled
MN, MP  as ``tgate``                     series switch on the OTA side
======  ===============  ======  ======  ========================================

The n-well of MLIM, MREP and MRES sits on the plate and is entered as its
junction capacitance (4 fF), because the cell netlist reads no bare diode.

Tie switch
----------

``tieswitch`` is a ``tgate`` with 200 kΩ of res_high_po (0.35 um by 200 um)
on its ``vcm`` side. In power-down the ties hold every OTA input and output at
``vcm``. The output tie must move the 10 pF load by up to 0.5 V, and the
resistor keeps that current under 2.5 uA, with a time constant of 2 us
against the 100 us of power-down.

Capacitor array
---------------

``caparray`` holds every capacitor of the biquad as separate cap_mim_m3_1
units, so that each unit gets its own mismatch draw. The unit is 8.5 um by
8.5 um. The kit computes 2 fF/um² on the drawn sides each widened by 0.15 um,
which gives 149.7 fF. Its mismatch coefficient gives a sigma of 0.05 % per
unit. The schematic is written by ``scripts/make_caparray.py``, which takes the
unit counts as options (``--ca 15 --cb 15 --c1 1 --c2 1 --c3 4 --c4 3`` by
default).

=======  =====  =========  =========  =========
Group    Units  tt (fF)    ss (fF)    ff (fF)
=======  =====  =========  =========  =========
CA       15     2245       2558       1954
CB       15     2245       2558       1954
C1       1      149.7      170.5      130.3
C2       1      149.7      170.5      130.3
C3       4      598.6      682.2      521.1
C4       3      448.9      511.6      390.8
=======  =====  =========  =========  =========

These values come from an AC run at 1 MHz (bench ``caparray``).

Parasitics
~~~~~~~~~~

The kit model has no parasitic, so we estimate it from the default extraction
coefficients in the kit's Magic technology file and the MIM drawing rules.
Metal3 has 12.37 aF/um² and 40.99 aF/um of fringe to the substrate, and metal4
has 8.42 aF/um² and 36.68 aF/um. Metal3 must enclose the MIM by 0.14 um and
two MIMs must be 0.84 um apart.

- Bottom plate. The metal3 plate of one unit is 8.78 um square, so it has
  0.95 fF of area and 1.44 fF of fringe capacitance. With about 0.3 fF of
  metal3 link to the next unit, we take 2.7 fF per unit. Units of one group
  that share a plate have less fringe, so this is an upper estimate.
- Top plate. The MIM top and its metal4 strap sit over the unit's own bottom
  plate, which shields them from the substrate. We take 0.1 fF per unit for
  the strap between units.
- Each group also needs a route to its switches, taken as 10 um of 1 um
  metal4, about 1 fF on each plate.

=======  ========================  =====================
Group    Bottom plate (fF)         Top plate (fF)
=======  ========================  =====================
CA       42                        2.5
CB       42                        2.5
C1       3.7                       1.1
C2       3.7                       1.1
C3       11.8                      1.4
C4       9.1                       1.3
=======  ========================  =====================

These go into the biquad composition as ``cwire_*`` capacitors to ``vss`` on
the plate nets. Bottom plates sit on the driven signal side, so they load the
driving switches and sources rather than the integrators. Top-plate parasitics
reduce the feedback factor at the virtual grounds.

Corner crossings
----------------

``tgate_ron`` and ``nswitch_ron`` were run once at each crossing of the
operating range by ``make crossings`` on 2026-12-25, with
``CROSSINGS_NETLISTS`` naming a folder of netlists that xschem wrote from the
schematics of commit ed01d1a. The target runs ``signoff run
long/crossings.toml``. The
crossings are ss at 125 C at 1.62 V and at 1.98 V, ff at 125 C and 1.62 V,
and the two outer sign-off corners with their passives at the other end. Both
cells hold no resistor or capacitor, so the last two give exactly the figures
of ss_n40C_1v62 and ff_125C_1v98. The configuration holds each unit to
200 kΩ, the ``tgate`` over ``vcm`` ± 0.5 V and the ``nswitch`` over 0.2 to
0.5 V.

==============================  ============  ============  ============  ==================  ===================
Ron (kΩ)                        ss_125C_1v62  ss_125C_1v98  ff_125C_1v62  ss_n40C_1v62_rclow  ff_125C_1v98_rchigh
==============================  ============  ============  ============  ==================  ===================
``tgate`` at 0.3 V              5.6           4.2           3.5           3.7                 2.8
``tgate`` at 0.5 V              7.7           4.9           4.2           5.5                 3.0
``tgate`` at 0.7 V              12.3          5.7           5.4           17.2                3.3
``tgate`` at 0.9 V              19.3          6.9           8.5           32.7                3.8
``tgate`` at 1.1 V              14.7          10.0          10.2          14.6                4.9
``tgate`` at 1.3 V              11.1          11.3          8.5           9.7                 7.0
``tgate`` at 1.5 V              9.1           9.4           7.1           7.6                 7.1
``tgate`` peak, vcm ± 0.5 V     19.3          11.6          10.4          46.7                7.4
``nswitch`` at 0.35 V           3.4           2.4           2.2           2.5                 1.7
``nswitch`` peak, 0.2 to 0.5 V  4.8           2.7           2.8           4.1                 1.8
``nswitch`` at ``vcm``          67.6          12.3          17.6          1131                5.2
==============================  ============  ============  ============  ==================  ===================

Every crossing meets the bound. Heat at ss moves the ``tgate`` peak up to
19.3 kΩ at 1.62 V, still below the 46.7 kΩ of ss_n40C_1v62, which stays the
worst case. The ``nswitch`` stays below 4.8 kΩ over 0.2 to 0.5 V, which also
covers the spread of ``vgnd`` at the crossings (0.274 to 0.447 V, see Bias).
Leakage, injection and hold were not part of this run.
