* dycml_xor2_1 schematic

.SUBCKT dycml_xor2_1 A A_N B B_N X X_N CLK SEL VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I SEL:I X:O X_N:O VDD:B VSS:B

* precharge and latch
MP1 X CLK_I VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 X_N CLK_I VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 X X_N VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 X_N X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1

* upper level of the network
MN1 X B N1 VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1
MN2 X_N B_N N1 VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1
MN3 X_N B N2 VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1
MN4 X B_N N2 VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1

* lower level of the network
MN5 N1 A TAIL VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1
MN6 N2 A_N TAIL VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1

* Q1
MQ1 TAIL CLK_I D VSS sg13_lv_nmos m=1 w=1.00u l=0.26u ng=1

* clock inverters
MP5 CLK_N CLK VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MN7 CLK_N CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP6 CLK_I CLK_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN11 CLK_I CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1

* reset of D and E
MN8 D CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN9 E CLK_N VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1

* select switch
MN10 D SEL E VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1

* switched capacitors, channel on D or E and gate on VDD
MC1A D VDD D VSS sg13_lv_nmos m=1 w=0.39u l=0.13u ng=1
MC1B E VDD E VSS sg13_lv_nmos m=1 w=1.00u l=1.00u ng=1
.ENDS
