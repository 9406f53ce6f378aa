# Stage-to-stage timing of the central block at one corner: PC0 to PC3 as four clocks a quarter period apart.
#   sta -no_init -exit block/sta.tcl  with CORNER, RAMP_NS (T, each quarter) and LIB_DIR in the environment

set corner $::env(CORNER)
set ramp $::env(RAMP_NS)
set libs $::env(LIB_DIR)
set period [expr {4 * $ramp}]

read_liberty $libs/kahv_$corner.lib
read_liberty $libs/kahv_pc_$corner.lib
read_verilog [file dirname [info script]]/central.v
link_design central

# OpenSTA ignores clear arcs unless told otherwise
sta::set_preset_clr_arcs_enabled 1

# Four phases, each PC a trapezoid of four quarters starting one quarter after the last. A clock edge is
# where PC crosses the 75% delay threshold of the power-clocked files: three quarters into its rise and one
# quarter into its fall. Its 60 to 90% transition is 0.3 of a quarter.
foreach phase {0 1 2 3} {
  set start [expr {$phase * $ramp}]
  set rise [expr {$start + 0.75 * $ramp}]
  set fall [expr {$start + 2.25 * $ramp}]
  create_clock -name PC$phase -period $period -waveform [list $rise $fall] [get_ports PC$phase]
  set_clock_transition [expr {0.3 * $ramp}] [get_clocks PC$phase]
}

# inputs change only while PC0 is low; outputs are read while PC3 holds
set_input_delay [expr {3 * $ramp}] -clock PC0 [get_ports {a b}]
set_input_transition 0.2 [get_ports {a b}]
set_output_delay -max 0 -clock PC3 [get_ports {z z_n}]
set_load 0.01 [get_ports {z z_n}]

foreach stage {s0 s1 s2 s3} {
  puts "stage $stage"
  report_edges -from [get_pins $stage/PC]
  report_edges -to [get_pins $stage/A]
}
report_checks -path_delay max -group_path_count 8 -format end
report_checks -path_delay min -group_path_count 8 -format end
report_worst_slack -max
report_worst_slack -min
