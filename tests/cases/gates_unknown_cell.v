module unknown (A, Y);
  input A;
  output Y;
  nokit_inv_1 u1 (.A(A), .Y(Y));
endmodule
