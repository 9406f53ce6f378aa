* made-up cell whose Y has the larger total but the larger share to PC: -1.0 fC apart at 2 V
.subckt swapped A A_N PC Y Y_N VDD VSS
X0 PC A_N Y VSS sg13_hv_nmos w=0.3u l=0.45u
X1 PC A Y_N VSS sg13_hv_nmos w=0.3u l=0.45u
Cw0 Y PC 1f
Cw1 Y_N PC 0.5f
Cw2 Y VSS 2f
Cw3 Y_N VSS 2f
.ends swapped
