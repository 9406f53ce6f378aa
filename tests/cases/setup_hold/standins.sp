* Stand-ins for the PFAL cells with edges in closed form. While PC is up each keeps the value of the
* last rail above half the supply and drives the output of that value with PC, the other at 0 V.
* PC always feeds r_base; it also feeds r_extra while it rises with the pair at (0,0), or falls
* with a rail high. A rail completing late, leaving early or rising early into PC's fall therefore
* costs energy that grows with the cube of the share of the ramp it spoils. The test appends the
* .param lines r_base and r_extra. PC's slope is sensed through a copy of it, since a B-source's
* ddt() reads zero after the first transient of a .control loop.

.subckt kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS
Bvalue 0 value I = 1e-3*(v(PC) < 0.05*v(VDD) ? -v(value) : v(A_N) > 0.5*v(VDD) ? 1 - v(value) : v(A) > 0.5*v(VDD) ? -1 - v(value) : 0)
Cvalue value 0 1f
Rvalue value 0 1T
Rbase PC 0 {r_base}
Bcopy copy 0 V = v(PC)
Cslope copy slope 1p
Vslope slope 0 0
Bextra PC 0 I = v(PC)/{r_extra}*((i(Vslope) > 1e-9 && v(A) < 0.5*v(VDD) && v(A_N) < 0.5*v(VDD)) || (i(Vslope) < -1e-9 && (v(A) > 0.5*v(VDD) || v(A_N) > 0.5*v(VDD))) ? 1 : 0)
By Y 0 V = v(PC)*max(v(value), 0)
Byn Y_N 0 V = v(PC)*max(-v(value), 0)
.ends

.subckt kahv_pfal_and2_1 A A_N B B_N PC Y Y_N VDD VSS
Bone one 0 V = v(A) > 0.5*v(VDD) && v(B) > 0.5*v(VDD) ? 1 : 0
Bzero zero 0 V = v(A_N) > 0.5*v(VDD) || v(B_N) > 0.5*v(VDD) ? 1 : 0
Bvalue 0 value I = 1e-3*(v(PC) < 0.05*v(VDD) ? -v(value) : v(one) > 0.5 ? 1 - v(value) : v(zero) > 0.5 ? -1 - v(value) : 0)
Cvalue value 0 1f
Rvalue value 0 1T
Rbase PC 0 {r_base}
Bcopy copy 0 V = v(PC)
Cslope copy slope 1p
Vslope slope 0 0
Bextra PC 0 I = v(PC)/{r_extra}*((i(Vslope) > 1e-9 && v(one) < 0.5 && v(zero) < 0.5) || (i(Vslope) < -1e-9 && (v(one) > 0.5 || v(zero) > 0.5)) ? 1 : 0)
By Y 0 V = v(PC)*max(v(value), 0)
Byn Y_N 0 V = v(PC)*max(-v(value), 0)
.ends
