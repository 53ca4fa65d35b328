Clock generator
===============

``clkgen`` makes the two non-overlapping phases with their early phases and
complements, and drives the static switch controls. It is 198 kit transistors
at ``vdd``, with no standard cells. Ports are as listed in Blocks and
interfaces.

Circuit
-------

Phases
~~~~~~

``clk`` enters through an inverter with L = 0.5 um, which limits its crowbar
current on the 5 ns clock edges, and a second inverter gives ``clk_buf``.
``clk_en`` passes a delay of two slow stages (L = 2 um) before it reaches the
logic. A NOR latch holds ``latch``. It is set by ``latch_set``, which is
``clk`` low and ``clk_en``, and reset by ``clk`` low and not ``clk_en``, so it
is transparent only while ``clk`` is low.

- Phase 2 starts from ``latch_set``, so it runs while ``clk`` is low and
  ``clk_en`` is 1. It cannot glitch because ``clk_en`` only moves while
  ``clk`` is high.
- Phase 1 starts from ``clk_buf`` and ``latch``. After ``clk_en`` rises the
  first phase is therefore phase 2, and after it falls the last phase is a
  complete phase 1.
- Each phase waits for the other to clear. The clear signal is the other
  phase's output pin, delayed by two slow stages with L = 4 um and inverted,
  so the gap is measured from the driven, loaded output.
- The early phase comes straight from the start signal. The phase itself is
  the OR of the early phase and a copy delayed by two slow stages with
  L = 2 um, so it rises with the early phase and falls after it.

The delay on ``clk_en`` is there because the kit flop that makes ``clk_en``
reacts to the clock edge before ``clk_buf`` does. Without it, phase 2 showed a
runt pulse at ff_125C_1v98.

Static controls
~~~~~~~~~~~~~~~

``fol`` and ``on`` are buffered copies of ``follow`` and ``bias_en``.
``tie`` is ``ties`` gated by ``on`` having been low for two gaps, so that a
tie never closes on a live OTA, also when a reset drops ``bias_en`` and raises
``ties`` on the same edge. It opens as soon as ``on`` rises. ``hv`` is ``not hold``, but it may only rise once ``fol`` has
been low for a gap made by the same slow stages as the phase gap, taken from
the ``fol`` output pin. While ``clear`` is 1 this wait is skipped. ``clear``
itself is held for two gaps after it falls, which keeps ``hv`` high when
``clear`` and ``follow`` fall together. ``hm`` is ``hv`` and not
``hold_main``. ``hl``, the limiter's enable, is ``hv`` delayed by a gap of
the same slow stages on both edges, so the limiter opens after the
virtual-ground hold switch and closes after it. The figures below predate
``hl``; the block bench does not read it yet.

Sizes
~~~~~

==========================  ====================  ====================  ===================================
Group                       NMOS W/L (um)         PMOS W/L (um)         Reason
==========================  ====================  ====================  ===================================
clock input inverter        0.42/0.5              0.84/0.5 hvt          limits crowbar on slow edges
logic inverters             0.42/0.15             0.84/0.35 hvt         hvt and L 0.35 for leakage
NOR2                        0.42/0.15             1.26/0.35 hvt         series PMOS 1.5 times wider
NAND2, NAND3                0.84/0.15, 1.26/0.15  0.84/0.35 hvt         series NMOS wider
slow stage                  0.42/4 or 0.42/2      0.84/2 or 0.84/1 hvt  sets the delay, 9 um² gate load
pre-driver                  0.84/0.15             2.52/0.35 hvt         complement keeps up with its phase
output driver               1/0.15                8/0.35 hvt, nf 2      equal edges into 200 fF
==========================  ====================  ====================  ===================================

Every PMOS is pfet_01v8_hvt with L of at least 0.35 um. At ff_125C_1v98 a
pfet_01v8 of 1 um by 0.15 um leaks 206 nA, and these leak about 13 pA.

Figures
-------

The bench ``clkgen_phases`` runs the clock at 500 kHz with 5 ns edges
through 1 kΩ. ``clk_en`` comes from a sky130_fd_sc_hd__dfrtp_1 on the same
clock, switched on for four cycles, off for two, and on for two. Each phase
output carries four ``tgate`` units, each early phase four ``nswitch`` units,
and every output and complement 200 fF of wire. Gaps are taken between 10 %
crossings of the outputs and 90 % crossings of the complements, covering a
phase against the other phase and against its early phase. Leads, widths and
skews are taken at 50 %.

================================================  =======  =======  =======
Figure                                            tt       ss       ff
================================================  =======  =======  =======
phase 1 and phase 2 pulses (6 expected)           6, 6     6, 6     6, 6
shortest phase 1 pulse (ns)                       975.7    962.0    980.0
shortest phase 2 pulse (ns)                       974.4    960.4    980.1
smallest non-overlap gap (ns)                     22.1     35.4     17.9
smallest lead of early phase fall (ns)            11.3     18.0     9.0
largest lag of phase rise behind early (ns)       0.85     1.21     0.41
largest skew of a complement (ns)                 0.29     0.07     0.32
first phase 2 ahead of first phase 1 (us)         1.03     1.05     1.03
last phase 1 after last phase 2 (us)              1.00     1.00     1.00
active current from ``vdd`` (uA)                  2.3      2.0      2.7
================================================  =======  =======  =======

