module pair (A, Y, Z);
  input A;
  output Y;
  output Z;
  wire n1;
  sg13g2_inv_1 u1 (.A(A), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(Y));
  assign Z = n1;
endmodule
