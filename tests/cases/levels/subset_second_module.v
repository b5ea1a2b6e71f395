// Level check case: a second module
module m (A);
  input A;
endmodule
module n (B);
