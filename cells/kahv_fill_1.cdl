* kahv_fill_1: rails, rings, wells and ThickGateOx only
.SUBCKT kahv_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
