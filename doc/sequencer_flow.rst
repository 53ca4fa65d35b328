Sequencer through the stock flow
================================

``coquill_seq`` goes through the kit's stock OpenROAD flow (ORFS, platform
sky130hd) by one script, ``scripts/flow_seq.py`` (``make flow``, and the
``flow`` bench of the sign-off). The settings are in ``flow/config.mk`` and
the constraints in ``flow/constraint.sdc``. The flow runs to ``finish`` on two
threads, and then each corner is timed in its own OpenROAD session with only
its Liberty loaded.

Corners
-------

The kit has no sky130_fd_sc_hd view at 125 C or at 1.98 V, so the slow corner
is ss at 100 C and 1.60 V and the fast corner ff at -40 C and 1.95 V, the
views nearest the edges of the operating range. Both are derated by 5 % early
and late in the SDC. The flow repairs at both (``CORNERS``), with a hold
margin of 0.1 ns. The typical corner adds no repair and is there for the
power figure. sky130hd has one RC table, so both corners use the same routed
parasitics.

Constraints
-----------

- ``clk`` is 2000 ns with 5 ns edges. The kit's tables end at 1.5 ns, so the
  first cell behind each input is timed by extrapolation, and the three
  max-slew reports on the input buffers and ``clock_buffer/A`` come from the
  pins' real edges. They are not among the bench's figures.
- ``en`` and ``rst_n`` are asynchronous. They are budgeted against ``clk``
  with a fifth of the period outside, which bounds the wire to the first
  register while keeping the hold and removal checks. The synchroniser, not
  this budget, makes the capture of ``en`` safe.
- ``clk_en`` is budgeted against the falling edge, because ``clkgen`` takes it
  in a latch that is open while ``clk`` is low. The other outputs are static
  switch controls and ``ready``.
- ``awake_latch`` is opened by ``en`` and has no clock, so its paths stay
  untimed. ``settled_latch`` is opened by the ``ready`` flip-flop, changes a
  few ns after the edge on which ``ready`` rises, and is read only on the
  edge out of RELEASE, at least seven periods later. A max delay of half a
  period bounds its path.
- The RTL's ``clkbuf_1`` on the clock pin is marked do-not-touch after the
  power grid, because the placer's buffer removal took it out, and a mark
  set before the grid left its supply pins unconnected.
- ``conb_1`` gets a site of padding on each side before each legalisation.

Results
-------

The routing and antenna counts are the detailed router's after its last
iteration and the antenna repair. No GDS DRC and no LVS of the routed
sequencer are run, because the flow's ``make lvs`` fails as installed.
Setup slack is set by the ``rst_n`` recovery check at the falling-edge flop
and by ``clk_en`` against the falling edge, and hold slack by the removal
check from ``state[1]`` through ``sync_reset_n`` into ``sync_stage``. The
figures of the CI run are in the datasheet's results table. One run took
about 120 CPU-s and 1 min 40 s on two threads in development.
