* dycml_mixed_array schematic
* Two rows of nine blocks, dycml_xor2_1 and dycml_buf_1 side by side in every
* pair and flip, on shared rails

.SUBCKT dycml_mixed_array
+ A_0 A_N_0 B_0 B_N_0 X_0 X_N_0
+ A_1 A_N_1 X_1 X_N_1
+ A_2 A_N_2 B_2 B_N_2 X_2 X_N_2
+ A_3 A_N_3 X_3 X_N_3
+ A_4 A_N_4 B_4 B_N_4 X_4 X_N_4
+ A_5 A_N_5 X_5 X_N_5
+ A_6 A_N_6 B_6 B_N_6 X_6 X_N_6
+ A_7 A_N_7 X_7 X_N_7
+ A_8 A_N_8 B_8 B_N_8 X_8 X_N_8
+ A_9 A_N_9 X_9 X_N_9
+ A_10 A_N_10 B_10 B_N_10 X_10 X_N_10
+ A_11 A_N_11 X_11 X_N_11
+ A_12 A_N_12 B_12 B_N_12 X_12 X_N_12
+ A_13 A_N_13 X_13 X_N_13
+ A_14 A_N_14 B_14 B_N_14 X_14 X_N_14
+ A_15 A_N_15 X_15 X_N_15
+ A_16 A_N_16 B_16 B_N_16 X_16 X_N_16
+ A_17 A_N_17 X_17 X_N_17
+ CLK SEL VDD VSS
*.PININFO CLK:I SEL:I VDD:B VSS:B
X0 A_0 A_N_0 B_0 B_N_0 X_0 X_N_0 CLK SEL VDD VSS dycml_xor2_1
X1 A_1 A_N_1 X_1 X_N_1 CLK SEL VDD VSS dycml_buf_1
X2 A_2 A_N_2 B_2 B_N_2 X_2 X_N_2 CLK SEL VDD VSS dycml_xor2_1
X3 A_3 A_N_3 X_3 X_N_3 CLK SEL VDD VSS dycml_buf_1
X4 A_4 A_N_4 B_4 B_N_4 X_4 X_N_4 CLK SEL VDD VSS dycml_xor2_1
X5 A_5 A_N_5 X_5 X_N_5 CLK SEL VDD VSS dycml_buf_1
X6 A_6 A_N_6 B_6 B_N_6 X_6 X_N_6 CLK SEL VDD VSS dycml_xor2_1
X7 A_7 A_N_7 X_7 X_N_7 CLK SEL VDD VSS dycml_buf_1
X8 A_8 A_N_8 B_8 B_N_8 X_8 X_N_8 CLK SEL VDD VSS dycml_xor2_1
X9 A_9 A_N_9 X_9 X_N_9 CLK SEL VDD VSS dycml_buf_1
X10 A_10 A_N_10 B_10 B_N_10 X_10 X_N_10 CLK SEL VDD VSS dycml_xor2_1
X11 A_11 A_N_11 X_11 X_N_11 CLK SEL VDD VSS dycml_buf_1
X12 A_12 A_N_12 B_12 B_N_12 X_12 X_N_12 CLK SEL VDD VSS dycml_xor2_1
X13 A_13 A_N_13 X_13 X_N_13 CLK SEL VDD VSS dycml_buf_1
X14 A_14 A_N_14 B_14 B_N_14 X_14 X_N_14 CLK SEL VDD VSS dycml_xor2_1
X15 A_15 A_N_15 X_15 X_N_15 CLK SEL VDD VSS dycml_buf_1
X16 A_16 A_N_16 B_16 B_N_16 X_16 X_N_16 CLK SEL VDD VSS dycml_xor2_1
X17 A_17 A_N_17 X_17 X_N_17 CLK SEL VDD VSS dycml_buf_1
.ENDS
