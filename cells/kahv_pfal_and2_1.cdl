* kahv_pfal_and2_1: PFAL AND2 on PC with output clamps, Y = A & B, Y_N = !(A & B)
.SUBCKT kahv_pfal_and2_1 A A_N B B_N PC Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I PC:I Y:O Y_N:O VDD:B VSS:B
* cross-coupled pair
MP0 Y Y_N PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
MP1 Y_N Y PC VDD sg13_hv_pmos m=1 w=0.66u l=0.45u ng=1
MN0 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN1 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* series network to Y
MN2 PC A n1 VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN3 n1 B Y VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* parallel dual to Y_N
MN4 PC A_N Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MN5 PC B_N Y_N VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
* output clamps to PC
MN6 Y Y PC VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
MN7 Y_N Y_N PC VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
.ENDS
