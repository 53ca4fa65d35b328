Design review
=============

The plan was reviewed by reading, before any circuit existed, and later a
second reading of the plan and the specification added four cases. Each row
below gives the case that failed, its severity, what we did, and the run or
test that covers it. Rows marked pending name a part that is not built yet;
they also stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Follow and hold changed on one clock edge, so driver skew decided
       whether the integrating capacitor was shorted through the follower.
       A 0.5 ns overlap loses about 40 mV of held state.
     - serious
     - RELEASE state in ``coquill_seq``, and a break-before-make delay in
       ``clkgen``: ``hv`` rises at least 10 ns after ``fol`` has fallen.
     - ``wake`` prints ``gap_follow_hold_ns`` at the switch gates at every
       corner. The RTL testbench checks the order, and so does the logic bench
       around the model, which catches the planted logic fault
       (``early_release``: WAKE straight to RUN).
   * - R2
     - The loop bench had no DC operating point, so the margins described a
       railed amplifier.
     - serious
     - A bench-only path of 1 GH in parallel with 10 GOhm from each output
       to its inverting input, shifted by vcm - vgnd so the outputs sit at
       vcm while integrating.
     - Row loop_dc_path_shift (every state rerun with the path ten times
       weaker near the crossing), rows loop_swing_integrator1 and 2.
   * - R3
     - The wake-up follower is the least damped case and had no row.
     - serious
     - ``loop`` opens each OTA as a follower with its real load.
     - Rows pm_follower1, gm_follower1, pm_follower2, gm_follower2.
   * - R4
     - The first OTA's integrating load was taken as 2 pF instead of about
       0.6 pF.
     - serious
     - Loads come from the capacitor set in the design script.
     - ``python3 -m coquill.design ota`` prints the loads. Rows
       pm_integrator1 and gm_integrator1.
   * - R5
     - wake_us moved in 2 us steps, so the agreement row could flip between
       landings.
     - serious
     - The wake measurement interpolates log|error| between the last
       reading outside the 5 mV band and the first inside.
     - ``tests/test_wake.py``. The agreement bench reads the model's and the
       transistors' wake with the same code.
   * - R6
     - The reference was removed while the macro still ran.
     - serious
     - ``bias_on`` output, high from ``en`` to the end of STOP. Every bench
       gates its reference with it.
     - ``wake`` at every corner.
   * - R7
     - Mid-supply switches did not conduct at ss, 1.62 V, -40 C.
     - serious
     - OTA-side switches are NMOS at vgnd. Signal-side transmission gates use
       low-Vt devices.
     - ``python3 -m coquill.design switch`` prints the on-resistance across
       vcm ± 0.5 V against 200 kOhm. Loop, filter and wake rows at
       ss_n40C_1v62.
   * - R8
     - The PMOS input pair had no headroom at mid-supply at ss, -40 C.
     - serious
     - The OTA input common mode is vgnd. The pair is pfet_01v8 sized from
       the kit's mismatch coefficient.
     - All transistor rows at ss_n40C_1v62, and offset_sigma.
   * - R9
     - The power-down budget did not close (2.5 to 3.0 uA).
     - serious
     - Re-split budget, hvt and long-channel devices where a level is only
       held, the clock gated but for the synchroniser, a series switch on
       ``ibias``.
     - Row pd_current. ``wake`` prints the power-down current of each block.
   * - R10
     - The clamp kicked the held charge away through Cc.
     - serious
     - Ties hold each OTA output and inverting input at vcm, and close one
       cycle before the clamps act.
     - ``wake`` at ff_125C_1v98 prints the power-down node voltages.
   * - R11
     - The first integrator swung 1.5 times the output.
     - serious
     - Scaling: the first integrator's peak is at most the output's.
     - ``filter`` prints both peaks. ``tests/test_design_ztransfer.py``.
   * - R12
     - Whole 150 fF units could not make the ratios with 8-unit
       integrators.
     - serious
     - 15-unit integrators, counts chosen by the design script.
     - ``tests/test_design_ztransfer.py`` against an independent evaluation. Row
       gain_10k.
   * - M1
     - The OTAs ran open loop while the synchroniser waited.
     - minor
     - ``follow`` rises directly with ``en``.
     - RTL testbench. ``wake``.
   * - M2
     - The GBW floor did not allow settling with a feedback factor of 0.6.
     - minor
     - At least 4 MHz at ss.
     - ``python3 -m coquill.design ota --corner ss_n40C_1v62``.
   * - M3
     - The wake timeline did not count the reading grid.
     - minor
     - WAKE overlaps the synchroniser, and readings are counted.
     - Row wake_time.
   * - M4
     - The offset budget was not closed.
     - minor
     - Input pair area from the mismatch coefficient.
     - Row offset_sigma.
   * - M5
     - The CPU time of the CI run was underestimated.
     - minor
     - Each bench has its own time limit, and the CPU budget is kept as in
       W8.
     - ``.ci/run`` time on 8 cores, and the CPU time of each bench in the
       README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Reconnecting a held capacitor through the large switch pulls its
       output plate to the follower's output, which drives the virtual
       ground below ground, where junctions and off switches conduct.
     - serious
     - The output plate reconnects first through a weak series string of
       switches (``hv``) for one cycle, so the OTA slews while its inverting
       input stays above ground. The main switch (``hm``) closes at RUN.
     - ``wake`` (vcm + 0.5 V) holds the locked row wake_time, and
       ``wake_below`` (vcm - 0.5 V) holds the project's row
       wake_time_below_mid to the same limit. Still open above mid-supply
       (W1), and wake_time is pending.
   * - S2
     - After CLEAR the output enters RUN at vgnd, and ``ready`` rose two
       cycles later, about 100 us before the output had settled.
     - serious
     - After CLEAR, ``ready`` waits 80 cycles (160 us).
     - RTL and gate-level testbench (``make seq-test``). The wake benches
       run CLEAR on transistors, but power down before ``ready`` rises, so
       the first ``ready`` after CLEAR has no row on transistors (W5,
       open).
   * - S3
     - A short ``en`` pulse that the clock sampled ran WAKE and RELEASE with
       the bias already off, reconnecting held capacitors to unpowered
       amplifiers.
     - serious
     - ``en`` sets a latch that drives ``bias_en``, ``follow`` and the
       synchroniser, and only STOP clears it, so every wake that has
       started finishes in order.
     - RTL testbench with short pulses, and the logic bench (short ``en``
       pulses, ``en`` falling in every state).
   * - S4
     - The stability rows are held on the schematic, while the requirement
       binds the extracted OTA.
     - serious
     - A configuration of kind analog for ``ota`` will hold the eight loop
       rows on its extracted netlist at every corner, once the layout
       exists.
     - Pending (``ota-extracted-loop``).

