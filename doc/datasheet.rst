Coquill datasheet
=================

Coquill is a second-order Butterworth low-pass filter with a corner of
10 kHz, built as a switched-capacitor biquad clocked at 500 kHz, for the
SKY130 process at 1.8 V. It drives the 10 pF sampling capacitor of a SAR ADC,
which samples the output at the falling edge of ``clk``. In power-down the
integrating capacitors are isolated and hold their charge, so that after
``en`` rises only the two OTAs have to recover. The wake-up times measured so
far are in the results table of the README.

Pins
----

=========  =====  =====================================================
Pin        Dir    Function
=========  =====  =====================================================
vdd, vss   in     supply, 1.62 V to 1.98 V
vin        in     input, vcm ± 0.5 V
vout       out    output, vcm ± 0.5 V, 10 pF load
vcm        in     mid-supply reference
ibias      in     10 uA reference current, sunk by the macro while
                  ``bias_on`` is 1 and disconnected in power-down
bias_on    out    1 while the macro needs ``ibias``
clk        in     500 kHz, 50 % duty cycle
en         in     1 runs the filter; asynchronous
rst_n      in     asynchronous reset of the sequencer, active low
ready      out    1 when the output is valid
=========  =====  =====================================================

Operation
---------

After reset the first rise of ``en`` runs CLEAR, which discharges both
integrating capacitors, and ``ready`` rises 80 clock periods after RUN is
entered, once the output has settled from ``vgnd``. Every later wake holds
the capacitors isolated while the OTAs start as followers, reconnects them
and raises ``ready`` two periods after RUN is entered. When ``en`` falls the
clocks stop after a complete phase 1, the capacitors are isolated, the ties
close and the bias turns off.

Characteristics
---------------

The measured figures, with the run and corner of each, are in the results
table of the README. The design targets at tt_027C_1v80 are a gain of
-3.0 ± 0.2 dB at 10 kHz, at most 200 uA while filtering, a wake-up within
8 us and margins of at least 60 deg and 10 dB.

.. image:: wake_tt.png

The plot (``scripts/plot_wake.py`` on the wake records of the ``signoff run``
that ``.ci/run`` made of commit 5df129f on 2026-12-25) shows the error at each
ADC sampling instant after ``en`` rises, for both input signs at the three
corners where they are worst. The charge lost at reconnection is open (see
the failure notes).

Simulation time
---------------

The whole macro has 1434 transistors, 1059 of them in the sequencer's kit
cells, and a simulated microsecond of it costs about 4 s of ngspice with
device bypass (set in the wake decks only), because the flip-flops need short steps through every clock
edge (see the failure notes on sequencer upsets and on the wake bench's
cost). The filter and offset benches hold the sequencer's outputs with a tie
cell and cost about 0.3 s per simulated microsecond. The CPU time of each
bench in the CI run is in the README.
