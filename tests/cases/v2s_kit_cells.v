// Kit cells with connections written out of pin order
module v2s_kit_cells (clk, d, rst_n, q, qn);
  input clk;
  input d;
  input rst_n;
  output q;
  output qn;
  wire [1:0] state;
  sky130_fd_sc_hd__dfrtp_1 _1_ (.RESET_B(rst_n), .Q(state[0]), .D(d), .CLK(clk));
  sky130_fd_sc_hd__a21oi_1 _2_ (.Y(qn), .B1(state[0]), .A2(d), .A1(clk));
  assign q = state[0];
endmodule
