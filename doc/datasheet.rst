Coquill datasheet
=================

Coquill is a second-order Butterworth low-pass filter with a corner of
10 kHz, built as a switched-capacitor biquad clocked at 500 kHz, for the
SKY130 process at 1.8 V (1.62 to 1.98 V, -40 to 125 C). It is the
anti-alias stage ahead of a duty-cycled SAR ADC and drives the ADC's 10 pF
sampling capacitor directly, which samples the output at the falling edge of
``clk``. Between conversions it is powered down with its integrator charge
held, so that after ``en`` rises only the two OTAs have to recover, and the
output is back within 5 mV in about four clock periods.

::

            vcm ──────────────┬──────────────────────────┐
                              │                          │
 vin ──► C1 ──► [ OTA1 + CA ] ── v1 ──► C3 ──► [ OTA2 + CB ] ──┬──► vout (10 pF ADC)
              ▲  integrates in phase 1          integrates in phase 2
              └──────── C2 ◄──────────────────── C4 ◄──────────┘
                          vgnd (0.35 V) from bias

 ibias (10 uA) ─► bias ─► ib1, ib2, vgnd          clk ─► clkgen ─► phases, follow/hold/tie drivers
 en, rst_n ─► coquill_seq (sky130_fd_sc_hd) ─► bias_on, ready

Pins
----

=========  =====  =====================================================
Pin        Dir    Function
=========  =====  =====================================================
vdd, vss   in     supply, 1.62 V to 1.98 V
vin        in     input, vcm ± 0.5 V
vout       out    output, vcm ± 0.5 V, 10 pF load
vcm        in     mid-supply reference, valid in power-down too. It
                  carries at most 10 uA outside RUN. In RUN the
                  switched capacitors draw a charge pulse from it at
                  every phase.
ibias      in     10 uA reference current, sunk by the macro while
                  ``bias_on`` is 1 and disconnected in power-down
bias_on    out    1 while the macro needs ``ibias``
clk        in     500 kHz, 50 % duty cycle, 1.8 V CMOS
en         in     1 runs the filter, 0 powers it down; asynchronous
rst_n      in     asynchronous reset of the sequencer, active low
ready      out    1 when the output is valid
=========  =====  =====================================================

The DC gain is +1 (0 dB) about ``vcm``. The output holds each sample for a
whole clock period and is valid at the falling edge of ``clk``.

Operating modes
---------------

=============  ===========================================================
Mode           What the macro does
=============  ===========================================================
Power-down     ``en`` low. Both integrating capacitors are isolated and
               hold their charge, the OTAs and the bias are off, the
               ``ibias`` pin is disconnected, and ``vout``, ``v1`` and
               both virtual grounds are tied to ``vcm`` through 200 kΩ.
               Only the sequencer's synchroniser sees the clock.
Wake-up        ``en`` rises. The sequencer runs WAKE, RELEASE and RUN
               entry on the clock (below).
Filtering      RUN. The two phases alternate, ``ready`` is 1 from two
               periods after RUN entry.
First wake     After ``rst_n``, the first wake runs CLEAR, which empties
               both integrating capacitors, and ``ready`` rises 80 periods
               after RUN entry, once the output has settled.
=============  ===========================================================

Wake sequence
~~~~~~~~~~~~~

Times are in clock periods T (2 us) after the first rising edge of ``clk``
at which ``en`` is high. ``en`` is asynchronous, so that edge comes 0 to 1 T
after ``en`` rises, and the synchroniser takes another 1.5 T. ``bias_on`` and
``follow`` rise with ``en`` itself, through a latch, so the bias and the
OTAs start while the synchroniser catches up.

===========  ========  =======================================================
State        Enters    What happens
===========  ========  =======================================================
WAKE         1 T       each OTA is a follower at ``vgnd``, and the integrating
                       capacitors stay isolated
RELEASE      2 T       the followers open and, at least 10 ns later, each
                       output plate is reconnected through a current limiter,
                       so the virtual grounds stay inside the rails
RUN          3 T       the main switches close, the first phase is phase 2
``ready``    5 T       two periods after RUN entry
===========  ========  =======================================================

In the wake bench ``en`` rises 0.9 us before a rising edge, and the output is
within 5 mV of its value before power-down 4.7 to 7.1 us after ``en`` (results
table). With ``en`` just after a rising edge the wake takes up to 1.1 us
longer and fails the 8 us design target above mid-supply. The first reading
inside the band is the one a period after RUN entry.

