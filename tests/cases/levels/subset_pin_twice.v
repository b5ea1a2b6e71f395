// Level check case: one pin connected twice
module m (A);
  input A;
  cml_buf_1 b (.A(A), .A(A));
endmodule
