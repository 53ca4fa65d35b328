Charge lost when the held capacitors reconnect (open)
=====================================================

In the ``signoff run`` that ``.ci/run`` made of commit a2fbbaf (2026-12-25),
the filter had settled to within 0.2 mV before power-down at tt and ff, and
the readings after the wake were, relative to the held value:

=================  =======================  ==========================
Run                First reading after      Reading 20 us after the
                   RELEASE                  wake
=================  =======================  ==========================
tt, vcm + 0.5 V    -26 mV                   -5.3 mV (not settled)
ff, vcm + 0.5 V    -172 mV                  -54 mV (not settled)
ss, vcm + 0.5 V    +3.1 mV                  +3.3 mV (6.73 us)
tt, vcm - 0.5 V    +0.1 mV                  -0.2 mV (5.60 us)
=================  =======================  ==========================

With the input above mid-supply the integrators lose charge when the plates
reconnect, most at ff, 1.98 V and 125 C. This is the failing case of the
second review (case 1): the weak reconnection first does not yet keep the
charge at that corner. The error then decays with the filter's own time
constant, so the wake row misses. The fix is not found yet. The next steps
are a wake run that writes ``a1``, ``a2`` and the plate nodes through RELEASE
at ff, and then a longer or weaker first reconnection.

Two earlier whole runs, which powered down at 240.5 us, also showed the
output back at ``vgnd`` for two periods after RUN entry at tt, as if the
followers had closed again. The CI run did not show it. The RTL and
gate-level testbenches show RELEASE followed by RUN with ``follow`` low, and
the whole-macro simulation is known to upset the sequencer's counter (see the
note on sequencer upsets), so we take that pattern as a simulation upset, not
yet proven.
