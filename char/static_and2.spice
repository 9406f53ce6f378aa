* static_and2: schematic reference for the energy study, a CMOS NAND2 and an inverter, Y = A & B
* Every device is sized as in kahv_inv_1, with that cell's extracted diffusion areas and perimeters.
.subckt static_and2 A B Y VDD VSS
* NAND2
X0 nand A VDD VDD sg13_hv_pmos ad=0.2244p pd=2u as=0.2244p ps=2u w=0.66u l=0.45u
X1 nand B VDD VDD sg13_hv_pmos ad=0.2244p pd=2u as=0.2244p ps=2u w=0.66u l=0.45u
X2 nand A stack VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u
X3 stack B VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u
* inverter
X4 Y nand VDD VDD sg13_hv_pmos ad=0.2244p pd=2u as=0.2244p ps=2u w=0.66u l=0.45u
X5 Y nand VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u
.ends static_and2
