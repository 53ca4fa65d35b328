Flip-flops switching on the wrong edge in ngspice
=================================================

The first transistor run of ``benches/seq/sequence.sp`` at tt_027C_1v80 showed
the gate netlist leaving CLEAR a few nanoseconds after entering it, and then
stopping on a falling edge. Tightening the charge and truncation tolerances
(chgtol=1e-16, trtol=1) put tt and ss_n40C_1v62 right (order_errors = 0), but
at ff_125C_1v98 the first synchroniser stage still took ``en`` on a falling
clock edge (order_errors = 16). A run of two kit flip-flops on the same 5 ns
clock edges with a 2 ps maximum step captured on the correct edges, so the
fault was the simulation. The kit's cell netlists carry no junction or wiring
capacitance, and ngspice stepped through the clock edges in steps of about
1 ns and let the latches settle into the wrong state.

The bench now also adds 1 fF from every node to ground (cshunt=1e-15). With it
the ff run gave order_errors = 0, and a 20 us run at ff took 40 s against 53 s
without it.
