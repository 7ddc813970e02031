module mode_ctrl (
  input  logic clk,
  input  logic clk2,
  input  logic rst_n,
  input  logic mode,
  output logic wide3,
  output logic wide2
);

  logic mode_meta;

  // synchroniser on p1 rising, whose second stage is wide3, so int3's switches move while it holds
  // for the whole of p1; no reset synchroniser is needed, because every flop clears to 0 and at
  // reset release only the first stage can see a D that differs from its Q
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode_meta <= 1'b0;
      wide3 <= 1'b0;
    end else begin
      mode_meta <= mode;
      wide3 <= mode_meta;
    end
  end

  // retimed to p2 rising, where int2 holds until p1 rises again; p2 rises a non-overlap gap after
  // p1 falls, so the switches never move while int2 still integrates
  always_ff @(posedge clk2 or negedge rst_n) begin
    if (!rst_n)
      wide2 <= 1'b0;
    else
      wide2 <= wide3;
  end

endmodule
