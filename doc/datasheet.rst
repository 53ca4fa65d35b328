Coquill datasheet
=================

Coquill is a second-order Butterworth low-pass filter with a corner of
10 kHz, built as a switched-capacitor biquad clocked at 500 kHz, for the
SKY130 process at 1.8 V. It drives the 10 pF sampling capacitor of a SAR ADC,
which samples the output at the falling edge of ``clk``. In power-down the
integrating capacitors are isolated and hold their charge, so that after
``en`` rises only the two OTAs have to recover. The measured wake-up times
are in the results table of the README.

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
the capacitors isolated while the OTAs start as followers at ``vgnd``
(WAKE), reconnects each output plate to its OTA through a current limiter
for one period (RELEASE), closes the main switches at the entry of RUN and
raises ``ready`` two periods later. If ``en`` fell before ``ready`` had
risen once after CLEAR, ``ready`` waits the 80 periods again on the next
wake, because the held state never settled. When ``en`` falls the clocks stop after
a complete phase 1, the main switches open, a period later the
virtual-ground switches and, a few tens of nanoseconds after them, the
limiters isolate the capacitors, and two periods after that the bias turns
off. The ties to ``vcm`` (200 kΩ each) close once the
OTAs are off.

Characteristics
---------------

The measured figures, with the run and corner of each, are in the results
table of the README. The design targets at tt_027C_1v80 are a gain of
-3.0 ± 0.2 dB at 10 kHz, at most 200 uA while filtering, a wake-up within
8 us and margins of at least 60 deg and 10 dB.

.. image:: wake_tt.png

The plot (``scripts/plot_wake.py`` on the wake records of the ``signoff run``
that ``.ci/run`` made of commit ea43b9e on 2026-12-25, with the extracted
OTA) shows the error at each ADC sampling instant after ``en`` rises, for
both input signs at the three corners. Every case is inside 4 mV from the
first reading after RUN entry on (3.9 mV at most, at ff_125C_1v98), and the
interpolated wake-up times are 4.9 to 7.1 us.

Simulation time
---------------

Most of the macro's transistors are the sequencer's kit cells, and a
simulated microsecond of the whole macro costs about 4 s of ngspice with
device bypass (set in the wake decks only), because the flip-flops need
short steps through every clock edge (see the failure notes on sequencer
upsets and on the wake bench's cost). The filter and offset benches hold
the sequencer's outputs with a tie cell and cost about 0.3 s per simulated
microsecond. The CPU time of each bench in the CI run is in the README.
