// Level check case: a level attribute on an instance
module m (A);
  input A;
  (* level = "L1" *) cml_buf_1 b ();
endmodule
