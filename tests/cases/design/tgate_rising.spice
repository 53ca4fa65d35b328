** stand-in whose resistance rises with the level, 100 kOhm at vcm - 0.5 V to 300 kOhm at vcm + 0.5 V
**.subckt tgate a b g g_b vdd vss
B1 a b i = v(a,b)/(100k + 200k*(v(a) - v(vdd)/2 + 0.5))
**.ends
.end
