* made-up cell for the hand figures: 11.7 fC with Y rising, 5.5 fC with Y_N rising, 6.2 fC apart at 2 V
.subckt tiny A A_N PC Y Y_N VDD VSS
X0 PC A_N Y VSS sg13_hv_nmos w=0.3u l=0.45u
X1 PC A Y_N VSS sg13_hv_nmos w=0.3u l=0.45u
Cw0 Y PC 1f
Cw1 Y_N PC 2f
Cw2 Y VSS 3f
Cw3 Y_N VSS 1f
Cw4 PC VDD 0.5f
Cw5 Y Y_N 0.25f
Cw6 A Y 0.1f
Cload Y VSS 7f
.ends tiny
