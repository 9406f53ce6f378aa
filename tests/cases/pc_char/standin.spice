* Stand-in for kahv_pfal_inv_1 with closed-form answers. Each output follows PC through 10 kOhm
* while it charges and 4 kOhm while it discharges, but only while its function rail is high.
* PC, A and A_N carry 5, 1 and 2 fF to VSS. PC leaks through 100 GOhm and VDD through 200 GOhm,
* and 1 TOhm from each output gives the operating point a solution.
.subckt kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS
by pc y i = v(a_n, vss) > 1.65 ? (v(pc, y) > 0 ? v(pc, y) / 10e3 : v(pc, y) / 4e3) : 0
byn pc y_n i = v(a, vss) > 1.65 ? (v(pc, y_n) > 0 ? v(pc, y_n) / 10e3 : v(pc, y_n) / 4e3) : 0
cpc pc vss 5f
ca a vss 1f
can a_n vss 2f
rpc pc vss 100e9
rvdd vdd vss 200e9
ry y vss 1e12
ryn y_n vss 1e12
.ends
