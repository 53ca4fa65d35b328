# CLOCK
# 500 kHz chip clock. It reaches the registers only through the kit clock
# buffer in the RTL.
create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# The pins of the macro have 5 ns edges. The kit's tables end at 1.5 ns, so
# the first cell behind each input is timed by extrapolation.
set_input_transition 5.0 [get_ports {clk en rst_n}]

# The switch controls drive the input gates of clkgen, and ready leaves the
# macro. 20 fF covers either with its wire.
set_load 0.02 [all_outputs]

# PORT BUDGETS
# en and rst_n are asynchronous to clk. They are timed against clk with a
# fifth of the period outside, which bounds the path to the first register.
# The synchroniser makes the capture of en safe, not this budget. rst_n
# releases the state registers while the clock gate is shut and the two
# synchroniser stages, which resolve it like en. The -min of 0 keeps the hold
# and removal checks.
#
# awake_latch is opened by en itself, so it has no clock, and the paths from
# it stay untimed. Its output is as asynchronous as en, and reaches the state
# only through the synchroniser.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 400 [get_ports {en rst_n}]
set_input_delay {*}$outside -min 0 [get_ports {en rst_n}]

# clkgen takes clk_en in a latch that is open while clk is low, so clk_en is
# budgeted against the falling edge. The other outputs are static switch
# controls, and ready is read once a period.
set static_outputs [get_ports {bias_en follow hold hold_main clear ties ready}]
set_output_delay {*}$outside -max 400 $static_outputs
set_output_delay {*}$outside -min 0 $static_outputs
set_output_delay {*}$outside -clock_fall -max 400 [get_ports clk_en]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports clk_en]

# settled_latch is opened by the ready flip-flop, so it has no clock either.
# It changes within a few ns of the edge on which ready rises, and the state
# reads it only on the edge out of RELEASE, at least seven periods later.
# Half a period bounds the path.
set_max_delay 1000 -from [get_pins settled_latch/GATE]
