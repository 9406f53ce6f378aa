* hand calculation: each output of a PFAL-shaped cell is a 10 kOhm resistor from PC into the bench's load
.subckt rc_cell A A_N PC Y Y_N VDD VSS
R0 PC Y 10k
R1 PC Y_N 10k
.ends rc_cell
