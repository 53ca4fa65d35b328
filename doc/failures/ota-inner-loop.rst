OTA: inner Miller loop oscillates while the loop margins look good
==================================================================

Raising Ro2 (the stage-2 diode at a third of its current, three times the
present value of the ratio) lifted the 10 pF follower's phase margin, but a
follower with 0.3 pF then oscillated at about 270 MHz at ss_n40C_1v62. The
Tian loop gain of the same circuit still read 68 deg and 18 dB, because the
unstable pair sits inside the OTA (stage 2, the stage-3 mirror and the output
through Rc and Cc) and shows up only as a phase that rises through a
resonance. A 20 mV step transient showed the growing ringing.

We keep the diode at half of the stage-3 driver's current, which leaves a
factor of about 1.5 in Ro2 before the onset at ss_n40C_1v62, and the settling
bench steps a follower with 0.3 pF at every corner so that an oscillation
fails its settling figure. A loop-gain bench alone cannot show this case.
