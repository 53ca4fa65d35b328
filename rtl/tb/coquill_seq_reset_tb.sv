// Reset test of the wake sequencer, failing on any unknown output.

`timescale 1ns / 1ps

module coquill_seq_reset_tb;

  localparam time PERIOD = 2000;

  logic clk = 1'b0;
  logic rst_n;
  logic [1:0] en = 2'b10;
  wire [7:0] outputs [2];
  int unknowns = 0;

  function automatic string output_name(int index);
    case (index)
      7: return "bias_en";
      6: return "follow";
      5: return "hold";
      4: return "hold_main";
      3: return "clear";
      2: return "ties";
      1: return "clk_en";
      default: return "ready";
    endcase
  endfunction

  always #(PERIOD / 2) clk = ~clk;

  // DEVICES UNDER TEST
  for (genvar i = 0; i < 2; i++) begin : device
    coquill_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en[i]),
      .bias_en(outputs[i][7]),
      .follow(outputs[i][6]),
      .hold(outputs[i][5]),
      .hold_main(outputs[i][4]),
      .clear(outputs[i][3]),
      .ties(outputs[i][2]),
      .clk_en(outputs[i][1]),
      .ready(outputs[i][0])
    );
  end

  task automatic sample(string phase);
    for (int i = 0; i < 2; i++)
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (outputs[i][bit_index] !== 1'b0 && outputs[i][bit_index] !== 1'b1) begin
          unknowns++;
          $display("UNKNOWN at %0t: %s = %b with en = %b, %s", $time, output_name(bit_index),
                   outputs[i][bit_index], en[i], phase);
        end
  endtask

  // SAMPLES
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 rst_n = 1'b0;
    #(PERIOD / 4);
    repeat (8) begin
      sample("in reset");
      #(PERIOD / 4);
    end
    rst_n = 1'b1;
    repeat (400) begin
      #(PERIOD / 4);
      sample("after reset");
    end
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "coquill_seq_reset_tb: %0d unknown outputs", unknowns);
    $finish;
  end

endmodule
