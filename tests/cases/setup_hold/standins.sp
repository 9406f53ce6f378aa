* Stand-ins for the PFAL cells whose edges sit at set times, for PC's 3 ns transition
* (quarter 10 ns): the first cycle rises from 0 to 10 ns, the measured cycle from
* 40 to 50 ns, holds to 60 ns, falls to 70 ns and waits to 80 ns. Each stand-in
* takes its value from the pair at 5 ns and again at strobe_setup, and keeps the
* old one when the pair is (0,0) there. It loses its high output (half of PC)
* when the pair is (0,0) at strobe_hold_rising, and lifts its low output to lift
* when the rail that drives it is high at strobe_hold_falling. Its high output is
* high_share of PC, and no lower than residual from 55 ns on. The test appends
* the .param lines.

.subckt strobe_source s t=1n
Vs s 0 pwl(0 0 {t} 0 {t+1p} 1 {t+11p} 1 {t+12p} 0)
.ends

.subckt kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS
Xfirst first strobe_source t=5n
Xsetup setup strobe_source t={strobe_setup}
Xhold hold strobe_source t={strobe_hold_rising}
Xlift lift_at strobe_source t={strobe_hold_falling}
Bvalue 0 value I = 1e-3*(v(first) + v(setup))*(v(A_N) > 0.5*v(VDD) ? 1 - v(value) : v(A) > 0.5*v(VDD) ? -1 - v(value) : 0)
Cvalue value 0 1f
Rvalue value 0 1T
Blost 0 lost I = 1e-3*v(hold)*(v(A) < 0.5*v(VDD) && v(A_N) < 0.5*v(VDD) ? 1 - v(lost) : 0)
Clost lost 0 1f
Rlost lost 0 1T
Blifted 0 lifted I = 1e-3*v(lift_at)*((v(value) > 0 && v(A) > 0.5*v(VDD)) || (v(value) < 0 && v(A_N) > 0.5*v(VDD)) ? 1 - v(lifted) : 0)
Clifted lifted 0 1f
Rlifted lifted 0 1T
Bhigh high 0 V = (1 - 0.5*v(lost))*max({high_share}*v(PC), time > 55n ? {residual} : 0)
Blow low 0 V = {low} + ({lift} - {low})*v(lifted)
By Y 0 V = v(low) + (v(high) - v(low))*max(v(value), 0)
Byn Y_N 0 V = v(low) + (v(high) - v(low))*max(-v(value), 0)
.ends

.subckt kahv_pfal_and2_1 A A_N B B_N PC Y Y_N VDD VSS
Xfirst first strobe_source t=5n
Xsetup setup strobe_source t={strobe_setup}
Xhold hold strobe_source t={strobe_hold_rising}
Xlift lift_at strobe_source t={strobe_hold_falling}
Bone one 0 V = v(A) > 0.5*v(VDD) && v(B) > 0.5*v(VDD) ? 1 : 0
Bzero zero 0 V = v(A_N) > 0.5*v(VDD) || v(B_N) > 0.5*v(VDD) ? 1 : 0
Bvalue 0 value I = 1e-3*(v(first) + v(setup))*(v(one) > 0.5 ? 1 - v(value) : v(zero) > 0.5 ? -1 - v(value) : 0)
Cvalue value 0 1f
Rvalue value 0 1T
Blost 0 lost I = 1e-3*v(hold)*(v(one) < 0.5 && v(zero) < 0.5 ? 1 - v(lost) : 0)
Clost lost 0 1f
Rlost lost 0 1T
Blifted 0 lifted I = 1e-3*v(lift_at)*((v(value) > 0 && v(zero) > 0.5) || (v(value) < 0 && v(one) > 0.5) ? 1 - v(lifted) : 0)
Clifted lifted 0 1f
Rlifted lifted 0 1T
Bhigh high 0 V = (1 - 0.5*v(lost))*max({high_share}*v(PC), time > 55n ? {residual} : 0)
Blow low 0 V = {low} + ({lift} - {low})*v(lifted)
By Y 0 V = v(low) + (v(high) - v(low))*max(v(value), 0)
Byn Y_N 0 V = v(low) + (v(high) - v(low))*max(-v(value), 0)
.ends
