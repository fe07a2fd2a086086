module v2s_floating_tie (y);
  output y;
  v2s__conb_1 u1 (.HI(y));
endmodule
