* PFAL and ECRL inverters, schematic level, hv devices

.subckt pfal_inv A A_N PC Y Y_N VDD VSS
* latch
XMPY   Y   Y_N PC  VDD sg13_hv_pmos w=0.66u l=0.45u ng=1
XMPYN  Y_N Y   PC  VDD sg13_hv_pmos w=0.66u l=0.45u ng=1
XMNY   Y   Y_N VSS VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMNYN  Y_N Y   VSS VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
* function network and its dual
XMF    PC  A_N Y   VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMFN   PC  A   Y_N VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
.ends

.subckt ecrl_inv A A_N PC Y Y_N VDD VSS
* latch
XMPY   Y   Y_N PC  VDD sg13_hv_pmos w=0.66u l=0.45u ng=1
XMPYN  Y_N Y   PC  VDD sg13_hv_pmos w=0.66u l=0.45u ng=1
* pull-downs
XMNY   Y   A   VSS VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
XMNYN  Y_N A_N VSS VSS sg13_hv_nmos w=0.5u  l=0.45u ng=1
.ends
