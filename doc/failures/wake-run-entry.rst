Output back at vgnd for two periods after RELEASE (open)
========================================================

In the whole ``signoff run`` of 2026-12-25, every wake bench run reconnected
the held capacitors cleanly in RELEASE: at tt the reading at the end of
RELEASE was 3.0 mV (input below mid-supply) from the value held before
power-down. The next two readings, after RUN was entered, were at ``vgnd``
(about -50 mV and -1050 mV from the held values), as if the followers had
closed again, and from the fifth period on the output was back near its held
value with an error that decayed with the filter's own time constant. After
20 us the error was still 8.9 mV (below mid-supply) and -14.4 mV (above it),
so ``coquill.wake`` reported "never settled" and the wake rows have no figure
(``doc/wake_tt.png``). The run that used the falling-edge clock showed the
same pattern.

The RTL and gate-level testbenches show RELEASE followed by RUN, with
``follow`` low. The same run showed the whole-macro simulation still upsets
the sequencer's counter (``ready`` at 110 us, 122 us and 178 us instead of
168 us at tt, ss and ff), so the cause is not known yet. The next step is a
wake run that writes the sequencer's state bits and ``fol`` around RUN entry.
