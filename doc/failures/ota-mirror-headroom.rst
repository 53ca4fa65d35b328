OTA: stage-1 mirror near triode at the fast corner
==================================================

With a 100 kOhm resistor in the vbpc branch the stage-1 PMOS mirror had 0.215 V
across it at ff_125C_1v98 against a Vdsat of 0.200 V (operating point of the
follower). The resistor is now 139 kOhm, which gives 0.28 V against 0.20 V at
ff_125C_1v98 and 0.28 V against 0.15 V at ss_n40C_1v62.
