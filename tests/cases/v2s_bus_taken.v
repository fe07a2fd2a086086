module v2s_bus (clk, sel, y, z);
  input clk;
  wire clk;
  input [1:0] sel;
  wire [1:0] sel;
  output y;
  wire y;
  output z;
  wire z;
  wire [1:0] held;
  wire sel1;
  swap_nand u1 (.A(sel[1]), .B(held[0]), .Y(y));
  swap_nand u2 (.A(sel[0]), .B(sel1), .Y(held[0]));
  assign z = held[0];
endmodule
