// Self-checking testbench of the wake sequencer.

`timescale 1ns / 1ps

module coquill_seq_tb;

  parameter int N_WAKE = 1;
  parameter int N_READY = 2;
  parameter int N_CLEAR_READY = 80;
  parameter time TOLERANCE = 0;  // lag allowed on an output change, for gate-level runs

  localparam time PERIOD = 2000;
  localparam time HALF = PERIOD / 2;
  localparam int CAPACITY = 2048;

  // SIGNALS
  localparam int BIAS_EN = 0;
  localparam int FOLLOW = 1;
  localparam int HOLD = 2;
  localparam int HOLD_MAIN = 3;
  localparam int CLEAR = 4;
  localparam int TIES = 5;
  localparam int CLK_EN = 6;
  localparam int READY = 7;
  localparam int GATED = 8;  // rising edges of the gated clock

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  wire bias_en, follow, hold, hold_main, clear, ties, clk_en, ready;

  always #(HALF) clk = ~clk;

`ifdef GATE_LEVEL
  coquill_seq dut (
`else
  coquill_seq #(
    .N_WAKE(N_WAKE),
    .N_READY(N_READY),
    .N_CLEAR_READY(N_CLEAR_READY)
  ) dut (
`endif
    .clk(clk),
    .rst_n(rst_n),
    .en(en),
    .bias_en(bias_en),
    .follow(follow),
    .hold(hold),
    .hold_main(hold_main),
    .clear(clear),
    .ties(ties),
    .clk_en(clk_en),
    .ready(ready)
  );

  function automatic string signal_name(int signal);
    case (signal)
      BIAS_EN: return "bias_en";
      FOLLOW: return "follow";
      HOLD: return "hold";
      HOLD_MAIN: return "hold_main";
      CLEAR: return "clear";
      TIES: return "ties";
      CLK_EN: return "clk_en";
      READY: return "ready";
      default: return "gated clock";
    endcase
  endfunction

  // EVENT LOG
  time seen_time [CAPACITY];
  int seen_signal [CAPACITY];
  logic seen_value [CAPACITY];
  int seen_count = 0;

  time want_time [CAPACITY];
  int want_signal [CAPACITY];
  logic want_value [CAPACITY];
  bit want_found [CAPACITY];
  int want_count = 0;

  int failures = 0;
  bit recording = 1'b0;

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0t: %s", $time, message);
  endtask

  task automatic record(int signal, logic value);
    if (!recording) return;
    if (seen_count == CAPACITY) begin
      fail("event log full");
      return;
    end
    seen_time[seen_count] = $time;
    seen_signal[seen_count] = signal;
    seen_value[seen_count] = value;
    seen_count++;
  endtask

  always @(bias_en) record(BIAS_EN, bias_en);
  always @(follow) record(FOLLOW, follow);
  always @(hold) record(HOLD, hold);
  always @(hold_main) record(HOLD_MAIN, hold_main);
  always @(clear) record(CLEAR, clear);
  always @(ties) record(TIES, ties);
  always @(clk_en) record(CLK_EN, clk_en);
  always @(ready) record(READY, ready);
  always @(posedge dut.gated_clk) record(GATED, 1'b1);

  task automatic expect_change(int signal, logic value, time at);
    if (want_count == CAPACITY) begin
      fail("expectation list full");
      return;
    end
    want_time[want_count] = at;
    want_signal[want_count] = signal;
    want_value[want_count] = value;
    want_found[want_count] = 1'b0;
    want_count++;
  endtask

  // Every change seen must be expected, at its time or up to TOLERANCE later,
  // and every expected change must be seen.
  task automatic check(string scenario);
    bit matched;
    for (int i = 0; i < seen_count; i++) begin
      matched = 1'b0;
      for (int j = 0; j < want_count && !matched; j++)
        if (!want_found[j] && want_signal[j] == seen_signal[i] && want_value[j] === seen_value[i]
            && seen_time[i] >= want_time[j] && seen_time[i] <= want_time[j] + TOLERANCE) begin
          want_found[j] = 1'b1;
          matched = 1'b1;
        end
      if (!matched)
        fail($sformatf("%s: unexpected %s = %b at %0t", scenario, signal_name(seen_signal[i]),
                       seen_value[i], seen_time[i]));
    end
    for (int j = 0; j < want_count; j++)
      if (!want_found[j])
        fail($sformatf("%s: missing %s = %b at %0t", scenario, signal_name(want_signal[j]),
                       want_value[j], want_time[j]));
    seen_count = 0;
    want_count = 0;
  endtask

  task automatic check_idle(string scenario);
    if ({bias_en, follow, hold, hold_main, clear, ties, clk_en, ready} !== 8'b0011_0100)
      fail($sformatf("%s: outputs %b, not the idle OFF values", scenario,
                     {bias_en, follow, hold, hold_main, clear, ties, clk_en, ready}));
  endtask

  // TIMING
  // Rising edges of clk fall at HALF + k * PERIOD.
  function automatic time rise_after(time at, int count);
    time first;
    first = (at < HALF) ? 0 : (at - HALF) / PERIOD + 1;
    return HALF + (first + count - 1) * PERIOD;
  endfunction

  task automatic wait_until(time at);
    if (at < $time) fail($sformatf("scenario asked to go back to %0t", at));
    else #(at - $time);
  endtask

  // EXPECTED SEQUENCES
  // Events from en rising in OFF to the entry of RUN. An asynchronous change
  // reaches the state machine at the second rising edge after it.
  task automatic expect_start(time rise, bit first, bit bias_on, output time start, output time run);
    if (!bias_on) expect_change(BIAS_EN, 1'b1, rise);
    expect_change(FOLLOW, 1'b1, rise);
    expect_change(TIES, 1'b0, rise);
    start = rise_after(rise, 2);
    if (first) begin
      expect_change(HOLD, 1'b0, start);
      expect_change(HOLD_MAIN, 1'b0, start);
      expect_change(CLEAR, 1'b1, start);
      run = start + N_WAKE * PERIOD;
      expect_change(CLEAR, 1'b0, run);
      expect_change(FOLLOW, 1'b0, run);
    end else begin
      expect_change(FOLLOW, 1'b0, start + N_WAKE * PERIOD);
      expect_change(HOLD, 1'b0, start + N_WAKE * PERIOD);
      run = start + (N_WAKE + 1) * PERIOD;
      expect_change(HOLD_MAIN, 1'b0, run);
    end
    expect_change(CLK_EN, 1'b1, run);
  endtask

  task automatic expect_gated(time from, time to);
    for (time at = from; at <= to; at += PERIOD) expect_change(GATED, 1'b1, at);
  endtask

  // Events from RUN to OFF, en falling at fall. The synchroniser carries en
  // only from the edge that leaves OFF, so the earliest STOP is two edges
  // later. With restart set, en is high again at the end of STOP, so bias_en
  // stays up. Until ready has risen once since reset, it waits the CLEAR count
  // on every wake.
  task automatic expect_finish(time start, time run, time fall, bit settled, bit restart,
                               output time off_entry);
    time seen_low, stop, ready_at;
    seen_low = rise_after(fall, 2);
    if (seen_low < start + 2 * PERIOD) seen_low = start + 2 * PERIOD;
    stop = (seen_low > run + PERIOD) ? seen_low : run + PERIOD;
    ready_at = run + (settled ? N_READY : N_CLEAR_READY) * PERIOD;
    if (ready_at < stop) begin
      expect_change(READY, 1'b1, ready_at);
      expect_change(READY, 1'b0, stop);
    end
    expect_change(CLK_EN, 1'b0, stop);
    expect_change(HOLD_MAIN, 1'b1, stop + PERIOD);
    expect_change(HOLD, 1'b1, stop + 2 * PERIOD);
    expect_change(TIES, 1'b1, stop + 3 * PERIOD);
    off_entry = stop + 4 * PERIOD;
    if (!restart) expect_change(BIAS_EN, 1'b0, off_entry);
    expect_gated(start, off_entry);
  endtask

  // One whole wake from idle OFF, with en high from rise to fall.
  task automatic wake_cycle(string scenario, time rise, time fall, bit first,
                            bit settled = 1'b1);
    time start, run, off_entry;
    expect_start(rise, first, 1'b0, start, run);
    expect_finish(start, run, fall, settled, 1'b0, off_entry);
    wait_until(rise);
    en = 1'b1;
    wait_until(fall);
    en = 1'b0;
    wait_until(off_entry + 4 * PERIOD);
    check(scenario);
    check_idle(scenario);
  endtask

  // SCENARIOS
  time base, rise, fall, start, run, off_entry, restart_at, reset_at, release_at;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 1'b0;

    // reset with en low
    #(3 * PERIOD);
    check_idle("reset, en low");
    recording = 1'b1;
    base = rise_after($time, 1);
    wait_until(base + PERIOD / 3);
    rst_n = 1'b1;
    wait_until(base + 12 * PERIOD);
    check("reset release, en low");
    check_idle("reset release, en low");

    // first wake goes through CLEAR
    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    wake_cycle("first wake", rise, rise + (N_WAKE + N_CLEAR_READY + 6) * PERIOD, 1'b1, 1'b0);

    // clock gated in OFF
    base = rise_after($time, 1);
    wait_until(base + 30 * PERIOD);
    check("idle OFF");

    // normal wake, en rising in the low phase
    base = rise_after($time, 1);
    rise = base + 3 * PERIOD / 5;
    wake_cycle("second wake", rise, rise + (N_WAKE + N_READY + 6) * PERIOD, 1'b0);

    // short pulses
    base = rise_after($time, 1);
    rise = base + 3 * PERIOD / 4;
    wake_cycle("sampled 1 us pulse", rise, rise + 1000, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 10;
    wake_cycle("unsampled 100 ns pulse", rise, rise + 100, 1'b0);

    // en falling before ready
    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    wake_cycle("en falling in WAKE", rise, start + PERIOD / 5, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    wake_cycle("en falling in RELEASE", rise, start + N_WAKE * PERIOD + PERIOD / 5, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    run = start + (N_WAKE + 1) * PERIOD;
    wake_cycle("en falling in RUN before ready", rise, run + PERIOD / 5, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    run = start + (N_WAKE + 1) * PERIOD;
    wake_cycle("en falling in RUN as ready rises", rise,
               run + (N_READY - 1) * PERIOD + PERIOD / 5, 1'b0);

    // en rising again in STOP, before and after the awake clear
    for (int late = 0; late < 2; late++) begin
      base = rise_after($time, 1);
      rise = base + PERIOD / 4;
      fall = rise + (N_WAKE + N_READY + 4) * PERIOD;
      expect_start(rise, 1'b0, 1'b0, start, run);
      expect_finish(start, run, fall, 1'b1, 1'b1, off_entry);
      restart_at = off_entry - (late ? 3 * PERIOD / 4 : 11 * PERIOD / 4);
      expect_start(off_entry, 1'b0, 1'b1, start, run);
      fall = run + (N_READY + 3) * PERIOD + PERIOD / 4;
      expect_finish(start, run, fall, 1'b1, 1'b0, off_entry);
      wait_until(rise);
      en = 1'b1;
      wait_until(rise + (N_WAKE + N_READY + 4) * PERIOD);
      en = 1'b0;
      wait_until(restart_at);
      en = 1'b1;
      wait_until(fall);
      en = 1'b0;
      wait_until(off_entry + 4 * PERIOD);
      check(late ? "en rising in STOP after the clear" : "en rising in STOP");
      check_idle("en rising in STOP");
    end

    // a pulse that ends inside STOP is dropped
    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    fall = rise + (N_WAKE + N_READY + 4) * PERIOD;
    expect_start(rise, 1'b0, 1'b0, start, run);
    expect_finish(start, run, fall, 1'b1, 1'b0, off_entry);
    wait_until(rise);
    en = 1'b1;
    wait_until(fall);
    en = 1'b0;
    wait_until(off_entry - 5 * PERIOD / 2);
    en = 1'b1;
    #(PERIOD / 4);
    en = 1'b0;
    wait_until(off_entry + 10 * PERIOD);
    check("pulse inside STOP");
    check_idle("pulse inside STOP");

    // reset in RUN with en high, then the next wake clears again
    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    expect_start(rise, 1'b0, 1'b0, start, run);
    reset_at = run + PERIOD / 4;
    expect_gated(start, run);
    expect_change(BIAS_EN, 1'b0, reset_at);
    expect_change(HOLD, 1'b1, reset_at);
    expect_change(HOLD_MAIN, 1'b1, reset_at);
    expect_change(TIES, 1'b1, reset_at);
    expect_change(CLK_EN, 1'b0, reset_at);
    release_at = reset_at + 2 * PERIOD + PERIOD / 10;
    expect_start(release_at, 1'b1, 1'b0, start, run);
    fall = start + PERIOD / 5;
    expect_finish(start, run, fall, 1'b0, 1'b0, off_entry);
    wait_until(rise);
    en = 1'b1;
    wait_until(reset_at);
    rst_n = 1'b0;
    #(PERIOD);
    if ({bias_en, follow, hold, hold_main, clear, ties, clk_en, ready} !== 8'b0011_0100)
      fail("reset with en high: outputs are not the idle OFF values");
    wait_until(release_at);
    rst_n = 1'b1;
    wait_until(fall);
    en = 1'b0;
    wait_until(off_entry + 4 * PERIOD);
    check("reset in RUN, en falling in CLEAR");
    check_idle("reset in RUN, en falling in CLEAR");

    // ready waits the CLEAR count until it has risen once
    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    wake_cycle("wake after CLEAR cut short", rise,
               rise + (N_WAKE + N_CLEAR_READY + 6) * PERIOD, 1'b0, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    wake_cycle("wake after the CLEAR wait", rise, rise + (N_WAKE + N_READY + 6) * PERIOD, 1'b0);

    base = rise_after($time, 1);
    wait_until(base + PERIOD / 3);
    rst_n = 1'b0;
    #(2 * PERIOD);
    rst_n = 1'b1;
    wait_until(base + 10 * PERIOD);
    check("reset in OFF, en low");
    check_idle("reset in OFF, en low");

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    run = start + N_WAKE * PERIOD;
    wake_cycle("en falling in RUN after CLEAR, before ready", rise,
               run + (N_READY - 1) * PERIOD + PERIOD / 5, 1'b1, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    start = rise_after(rise, 2);
    run = start + (N_WAKE + 1) * PERIOD;
    wake_cycle("en falling in RUN after the ready delay, CLEAR wait cut short", rise,
               run + (N_READY - 1) * PERIOD + PERIOD / 5, 1'b0, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    wake_cycle("wake after the CLEAR wait cut twice", rise,
               rise + (N_WAKE + N_CLEAR_READY + 6) * PERIOD, 1'b0, 1'b0);

    base = rise_after($time, 1);
    rise = base + PERIOD / 4;
    wake_cycle("wake once settled", rise, rise + (N_WAKE + N_READY + 6) * PERIOD, 1'b0);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "coquill_seq_tb: %0d failures", failures);
    $finish;
  end

endmodule
