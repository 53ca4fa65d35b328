Blocks and interfaces
=====================

The macro is one Fleischer-Tow switched-capacitor biquad with two identical
three-stage OTAs, a bias block, a clock generator, unit switches, a unit
capacitor array and a wake sequencer. Leaf cells are xschem schematics in
``xschem/``. The compositions ``biquad``, ``coquill_core`` and ``coquill`` are
hand-written SPICE in ``spice/``. ``coquill_core`` holds every analog block and
takes the sequencer's outputs as ports, and ``coquill`` adds the sequencer.
The filter and offset benches drive ``coquill_core`` with the sequencer's RUN
levels from a kit tie cell, because the logic does not act there. The
sequencer is SystemVerilog in ``rtl/`` and is simulated as the gate netlist
that Yosys maps to sky130_fd_sc_hd.

Every port list below is in the order of the subcircuit line. A schematic
places its pin symbols in this order, so that the netlist that xschem writes
keeps it.

Signal path
-----------

Signals are referred to ``vcm``. The OTAs work at ``vgnd`` (about 0.35 V). The
first OTA integrates in phase 1 (``clk`` high) and the second in phase 2
(``clk`` low). Every switched capacitor has a bottom plate on the signal side
and a top plate on the OTA side.

===========  =====  =========================  =========================
Capacitor    Units  Phase 1                    Phase 2
===========  =====  =========================  =========================
C1 (input)   1      bottom to vin, top to a1   bottom to vcm, top to vgnd
C2 (feedb.)  1      bottom to vcm, top to a1   bottom to vout, top to vgnd
C3 (coupl.)  4      bottom to vcm, top to vgnd bottom to v1, top to a2
C4 (damp.)   3      bottom to vcm, top to vgnd bottom to vout, top to a2
CA (integ.)  15     top to a1, bottom to v1 through the hold switches
CB (integ.)  15     top to a2, bottom to vout through the hold switches
===========  =====  =========================  =========================

With these phases the transfer function, read at the end of phase 2, is

    H(z) = C1 C3 z^2 / (CA (CB + C4) z^2 - (CA (2 CB + C4) - C2 C3) z + CA CB)

so the DC gain is C1/C2 = +1 and the pole radius is sqrt(CB/(CB + C4)). The
output is read by the ADC once a period, at the falling edge of ``clk`` (the
end of phase 1), while the second OTA holds.

Clocks stop after a complete phase 1 and restart with phase 2. Phase 2 needs
no state but the two integrating capacitors, because C3 and C4 act without
delay and C1 and C2 only sample in it.

Leaf cells
----------

``ota``: three-stage OTA with Cc and Rc, its own bias branch and its
power-down clamps.

=======  =====  ==================================================
Port     Dir    Function
=======  =====  ==================================================
vdd      in     own supply branch
vss      in     ground
inp      in     non-inverting input, at vgnd
inm      in     inverting input (virtual ground)
out      out    output, vcm ± 0.5 V
ib       in     bias current of 5 uA drawn out of this pin by ``bias``
en       in     1 runs the OTA
en_b     in     complement of en
=======  =====  ==================================================

``bias``: the 10 uA reference input with its series switch, the two OTA bias
currents, ``vgnd`` from a kit poly resistor with MIM decoupling, and clamps.

=======  =====  ==================================================
Port     Dir    Function
=======  =====  ==================================================
vdd      in     own supply branch
vss      in     ground
ibias    in     10 uA sunk from the pin
ib1      out    5 uA sink for the first OTA
ib2      out    5 uA sink for the second OTA
vgnd     out    about 0.35 V, decoupled
en       in     1 runs the block
en_b     in     complement of en
il1      out    50 nA sink for the first limiter
il2      out    50 nA sink for the second limiter
=======  =====  ==================================================

``clkgen``: two non-overlapping phases with early phases and complements,
gated, and the break-before-make drivers for follow, hold and the ties.

=========  =====  ================================================
Port       Dir    Function
=========  =====  ================================================
vdd, vss   in     own supply branch, ground
clk        in     500 kHz
clk_en     in     phases run while 1. Changes just after a rising
                  edge of clk. Phase 2 is gated by it directly, phase
                  1 by a latch that is transparent while clk is low
follow     in     follower switches closed
hold       in     integrating capacitors isolated
hold_main  in     main output-plate switches open
clear      in     allows hold and follow closed together
ties       in     ties closed
bias_en    in     bias and OTAs on
p1, p1_b   out    phase 1 (signal-side switches)
p1e, p1e_b out    early phase 1 (OTA-side switches)
p2, p2_b   out    phase 2
p2e, p2e_b out    early phase 2
fol, fol_b out    follower switch gates
hv, hv_b   out    virtual-ground-plate hold switch gates, 1 when
                  connected
hm, hm_b   out    main output-plate hold switch gates, 1 when connected
tie, tie_b out    tie switch gates
on, on_b   out    enable of bias and OTAs
hl, hl_b   out    limiter enable, ``hv`` delayed by a gap on both
                  edges
