// CML buffer model
// Zero-delay. Each pair is two rails, and Y follows A while A_N is its complement.
// VB is the bias input from cml_bias; the block routes it like a signal.
module cml_buf_1 (A, A_N, Y, Y_N, VB);
  input A, A_N, VB;
  output Y, Y_N;

  assign Y = A & ~A_N;
  assign Y_N = A_N & ~A;
endmodule