Review of the first whole circuit
---------------------------------

The first whole circuit on transistors was read as a design review, with
short runs where a case needed showing, and the revised plan was read once
more. Rows W1 to W13 are the cases shown on the circuit, P1 to P4 those shown
on the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ff_125C_1v98 the weak string (about 20 kOhm) pulled ``cb_b`` from
       1.50 V to 0.68 V in 9 ns while OTA2 slewed its 10 pF, so ``a2`` fell
       to -0.515 V for 278 ns and CB lost 325 mV.
     - serious
     - The first reconnection is the new leaf ``limiter``: a saturated lvt
       PMOS whose gate a replica holds one Vsg below the plate, about 100 nA
       plus the replica's 50 nA, with its series switch on the OTA side.
       The main tgates open one period before it at power-down (STOP_MAIN),
       because opened together they moved the held voltage of CB by 8 mV.
       Later runs found the plate pairs drifting to ground in power-down and
       the PMOS path dead below 0.6 V: the limiter's sinks are clamped and
       its gate line tied at any plate voltage while off, an NMOS path limits
       the current towards a low output, the limiter has its own enable a
       gap after the hold switch, and the hold switch (``holdswitch``) has no
       dummy on the plate. See the note on charge lost at reconnection.
     - Rows reconnect_headroom, held_error_integrator1 and 2,
       release_follow and pd_plate_margin, for both input signs at every
       corner, and the wake rows. release_follow stays missed after three
       recorded attempts (pending, with its figures).
   * - W2
     - The ties close while the OTAs are still biased, and ``vcm`` fell from
       0.99 V to 0.78 V for 2 us.
     - serious
     - ``clkgen`` closes a tie only once ``on`` has been low for two gaps,
       and each tie (leaf ``tieswitch``) has 200 kOhm on its ``vcm`` side.
       The stage-1 clamp pulls ``o1`` down through a diode (KD2), so Cc no
       longer kicks the first OTA's output below ground when the OTAs go off
       (it reached -0.52 V at ss and ff with a plain clamp). The diode is a
       quarter of MF, so that MF does not pull the output 22 mV from its tie
       in power-down.
     - Rows vcm_pin_peak (after a reset in RUN, through power-down and the
       wake), pd_entry_low and pd_tie_error, every corner.
   * - W3
     - With Cc on ``o2`` the loop bench read 192 deg and 70 dB while a
       kicked run oscillated.
     - serious
     - A margin is read only from a loop gain with the right sign at low
       frequency, one unity-gain crossing, an unwrapped phase below zero
       there and no phase lead over the minimum phase that its magnitude
       implies (``coquill.loopgain``). Otherwise it prints 0. ``kick``
       closes each loop state and prints the decay of its ringing.
     - ``tests/test_loopgain.py``. Rows ringing_integrator1,
       ringing_integrator2, ringing_follower1, ringing_follower2 at every
       corner. The planted fault ``cc_o2``.
   * - W4
     - An own script judged the loop figures against its own aim, and the
       planted Rc short was caught only there.
     - serious
     - The script, its test and the Rc fault are removed. The planted fault
       joins Cc to ``o2`` and is caught by row pm_integrator2.
     - ``[[fault]]`` ``cc_o2`` in the sign-off.
   * - W5
     - Figures that the review relies on were printed but judged by nothing.
     - serious
     - Project rows hold the follow-to-reconnect gap (wake_follow_gap), the
       state register staying in RUN (wake_run_held, seq_run_held), the DC
       path's shift (loop_dc_path_shift), each output's place inside its
       swing (loop_swing_integrator1 and 2), the power-down node voltages
       (pd_tie_error, pd_plate_margin, pd_entry_low) and the first
       ``ready`` after CLEAR (seq_first_ready).
     - Those rows at every corner.
   * - W6
     - The pending key ``wake_time*`` also matched ``wake_time_below_mid``,
       so that row could never fail.
     - serious
     - Exact keys in ``signoff/pending``. The wake below mid-supply runs at
       every corner.
     - Row wake_time_below_mid at every corner.
   * - W7
     - The kit's cell netlists have no junction areas, so the sequencer's
       nodes carried almost no capacitance.
     - serious
     - The netlist writer copies each kit cell under its own name with
       junction areas and wire loads. The plain clock still upset the
       flip-flops, so the whole-macro benches keep the dense-breakpoint
       clock (see the note on sequencer upsets).
     - ``tests/test_seq_spice.py``. Row wake_run_held.
   * - W8
     - The run did not fit its CPU budget.
     - serious
     - The filter and offset benches hold the sequencer's outputs with a
       tie cell. The configuration no longer selects KLU, which had made
       Newton's method converge slowly (see its failure note). The wake
       decks alone turn on device bypass, which gave the loop bench a false
       operating point (see its failure note). In the wake benches, bench-only DC paths preset both
       integrators to their settled state for 4 us in RUN, so the runs
       simulate 187 us instead of 342 us (see the note on the wake bench's
       cost). The offset samples run 100 us each from a preset state.
     - The CPU time of each bench in the README, from the CI run.
   * - W9
     - The README and datasheet claimed a wake within a few clock periods
       against unsettled results.
     - serious
     - Both state only what was measured, with its run.
     - README results table.
   * - W10
     - The power-down row read its figure from the wake run, and the run was
       void whenever the wake post exited with an error.
     - minor
     - An output that has not settled by the end of the record prints the
       record's length after the wake as ``wake_us`` and ``settled = 0``,
       and the post exits 0. The record runs 26 us past the wake, so that
       figure fails the 20 us row.
     - ``tests/test_wake.py``. Row pd_current.
   * - W11
     - The sequencer bench expected hold to fall 1000 ns after follow.
     - minor
     - ``benches/seq/sequence.sp`` follows the RTL (hold_main a period
       before hold at power-down) and runs in the configuration as bench
       ``sequence``. Its clock is written out period by period, because
       ngspice's repeating source set no breakpoint at about one rising edge
       in five after 60 us, and the counter then lost counts.
     - Rows seq_order, seq_first_ready and seq_run_held, every corner.
   * - W12
     - The size reasons for MPD and MPC had their current densities
       backwards. The phase-margin relation was applied outside its premise.
       Several OTA nodes had no power-down clamp, the pair's n-well junction
       was missing, and the loop bench lacked the 20 fF on ``ib1`` and
       ``ib2``.
     - minor
     - Densities corrected (MPD 0.25 uA/um, MPC 0.30 uA/um) and the 20 fF
       added. ``pc1``, ``pc2`` and ``tail`` are clamped to ``vdd`` and the
       fold nodes to ``tail``. The pair's n-well junction is its
       capacitance (94 fF from the drawn well), and the design script
       prints the relation and a model with the stage-1 poles beside the
       loop bench's margins.
     - ``doc/ota.rst``, ``tests/test_design_ota.py``, the loop and kick rows.
   * - W13
     - The Makefile had no ``PDK_ROOT`` default and accepted netlists with
       missing symbols. ``scripts/synth_seq.ys`` was unused. One test tried
       one order, and ``co2 > 3e-15`` could not catch a factor of 2. The
       bench drove ``clk``, ``en`` and ``rst_n`` from ideal sources.
     - minor
     - All of these are fixed: a ``PDK_ROOT`` default, a check for
       "IS MISSING", the script removed, ``choose`` sorts its own input
       and the test gives both orders, Co2 is checked within 20 % of
       24.7 fF, and the three pins are driven through 50 Ohm. The vgnd
       window miss at the two passive crossings and the OTA's unity-gain
       frequency under 4 MHz at ss and 125 C are recorded with the crossing
       runs (``make crossings``, see the note on corner crossings).
     - ``tests/test_design_ztransfer.py``, ``tests/test_design_ngspice.py``.
   * - P1
     - A resistor of a few MOhm in the first path makes RELEASE ring with a
       damping of about 0.08.
     - serious
     - The limiter's current is set by a saturated device, not a resistor.
       Once the output has caught up, the loop closes through it and the
       main tgates close at RUN entry. Its resistance near zero drop is
       still about 0.2 MOhm (n Vt over 0.2 uA at best), so the second
       integrator's RELEASE loop rings at about 1 MHz and the output is
       13 to 46 mV from its plate at RUN entry in the development copy, and
       up to 121 mV (ss_n40C_1v62) in the CI run of ea43b9e.
     - Row release_follow, both input signs, every corner: missed, pending
       after three recorded attempts (note on charge lost at reconnection).
   * - P2
     - The CPU budget of the revised plan did not close.
     - serious
     - As W8.
     - The CPU time of each bench in the README.
   * - P3
     - The locked power-down row would have lost its figure.
     - serious
     - ``ipd_ua`` stays in ``wake``, and an unsettled output prints a
       failing ``wake_us`` instead of voiding the run.
     - Row pd_current.
   * - P4
     - The 10 uA limit on ``vcm`` failed at every STOP and at reset.
     - serious
     - As W2. The wake benches reset the macro once in RUN.
     - Rows vcm_pin_peak_above and vcm_pin_peak_below.