=========  =====  ================================================

Each phase is high only inside its own half of the clock, and a phase and
the other phase's early phase are never high together. The early phase
falls before its phase. ``hv`` is ``not hold`` and rises at least 10 ns after
``fol`` has fallen, unless ``clear`` is 1. ``hm`` is ``hv and not hold_main``.
``hl`` follows ``hv`` a gap later on both edges, so the limiter opens after
the virtual-ground switch and closes after it.

``tgate``: transmission gate, one unit. Larger switches repeat it in
parallel.

=======  =====  ==================================================
Port     Dir    Function
=======  =====  ==================================================
a, b     inout  switched terminals
g, g_b   in     closed when g is 1
vdd      in     n-well
vss      in     substrate
=======  =====  ==================================================

``nswitch``: NMOS switch for the OTA side, with half-size dummies on both
terminals. Ports ``a b g g_b vss``.

``holdswitch``: the virtual-ground-plate hold switch, an ``nswitch`` without
the dummy on terminal ``a``, the plate. Ports ``a b g g_b vss``.

``limiter``: the current-limited first reconnection of an output plate.
Ports ``p o il ib en en_b vdd vss``: the plate, the OTA output, the 50 nA sink
from ``bias``, the OTA's PMOS bias gate (for the 45 nA source of the NMOS
path), the enable (``hl``) and its complement, the supplies.

``tieswitch``: a ``tgate`` with 200 kΩ in series on terminal ``b``. Ports as
``tgate``.

``caparray``: every capacitor of the biquad as repeated unit cap_mim_m3_1
instances. Ports ``ca_t ca_b cb_t cb_b c1_t c1_b c2_t c2_b c3_t c3_b c4_t
c4_b``, where ``_t`` is the top plate (MIM top, the kit's c0 terminal) and
``_b`` the bottom plate.

Sequencer
---------

``coquill_seq`` ports, in this order: ``clk rst_n en bias_en follow hold
hold_main clear ties clk_en ready vdd vss``.

A latch set by ``en`` drives ``bias_en``, ``follow`` and the synchroniser, and
only STOP clears it, so every wake that has started finishes in order.

=========  =======  ======  ====  =========  =====  ====  ======  ==========================
State      bias_en  follow  hold  hold_main  clear  ties  clk_en  Leaves
=========  =======  ======  ====  =========  =====  ====  ======  ==========================
OFF        awake    awake   1     1          0      1*    0       synchronised ``en``
CLEAR      1        1       0     0          1      0     0       after N_WAKE cycles, to RUN
WAKE       1        1       1     1          0      0     0       after N_WAKE cycles
RELEASE    1        0       0     1          0      0     0       next edge
RUN        1        0       0     0          0      0     1       synchronised ``en`` low
STOP       1        0       0     0          0      0     0       next edge
STOP_MAIN  1        0       0     1          0      0     0       next edge
STOP_HOLD  1        0       1     1          0      0     0       next edge
STOP_TIES  1        0       1     1          0      1     0       next edge, to OFF
=========  =======  ======  ====  =========  =====  ====  ======  ==========================

(*) In OFF the ties open as soon as ``awake`` rises.

CLEAR runs only on the first wake after reset. ``ready`` rises N_READY = 2
cycles after RUN is entered from RELEASE, and N_CLEAR_READY = 80 cycles after
it is entered from CLEAR, because the output then starts from ``vgnd`` and
needs about 100 us to settle within 5 mV. A kit latch (``settled``), reset
by ``rst_n`` and set when ``ready`` first rises, remembers that the filter
has settled once. Until it is set, RUN entry from RELEASE also waits
N_CLEAR_READY cycles, because a power-down during CLEAR or during the long
wait holds integrators that never settled. The logic bench found this case
(note on ``ready`` after a cut-short CLEAR).

``follow`` and ``hold`` fall on the same clock edge, into RELEASE. The
sequencer keeps them apart only in state, and ``clkgen`` keeps them apart in
time: ``hv`` rises at least 10 ns after ``fol`` has fallen. This departs from
the plan, which let ``hold`` fall inside RELEASE on a later edge. Half a
period with the follower open and the capacitors still isolated leaves each
OTA without feedback, and its output heads for a rail before the plates
reconnect. The current-limited paths (``limiter``, on ``hv``) reconnect
first, and the main tgates (``hm``) follow one cycle later at the entry of
RUN, so each OTA slews to its plate while its virtual ground stays inside
the rails. At power-down the main tgates open one cycle before ``hv``
(STOP_MAIN), while the loop still holds each virtual ground through the
limiter. Opened together, the charge that the main tgates release onto the
output plate moved the virtual ground by 62 mV just before the plate was
isolated, an error of 8 mV on CB at ff_125C_1v98.

``clkgen`` closes a tie only once ``on`` has been low for two gaps, so that
no tie meets a live OTA, also when a reset drops ``bias_en`` and raises
``ties`` on the same edge.
