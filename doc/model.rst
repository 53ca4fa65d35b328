Real-number model
=================

The model (``model/coquill_model.sv``) is the filter and its wake-up as
difference equations and physical steps in SystemVerilog ``real`` variables,
run in Icarus Verilog. It takes the sequencer's outputs, so the same RTL
that is synthesised for the macro drives it (``model/model_tb.sv``), and
``vout`` is read at each falling edge of ``clk``, the ADC's sampling
instant. Every parameter comes from a block simulation at the corner that
the sign-off runs (``python3 -m coquill.model``), so a change to a block's
schematic or to the capacitor array moves the model.

Difference equations
--------------------

Each integrator is updated at the end of its phase from the charge on its
virtual ground, which is kept while its switches are open. With ``q`` the
voltage held on the integrating capacitor (output plate less virtual-ground
plate) and ``a`` the virtual ground:

- Phase 1 (``clk`` high), first integrator:
  CA q1' = CA q1 + C1 (a1' - vin - vg + vcm) + C2 (a1' - vcm - vg + vout)
  + Cpar1 (a1' - a1), with v1' = a1' + q1'.
- Phase 2 (``clk`` low), output integrator with its damping capacitor:
  (CB + C4) vout' = CB (q2 + a2') + C3 (a2' - v1 - vg + vcm)
  + C4 (a2' - vg + vcm) + Cpar2 (a2' - a2).
- The OTA's DC transfer sets each virtual ground: a' = vg - vid(v'), where
  vid is the input that holds the output at v' (a table over the swing).
- Settling in the phase: the output slews at the measured rate while its
  error exceeds slew × tau, then settles with tau = 1/(β ωu), and the
  integrator keeps the share of the charge step that the output reached.
  The sampling switch's resistance at the signal level adds R C1 (or R C3)
  to the settling time.

With ideal OTAs these reduce to the transfer function of the design script,
H(z) = C1 C3 z² / (CA (CB + C4) z² - (CA (2 CB + C4) - C2 C3) z + CA CB).

Wake-up steps
-------------

- Power-down: the held voltages stay, the ties pull ``v1``, ``vout`` and the
  virtual grounds to ``vcm`` through 200 kΩ, and ``vgnd`` decays with the
  time constant of the bias block.
- Bias start: ``bias_en`` to the first 10 % of ``vgnd``, then ``vgnd``
  rises with the measured time constant.
- WAKE: each OTA follows its own virtual ground and settles to ``vgnd``
  plus its offset, slewing first.
- RELEASE: the limiter draws its measured current (a table over plate level
  and drop) from the output plate. A plate step reaches the virtual ground
  in the measured share k, and the OTA integrates its input error at its
  unity-gain frequency, with its non-dominant pole as a lag and no faster
  than its slope in RELEASE.
- RUN entry: the main switch closes on the plate, the virtual-ground charge
  is kept, and the phases run again. Any error left in the held charge then
  settles with the filter's own time constant.

Block simulations
-----------------

==========================  ==================================================  ========================
Parameter                   Block simulation                                    Blocks
==========================  ==================================================  ========================
CA, CB, C1 to C4            admittance of each group at 100 kHz                 caparray
vid(vout)                   DC sweep with a bench-only servo on the inverting   ota, bias
                            input, 10 pF load
ωu, phase margin, Cin       AC with the servo through 1 GΩ, each OTA's load     ota, bias
slew up and down            inverting stage of gain -1, 0.9 V step              ota, bias
vgnd, its rise and decay    bias on at 1 us and off at 6 us, OTAs as followers  bias, ota
limiter current             DC sweep of the drop at three plate levels          limiter, bias, ota
RELEASE share k, plate C,   the output integrator alone through RELEASE         ota, limiter, holdswitch,
slope in RELEASE                                                                tgate, caparray, bias
switch resistance           one tgate with 1 mV across, over the signal range   tgate
plate capacitance           eight open tgates and the limiter, AC at 1 MHz      tgate, limiter, ota, bias
==========================  ==================================================  ========================

The wire loads are read from the ``cwire_*`` estimates of ``spice/biquad.spice``.
Both integrators take the RELEASE figures of the output integrator, whose
plate is drawn the same. A simulation that fails, a floating node, a figure
outside its plausible range or an unreadable record stops the bench with a
non-zero exit, and no bench reads another's results.

What the model leaves out
-------------------------

- Charge injection. The OTA-side switches open on the early phases at a
  fixed virtual-ground voltage, so their charge is signal independent and
  only offsets the output, and the signal-side switches open after them.
  The transistor offset bench covers it.
- Noise. The model is noiseless; the noise estimate is separate.
- The held charge's drift in power-down and its kick at reconnection. The
  transistor wake bench measures them (0.7 mV at most).
- The first integrator's own RELEASE figures; it takes the output
  integrator's share and plate capacitance.

Agreement and distortion
------------------------

``agreement`` runs the wake bench's deck on transistors and the model's wake
at the same corner, with the input 0.5 V above mid-supply, and prints both
times and the error. Both times use the same measurement
(``coquill/wake.py``). The wake-up time is set by the output's error at the
reading one period into RELEASE, where the output still rings around its
plate (the release_follow rows are missed and out of reach), and by the
error a period into RUN. The agreement therefore depends on how closely the
model follows that ringing, which is more damped in the model than on
transistors: with the output integrator alone through RELEASE at
tt_027C_1v80, the transistors overshoot the plate by 0.20 V and undershoot by
0.24 V, the model by 0.13 V and 0.08 V. The transistors' OTA keeps slewing
for about 70 ns after its virtual ground has crossed ``vgnd``, where the
model's lag from the phase margin is 14 ns. A lag or a delay of that size
in the model brought the ringing's shape closer but shifted its phase, and
moved the error at tt the other way (6.2 to 6.5 us against 7.1 us), so the
model keeps the lag that the small-signal phase margin gives.

In development runs of ``signoff sim`` with the schematic OTA (input 0.5 V
above mid-supply), the model's wake-up times were 6.34, 6.55 and 6.46 us
against the transistors' 7.10, 6.93 and 6.46 us at tt_027C_1v80,
ss_n40C_1v62 and ff_125C_1v98: errors of 10.8, 5.5 and 0.0 %. The row's
limit is 20 % and the design target 5 %. In the CI run of commit 9eeeb2c,
with the extracted OTA, the model read 6.34, 6.55 and 6.48 us against 7.00,
7.03 and 7.10 us: errors of 9.4, 6.8 and 8.7 %, met against the limit and
missed against the target at every corner.

The model's distortion comes only from what the block simulations measure:
the OTA's DC transfer, its slew rate and the switches' resistance. At
tt_027C_1v80 the OTA's input moves by 1.3 uV over a 1.2 V output swing (a
gain near 120 dB) and a 1 kHz sine never slews, so the model reads a THD
near -146 dBc, far below the -60 dBc goal. That figure says that the
measured nonlinearities are small. It is not a prediction of the
transistors' THD, because the model leaves out the effects listed above.

Sweeps and noise estimate
-------------------------

The real-number model is swept in frequency and near the clock to give the
filter's response at the ADC's readings, and the output noise is estimated
from ngspice ``.noise`` runs carried through the switched-capacitor network.
Both run outside CI, at the typical corner only.

Run: ``make model-sweeps`` and ``make noise`` on 2026-12-25, on commit ad6abdc with the sweep files that the commit after it adds (the model and its block decks unchanged).

=====================  ================================================  =====
Target                 Runs                                              CPU
=====================  ================================================  =====
``make model-sweeps``  ``signoff sim signoff/coquill.toml model`` into   46 s
                       ``build/model/signoff`` (the model bench)
\                      ``python3 -m coquill.sweeps response``            42 s
``make noise``         ``signoff sim build/model/noise.toml noise``      12 s
=====================  ================================================  =====

``MODEL_PARAMS=FILE`` skips the model bench and reuses its parameter file.
The bench simulated the extracted OTA and the other blocks as schematics,
and gave ``gain_10k_db`` = -2.9857 dB and ``thd_dbc`` = -146.41 dBc.
``make response-png RUN=TEXT TRANSISTOR=FREQ_HZ,GAIN_DB`` redraws
``doc/response.png`` from ``build/model/response.csv``.

Frequency response
~~~~~~~~~~~~~~~~~~

Each point is one model run with a 0.2 V sine about ``vcm`` and the
sequencer's outputs held at RUN. The gain is that of ``vout`` against
``vin``, both taken at the falling clock edges where the ADC reads.

- Every record holds a whole number of cycles in a whole number of readings
  (at least 200 readings and one cycle), so the gain is the ratio of the two
  DFT bins at the input frequency and no window is needed. A requested
  frequency is moved by at most 0.2 % to make this so.
- The run starts from the preset state at ``vcm`` with the sine already
  running, so the start transient decays with the filter's poles. Their
  radius is 0.9129 a period for the parameter file's capacitors, so 127
  periods bring the transient below 1e-5 of the input, and every run waits
  260 us before it records. A second 10 kHz run that waited 520 us moved the
  gain by 4e-6 dB.
- The 250 kHz point lies at half the reading rate, where the readings only
  see the part of the sine in phase with them. The ratio of ``vout`` to
  ``vin`` is still the gain there.
- The ideal column is H(z) of ``coquill.ztransfer`` with the parameter
  file's capacitors, whose ratios are those of the working set.

==========  ======  ========  ==========  ==========
Freq (Hz)   Cycles  Readings  Model (dB)  Ideal (dB)
==========  ======  ========  ==========  ==========
100.0       1       5000      -0.000      -0.000
138.5       1       3610      -0.000      -0.000
191.9       1       2606      -0.000      -0.000
265.8       1       1881      -0.000      -0.000
368.2       1       1358      -0.000      -0.000
510.2       1       980       -0.001      -0.001
706.2       1       708       -0.001      -0.001
978.5       1       511       -0.002      -0.002
1355.0      1       369       -0.005      -0.005
1879.7      1       266       -0.012      -0.012
2604.2      2       384       -0.032      -0.032
3610.1      2       277       -0.094      -0.094
5000.0      2       200       -0.295      -0.295
6920.4      4       289       -0.928      -0.928
9615.4      4       208       -2.668      -2.668
10000.0     4       200       -2.986      -2.986
13274.3     6       226       -6.025      -6.025
18433.2     8       217       -10.786     -10.786
25531.9     12      235       -16.111     -16.110
35377.4     15      212       -21.615     -21.615
49019.6     20      204       -27.119     -27.119
67961.2     28      206       -32.529     -32.529
94059.4     38      202       -37.679     -37.679
130000.0    52      200       -42.346     -42.346
180693.1    73      202       -46.135     -46.135
250000.0    100     200       -47.836     -47.836
==========  ======  ========  ==========  ==========

===========================  ===========  ===========
Figure                       Model        Ideal H(z)
===========================  ===========  ===========
Gain at 10 kHz               -2.9857 dB   -2.9856 dB
-3 dB frequency              10,016.9 Hz  10,017.0 Hz
===========================  ===========  ===========

The -3 dB frequency is narrowed from the sweep's bracket by secant steps on
the model, with records of at least 500 readings. The last of them read
-2.9998 dB at 10,016.7 Hz.

The model and H(z) agree within 0.001 dB everywhere, because the model's
OTAs have a high gain and settle fully in each phase at this corner. The
sweep is therefore a check of the model's charge equations and of the
capacitors, and says little more than H(z) about the transistors.

Aliasing
~~~~~~~~

An input near the clock frequency is sampled by C1 and appears at the
output at \|f - 500 kHz\|. The gain is the output's amplitude at that
frequency against the input's amplitude.

===========  ===========  ==========  ==============  ==========
Input (Hz)   Output (Hz)  Gain (dB)   Rejection (dB)  Ideal (dB)
===========  ===========  ==========  ==============  ==========
490,000      10,000       -2.986      2.986           -2.986
495,000      5,000        -0.295      0.295           -0.295
499,000      1,000        -0.002      0.002           -0.002
501,000      1,000        -0.002      0.002           -0.002
505,000      5,000        -0.295      0.295           -0.295
510,000      10,000       -2.986      2.986           -2.986
===========  ===========  ==========  ==============  ==========

The filter rejects an input near 500 kHz only by its own response at the
alias frequency, as any sampled-data filter does. Inputs within 10 kHz of the
clock pass with less than 3 dB of loss, so a continuous-time prefilter
ahead of ``vin`` must remove them. The model samples ideally, with no
aperture, but the transistor sampling path (a transmission gate into C1) has
a bandwidth far above 500 kHz and will not change this.

Output noise
~~~~~~~~~~~~

The figures below are an estimate. ngspice has no periodic noise analysis
and its devices are silent in transient, so the noise is taken from
``.noise`` runs of the circuit held in each phase and carried to the output
by the network's transfer. The result is the rms of the ADC's readings,
which is the output noise over its Nyquist band (0 to 250 kHz).

The ``noise`` bench runs one deck through a configuration of its own, so
that signoff supplies the extracted OTA and the other blocks at the corner:

- the biquad of ``spice/biquad.spice`` frozen in phase 1 and in phase 2 with
  the controls of ``benches/frozen.inc``, the 10 pF load and the bias block,
  and ``.noise`` from 250 kHz to 10 GHz, integrated device by device, of each
  voltage that a switch freezes on a capacitor as it opens;
- each OTA alone in open loop with its own bias block, for its
  input-referred density;
- the bias block alone, for the density of ``vgnd``.

vgnd reaches the frozen biquad and the open-loop OTAs through a noiseless
1 GOhm and 1 F, so that its noise is counted once, through its own transfer.
Every DC path that a bench adds is noiseless.

Assumptions
^^^^^^^^^^^

- The network is the model's charge equations with ideal OTAs and the
  parameter file's capacitors and virtual-ground parasitics. Each period is
  phase 2, ending at the rising edge, then phase 1, ending at the falling
  edge where the ADC reads.
- The frozen errors are the voltage across C1 and C2 (weighted by their
  size) as they leave the first virtual ground at the end of phase 1, across
  C3 and C4 as they leave the second at the end of phase 2, on C2 as it takes
  the output, on C1, C3 and C4 as they are reset, and ``vout`` at the
  reading. Each sample is white, independent from period to period and from
  the other edge. Its variance is the integral of its density from 250 kHz up,
  so each phase's noise bandwidth is that of the frozen circuit, with its
  switches, rather than an assumed 1/(4 tau).
- Samples frozen at one edge by one device are correlated. Their covariance
  is left out, and its largest possible size moves the total by 0.7 uV.
- Below 250 kHz each OTA's open-loop input-referred density is taken as one
  waveform at its virtual ground in both phases and carried through the
  network at its own frequency, from 10 Hz. Flicker noise below 10 Hz is
  counted as offset drift and left out.
- vgnd is taken to move both virtual grounds exactly, and the plates that
  are reset to it, from 10 Hz to 10 GHz. Above the OTAs' loop bandwidth
  (about 3 MHz) this overstates its part. In the bias-alone run vgnd carries
  30 fF, where in the macro the reset plates and OTA gates add about 1 pF
  at times.
- The bench's sources (1 kOhm at ``vin``, 500 Ohm at ``vcm`` and the
  reference current's 10 MOhm), the ``vcm`` reference itself and the ADC's
  own sampling noise are not included. The bench's resistors give 19.1 uV,
  shown apart.

Results
^^^^^^^

============  =======  =======  =======  =======  =======
Density       100 Hz   1 kHz    10 kHz   100 kHz  1 MHz
============  =======  =======  =======  =======  =======
OTA1, OTA2    430      159      71.2     49.4     47.0
vgnd          3078     1135     442      215      116
============  =======  =======  =======  =======  =======

Densities are in nV/sqrt(Hz). The two OTAs are the same cell with the same
bias and read the same. Their white floor is 46.6 nV/sqrt(Hz) and their
flicker corner about 14 kHz. In open loop the input-referred density rises
above 10 MHz (92 nV/sqrt(Hz) at 10 MHz), where the OTA's gain falls.

=========  =====  =====  =====  ========  ===========
Sample     OTA1   OTA2   Bias   Switches  Output gain
=========  =====  =====  =====  ========  ===========
charge1    270.5  0.1    187.3  95.9      0.422
reading    0.1    223.2  151.2  16.4      1.000
reset34    3.0    0.0    2.0    54.3      0.705
charge2    91.5   66.4   67.3   47.9      0.846
sample2    25.8   218.4  140.4  149.8     0.211
reset1     0.0    0.0    0.0    146.1     0.211
=========  =====  =====  =====  ========  ===========

Each sample is in uV rms above 250 kHz. Bias is the bias block's noise
on the OTAs' bias lines. The output gain is the rms output for 1 V rms
sampled every period.

============================  ===============
Part                          Output (uV rms)
============================  ===============
OTA1 above 250 kHz            138.2
OTA1 below 250 kHz            29.8
OTA2 above 250 kHz            234.7
OTA2 below 250 kHz            35.6
Bias lines                    182.4
Switches (kT/C)               83.5
vgnd                          314.8
**Total**                     **464.4**
Ideal kT/C, 2 kT/C each       98.7
============================  ===============

The ideal kT/C row charges every switched capacitor with kT/C once as it is
sampled and once as it is dumped, through the same network (C1 49.7, C2
49.7, C3 52.4, C4 45.3 uV). The switches' own noise gives a little less,
most likely because the plates' parasitics add to C1 to C4 and the OTAs
limit the bandwidth of the dumping phase. Both are close to the 80 uV that
the plan expected from kT/C alone, but the total is nearly six times that:

- vgnd gives the largest part. In phase 1 the output is vgnd plus the voltage
  held on CB, so vgnd's noise reaches ``vout`` directly. The loop removes it
  only below the corner frequency, where C3 and C4 sense ``v1`` and ``vout``
  against ``vcm``, and near 10 kHz the network lifts it by about 5 dB. The
  vgnd resistor (70 kOhm with 2.2 pF of MIM, a corner near 1 MHz) and the
  current mirrors that feed it give 215 nV/sqrt(Hz) at 100 kHz.
- The OTAs' output stages are broadband with their light loads, so the
  voltage that C1, C2, C3 and C4 freeze carries OTA noise well above the loop
  bandwidth. The ADC's reading carries the second OTA's noise in its holding
  phase, through its 10 pF.
- The bias lines add noise on the OTAs' bias currents that is as large as
  the OTAs' own above 250 kHz.

Limitations
~~~~~~~~~~~

- Both targets were run once, at tt_027C_1v80. Neither has a row in the
  specification, so nothing here is judged.
- The noise figure is an estimate with the assumptions above. The switches
  are held static in each phase, so their edges, charge injection and the
  finite settling of each phase are left out.
- The alias rejection is that of the sampled structure alone. No input
  prefilter exists in the macro.