Every pulse is a full half period less the gaps, so no runt appears when
``clk_en`` is switched on or off.

The bench ``clkgen_controls`` keeps the clock running and steps the sequencer
states with 1 ns edges through 1 kΩ. It starts in OFF, then goes through WAKE,
a RELEASE in which ``hold`` falls 1 ns ahead of ``follow``, STOP, and a
CLEAR wake whose ``clear`` and ``follow`` fall together while ``hold`` stays
low. ``fol`` drives two ``tgate`` units, ``tie`` four, ``hv`` two ``nswitch``
and sixteen ``tgate`` units, ``hm`` sixteen ``tgate`` units, and each output
and complement 200 fF of wire.

================================================  =======  =======  =======
Figure                                            tt       ss       ff
================================================  =======  =======  =======
gap from ``fol`` falling to ``hv``, ``hm`` (ns)   23.0     37.4     18.3
lowest ``hv`` as ``clear`` and ``follow`` fall    1.80     1.62     1.98
``hv`` rising after ``hold`` in CLEAR (ns)        2.7      4.4      2.1
power-down current, clock running (uA)            0.024    0.019    0.039
================================================  =======  =======  =======

The power-down current is the average over two clock periods with
``clk_en`` low, against a budget of 0.3 uA at ff_125C_1v98.

Corner crossings
~~~~~~~~~~~~~~~~

Both benches were run once at each crossing of the operating range by
``make crossings`` on 2026-12-25, with ``CROSSINGS_NETLISTS`` naming a folder
of netlists that xschem wrote from the schematics of commit ed01d1a. The
target runs ``signoff run long/crossings.toml``. The crossings are ss
at 125 C at 1.62 V and at 1.98 V, ff at 125 C and 1.62 V, and the two outer
sign-off corners with their passives at the other end. The block and its
bench loads hold no kit resistor or capacitor, so the last two give exactly
the figures of ss_n40C_1v62 and ff_125C_1v98. The configuration holds six
pulses of each phase, a positive gap and early lead, at least 10 ns from
``fol`` falling to ``hv`` and ``hm`` rising, and the 0.2 uA that the
power-down budget gives clocks and drivers.

================================================  ============  ============  ============  ==================  ===================
Figure                                            ss_125C_1v62  ss_125C_1v98  ff_125C_1v62  ss_n40C_1v62_rclow  ff_125C_1v98_rchigh
================================================  ============  ============  ============  ==================  ===================
phase 1 and phase 2 pulses (6 expected)           6, 6          6, 6          6, 6          6, 6                6, 6
shortest phase 1 pulse (ns)                       962.7         974.6         971.8         962.0               980.0
shortest phase 2 pulse (ns)                       963.0         975.0         970.4         960.4               980.1
smallest non-overlap gap (ns)                     33.8          22.0          26.1          35.4                17.9
smallest lead of early phase fall (ns)            18.4          11.9          13.4          18.0                9.0
largest lag of phase rise behind early (ns)       1.27          0.84          0.89          1.21                0.41
largest skew of a complement (ns)                 0.37          0.45          0.31          0.07                0.32
first phase 2 ahead of first phase 1 (us)         1.05          1.04          1.04          1.05                1.03
last phase 1 after last phase 2 (us)              1.00          1.00          1.00          1.00                1.00
active current from ``vdd`` (uA)                  2.1           2.7           2.1           2.0                 2.7
gap from ``fol`` falling to ``hv``, ``hm`` (ns)   35.1          22.7          27.3          37.4                18.3
lowest ``hv`` as ``clear`` and ``follow`` fall    1.62          1.98          1.62          1.62                1.98
``hv`` rising after ``hold`` in CLEAR (ns)        3.6           2.5           2.9           4.4                 2.1
power-down current, clock running (uA)            0.022         0.031         0.029         0.019               0.039
================================================  ============  ============  ============  ==================  ===================

Every crossing meets every row, with no runt and no glitch on ``hv``. The
gaps are set by slow stages, so they shrink with fast devices and high
supply. The smallest stays 17.9 ns at ff_125C_1v98, and the smallest at a
new crossing is 22.0 ns at ss_125C_1v98. That crossing also has the largest
complement skew, 0.45 ns, far inside its gap. The sign-off corners gave the
figures of the two tables above within their rounding.

Open points
-----------

No mismatch run was made. The phase rises up to 1.2 ns after its early phase
at ss_n40C_1v62, because it passes one more gate. The closing order of the two
switch types does not matter, so we left it.
