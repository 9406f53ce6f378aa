* Reader threshold: the switching point of kahv_inv_1, the static reader of a power-clocked output

xreader a y vdd vss kahv_inv_1
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 0

.dc va 0 {vdd} 1m

.control
set num_threads=1
run
* switching point: the input where the output crosses the input
let difference = v(y) - v(a)
meas dc reader_switch_v when difference=0
let reader_switch_pct = 100 * reader_switch_v / v(vdd)[0]
print reader_switch_pct
.endc
.end
