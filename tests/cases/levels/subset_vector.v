// Level check case: a vector port
module m (A);
  input [1:0] A;
endmodule
