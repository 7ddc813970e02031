`timescale 1ns / 1ps

module mode_ctrl_reset_tb;

  localparam real PERIOD = 100.0;
  localparam real HIGH = 47.5;
  localparam real GAP = 2.0;
  localparam int CYCLES = 40;

  logic clk = 1'b0;
  logic clk2 = 1'b0;
  logic rst_n = 1'b1;
  logic mode = 1'b1;
  wire wide3;
  wire wide2;

  mode_ctrl dut (.clk, .clk2, .rst_n, .mode, .wide3, .wide2);

  int unknown_outputs = 0;
  int samples = 0;
  bit released = 1'b0;
  bit [1:0] unknown_in_cycle = 2'b00;

  // the clocks start only after the first release, as at power-up, so no edge during reset
  // defines a flop that the reset misses
  initial begin
    #520.0;
    forever begin
      clk = 1'b1;
      #(HIGH);
      clk = 1'b0;
      #(GAP);
      clk2 = 1'b1;
      #(PERIOD - HIGH - 2.0 * GAP);
      clk2 = 1'b0;
      #(GAP);
    end
  end

  // every output sampled just after each edge and in the middle of each phase
  always @(clk) begin
    #2.0;
    sample();
    #20.0;
    sample();
  end

  always @(clk2) begin
    #2.0;
    sample();
    #20.0;
    sample();
  end

  task automatic sample();
    if (released) begin
      samples++;
      if ($isunknown(wide3))
        unknown_in_cycle[0] = 1'b1;
      if ($isunknown(wide2))
        unknown_in_cycle[1] = 1'b1;
    end
  endtask

  // each output counts once in a cycle in which it is seen unknown
  always @(posedge clk) begin
    unknown_outputs += unknown_in_cycle[0] + unknown_in_cycle[1];
    unknown_in_cycle = 2'b00;
  end

  // the flops power up unknown; reset is released before the clock starts, then asserted once
  // more in operation, away from the edges, with mode changing meanwhile
  initial begin
    #133.7;
    rst_n = 1'b0;
    #251.9;
    rst_n = 1'b1;
    released = 1'b1;
    #(10 * PERIOD + 31.3);
    mode = 1'b0;
    #(7 * PERIOD + 12.1);
    rst_n = 1'b0;
    #(2 * PERIOD + 60.0);
    rst_n = 1'b1;
    mode = 1'b1;
    #(CYCLES * PERIOD - 19 * PERIOD);
    @(posedge clk);
    #1.0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
