module open_pin (A, Y);
  input A;
  output Y;
  sg13g2_nand2_1 u1 (.A(A), .Y(Y));
endmodule
