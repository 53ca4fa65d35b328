Miller capacitor shorted in the first drawn OTA
===============================================

The first LVS of the drawn OTA found no cap_mim_m3_1 in the layout and one
net where the schematic has ``o1`` and ``cz``
(``signoff run signoff/ota.toml --only drc,lvs``).

Cause. The script placed the m3 spines on the right of the rows in
alphabetical order, so the ``o1`` spine lay between the ``cz`` spine and Cc.
The m3 strap from the ``cz`` spine to Cc's bottom plate crossed the ``o1``
spine and joined both plates.

Fix. The right-hand spines are placed in a fixed order with ``cz`` next to
Cc, and ``o1`` reaches the top plate on m4 above the ``cz`` spine. LVS then
matched 39 devices and 8 ports.
