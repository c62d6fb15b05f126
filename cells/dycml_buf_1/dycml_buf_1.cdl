* dycml_buf_1 schematic

.SUBCKT dycml_buf_1 A A_N X X_N CLK SEL VDD VSS
*.PININFO A:I A_N:I CLK:I SEL:I X:O X_N:O VDD:B VSS:B

* precharge and latch
MP1 X CLK_I VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 X_N CLK_I VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP3 X X_N VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 X_N X VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1

* network, one pair
MN1 X A_N TAIL VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1
MN2 X_N A TAIL VSS sg13_lv_nmos m=1 w=0.50u l=0.26u ng=1

* tail capacitor, channel on TAIL and gate on VDD
MCT TAIL VDD TAIL VSS sg13_lv_nmos m=1 w=0.50u l=0.40u ng=1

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
MC1A D VDD D VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MC1B E VDD E VSS sg13_lv_nmos m=1 w=1.00u l=1.00u ng=1
.ENDS
