Model bin with a negative Pclm at ss and -40 C
==============================================

The first limiter sinks in ``bias`` were two nfet_01v8 of 0.42 um by 20 um
in series. Every bench that held them stopped at ss_n40C_1v62 with "Fatal:
Pclm = -0.00432268 is not positive" for bin 41 of the kit's nshort model
(0.42 to 0.55 um wide, 8 to 20 um long), or failed its operating point (the
wake, loop and kick benches of ``signoff sim`` on 2026-12-25).

Fix: eight devices of 0.42 um by 5 um in series, the same W/L of 1/95 in a
bin whose ss model is valid at -40 C.
