// Level check case: a port with no direction
module m (A, B);
  input A;
endmodule
