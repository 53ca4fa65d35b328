Hold switch leakage on the virtual-ground plate
===============================================

``nswitch_hold`` at ff_125C_1v98 first lost 1.31 mV on the CA plate in 100 us,
with a single-finger main device. The channel is not the cause, since the
gate is 0.35 V below the source. The cause is junction leakage to the
substrate, about 26 pA from the main drain and the dummy on the plate side.

We gave the main device two fingers with terminal ``a`` on the shared drain,
which brought the loss to 0.985 mV. It still misses the aim of staying far
below 1 mV. Most of what is left is the plate-side dummy with both diffusions
on the plate. Removing that dummy from the hold switch would bring the loss to
about 0.27 mV by our estimate. This is open.
