Standard-Vt transmission gate off at mid-supply
===============================================

A first DC sweep of a transmission gate of minimum standard-Vt devices at
ss_n40C_1v62 peaked at 3.8 MΩ near 0.85 V. Body effect leaves both devices
close to off at mid-supply there, so the gate would not settle a sampling
capacitor.

``tgate`` uses nfet_01v8_lvt and pfet_01v8_lvt. ``tgate_ron`` then peaks at
46.7 kΩ at the same corner.
