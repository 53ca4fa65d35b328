vgnd outside its window with passives against transistors
=========================================================

``bias_wake`` gave ``vgnd`` of 0.274 V at ss, -40 C, 1.62 V with low R and C,
and 0.447 V at ff, 125 C, 1.98 V with high R and C. The window is 0.30 to
0.42 V. At the three signoff corners it stays between 0.335 and 0.366 V.

``vgnd`` is a fixed reference current times an absolute res_high_po
resistance, whose spread and temperature coefficient together exceed the
window. Centring the nominal value cannot fix it. A ``vgnd`` current that
tracks the poly sheet resistance would. This is open.
