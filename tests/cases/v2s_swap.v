module v2s_swap (a, b, y);
  input a;
  input b;
  output y;
  swap_nand u1 (.A(a), .B(b), .Y(y));
endmodule
