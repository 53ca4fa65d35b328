release_follow, attempt 3: both limiter paths twice as strong
=============================================================

Row: release_follow_above and release_follow_below (at most 5 mV).

Tried: on the design of attempt 2, MLIM and MLN twice as wide (1.68 um), so
each path limits at about 200 nA and its resistance near zero drop halves.

Run: the development copy (not committed), 2026-12-25, tt_027C_1v80 with both
input signs, ss_n40C_1v62 and ff_125C_1v98 above mid-supply.

Seen: 12.1 mV at tt above (46 before), 16.0 mV at tt below, 10.5 mV at ss
above (28 before), 22.5 mV at ff above (13 before). The lowest virtual ground
during RELEASE fell to 0.107 V at ff_125C_1v98 (limit 0.1 V) and 0.120 V at
tt.

Why it failed: still two to four times the limit, worse at ff, and the
virtual ground dips nearly to the headroom row's limit. A limiter held to the
0.15 to 0.2 uA that the dip allows cannot have its resistance near zero drop
much below n Vt over that current, so the steady part and the loop's pole
stay. Not kept.
