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
       corner. The RTL testbench checks the order. The logic bench and the
       planted logic fault are pending.
   * - R2
     - The loop bench had no DC operating point, so the margins described a
       railed amplifier.
     - serious
     - A bench-only 1 GH path from each output to its inverting input,
       shifted by vcm - vgnd so the outputs sit at vcm while integrating.
     - ``loop`` prints ``dc_path_pm_shift_deg`` (ten times the inductance)
       and the operating point of both outputs in every configuration.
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
     - ``tests/test_wake.py``. The agreement bench is pending.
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
     - Each bench has its own time limit. A simulated microsecond of the
       whole macro costs about 5 s of ngspice, so the offset row's 30
       samples run outside CI (``make offset-long``) and the row stays open.
     - ``.ci/run`` time on 8 cores. The failure note on sequencer upsets
       gives the cost of each simulator setting tried.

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
       ``wake_neg`` (vcm - 0.5 V) holds the project's row
       wake_time_below_mid to the same limit. Still open above mid-supply:
       the CI run lost 26 mV (tt) and 172 mV (ff) at reconnection, and
       wake_time is pending.
   * - S2
     - After CLEAR the output enters RUN at vgnd, and ``ready`` rose two
       cycles later, about 100 us before the output had settled.
     - serious
     - After CLEAR, ``ready`` waits 80 cycles (160 us).
     - RTL and gate-level testbench (``make seq-test``). ``filter`` prints
       ``t_ready_us`` on transistors. ``offset`` prints the output error at
       the first ``ready`` (``ready_error_mv``), but its runs are cut short
       in CI.
   * - S3
     - A short ``en`` pulse that the clock sampled ran WAKE and RELEASE with
       the bias already off, reconnecting held capacitors to unpowered
       amplifiers.
     - serious
     - ``en`` sets a latch that drives ``bias_en``, ``follow`` and the
       synchroniser, and only STOP clears it, so every wake that has
       started finishes in order.
     - RTL testbench with short pulses. The logic bench is pending.
   * - S4
     - The stability rows are held on the schematic, while the requirement
       binds the extracted OTA.
     - serious
     - A configuration of kind analog for ``ota`` will hold the eight loop
       rows on its extracted netlist at every corner, once the layout
       exists.
     - Pending (``ota-extracted-loop``).
