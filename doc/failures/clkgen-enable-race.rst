Runt phase 2 pulse from the clk_en race
=======================================

In ``clkgen_phases`` at ff_125C_1v98 phase 2 had eight pulses instead of six,
one of them 0.64 ns wide. The kit flop that makes ``clk_en`` switched on the
rising clock edge before ``clk_buf`` had risen inside ``clkgen``, because the
5 ns edge crosses the flop's threshold earlier than that of our L = 0.5 um
input inverter. ``latch_set`` then saw ``clk`` still low and ``clk_en`` already
high for a moment.

We now pass ``clk_en`` through two slow stages with L = 2 um (about 7 ns at
ff) before the latch and the phase 2 gate. The same bench then gave six pulses
of each phase at all three corners and at the four crossings.
