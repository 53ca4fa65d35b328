release_follow, attempt 1: a wider PMOS limiter
===============================================

Row: release_follow_above and release_follow_below (at most 5 mV between each
OTA output and its plate at the end of RELEASE).

Tried: MLIM twice as wide (1.68 um instead of 0.84 um), with the PMOS path
alone, as it stood after commit 10d84ce.

Run: the development copy of the core with the sequencer's outputs from PWL
sources on the RTL's timing (not committed), ss_n40C_1v62, input above
mid-supply, 2026-12-25.

Seen: ``a1`` still fell to -0.042 V at RUN entry (-0.041 V in the same copy
without the change, where the first output ran to ground in RELEASE while
its plate stayed near 0.48 V). The release_follow figure of the run with the
change was not read; the whole run of 10d84ce had 486 mV at the same corner.

Why it failed: below about 0.6 V the PMOS replica has no headroom, ``g`` sits
at ground and MLIM passes a few nA whatever its width. Not kept.
