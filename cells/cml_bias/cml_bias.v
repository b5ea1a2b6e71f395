// Bias slice model
// cml_bias has no logic; its model only carries the bias output to the block netlist.
module cml_bias (VB);
  output VB;
endmodule
