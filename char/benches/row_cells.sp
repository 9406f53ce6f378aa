* Row cells: supply current of kahv_tap and kahv_fill_1 at the corner's supply

xtap vdd_tap vss kahv_tap
xfill vdd_fill vss kahv_fill_1
vtap vdd_tap 0 {vdd}
vfill vdd_fill 0 {vdd}
vvss vss 0 0

.control
op
let tap_current_pa = abs(i(vtap)) * 1e12
let fill_current_pa = abs(i(vfill)) * 1e12
print tap_current_pa
print fill_current_pa
.endc
.end
