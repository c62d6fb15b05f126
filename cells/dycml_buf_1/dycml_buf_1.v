// dycml_buf_1 behavioural model

`timescale 1ns/10ps
`celldefine
module dycml_buf_1 (A, A_N, X, X_N, CLK, SEL);
  input A, A_N, CLK, SEL;
  output X, X_N;

  // Precharge both rails while CLK is low
  assign X = CLK ? A : 1'b1;
  assign X_N = CLK ? ~A : 1'b1;
endmodule
`endcelldefine
