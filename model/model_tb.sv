// Runs the real-number model under the sequencer RTL: a sine in RUN, or the wake bench's sequence.

`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD_NS = 2000.0;
  real vdd = 1.8;  // the corner's supply (+vdd)
  real vcm = 0.9;
  real vin;
  real vout;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;

  // Sine experiment
  real sine_hz = 10e3, amplitude = 0.2, settle_us = 300.0;
  int cycles = 10;

  // Wake experiment
  real offset = 0.5;
  string record;
  int fd;
  bit wake_run;

  wire bias_en, follow, hold, hold_main, clear, ties, clk_en, ready;
  logic run_bias_en, run_follow, run_hold, run_hold_main, run_clear, run_ties, run_clk_en;

  // DEVICES
  coquill_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en),
    .bias_en(bias_en), .follow(follow), .hold(hold), .hold_main(hold_main),
    .clear(clear), .ties(ties), .clk_en(clk_en), .ready(ready)
  );

  coquill_model filter (
    .clk(clk),
    .bias_en(wake_run ? bias_en : run_bias_en),
    .follow(wake_run ? follow : run_follow),
    .hold(wake_run ? hold : run_hold),
    .hold_main(wake_run ? hold_main : run_hold_main),
    .clear(wake_run ? clear : run_clear),
    .ties(wake_run ? ties : run_ties),
    .clk_en(wake_run ? clk_en : run_clk_en),
    .vin(vin), .vcm(vcm), .vout(vout)
  );

  // RECORD
  // ngspice wrdata layout (one scale, vector names), one row before and one
  // after each change, so that edges are exact.
  real last_vout;
  logic last_en, last_clk;
  always @(vout or en or clk)
    if (wake_run && fd != 0) begin
      $fdisplay(fd, "%.6e %.9e %.3f %.3f", $realtime * 1e-9, last_vout, last_en ? vdd : 0.0,
                last_clk ? vdd : 0.0);
      $fdisplay(fd, "%.6e %.9e %.3f %.3f", $realtime * 1e-9, vout, en ? vdd : 0.0, clk ? vdd : 0.0);
      last_vout = vout;
      last_en = en;
      last_clk = clk;
    end

  // CLOCK
  // The input is set before each edge, so that C1 samples the sine at the
  // instant phase 1 ends.
  real start_ns = 0.0;
  function automatic real input_at(real time_ns);
    if (wake_run) return vcm + offset;
    return vcm + amplitude * $sin(2.0 * 3.14159265358979 * sine_hz * (time_ns - start_ns) * 1e-9);
  endfunction

  // Edges at the midpoints of the transistor benches' 5 ns ramps: rising at
  // 2.5 ns, then every half period
  initial begin
    vin = vcm;
    #2.5;
    forever begin
      vin = input_at($realtime);
      clk = ~clk;
      #(PERIOD_NS / 2);
    end
  end

  // EXPERIMENTS
  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "model_tb: no +record=FILE");
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", record);
    wake_run = $test$plusargs("wake");
    void'($value$plusargs("vdd=%f", vdd));
    vcm = vdd / 2;
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("sine_hz=%f", sine_hz));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("settle_us=%f", settle_us));
    if (wake_run) run_wake();
    else run_sine();
    $fclose(fd);
    $finish;
  end

  // Held at the RUN levels, as the transistor filter bench holds them
  task automatic run_sine();
    real readings_per_cycle;
    int count;
    {run_bias_en, run_follow, run_hold, run_hold_main, run_clear, run_ties, run_clk_en} = 7'b1000001;
    rst_n = 1'b1;
    filter.preset(0.0);
    // A whole number of clock periods, so that the record starts on a reading
    start_ns = PERIOD_NS * $ceil(settle_us * 1e3 / PERIOD_NS);
    #(start_ns - $realtime);
    readings_per_cycle = 1.0 / (sine_hz * PERIOD_NS * 1e-9);
    count = $rtoi(readings_per_cycle * cycles + 0.5);
    $fdisplay(fd, "time vin vout");
    @(negedge clk);
    repeat (count) begin
      $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1e-9, filter.vin, vout);
      @(negedge clk);
    end
  endtask

  // The transistor wake bench's sequence: reset, a first wake through CLEAR,
  // a reset in RUN and a second CLEAR, the settled state preset, then 100 us
  // of power-down and the wake, recorded to 187 us.
  task automatic run_wake();
    $fdisplay(fd, "time v(vout) v(en) v(clk)");
    last_vout = vout;
    last_en = en;
    last_clk = clk;
    #1500 rst_n = 1'b1;
    #1000 en = 1'b1;
    #6600 rst_n = 1'b0;
    #500 rst_n = 1'b1;
    #6400 filter.preset(offset);
    #44500 en = 1'b0;
    #100600 en = 1'b1;
    #25900;
  endtask

endmodule
