Local interconnect spacing at the guard ring stubs
==================================================

The first DRC of the drawn OTA gave li.3 (0.17 um spacing) at the top left
corner of every guard ring, in both KLayout and Magic
(``signoff run signoff/ota.toml --only drc,lvs``).

Cause. Each ring is joined to its net by an mcon with a 0.33 um li pad,
placed 0.4 um from the ring's corner. The pad came within 0.15 um of the
ring's left side.

Fix. The stub sits 0.6 um from the corner and the ring 1.2 um from the
devices, so the pad clears the ring's side and the first device's strip.
