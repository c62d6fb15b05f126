* study6_remove, a small subcircuit for the remove edit
.subckt study6_remove A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 Y A mid VSS sg13_lv_nmos w=0.3u l=0.26u
X2 mid A VSS VSS sg13_lv_nmos w=1u l=0.5u
X3 VSS A mid VSS sg13_lv_nmos w=2u l=0.5u
C0 Y VSS 1.5e-16
C1 mid VSS 2e-16
C2 side VSS 1e-16
.ends study6_remove
