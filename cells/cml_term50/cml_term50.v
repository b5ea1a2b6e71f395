// Termination slice model
// cml_term50 has no logic; its model only carries the terminated pair and VB to the block netlist.
module cml_term50 (P, P_N, VB);
  input P, P_N, VB;
endmodule
