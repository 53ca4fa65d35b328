// Self-checking testbench of the wake sequencer driving the filter model.

`timescale 1ns / 1ps

module coquill_logic_tb;

  localparam time PERIOD = 2000;
  localparam time HALF = PERIOD / 2;
  localparam real VCM = 0.9;
  localparam real STEP = 0.5;                 // input is VCM + STEP, then VCM - STEP
  localparam real READY_ERROR = 5e-3;
  localparam int READY_CYCLES = 2;            // from RUN entry
  localparam int CLEAR_READY_CYCLES = 80;     // from RUN entry, until ready has risen since reset
  localparam int WAKE_LIMIT = 10;             // periods from en rising to RUN
  localparam int STOP_LIMIT = 10;             // periods from en falling to OFF
  localparam int CALIBRATION_CYCLES = 250;
  localparam int SETTLED_READINGS = 25;
  localparam real SETTLED_SPREAD = 0.1e-3;

  typedef enum int {
    OFF, WAKE, CLEAR, RELEASE, RUN, STOP, STOP_MAIN, STOP_HOLD, STOP_TIES, UNKNOWN
  } row_t;

  // SIGNALS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  real vin = VCM + STEP;
  real vcm = VCM;
  real vout;
  wire bias_en, follow, hold, hold_main, clear, ties, clk_en, ready;

  coquill_seq sequencer (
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

  coquill_model model (
    .clk(clk),
    .bias_en(bias_en),
    .follow(follow),
    .hold(hold),
    .hold_main(hold_main),
    .clear(clear),
    .ties(ties),
    .clk_en(clk_en),
    .vin(vin),
    .vcm(vcm),
    .vout(vout)
  );

  // OUTPUT TABLE
  // Levels are {bias_en, follow, hold, hold_main, clear, ties, clk_en}.
  // RELEASE and STOP_MAIN drive the same levels and are told apart by the
  // row before them.
  function automatic logic [6:0] levels_of(row_t row);
    case (row)
      OFF:       return 7'b0011010;
      WAKE:      return 7'b1111000;
      CLEAR:     return 7'b1100100;
      RELEASE:   return 7'b1001000;
      RUN:       return 7'b1000001;
      STOP:      return 7'b1000000;
      STOP_MAIN: return 7'b1001000;
      STOP_HOLD: return 7'b1011000;
      STOP_TIES: return 7'b1011010;
      default:   return 7'bxxxxxxx;
    endcase
  endfunction

  function automatic row_t decode(logic [6:0] levels, row_t previous);
    if (levels === levels_of(RELEASE))
      return (previous == STOP || previous == STOP_MAIN) ? STOP_MAIN : RELEASE;
    for (int row = OFF; row < UNKNOWN; row++)
      if (levels === levels_of(row_t'(row))) return row_t'(row);
    return UNKNOWN;
  endfunction

  function automatic string output_name(int index);
    case (index)
      0: return "bias_en";
      1: return "follow";
      2: return "hold";
      3: return "hold_main";
      4: return "clear";
      5: return "ties";
      6: return "clk_en";
      default: return "ready";
    endcase
  endfunction

  // BOOKKEEPING
  int failures = 0;
  string case_name = "start";
  bit monitoring = 1'b0;

  realtime last_rise = -1.0;
  realtime last_en_rise = -1.0;
  realtime last_reset_fall = -1.0;
  realtime last_reset_rise = -1.0;
  realtime en_high_since = 0.0;
  realtime en_low_since = 0.0;
  int edges_since_en_fall = 0;
  logic en_at_rise [3] = '{1'b0, 1'b0, 1'b0};  // en at the last three rising edges

  row_t row = OFF;
  realtime row_since = 0.0;
  logic [6:0] levels_before;
  logic ready_before = 1'b0;
  realtime changed [8];
  realtime follow_fell_at = -1.0;
  bit first_wake = 1'b1;
  bit run_seen = 1'b0;
  bit settled = 1'b0;                         // ready has risen since reset
  int ready_cycles = READY_CYCLES;
  realtime ready_due = 0.0;
  event row_changed;

  bit ready_missed = 1'b0;
  bit ready_late_reported = 1'b0;
  bit ready_held_reported = 1'b0;
  bit wake_late_reported = 1'b0;
  bit stop_late_reported = 1'b0;

  bit final_known = 1'b0;
  real final_value = 0.0;
  bit calibrating = 1'b0;
  real readings [CALIBRATION_CYCLES + 20];
  bit reading_ready [CALIBRATION_CYCLES + 20];
  int reading_count = 0;

  task automatic fail(string reason);
    failures++;
    $display("FAIL at %t (%s): %s", $realtime, case_name, reason);
  endtask

  function automatic bit same(realtime a, realtime b);
    return (a - b < 0.5) && (b - a < 0.5);
  endfunction

  // CLOCK
  always #(HALF) begin
    clk = ~clk;
    if (clk) begin
      last_rise = $realtime;
      en_at_rise[2] = en_at_rise[1];
      en_at_rise[1] = en_at_rise[0];
      en_at_rise[0] = en;
      if (!en) edges_since_en_fall++;
    end
  end

  // STIMULUS
  task automatic set_en(logic value);
    if (value === en) return;
    if (value) begin
      last_en_rise = $realtime;
      en_high_since = $realtime;
      wake_late_reported = 1'b0;
    end else begin
      en_low_since = $realtime;
      edges_since_en_fall = 0;
      stop_late_reported = 1'b0;
      ready_held_reported = 1'b0;
    end
    en = value;
  endtask

  task automatic set_reset(logic value);
    if (value) begin
      last_reset_rise = $realtime;
      en_high_since = $realtime;
      en_low_since = $realtime;
      wake_late_reported = 1'b0;
      stop_late_reported = 1'b0;
    end else begin
      last_reset_fall = $realtime;
      first_wake = 1'b1;
      settled = 1'b0;
    end
    rst_n = value;
  endtask

  // GLITCHES
  // Every output may change only on a rising clock edge, on en rising, or on
  // reset. A zero-width pulse inside one instant is printed but not counted,
  // because in a zero-delay run it shows only the simulator's order of
  // evaluation (Icarus splits an OR of state bits into separate steps).
  task automatic raw_change(int index);
    realtime now;
    now = $realtime;
    if (!monitoring) return;
    if (same(now, changed[index]))
      $display("NOTE at %t (%s): %s changed twice at one instant", now, case_name,
               output_name(index));
    changed[index] = now;
    if (!(same(now, last_rise) || same(now, last_en_rise) || same(now, last_reset_fall)
          || same(now, last_reset_rise)))
      fail($sformatf("%s changed away from any clock edge, en rising or reset",
                     output_name(index)));
  endtask

  always @(bias_en) raw_change(0);
  always @(follow) raw_change(1);
  always @(hold) raw_change(2);
  always @(hold_main) raw_change(3);
  always @(clear) raw_change(4);
  always @(ties) raw_change(5);
  always @(clk_en) raw_change(6);
  always @(ready) raw_change(7);

  // SEQUENCE
  // Outputs are judged 1 ps after they change, once every output has moved.
  realtime change_time;

  always @(bias_en, follow, hold, hold_main, clear, ties, clk_en, ready) begin
    change_time = $realtime;
    #0.001;
    if (monitoring) settle(change_time);
  end

  task automatic check_step(row_t next, realtime at);
    bit by_edge, by_reset;
    realtime stay;
    string step;
    by_edge = same(at, last_rise);
    by_reset = !rst_n && same(at, last_reset_fall);
    stay = at - row_since;
    step = $sformatf("%s to %s", row.name(), next.name());

    if (by_reset) begin
      if (next != OFF) fail($sformatf("reset gave %s, not OFF", next.name()));
      return;
    end
    if (!rst_n) begin
      fail($sformatf("%s while reset is asserted", step));
      return;
    end
    if (row == UNKNOWN || next == UNKNOWN) return;

    // order
    case (row)
      OFF:
        if (next != WAKE) fail($sformatf("%s is not in the sequence", step));
        else if (!(same(at, last_en_rise) || same(at, last_reset_rise)))
          fail($sformatf("%s without en rising", step));
      WAKE:
        if (next == CLEAR && !first_wake)
          fail("CLEAR on a wake that is not the first after reset");
        else if (next == RELEASE && first_wake) fail("first wake after reset skipped CLEAR");
        else if (next != CLEAR && next != RELEASE)
          fail($sformatf("%s is not in the sequence", step));
      CLEAR, RELEASE:
        if (next != RUN) fail($sformatf("%s is not in the sequence", step));
      RUN:
        if (next != STOP) fail($sformatf("%s is not in the sequence", step));
        else if (en_at_rise[1] && en_at_rise[2])
          fail("RUN left though en was high at both rising edges before");
      STOP:
        if (next != STOP_MAIN) fail($sformatf("%s is not in the sequence", step));
      STOP_MAIN:
        if (next != STOP_HOLD) fail($sformatf("%s is not in the sequence", step));
      STOP_HOLD:
        if (next != STOP_TIES) fail($sformatf("%s is not in the sequence", step));
      STOP_TIES:
        if (next != OFF && next != WAKE)
          fail($sformatf("%s is not in the sequence", step));
        else if (en && next != WAKE) fail("en high at the end of STOP_TIES, but bias_en dropped");
        else if (!en && next != OFF) fail("en low at the end of STOP_TIES, but the macro woke");
      default: ;
    endcase

    // timing
    if (row != OFF && !by_edge) fail($sformatf("%s away from a rising clock edge", step));
    case (row)
      RELEASE, STOP, STOP_MAIN, STOP_HOLD, STOP_TIES:
        if (!same(stay, PERIOD))
          fail($sformatf("%s lasted %0.0f ns, not one period", row.name(), stay));
      CLEAR, RUN:
        if (stay < PERIOD - 0.5)
          fail($sformatf("%s lasted %0.0f ns, less than a period", row.name(), stay));
      default: ;
    endcase
  endtask

  task automatic enter(row_t next, realtime at);
    if (next == RUN) begin
      run_seen = 1'b1;
      ready_cycles = (row == CLEAR || !settled) ? CLEAR_READY_CYCLES : READY_CYCLES;
      ready_due = at + ready_cycles * PERIOD;
      ready_late_reported = 1'b0;
    end
    if (next == CLEAR) first_wake = 1'b0;
    if (next == WAKE) follow_fell_at = -1.0;
    row = next;
    row_since = at;
    -> row_changed;
  endtask

  task automatic settle(realtime at);
    logic [6:0] levels;
    row_t next;
    levels = {bias_en, follow, hold, hold_main, clear, ties, clk_en};
    if ((^{levels, ready}) === 1'bx) begin
      fail($sformatf("unknown output, levels %b ready %b", levels, ready));
      return;
    end
    next = decode(levels, row);
    if (next == UNKNOWN && row != UNKNOWN)
      fail($sformatf("levels %b match no row of the state table", levels));
    if (next != row) begin
      check_step(next, at);
      enter(next, at);
    end

    // follow and the reconnections
    if (levels_before[5] && !follow) follow_fell_at = at;
    if (follow && !hold && !clear)
      fail("follow high with hold released, outside CLEAR");
    if (levels_before[3] && !hold_main && !clear && rst_n) begin
      if (follow_fell_at < 0.0)
        fail("hold_main fell with no follow release before it");
      else if (at - follow_fell_at < PERIOD - 0.5)
        fail($sformatf("hold_main fell %0.0f ns after follow, less than a period",
                       at - follow_fell_at));
    end

    // ready
    if (ready && !ready_before) begin
      ready_missed = 1'b0;
      if (row != RUN) fail($sformatf("ready rose in %s", row.name()));
      else if (at < ready_due - 0.5)
        fail($sformatf("ready rose %0.0f periods after RUN entry, the table asks %0d",
                       (at - (ready_due - ready_cycles * PERIOD)) / PERIOD, ready_cycles));
      settled = 1'b1;
    end
    if (!ready && ready_before && rst_n && row != STOP)
      fail($sformatf("ready fell in %s", row.name()));
    if (ready && row != RUN) fail($sformatf("ready high in %s", row.name()));

    levels_before = levels;
    ready_before = ready;
  endtask

  // READINGS
  // The ADC reads at the falling edge. The output is taken 1 ps ahead of it,
  // so that a model updating on that edge is read at its held value.
  always begin
    @(posedge clk);
    #(HALF - 0.001);
    if (monitoring) read_output();
  end

  task automatic read_output();
    real value, error;
    value = vout;
    if (calibrating && reading_count < $size(readings)) begin
      readings[reading_count] = value;
      reading_ready[reading_count] = ready;
      reading_count++;
    end

    if (ready && final_known && !ready_missed) begin
      error = value - final_value;
      if (error < 0.0) error = -error;
      if (!(error <= READY_ERROR)) begin
        fail($sformatf("ready high with the output %0.2f mV from its final %0.4f V",
                       (value - final_value) * 1e3, final_value));
        ready_missed = 1'b1;
      end
    end

    if (row == RUN && !ready && !ready_late_reported && $realtime > ready_due) begin
      fail($sformatf("ready still low %0d periods after RUN entry", ready_cycles));
      ready_late_reported = 1'b1;
    end

    // The synchroniser passes en to the state machine on the second rising
    // edge, so ready is allowed until that edge.
    if (rst_n && !en && edges_since_en_fall >= 2 && ready && !ready_held_reported) begin
      fail("ready still high two rising edges after en fell");
      ready_held_reported = 1'b1;
    end

    if (rst_n && en && row != RUN && !wake_late_reported
        && $realtime - en_high_since > WAKE_LIMIT * PERIOD) begin
      fail($sformatf("no RUN within %0d periods of en rising", WAKE_LIMIT));
      wake_late_reported = 1'b1;
    end
    if (rst_n && !en && row != OFF && !stop_late_reported
        && $realtime - en_low_since > STOP_LIMIT * PERIOD) begin
      fail($sformatf("not OFF within %0d periods of en falling", STOP_LIMIT));
      stop_late_reported = 1'b1;
    end
  endtask

  // SCENARIO STEPS
  task automatic begin_case(string name);
    case_name = name;
    $display("CASE %s at %t", name, $realtime);
  endtask

  task automatic after_rise(realtime offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wait_row(row_t target, int periods, output bit reached);
    realtime deadline;
    deadline = $realtime + periods * PERIOD;
    while (row != target && $realtime < deadline) @(row_changed or posedge clk);
    reached = (row == target);
  endtask

  // Waits until target has been entered and edges rising edges have passed
  // in it, then a quarter period more.
  task automatic reach(row_t target, int edges, int periods, output bit placed);
    realtime at;
    wait_row(target, periods, placed);
    if (!placed) begin
      fail($sformatf("case not placed: %s never reached", target.name()));
      #(PERIOD / 4);
      return;
    end
    at = row_since;
    for (int i = 0; i < edges; i++) begin
      @(posedge clk);
      at = $realtime;
    end
    #(at + PERIOD / 4 - $realtime);
    if (row != target) begin
      fail($sformatf("case not placed: %s left before the action", target.name()));
      placed = 1'b0;
    end
  endtask

  task automatic wait_ready(int periods, output bit seen);
    realtime deadline;
    deadline = $realtime + periods * PERIOD;
    while (!ready && $realtime < deadline) @(posedge clk);
    #1;
    seen = ready;
  endtask

  task automatic check_idle();
    bit reached;
    wait_row(OFF, STOP_LIMIT + 4, reached);
    repeat (3) @(posedge clk);
    #(PERIOD / 3);
    if ({bias_en, follow, hold, hold_main, clear, ties, clk_en} !== levels_of(OFF) || ready !== 1'b0)
      fail($sformatf("outputs %b ready %b, not the OFF levels",
                     {bias_en, follow, hold, hold_main, clear, ties, clk_en}, ready));
  endtask

  // A plain wake with en held until ready and a few periods more. It shows
  // that the held state and the sequence survived the case before it.
  task automatic check_wake(string name, bit already_on = 1'b0, int extra = 3);
    bit seen;
    begin_case(name);
    if (!already_on) begin
      after_rise(PERIOD / 5);
      set_en(1'b1);
    end
    wait_ready(WAKE_LIMIT + CLEAR_READY_CYCLES + 4, seen);
    if (!seen) fail("ready never rose");
    repeat (extra) @(posedge clk);
    #(PERIOD / 3);
    set_en(1'b0);
    check_idle();
  endtask

  task automatic reset_pulse();
    after_rise(PERIOD / 3);
    set_reset(1'b0);
    #(2 * PERIOD);
    set_reset(1'b1);
    repeat (2) @(posedge clk);
  endtask

  // CALIBRATION
  // The final value is the model's own output after a long run from CLEAR.
  // The ready readings of that run are judged once it is known.
  task automatic calibrate();
    real low, high;
    int last;
    begin_case($sformatf("calibration, vin = %0.2f V", vin));
    final_known = 1'b0;
    reading_count = 0;
    after_rise(PERIOD / 4);
    calibrating = 1'b1;
    set_en(1'b1);
    repeat (CALIBRATION_CYCLES) @(posedge clk);
    #(PERIOD / 3);
    calibrating = 1'b0;
    set_en(1'b0);

    last = reading_count - 1;
    final_value = readings[last];
    low = final_value;
    high = final_value;
    for (int i = last - SETTLED_READINGS + 1; i <= last; i++) begin
      if (readings[i] < low) low = readings[i];
      if (readings[i] > high) high = readings[i];
    end
    $display("final value for vin = %0.3f V: %0.6f V (spread %0.3f mV over %0d readings)",
             vin, final_value, (high - low) * 1e3, SETTLED_READINGS);
    if (!(high - low <= SETTLED_SPREAD))
      fail($sformatf("model output not settled after %0d periods: spread %0.3f mV",
                     CALIBRATION_CYCLES, (high - low) * 1e3));
    if (!(final_value - VCM > STEP / 2 || VCM - final_value > STEP / 2))
      fail($sformatf("model output %0.4f V does not follow the input", final_value));
    final_known = 1'b1;

    for (int i = 0; i <= last; i++)
      if (reading_ready[i] && !((readings[i] - final_value <= READY_ERROR)
                                && (final_value - readings[i] <= READY_ERROR))) begin
        fail($sformatf("ready high with the output %0.2f mV from its final (reading %0d)",
                       (readings[i] - final_value) * 1e3, i));
        break;
      end
    check_idle();
  endtask

  // CASES
  task automatic pulse(string name, realtime offset, realtime width);
    begin_case(name);
    run_seen = 1'b0;
    after_rise(offset);
    set_en(1'b1);
    #(width);
    set_en(1'b0);
    check_idle();
    if (!run_seen) fail("the pulse gave no complete wake");
    check_wake({name, ", next wake"});
  endtask

  task automatic fall_in(string name, row_t target, int edges, bit clear_first = 1'b0);
    bit placed;
    begin_case(name);
    if (clear_first) reset_pulse();
    run_seen = 1'b0;
    after_rise(PERIOD / 4);
    set_en(1'b1);
    reach(target, edges, WAKE_LIMIT, placed);
    set_en(1'b0);
    check_idle();
    if (!run_seen) fail("the wake did not reach RUN before power-down");
    check_wake({name, ", next wake"}, 1'b0, clear_first ? CLEAR_READY_CYCLES + 20 : 3);
  endtask

  task automatic fall_after_ready(string name);
    bit seen;
    begin_case(name);
    after_rise(PERIOD / 4);
    set_en(1'b1);
    wait_ready(WAKE_LIMIT + READY_CYCLES, seen);
    if (!seen) fail("ready never rose");
    #(PERIOD / 4);
    set_en(1'b0);
    check_idle();
    check_wake({name, ", next wake"});
  endtask

  task automatic fall_in_clear_run(string name);
    bit placed;
    begin_case(name);
    reset_pulse();
    after_rise(PERIOD / 4);
    set_en(1'b1);
    reach(RUN, 10, WAKE_LIMIT, placed);
    set_en(1'b0);
    check_idle();
    check_wake({name, ", next wake"}, 1'b0, CLEAR_READY_CYCLES + 20);
  endtask

  // en falls after ready, rises again a quarter period into target, and
  // either stays high (the macro must wake again) or falls half a period
  // later (either outcome is allowed, in order).
  task automatic rise_in_stop(string name, row_t target, realtime width);
    bit placed, seen;
    begin_case(name);
    after_rise(PERIOD / 4);
    set_en(1'b1);
    wait_ready(WAKE_LIMIT + READY_CYCLES, seen);
    #(PERIOD / 4);
    set_en(1'b0);
    reach(target, 0, STOP_LIMIT, placed);
    set_en(1'b1);
    if (width > 0.0) begin
      #(width);
      set_en(1'b0);
      check_idle();
      check_wake({name, ", next wake"});
    end else begin
      run_seen = 1'b0;
      wait_ready(WAKE_LIMIT + READY_CYCLES + 4, seen);
      if (!seen || !run_seen) fail("en high again in STOP gave no new wake");
      #(PERIOD / 4);
      set_en(1'b0);
      check_idle();
    end
  endtask

  // Reset a quarter period into target (after edges rising edges there),
  // held for two periods. The next wake must clear.
  task automatic reset_in(string name, row_t target, int edges, bit keep_en = 1'b0);
    bit placed, seen;
    begin_case(name);
    if (target == CLEAR) reset_pulse();
    if (target == OFF) begin
      after_rise(PERIOD / 4);
    end else begin
      after_rise(PERIOD / 4);
      set_en(1'b1);
      if (target >= STOP) begin
        wait_ready(WAKE_LIMIT + CLEAR_READY_CYCLES + 4, seen);
        #(PERIOD / 4);
        set_en(1'b0);
        reach(target, edges, STOP_LIMIT, placed);
      end else if (target == RUN && edges < 0) begin
        wait_ready(WAKE_LIMIT + CLEAR_READY_CYCLES + 4, seen);
        #(PERIOD / 4);
      end else begin
        reach(target, edges, WAKE_LIMIT, placed);
      end
    end
    set_reset(1'b0);
    #0.002;
    if ({bias_en, follow, hold, hold_main, clear, ties, clk_en} !== levels_of(OFF) || ready !== 1'b0)
      fail($sformatf("reset in %s: outputs %b ready %b, not the OFF levels", target.name(),
                     {bias_en, follow, hold, hold_main, clear, ties, clk_en}, ready));
    #(2 * PERIOD);
    if (!keep_en) set_en(1'b0);
    #(PERIOD / 2);
    set_reset(1'b1);
    if (keep_en) check_wake({name, ", wake from the release"}, 1'b1, 3);
    else begin
      check_idle();
      check_wake({name, ", next wake"});
    end
  endtask

  // ONE INPUT
  task automatic run_input(real input_level);
    string side;
    side = (input_level > VCM) ? "above" : "below";
    vin = input_level;
    begin_case($sformatf("reset in OFF, input %s vcm", side));
    reset_pulse();
    check_idle();
    calibrate();
    check_wake({"plain wake, input ", side});

    // short pulses
    pulse("100 ns pulse", PERIOD / 10, 100);
    pulse("100 ns pulse across a rising edge", PERIOD - 50, 100);
    pulse("100 ns pulse across a falling edge", HALF - 50, 100);
    pulse("1 us pulse", PERIOD / 4, 1000);
    pulse("1.9 us pulse", 50, 1900);
    pulse("2.5 period pulse", PERIOD / 4, 5 * HALF);
    pulse("4.25 period pulse", PERIOD / 3, 17 * PERIOD / 4);
    pulse("6.5 period pulse", PERIOD / 5, 13 * HALF);

    // en falling in every state
    fall_in("en falling in WAKE, synchroniser", WAKE, 1);
    fall_in("en falling in WAKE", WAKE, 2);
    fall_in("en falling in CLEAR", CLEAR, 0, 1'b1);
    fall_in("en falling in RELEASE", RELEASE, 0);
    fall_in("en falling in RUN at entry", RUN, 0);
    fall_in("en falling in RUN a period before ready", RUN, 1);
    fall_after_ready("en falling in RUN after ready");
    fall_in_clear_run("en falling in RUN after CLEAR, before ready");
    rise_in_stop("en rising and falling in STOP", STOP, PERIOD / 2);
    rise_in_stop("en rising and falling in STOP_MAIN", STOP_MAIN, PERIOD / 2);
    rise_in_stop("en rising and falling in STOP_HOLD", STOP_HOLD, PERIOD / 2);
    rise_in_stop("en rising and falling in STOP_TIES", STOP_TIES, PERIOD / 2);
    rise_in_stop("en rising in STOP_TIES and falling in OFF", STOP_TIES, PERIOD);

    // en rising again in every STOP state
    rise_in_stop("en rising in STOP", STOP, 0.0);
    rise_in_stop("en rising in STOP_MAIN", STOP_MAIN, 0.0);
    rise_in_stop("en rising in STOP_HOLD", STOP_HOLD, 0.0);
    rise_in_stop("en rising in STOP_TIES", STOP_TIES, 0.0);

    // reset in every state
    reset_in("reset in OFF", OFF, 0);
    reset_in("reset in WAKE, synchroniser", WAKE, 0);
    reset_in("reset in WAKE", WAKE, 2);
    reset_in("reset in CLEAR", CLEAR, 0);
    reset_in("reset in RELEASE", RELEASE, 0);
    reset_in("reset in RUN before ready", RUN, 0);
    reset_in("reset in RUN after ready", RUN, -1);
    reset_in("reset in RUN, en held high", RUN, 0, 1'b1);
    reset_in("reset in STOP", STOP, 0);
    reset_in("reset in STOP_MAIN", STOP_MAIN, 0);
    reset_in("reset in STOP_HOLD", STOP_HOLD, 0);
    reset_in("reset in STOP_TIES", STOP_TIES, 0);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int i = 0; i < 8; i++) changed[i] = -1.0;
    #(3 * PERIOD);
    if ({bias_en, follow, hold, hold_main, clear, ties, clk_en} !== levels_of(OFF) || ready !== 1'b0)
      fail("outputs are not the OFF levels in the first reset");
    levels_before = {bias_en, follow, hold, hold_main, clear, ties, clk_en};
    ready_before = ready;
    row = OFF;
    row_since = $realtime;
    monitoring = 1'b1;
    set_reset(1'b1);

    run_input(VCM + STEP);
    run_input(VCM - STEP);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
