* Stand-ins for the PFAL cells with set output waveforms, for a 10 ns ramp time
* An output follows its waveform while the latched data make it 1 and sits at
* low otherwise. The measured cycle rises from 50 to 60 ns, holds to 70 ns,
* falls to 80 ns and waits to 90 ns. The four stand-ins are told apart by the
* offset (0, 10, 20 and 30 mV) added to the waveform after the rise starts.
* They come ahead of the bench, and ngspice keeps the first definition of a
* subcircuit, so they also stand in for the bench's unclamped variants.

.subckt kahv_pfal_inv_1 A A_N PC Y Y_N VDD VSS
Bdata 0 m I = 1e-2*(v(A_N) > 0.5*v(VDD) ? 1 - v(m) : v(A) > 0.5*v(VDD) ? -1 - v(m) : 0)
Cdata m 0 1p
Rdata m 0 1T
Vy y_shape 0 pwl(0 0 50n 0 60n {peak_y} 70n {peak_y} 80n {fall_y} 82n {bump1_y} 84n {base} 87n {bump2_y} 89n {base})
Vyn yn_shape 0 pwl(0 0 50n 0 60n {peak_yn} 70n {peak_yn} 80n {fall_yn} 82n {bump1_yn} 84n {base} 87n {bump2_yn} 89n {base})
By Y 0 V = v(m) > 0 ? v(y_shape) : {low}
Byn Y_N 0 V = v(m) > 0 ? {low} : v(yn_shape)
.ends

.subckt kahv_pfal_and2_1 A A_N B B_N PC Y Y_N VDD VSS
Bdata 0 m I = 1e-2*(v(A) > 0.5*v(VDD) && v(B) > 0.5*v(VDD) ? 1 - v(m) : v(A_N) > 0.5*v(VDD) || v(B_N) > 0.5*v(VDD) ? -1 - v(m) : 0)
Cdata m 0 1p
Rdata m 0 1T
Vy y_shape 0 pwl(0 0 50n 0 60n {peak_y+0.01} 70n {peak_y+0.01} 80n {fall_y+0.01} 82n {bump1_y+0.01} 84n {base+0.01} 87n {bump2_y+0.01} 89n {base+0.01})
Vyn yn_shape 0 pwl(0 0 50n 0 60n {peak_yn+0.01} 70n {peak_yn+0.01} 80n {fall_yn+0.01} 82n {bump1_yn+0.01} 84n {base+0.01} 87n {bump2_yn+0.01} 89n {base+0.01})
By Y 0 V = v(m) > 0 ? v(y_shape) : {low}
Byn Y_N 0 V = v(m) > 0 ? {low} : v(yn_shape)
.ends

.subckt pfal_inv_unclamped A A_N PC Y Y_N VDD VSS
Bdata 0 m I = 1e-2*(v(A_N) > 0.5*v(VDD) ? 1 - v(m) : v(A) > 0.5*v(VDD) ? -1 - v(m) : 0)
Cdata m 0 1p
Rdata m 0 1T
Vy y_shape 0 pwl(0 0 50n 0 60n {peak_y+0.02} 70n {peak_y+0.02} 80n {fall_y+0.02} 82n {bump1_y+0.02} 84n {base+0.02} 87n {bump2_y+0.02} 89n {base+0.02})
Vyn yn_shape 0 pwl(0 0 50n 0 60n {peak_yn+0.02} 70n {peak_yn+0.02} 80n {fall_yn+0.02} 82n {bump1_yn+0.02} 84n {base+0.02} 87n {bump2_yn+0.02} 89n {base+0.02})
By Y 0 V = v(m) > 0 ? v(y_shape) : {low}
Byn Y_N 0 V = v(m) > 0 ? {low} : v(yn_shape)
.ends

.subckt pfal_and2_unclamped A A_N B B_N PC Y Y_N VDD VSS
Bdata 0 m I = 1e-2*(v(A) > 0.5*v(VDD) && v(B) > 0.5*v(VDD) ? 1 - v(m) : v(A_N) > 0.5*v(VDD) || v(B_N) > 0.5*v(VDD) ? -1 - v(m) : 0)
Cdata m 0 1p
Rdata m 0 1T
Vy y_shape 0 pwl(0 0 50n 0 60n {peak_y+0.03} 70n {peak_y+0.03} 80n {fall_y+0.03} 82n {bump1_y+0.03} 84n {base+0.03} 87n {bump2_y+0.03} 89n {base+0.03})
Vyn yn_shape 0 pwl(0 0 50n 0 60n {peak_yn+0.03} 70n {peak_yn+0.03} 80n {fall_yn+0.03} 82n {bump1_yn+0.03} 84n {base+0.03} 87n {bump2_yn+0.03} 89n {base+0.03})
By Y 0 V = v(m) > 0 ? v(y_shape) : {low}
Byn Y_N 0 V = v(m) > 0 ? {low} : v(yn_shape)
.ends
