module v2s_truncated (a, y);
  input a;
  output y;
  swap_nand u1 (.A(a), .B(a), .Y(y));
