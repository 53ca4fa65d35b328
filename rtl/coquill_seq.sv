// Wake sequencer of the Coquill filter.

`timescale 1ns / 1ps

module coquill_seq #(
  parameter int N_WAKE = 1,
  parameter int N_READY = 2,
  parameter int N_CLEAR_READY = 80
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic bias_en,
  output logic follow,
  output logic hold,
  output logic hold_main,
  output logic clear,
  output logic ties,
  output logic clk_en,
  output logic ready
);

  // COUNTER WIDTH
  localparam int COUNT_MAX = (N_CLEAR_READY > N_READY)
      ? ((N_CLEAR_READY > N_WAKE) ? N_CLEAR_READY : N_WAKE)
      : ((N_READY > N_WAKE) ? N_READY : N_WAKE);
  localparam int COUNT_BITS = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;

  typedef logic [COUNT_BITS-1:0] count_t;

  localparam count_t WAKE_LOAD = count_t'(N_WAKE - 1);
  localparam count_t READY_LOAD = count_t'(N_READY - 1);
  localparam count_t CLEAR_READY_LOAD = count_t'(N_CLEAR_READY - 1);

  // STATE ENCODING
  // Each output is a flip-flop bit or a gate of bits that no transition
  // changes together, so the switch controls cannot glitch.
  localparam int DOWN_BIT = 5;    // tells STOP_HOLD from STOP_MAIN
  localparam int FOLLOW_BIT = 4;  // follow allowed, and OFF with the ties bit
  localparam int HOLD_BIT = 3;    // hold_main
  localparam int RUN_BIT = 2;     // clk_en
  localparam int TIES_BIT = 1;    // ties, and OFF with the follow bit
  localparam int STOP_BIT = 0;    // tells STOP_MAIN from RELEASE

  typedef enum logic [5:0] {
    OFF       = 6'b011010,
    CLEAR     = 6'b010000,
    WAKE      = 6'b011000,
    RELEASE   = 6'b001000,
    RUN       = 6'b000100,
    STOP      = 6'b000001,
    STOP_MAIN = 6'b001001,
    STOP_HOLD = 6'b101001,
    STOP_TIES = 6'b101011
  } state_t;

  state_t state, state_next;
  count_t count, count_next;
  logic ready_next;
  logic cleared, cleared_next;   // CLEAR has run since reset
  logic settled;                 // ready has risen since reset
  logic awake;
  logic sync_stage, synced;
  logic free_clk, gated_clk;

  logic off, sleep, awake_reset_n, sync_reset_n, sync_input, gate_enable;

  // STATE DECODE
  assign off = state[FOLLOW_BIT] & state[TIES_BIT];
  assign sleep = state[TIES_BIT] & ~state[FOLLOW_BIT];

  // AWAKE LATCH
  // The clear acts only while en is low, so a new request during STOP_TIES
  // keeps awake high and bias_en never drops between two wakes. The kit latch
  // is instantiated because Yosys infers a plain latch with logic on its
  // gate, which can pass a pulse when the reset asserts.
  assign awake_reset_n = rst_n & (en | ~sleep);

  sky130_fd_sc_hd__dlrtp_1 awake_latch (
    .D(1'b1),
    .GATE(en),
    .RESET_B(awake_reset_n),
    .Q(awake)
  );

  // CLOCK BUFFER
  // No cell takes the clock pin directly. The kit cells are characterised
  // for input transitions up to 1.5 ns, and the chip clock has 5 ns edges.
  sky130_fd_sc_hd__clkbuf_1 clock_buffer (
    .A(clk),
    .X(free_clk)
  );

  // SYNCHRONISER
  // The second stage takes the falling edge. It gives the first stage half a
  // period to settle and keeps synced away from the gated edge, so the state
  // flip-flops behind the clock gate see no hold race.
  assign sync_input = off ? awake : en;
  assign sync_reset_n = rst_n & ~sleep;

  always_ff @(posedge free_clk or negedge sync_reset_n)
    if (!sync_reset_n) sync_stage <= 1'b0;
    else sync_stage <= sync_input;

  always_ff @(negedge free_clk or negedge sync_reset_n)
    if (!sync_reset_n) synced <= 1'b0;
    else synced <= sync_stage;

  // CLOCK GATE
  assign gate_enable = synced | ~off;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(free_clk),
    .GATE(gate_enable),
    .GCLK(gated_clk)
  );

  // SETTLED LATCH
  // A wake whose CLEAR wait was cut short holds integrators that never
  // settled, so ready waits the CLEAR count until it has risen once. The kit
  // latch is the smallest cell that keeps the bit, and its gate is the ready
  // flip-flop, so it sees no glitch.
  sky130_fd_sc_hd__dlrtp_1 settled_latch (
    .D(1'b1),
    .GATE(ready),
    .RESET_B(rst_n),
    .Q(settled)
  );

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = count;
    cleared_next = cleared;
    ready_next = 1'b0;

    case (state)
      OFF:
        if (synced) begin
          if (cleared) state_next = WAKE;
          else state_next = CLEAR;
          count_next = WAKE_LOAD;
          cleared_next = 1'b1;
        end

      CLEAR:
        if (count == '0) begin
          state_next = RUN;
          count_next = CLEAR_READY_LOAD;
        end else begin
          count_next = count - 1'b1;
        end

      WAKE:
        if (count == '0) state_next = RELEASE;
        else count_next = count - 1'b1;

      RELEASE: begin
        state_next = RUN;
        count_next = settled ? READY_LOAD : CLEAR_READY_LOAD;
      end

      RUN:
        if (!synced) state_next = STOP;
        else if (count == '0) ready_next = 1'b1;
        else count_next = count - 1'b1;

      STOP: state_next = STOP_MAIN;
      STOP_MAIN: state_next = STOP_HOLD;
      STOP_HOLD: state_next = STOP_TIES;
      STOP_TIES: state_next = OFF;
      default: state_next = OFF;
    endcase
  end

  // STATE REGISTERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      cleared <= 1'b0;
      ready <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      cleared <= cleared_next;
      ready <= ready_next;
    end

  // OUTPUTS
  assign bias_en = awake | ~off;
  assign follow = awake & state[FOLLOW_BIT];
  assign hold_main = state[HOLD_BIT];
  // The main reconnection opens a period before the current-limited one, so
  // that the loop still holds each virtual ground while the large switch
  // injects its charge. hold falls with follow on the edge into RELEASE (only
  // the follow bit changes there), and clkgen opens the follower before it
  // closes the current-limited path. RELEASE and STOP_MAIN are the states
  // with the hold bit and none of the follow, ties and down bits, so no
  // transition glitches hold.
  assign hold = state[HOLD_BIT] & (state[FOLLOW_BIT] | state[TIES_BIT] | state[DOWN_BIT]);
  assign clear = state[FOLLOW_BIT] & ~state[HOLD_BIT];
  assign ties = state[TIES_BIT] & ~follow;
  assign clk_en = state[RUN_BIT];

endmodule
