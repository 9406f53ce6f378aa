* hand calculation of the rail meters: A charges 10 fF through 10 kOhm, A_N charges 20 fF directly,
* and each output is a 10 kOhm resistor from PC into the bench's load
.subckt rail_cell A A_N PC Y Y_N VDD VSS
R0 A a_inner 10k
C0 a_inner VSS 10f
C1 A_N VSS 20f
R1 PC Y 10k
R2 PC Y_N 10k
.ends rail_cell
