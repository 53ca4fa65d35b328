Kick bench stopped at its first time points
===========================================

With the extracted OTA in the biquad, the kick bench stopped at the start of
most kicked runs at tt_027C_1v80 and ff_125C_1v98 ("timestep too small",
trouble at the fold node ``f2`` of the first OTA, at 1e-16 to 1e-12 s), and
which states failed changed with unrelated options (``signoff sim`` of kick,
2026-12-25). The kicked runs then read the failing value 10.

Cause. The kick bench took its operating point through the loop bench's
bench-only DC paths, 1 GH in parallel with 10 GOhm from each output to its
inverting input. In a transient an inductor of 1 GH at a step of 1e-16 s is
a conductance of 1e-25 S beside the circuit's, and the first Newton steps
after the operating point were ill-conditioned.

Fix. The kick bench joins each inverting input to its shifted output through
a bench-only switch (1 kOhm) that opens 2 ns into each run, long before the
kick at 100 ns, as the offset bench does. Every state then ran at all three
corners, and the ringing left after 1 us at ff_125C_1v98 fell from 0.023 to
0.0035 at worst, because the inductor's own slow tail no longer reached the
late window.
