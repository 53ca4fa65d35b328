** stand-in whose resistance falls with the level, 300 kOhm at vcm - 0.5 V to 100 kOhm at vcm + 0.5 V
**.subckt tgate a b g g_b vdd vss
B1 a b i = v(a,b)/(300k - 200k*(v(a) - v(vdd)/2 + 0.5))
**.ends
.end
