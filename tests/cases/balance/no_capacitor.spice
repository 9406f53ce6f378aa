.subckt pair A Y VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends
