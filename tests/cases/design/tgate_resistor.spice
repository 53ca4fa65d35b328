** linear stand-in for the tgate unit, 100 kOhm between its terminals
**.subckt tgate a b g g_b vdd vss
R1 a b 100k
**.ends
.end
