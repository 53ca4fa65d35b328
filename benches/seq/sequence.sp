Coquill wake sequencer on transistors: reset, wake through CLEAR, first ready, power-down, second wake
.include ../../build/seq/coquill_seq.spice

* SUPPLIES
* The sequencer has its own source, so its current excludes the drivers and loads.
vseq vdd_seq 0 {vdd}
vaux vdd_aux 0 {vdd}

* CLOCK, RESET AND ENABLE
* The kit's flip-flops are upset by long steps across a clock edge, so the
* clock is the whole-macro benches' piecewise-linear ramp, whose points are
* breakpoints. Its edges cross mid-supply 2.5 ns after each whole microsecond,
* rising on the even ones. make seq writes it out period by period, because
* ngspice drops breakpoints of the repeating source late in the record.
.include ../../build/seq/sequence_clock.inc
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 1.5u 0 1.505u {vdd})
rrst rst_s rst_n 50
ven en_s 0 pwl(0 0 2.5u 0 2.505u {vdd} 170.5u {vdd} 170.505u 0 194.5u 0 194.505u {vdd})
ren en_s en 50

* SEQUENCER
xseq clk rst_n en bias_en follow hold hold_main clear ties clk_en ready vdd_seq 0 coquill_seq

* LOADS
* A kit inverter on its own supply and 10 fF of wire stand in for each input
* that an output drives in the macro.
xload_bias bias_en 0 0 vdd_aux vdd_aux bias_en_b sky130_fd_sc_hd__inv_1
xload_follow follow 0 0 vdd_aux vdd_aux follow_b sky130_fd_sc_hd__inv_1
xload_hold hold 0 0 vdd_aux vdd_aux hold_b sky130_fd_sc_hd__inv_1
xload_hold_main hold_main 0 0 vdd_aux vdd_aux hold_main_b sky130_fd_sc_hd__inv_1
xload_clear clear 0 0 vdd_aux vdd_aux clear_b sky130_fd_sc_hd__inv_1
xload_ties ties 0 0 vdd_aux vdd_aux ties_b sky130_fd_sc_hd__inv_1
xload_clk_en clk_en 0 0 vdd_aux vdd_aux clk_en_b sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vdd_aux vdd_aux ready_b sky130_fd_sc_hd__inv_1
cload_bias bias_en 0 10f
cload_follow follow 0 10f
cload_hold hold 0 10f
cload_hold_main hold_main 0 10f
cload_clear clear 0 10f
cload_ties ties 0 10f
cload_clk_en clk_en 0 10f
cload_ready ready 0 10f

.control
set num_threads=1
save vdd_seq bias_en follow hold hold_main clear ties clk_en ready vseq#branch
tran 200n 210u
rusage all
let half = 0.5*v(vdd_seq)[0]

* EXPECTED SEQUENCE
* Each list holds an output's level after reset, then the times of its edges
* in microseconds. The clock and en cross mid-supply 2.5 ns after each. en
* rises at 2.5 us, CLEAR is entered at 6 us and RUN at 8 us, and ready rises
* 80 periods later. en falls at 170.5 us, STOP is entered at 174 us, and
* STOP_MAIN, STOP_HOLD, STOP_TIES and OFF follow a period apart. en rises again
* at 194.5 us, WAKE is entered at 198 us, RELEASE at 200 us and RUN at 202 us,
* and ready rises two periods later.
compose bias_en_edges values 0 2.5 182 194.5
compose follow_edges values 0 2.5 8 194.5 200
compose hold_edges values 1 6 178 200
compose hold_main_edges values 1 6 176 202
compose clear_edges values 0 6 8
compose ties_edges values 1 2.5 180 194.5
compose clk_en_edges values 0 8 174 202
compose ready_edges values 0 168 174 206

* ORDER CHECK
* Comparisons are written gt and lt, because a let line takes > as output
* redirection. Every edge must come within 100 ns of its expected time. The expected
* edges of one output lie at least 2 us apart, so a late, early, missing or
* extra edge is counted, and so is a wrong level after reset.
let order_errors = 0
foreach output bias_en follow hold hold_main clear ties clk_en ready
  let expected = {$output}_edges
  let edges = length(expected) - 1
  let above = v($output) gt half
  let points = length(above)
  let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
  let crossings_{$output} = crossings
  meas tran start_level find v($output) at=2.4u
  if abs(start_level - expected[0]*2*half) gt 0.2*half
    echo $output is at $&start_level V after reset
    let order_errors = order_errors + 1
  end
  let measured = edges
  if abs(crossings - edges) gt 0.5
    echo $output has $&crossings edges where $&edges are expected
    let order_errors = order_errors + abs(crossings - edges)
    if crossings lt edges
      let measured = crossings
    end
  end
  let edge = 1
  while edge lt measured + 0.5
    let edge_time = -1
    meas tran edge_time when v($output)=$&half cross=$&edge
    if abs(edge_time - expected[edge]*1u - 2.5n) gt 100n
      echo $output edge $&edge at $&edge_time s
      let order_errors = order_errors + 1
    end
    let edge = edge + 1
  end
end

* FIRST READY AFTER CLEAR
* A missing RUN entry or ready edge reads as the whole record, so the row fails.
let first_ready_us = 210
if crossings_clk_en gt 0.5
  if crossings_ready gt 0.5
    meas tran run_entry when v(clk_en)=$&half cross=1
    meas tran ready_rise when v(ready)=$&half cross=1
    let first_ready_us = (ready_rise - run_entry)*1e6
  end
end
let first_ready_error_periods = (first_ready_us - 160)/2

* STATE REGISTER HELD IN RUN
meas tran clk_en_low_clear min v(clk_en) from=8.1u to=173.9u
meas tran clk_en_low_wake min v(clk_en) from=202.1u to=210u
let run_held = clk_en_low_clear/(2*half)
if clk_en_low_wake lt clk_en_low_clear
  let run_held = clk_en_low_wake/(2*half)
end

* POWER-DOWN CURRENT
* The window holds five whole periods of OFF, in which the free clock still
* drives the synchroniser and the clock gate.
meas tran ipd avg i(vseq) from=184u to=194u
let ipd_seq_ua = -ipd*1e6

print order_errors first_ready_us first_ready_error_periods run_held ipd_seq_ua
.endc
.end
