Wake bench measured the filter's own settling
=============================================

The first wake runs at tt_027C_1v80 powered down 180 us after the start. The
input was 0.5 V above mid-supply (``wake``) or below it (``wake_neg``). The
output had then settled for 172 us from CLEAR, and the readings before
power-down still moved by 0.5 mV a period (``wake``: 7.5 mV below the
reference 30 us earlier). After the wake the output went on with the same
response and ended 5 mV above the reference, so ``wake`` reported "never
settled", while ``wake_neg`` reported 6.0 us.

Cause. Both integrators start from ``vgnd`` after CLEAR, about 1 V from their
final state, and the filter's slowest mode decays with about 22 us. The
reference taken before power-down was not the value that the filter was
heading for.

Fix. The macro settled for about 230 us before ``en`` fell (at 240.5 us). In
the whole ``signoff run`` of 2026-12-25 the readings in the last 15 us before
power-down then moved by less than 0.2 mV at tt and ff, and by 1.1 mV at ss.
That run took 30 minutes, past the CI budget, so the bench then powered down
at 215.5 us (about 205 us of settling), with 100.6 us of power-down and 20 us
of readings after the wake. The CI run of commit a2fbbaf used that timing.
The bench now presets the settled state instead (see the note on the wake
bench's cost).
