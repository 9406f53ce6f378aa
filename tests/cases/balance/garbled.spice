.subckt pair Y Y_N VSS
C0 Y VSS 1.5f
C1 Y Y_N some
.ends
