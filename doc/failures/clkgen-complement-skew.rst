Complement skew from weak driver PMOS
=====================================

With output drivers of 2 um NMOS and 4 um pfet_01v8_hvt, ``clkgen_phases`` at
ss_n40C_1v62 gave up to 1.8 ns between a phase and its complement. A run of
the driver alone at that corner showed 2.1 ns of delay into 220 fF for the
PMOS edge against 0.33 ns for the NMOS edge, so the rising output of each pair
came late.

The drivers are now 1 um NMOS and 8 um hvt PMOS in two fingers, with stronger
pre-drivers. The largest skew fell to 0.07 ns at ss_n40C_1v62 and 0.32 ns at
ff_125C_1v98.
