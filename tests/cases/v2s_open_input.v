module v2s_open_input (a, y);
  input a;
  output y;
  swap_nand u1 (.A(a), .Y(y));
endmodule
