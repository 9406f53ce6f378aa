* ECRL inverter holding both data values through a (0,0) hold

.lib cornerMOShv.lib mos_tt
.include adiabatic_inv.sp
.param vpeak=3.3 t=5n edge=1n
.temp 25
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

* supplies
VDD vdd 0 {vpeak}
VSS vss 0 0
VPC pc 0 pulse(0 {vpeak} {t} {t} {t} {t} {4*t})

* A=1 then A=0, each pair back at (0,0) 1 ns into the hold
VA   a   0 pwl(0 0 {t} {vpeak} {2*t} {vpeak} {2*t+edge} 0)
VAN  a_n 0 pwl(0 0 {4*t} 0 {5*t} {vpeak} {6*t} {vpeak} {6*t+edge} 0)

XE a a_n pc y y_n vdd vss ecrl_inv
CY  y   0 5f
CYN y_n 0 5f

.control
set num_threads=1
tran 10p 45n 0 10p

* cycle 1, hold 10 to 15 ns, pair at (0,0) from 11 ns
meas tran c1_y_hold_end  find v(y)   at=15n
meas tran c1_yn_hold_end find v(y_n) at=15n
meas tran c1_y_max_hold  max  v(y)   from=11n to=15n
meas tran c1_yn_min_hold min  v(y_n) from=11n to=15n

* cycle 2, hold 30 to 35 ns, pair at (0,0) from 31 ns
meas tran c2_y_hold_end  find v(y)   at=35n
meas tran c2_yn_hold_end find v(y_n) at=35n
meas tran c2_y_min_hold  min  v(y)   from=31n to=35n
meas tran c2_yn_max_hold max  v(y_n) from=31n to=35n
.endc

.end
