// Level check case: a comment with no end
module m (A);
  input A;
  /* open
endmodule
