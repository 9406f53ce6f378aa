* A and A_N reach gates only; Y and Y_N are driven
.subckt pair A A_N PC Y Y_N VSS
X0 Y A_N PC VSS sg13_hv_nmos w=0.3u l=0.45u
X1 Y_N A PC VSS sg13_hv_nmos w=0.3u l=0.45u
C0 Y VSS 1.5f
C1 Y PC 0.25f
C2 A VSS 0.4f
C3 A_N VSS 2.1e-16
C4 Y_N VSS 1.7f **FLOATING
.ends
