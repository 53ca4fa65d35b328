# The RTL's clock buffer stays, so that one cell alone takes the 5 ns edges
# of the clock pin. Timing-driven placement starts by removing every buffer.
# The mark is set once the grid has connected the supplies, because
# global_connect skips a cell marked do not touch.
set_dont_touch [get_cells clock_buffer]
