module v2s_constant (a, y);
  input a;
  output y;
  swap_nand u1 (.A(a), .B(1'b1), .Y(y));
endmodule
