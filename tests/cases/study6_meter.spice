* study6_meter, two resistor-capacitor loads for the charge meters
.subckt study6_res d g s b
R0 d s 1k
.ends study6_res

.subckt study6_meter A VDD VSS
X0 p VSS VDD VSS study6_res
X1 q VSS A VSS study6_res
C0 p VSS 10f
C1 q VSS 20f
.ends study6_meter
