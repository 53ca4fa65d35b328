Pair well diode not callable under signoff
==========================================

The input pair's n-well sits at ``tail``, so its junction to the substrate
loads that node. It was first written as a ps2nw diode with an area and a
perimeter. Under ``signoff sim`` the OTA bench stopped with "unknown subckt"
for that line.

Cause. The kit gives ``sky130_fd_pr__model__parasitic__diode_ps2nw`` as a
``.model`` only, and signoff rewrites every element whose model starts with
``sky130_fd_pr__`` into a subcircuit call. An earlier placeholder with the
kit's diode symbol named a subcircuit that does not exist at all.

Fix. The schematic carries the junction as ``Cwell_tail``, a capacitor of
94 fF worked out from the drawn well (775 um² and 114 um) with the kit's ps2nw
coefficients at 1.0 V reverse bias. It is left out of the LVS netlist, and the
extracted OTA has the well's own capacitance instead (87 fF from Magic).
