// Level check case: an attribute other than level
module m (A);
  (* keep *) input A;
endmodule
