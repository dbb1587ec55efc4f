module tiny (a, y);
  input a;
  output y;
  wire n;
  nt_inv_1 u1 (.A(a), .Y(n));
  nt_inv_1 u2 (.A(n), .Y(y));
endmodule
