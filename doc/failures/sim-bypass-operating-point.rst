False operating point with device bypass
========================================

With ``bypass=1`` among the configuration's simulator options, the loop bench
read ``pm1_deg = 0`` and ``pm2_deg = 0`` at ss_n40C_1v62 (the loop gain at
1 mHz was not on the positive real axis) and ``dc_path_pm_shift_deg = 180``
at ss_n40C_1v62 and ff_125C_1v98. The kick bench stopped with "timestep too
small" at the start of its first transient at both corners (``signoff sim``
of filter, loop and kick at ss_n40C_1v62 and ff_125C_1v98, 2026-12-25).

The operating point of the loop bench at ss_n40C_1v62 was false: ``vgnd`` at
0.15 V instead of 0.37 V, ``vcm`` pulled from 0.81 V to 0.765 V, 0.45 mA
through each bench-only DC path and 58 mA from the supply. ngspice accepted
it as converged. The same deck without bypass gave ``vgnd`` = 0.366 V and
``v1`` = 0.810 V, and the kick deck ran to its end.

Cause. Device bypass reuses a transistor's last evaluation when its terminal
voltages have moved less than the tolerances. During the operating-point
iterations that let the Newton loop stop on a solution that the devices do
not satisfy.

Fix. Only the wake decks, whose cost it cuts by about 40 %, set bypass, in
``benches/wake_macro.sp``. Their operating point is the power-down state, and
its node voltages were the same with and without bypass at ss_n40C_1v62 and
ff_125C_1v98 (an ``op`` of the wake deck at each corner). Without bypass, the
loop and kick rows were met at all three corners (``signoff sim
signoff/coquill.toml loop kick``), and the loop sweeps now start at 1 uHz.
