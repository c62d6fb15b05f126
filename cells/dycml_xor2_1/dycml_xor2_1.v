// dycml_xor2_1 behavioural model

`timescale 1ns/10ps
`celldefine
module dycml_xor2_1 (A, A_N, B, B_N, X, X_N, CLK, SEL);
  input A, A_N, B, B_N, CLK, SEL;
  output X, X_N;

  // Precharge both rails while CLK is low
  assign X = CLK ? (A ^ B) : 1'b1;
  assign X_N = CLK ? ~(A ^ B) : 1'b1;
endmodule
`endcelldefine
