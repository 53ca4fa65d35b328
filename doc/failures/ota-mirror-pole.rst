OTA: follower phase margin short at the fast corner
===================================================

The first sizing had a 2 uA cascode branch and a stage-1 PMOS mirror of
W/L 8/4, a 16 uA stage-2 load of W 32 and a 20 uA output branch. As a follower
with 10 pF it gave 52 deg of phase margin at ff_125C_1v98 (58.7 deg at
tt_027C_1v80), against the relation's prediction of about 64 deg. Two things
missing from the relation cost the difference: the mirror pole near 9 MHz,
whose doublet takes about 13 deg at a 5 MHz crossover, and the drain of the
wide stage-2 load, which was most of Co2.

We cut the cascode branch to 1.25 uA and the mirror to 4/3, raised the stage-2
current to 16 uA with a diode that carries a third of it, and made the PMOS
bias devices four times denser so that the stage-2 load shrank to W 19.2. The
follower with 10 pF then has 66 deg at ff_125C_1v98 (loop bench, pm_fol2_deg).
