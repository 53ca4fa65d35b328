module top(clk, rst_n, a, y, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output y;
  wire y;
  output q;
  wire q;
  wire [1:0] state;
  wire _0_;
  wire \one ;
  sky130_fd_sc_hd__mux2_1 _1_ (
    .X(_0_),
    .S(state[1]),
    .A1(a),
    .A0(1'b0)
  );
  sky130_fd_sc_hd__mux2_1 _2_ (
    .A0(state[0]),
    .A1(\one ),
    .S(a),
    .X(y)
  );
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (
    .CLK(clk),
    .D(_0_),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .Y(state[1]),
    .B(q),
    .A(a)
  );
  sky130_fd_sc_hd__conb_1 _4_ (
    .HI(\one )
  );
  sky130_fd_sc_hd__inv_1 _5_ (
    .A(a),
    .Y()
  );
  assign q = state[0];
endmodule
