* kahv_tap: ring contacts over the full band heights
.SUBCKT kahv_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
