// dycml_buf_1 behavioural model

`timescale 1ns/10ps
`celldefine
module dycml_buf_1 (A, A_N, X, X_N, CLK, SEL);
  input A, A_N, CLK, SEL;
  output X, X_N;
  reg value, value_n;

  // Take the pair as CLK rises
  // A pair that is not complementary at the rise leaves the latch
  // undecided, so both outputs are unknown for the evaluation.
  always @(posedge CLK)
    if ((A ^ A_N) === 1'b1) begin
      value <= A;
      value_n <= ~A;
    end else begin
      value <= 1'bx;
      value_n <= 1'bx;
    end

  // Precharge the held outputs as CLK falls
  always @(negedge CLK) begin
    value <= 1'b1;
    value_n <= 1'b1;
  end

  // Hold the taken outputs while CLK is high, both high while it is low
  assign X = CLK ? value : 1'b1;
  assign X_N = CLK ? value_n : 1'b1;
endmodule
`endcelldefine
