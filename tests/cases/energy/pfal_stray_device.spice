* stand-in PFAL inverter with one device that has no PFAL role (an NMOS from Y to VDD)
.subckt pfal_stray A A_N PC Y Y_N VDD VSS
X0 PC Y Y VSS sg13_hv_nmos ad=80f pd=0.88u as=0.102p ps=1.28u w=0.3u l=0.45u
X1 PC Y Y_N VDD sg13_hv_pmos ad=0.1254p pd=1.04u as=0.2244p ps=2u w=0.66u l=0.45u
X2 Y Y_N VSS VSS sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u
X3 Y Y_N PC VDD sg13_hv_pmos ad=0.2244p pd=2u as=0.1254p ps=1.04u w=0.66u l=0.45u
X4 Y_N A PC VSS sg13_hv_nmos ad=95f pd=0.88u as=80f ps=0.88u w=0.5u l=0.45u
X5 Y_N Y_N PC VSS sg13_hv_nmos ad=0.102p pd=1.28u as=80f ps=0.88u w=0.3u l=0.45u
X6 PC A_N Y VSS sg13_hv_nmos ad=80f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u
X7 VSS Y Y_N VSS sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u
X8 Y A VDD VSS sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.45u
.ends pfal_stray
