* PFAL inverter on PC0 driving a PFAL inverter on PC1

.lib cornerMOShv.lib mos_tt
.include adiabatic_inv.sp
.param vpeak=3.3 t=5n
.temp 25
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* supplies and power clocks
VDD vdd 0 {vpeak}
VSS vss 0 0
VPC0 pc0 0 pulse(0 {vpeak} {t}   {t} {t} {t} {4*t})
VPC1 pc1 0 pulse(0 {vpeak} {2*t} {t} {t} {t} {4*t})

* first stage input, one phase ahead of PC0, A=1 then A=0
VA   a   0 pwl(0 0 {t} {vpeak} {2*t} {vpeak} {3*t} 0)
VAN  a_n 0 pwl(0 0 {4*t} 0 {5*t} {vpeak} {6*t} {vpeak} {7*t} 0)

* stages
X0 a  a_n  pc0 y0 y0_n vdd vss pfal_inv
X1 y0 y0_n pc1 y1 y1_n vdd vss pfal_inv
CY0  y0   0 5f
CY0N y0_n 0 5f
CY1  y1   0 5f
CY1N y1_n 0 5f

.control
set num_threads=1
tran 10p 50n 0 10p

* cycle 1, PC1 peaks at 15 ns and starts to fall at 20 ns
meas tran c1_in_high_at_peak find v(y0_n) at=15n
meas tran c1_in_high_at_fall find v(y0_n) at=20n
meas tran c1_in_low_max      max  v(y0)   from=10n to=20n
meas tran c1_y1_at_peak      find v(y1)   at=15n
meas tran c1_y1_min_hold     min  v(y1)   from=15n to=20n
meas tran c1_y1n_max_hold    max  v(y1_n) from=15n to=20n

* cycle 2, PC1 peaks at 35 ns and starts to fall at 40 ns
meas tran c2_in_high_at_peak find v(y0)   at=35n
meas tran c2_in_high_at_fall find v(y0)   at=40n
meas tran c2_in_low_max      max  v(y0_n) from=30n to=40n
meas tran c2_y1n_at_peak     find v(y1_n) at=35n
meas tran c2_y1n_min_hold    min  v(y1_n) from=35n to=40n
meas tran c2_y1_max_hold     max  v(y1)   from=35n to=40n
.endc

.end
