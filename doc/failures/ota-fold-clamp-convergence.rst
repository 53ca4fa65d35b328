PMOS fold-node clamps stop the loop bench's operating point
===========================================================

With PMOS power-down clamps from ``vdd`` to the fold nodes ``f1`` and ``f2``
(gates on ``en``), the loop and kick benches of the biquad found no
operating point at ss_n40C_1v62 and ff_125C_1v98. Dynamic and true gmin
stepping and source stepping all failed, and every loop and ringing row
printed no value (``signoff sim signoff/coquill.toml loop kick``). tt_027C_1v80
still converged.

We ran the loop bench with one netlist for each set of clamps:

===============================================  ==============  ==============
Clamps beside KP1 to KP4 and KN1 to KN3          ss_n40C_1v62    ff_125C_1v98
===============================================  ==============  ==============
none (committed OTA, nf = 8, well capacitor)     converged       converged
KP5, KP6 (``pc1``, ``pc2``)                      converged
KP5, KP6, PMOS on ``f1``, ``f2`` without KP7     failed
KP5 to KP7 (``tail``)                            converged       converged
KP5 to KP7, PMOS from ``f1``, ``f2`` to tail     converged       failed
the same with the PMOS bodies on ``tail``        converged       failed
KP5 to KP7, NMOS from ``f1``, ``f2`` to tail     converged       converged
===============================================  ==============  ==============

Where it failed at ff_125C_1v98 with the clamps to ``tail``, the first three
operating points converged, and the fourth (the first integrator again, with
the weak DC path, which is the same circuit at DC) did not, and ngspice fell
back to a transient operating point that outran the bench's 5 minutes.

Cause. A PMOS clamp on a fold node, off with its drain near 0.2 V, was enough
to stop the operating-point homotopy of the whole biquad. The committed OTA
already needed true gmin stepping at ff_125C_1v98, so the margin was small.
We did not find a second stable state of the OTA itself.

Fix. The fold nodes are clamped by NMOS devices KN4 and KN5 on ``en_b``, from
each fold node to ``tail``. In power-down KP7 lifts ``tail`` to ``vdd`` and
the fold nodes rise with it to about a threshold below, so MN1 and MN2 hold
the supply paths at Vgs = 0 and nothing floats. While running, each clamp
sees Vgs of about -0.2 V. The loop bench converged at all three corners.
