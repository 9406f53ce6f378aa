* kahv_pfal_inv_1: PFAL inverter on PC with output clamps, Y = !A, Y_N = A
.SUBCKT kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS
*.PININFO A:I A_N:I PC:I Y:O Y_N:O VDD:B VSS:B
* cross-coupled pair
MP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
MP1 Y_N Y PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
MN0 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN1 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* function network to Y and its dual to Y_N
MN2 PC A_N Y VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN3 PC A Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* output clamps to PC
MN4 Y Y PC VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MN5 Y_N Y_N PC VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
.ENDS