If ``en`` fell before ``ready`` had risen once after CLEAR, ``ready`` waits
the 80 periods again on the next wake, because the held state never settled.
When ``en`` falls the clocks stop after a complete phase 1, the main
switches open, a period later the virtual-ground switches and the limiters
isolate the capacitors, and two periods after that the bias turns off and
the ties close. ``en`` may rise again in any of these states; the
power-down then completes and the next wake follows without dropping
``bias_on``.

Characteristics
---------------

Every row of the specification and of the project's own checks, with its
limit and its result at each corner, is in the results table below, taken
from the ``signoff run`` that ``.ci/run`` made of commit 9eeeb2c on a clean
clone (2026-12-27), in which every row but the two ``release_follow`` rows
was met. The OTA is the extraction of its Magic layout
(capacitance only) in every transistor bench, and the other blocks are their
schematics with junction areas and wire-load estimates. The wake and
sequencer benches run the sequencer as the kit's cell transistors. Rows of
the model come from the real-number model with its parameters from block
simulations at the same corner (note on the model).

Design targets against the results:

.. include:: targets.rst

The wake-up target is met with ``en`` 0.9 us before a rising ``clk`` edge
at the three sign-off corners. With ``en`` just after a rising edge the
sequence starts almost 1.1 us later, and the wake above mid-supply misses
the target at all three. The wake bench has not been run at the corner
crossings of the operating range (note on corner crossings).

.. include:: results.rst

Noise and distortion
~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in
transient, so the output noise is an estimate: ``.noise`` of the OTAs plus
the kT/C of each switched capacitor, carried to the output through the
filter's transfer function (``make noise``, note on the model). THD is
measured on the model only, whose distortion comes from the block
simulations' OTA transfer, slew rate and switch resistance.

==============================  =====================  ====================================
Figure                          Value                  Source
==============================  =====================  ====================================
output noise, 0 to 250 kHz      464 uV rms, estimate   ``make noise`` at tt_027C_1v80
of which kT/C of the switches   84 uV rms              (note on the model, commit ad6abdc)
of which ``vgnd``               315 uV rms
THD, 1 Vpp at 1 kHz             results table          model, ``model_thd`` row
alias of 490 to 510 kHz         no rejection beyond    ``make model-sweeps``
                                the response at
                                \|f - 500 kHz\|
==============================  =====================  ====================================

The noise is nearly six times the 80 uV that kT/C alone would give, and
``vgnd`` is its largest part: in phase 1 the output is ``vgnd`` plus the
voltage held on CB, so the noise of the ``vgnd`` divider and its mirrors
reaches the output directly above the loop's bandwidth. The estimate holds
the switches static in each phase and overstates ``vgnd`` above about
3 MHz (note on the model). No row of the specification limits the noise. An
input prefilter must remove signals within 10 kHz of the clock.

Area
~~~~

Only the OTA is drawn. Each OTA cell is 117 um by 139 um (16,358 um²), so the
two take about 32,700 um². The capacitor array has 39 units of 8.5 um by
8.5 um (2,818 um² of MIM). The sequencer, placed and routed by the stock
flow, is given in the results table (``flow`` rows and its area below).
``bias``, ``clkgen`` and the switches are schematics only.

.. include:: flow_area.rst

Plots
-----

.. image:: response.png

The model's magnitude response at tt_027C_1v80 with the ideal z-domain curve
(``make model-sweeps`` on commit ad6abdc) and the transistor gain at 10 kHz
from the CI run (``scripts/plot_response.py``).

.. image:: wake.png

The wake after 100 us of power-down at the corner with the longest
transistor wake-up, input 0.5 V above mid-supply, on transistors and on the
model, from the ``agreement`` bench (``scripts/plot_wake.py``). The lower
panel is the error at each ADC sampling instant.

.. image:: loop.png

Loop gain of the extracted OTA in its three loop states at tt_027C_1v80, from
the ``loop`` bench (``scripts/plot_loop.py``).

.. image:: offset.png

Output offset of the 30 fixed-seed mismatch samples at tt_027C_1v80, from
the ``offset`` bench (``scripts/plot_offset.py``).

.. image:: ota_layout.png

The drawn OTA (``make ota-layout-png``, ``scripts/plot_layout.py``).

Each plot names the run that made it in its title.

Simulation time
---------------

Most of the macro's transistors are the sequencer's kit cells, and a
simulated microsecond of the whole macro costs about 4 s of ngspice with
device bypass (set in the wake decks only), because the flip-flops need
short steps through every clock edge (see the failure notes on sequencer
upsets and on the wake bench's cost). The filter and offset benches hold
the sequencer's outputs with a tie cell and cost about 0.3 s per simulated
microsecond. The model runs a whole wake record in under a second. The CPU
time of each bench in the CI run is in the README.
