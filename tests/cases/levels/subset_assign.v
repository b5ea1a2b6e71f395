// Level check case: an assign statement
module m (A);
  input A;
  assign A = A;
endmodule
