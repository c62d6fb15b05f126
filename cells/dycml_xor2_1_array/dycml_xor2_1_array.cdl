* dycml_xor2_1_array schematic
* Two rows of five dycml_xor2_1 blocks, orientations N N FN FN N, on shared rails

.SUBCKT dycml_xor2_1_array
+ A_0 A_N_0 B_0 B_N_0 X_0 X_N_0
+ A_1 A_N_1 B_1 B_N_1 X_1 X_N_1
+ A_2 A_N_2 B_2 B_N_2 X_2 X_N_2
+ A_3 A_N_3 B_3 B_N_3 X_3 X_N_3
+ A_4 A_N_4 B_4 B_N_4 X_4 X_N_4
+ A_5 A_N_5 B_5 B_N_5 X_5 X_N_5
+ A_6 A_N_6 B_6 B_N_6 X_6 X_N_6
+ A_7 A_N_7 B_7 B_N_7 X_7 X_N_7
+ A_8 A_N_8 B_8 B_N_8 X_8 X_N_8
+ A_9 A_N_9 B_9 B_N_9 X_9 X_N_9
+ CLK SEL VDD VSS
*.PININFO CLK:I SEL:I VDD:B VSS:B
X0 A_0 A_N_0 B_0 B_N_0 X_0 X_N_0 CLK SEL VDD VSS dycml_xor2_1
X1 A_1 A_N_1 B_1 B_N_1 X_1 X_N_1 CLK SEL VDD VSS dycml_xor2_1
X2 A_2 A_N_2 B_2 B_N_2 X_2 X_N_2 CLK SEL VDD VSS dycml_xor2_1
X3 A_3 A_N_3 B_3 B_N_3 X_3 X_N_3 CLK SEL VDD VSS dycml_xor2_1
X4 A_4 A_N_4 B_4 B_N_4 X_4 X_N_4 CLK SEL VDD VSS dycml_xor2_1
X5 A_5 A_N_5 B_5 B_N_5 X_5 X_N_5 CLK SEL VDD VSS dycml_xor2_1
X6 A_6 A_N_6 B_6 B_N_6 X_6 X_N_6 CLK SEL VDD VSS dycml_xor2_1
X7 A_7 A_N_7 B_7 B_N_7 X_7 X_N_7 CLK SEL VDD VSS dycml_xor2_1
X8 A_8 A_N_8 B_8 B_N_8 X_8 X_N_8 CLK SEL VDD VSS dycml_xor2_1
X9 A_9 A_N_9 B_9 B_N_9 X_9 X_N_9 CLK SEL VDD VSS dycml_xor2_1
.ENDS
