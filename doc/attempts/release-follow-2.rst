release_follow, attempt 2: plates held in power-down, and an NMOS path
======================================================================

Row: release_follow_above and release_follow_below (at most 5 mV).

Tried: the limiter's sinks clamped in power-down, its gate line tied to the
plate at any plate voltage, 1 um limiter devices, the limiter enabled a gap
after the hold switch, the hold switch without the plate-side dummy, and an
NMOS path (MLN with the replica MREPN) that limits the current from a low
plate towards a low output. This is the design as built (commit 05d911b and
on).

Runs: the development copy (not committed), 2026-12-25, and then
``signoff sim signoff/coquill.toml wake wake_below`` of the same tree at the
three corners.

Seen: in the development copy 46 mV at tt_027C_1v80, 28 mV at ss_n40C_1v62
and 13 mV at ff_125C_1v98 (input above mid-supply, worst cases). In the
whole runs 120.7 mV at ss_n40C_1v62 above mid-supply and 37.3 mV at
tt_027C_1v80 below. Every other reconnection row was met: the lowest virtual
ground 0.147 V, held-charge errors at most 0.69 mV.

Why it misses: about 10 mV is steady, the PMOS replica's 50 nA drawn from the
plate across the limiter's resistance near zero drop (n Vt over its current,
about 0.2 MOhm). The rest is the second integrator's RELEASE loop ringing at
about 1 MHz, from the same resistance with the plate and virtual-ground
capacitance inside the loop. Kept, because every other row is met with it.
