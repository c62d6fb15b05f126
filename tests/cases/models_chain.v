// Chained DyCML gate models

`timescale 1ns/10ps
module models_chain;

  // First rail rises at 5 ns and falls at 10 ns in each 10 ns cycle
  reg clk1;
  initial clk1 = 1'b0;
  always #5 clk1 = ~clk1;

  // Second rail rises td = 2.5 ns later and falls 0.1 ns later
  reg clk2;
  initial begin
    clk2 = 1'b0;
    #7.5;
    forever begin
      clk2 = 1'b1;
      #2.6 clk2 = 1'b0;
      #7.4;
    end
  end

  // Full-swing data, changed 0.2 ns after each fall of the first rail
  reg a, b, c;
  wire a_n = ~a;
  wire b_n = ~b;
  wire c_n = ~c;
  initial {a, b, c} = 3'b000;
  always @(negedge clk1) #0.2 {a, b, c} = {a, b, c} + 3'b001;

  // First gates on the first rail
  wire x1, x1_n, y1, y1_n;
  dycml_xor2_1 first_xor (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(x1), .X_N(x1_n), .CLK(clk1), .SEL(1'b0));
  dycml_buf_1 first_buf (.A(a), .A_N(a_n), .X(y1), .X_N(y1_n), .CLK(clk1), .SEL(1'b0));

  // Second gates on the same rail
  wire same_buf, same_buf_n, same_xor, same_xor_n;
  dycml_buf_1 same_rail_buf (.A(x1), .A_N(x1_n), .X(same_buf), .X_N(same_buf_n), .CLK(clk1), .SEL(1'b0));
  dycml_xor2_1 same_rail_xor (.A(y1), .A_N(y1_n), .B(c), .B_N(c_n), .X(same_xor), .X_N(same_xor_n), .CLK(clk1), .SEL(1'b0));

  // Second gates on the later rail
  wire later_buf, later_buf_n, later_xor, later_xor_n;
  dycml_buf_1 later_rail_buf (.A(x1), .A_N(x1_n), .X(later_buf), .X_N(later_buf_n), .CLK(clk2), .SEL(1'b0));
  dycml_xor2_1 later_rail_xor (.A(y1), .A_N(y1_n), .B(c), .B_N(c_n), .X(later_xor), .X_N(later_xor_n), .CLK(clk2), .SEL(1'b0));

  // Print the second gates with both rails low and late in both evaluations
  integer cycle;
  initial begin
    for (cycle = 0; cycle < 8; cycle = cycle + 1) begin
      #2 $display("chain %0d %b%b%b low %b %b %b %b %b %b %b %b", cycle, a, b, c,
        same_buf, same_buf_n, same_xor, same_xor_n, later_buf, later_buf_n, later_xor, later_xor_n);
      #7.5 $display("chain %0d %b%b%b high %b %b %b %b %b %b %b %b", cycle, a, b, c,
        same_buf, same_buf_n, same_xor, same_xor_n, later_buf, later_buf_n, later_xor, later_xor_n);
      #0.5;
    end
    $finish;
  end

  // One XOR with each rail driven on its own, on the first rail
  reg p, p_n, q, q_n;
  wire single, single_n;
  dycml_xor2_1 single_xor (.A(p), .A_N(p_n), .B(q), .B_N(q_n), .X(single), .X_N(single_n), .CLK(clk1), .SEL(1'b0));

  // Change the pairs during, just before and just after an evaluation
  initial begin
    {p, p_n, q, q_n} = 4'b1001;

    // 7 ns: A falls during the evaluation from 5 ns
    #7 {p, p_n} = 2'b01;
    #1 $display("single held %b %b", single, single_n);

    // 14.99 ns: A falls 10 ps before the rise at 15 ns
    #1 {p, p_n} = 2'b10;
    #5.99 {p, p_n} = 2'b01;
    #1.01 $display("single before %b %b", single, single_n);

    // 25.01 ns: A rises 10 ps after the rise at 25 ns
    #9.01 {p, p_n} = 2'b10;
    #0.99 $display("single after %b %b", single, single_n);

    // 32 ns: both rails low while CLK is low
    #6 $display("single precharge %b %b", single, single_n);

    // 35 ns to 65 ns: pairs that are not complementary at the rise
    {p, p_n} = 2'b11;
    #5 $display("single a_both_high %b %b", single, single_n);
    #5 {p, p_n} = 2'b00;
    #5 $display("single a_both_low %b %b", single, single_n);
    #5 {p, p_n, q, q_n} = 4'b1011;
    #5 $display("single b_both_high %b %b", single, single_n);
    #5 {q, q_n} = 2'b1x;
    #5 $display("single b_unknown %b %b", single, single_n);
  end
endmodule
