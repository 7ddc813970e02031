module tiny(clk, rst_n, d, q, low);
  input clk;
  input rst_n;
  input d;
  output q;
  output low;
  wire _0_;
  sg13g2_inv_9 _1_ (
    .Y(_0_),
    .A(clk)
  );
  sg13g2_dfrbpq_1 \q$_DFF_NN0_  (
    .D(d),
    .RESET_B(rst_n),
    .CLK(_0_),
    .Q(q)
  );
  sg13g2_tielo tie (
    .L_LO(low)
  );
endmodule
