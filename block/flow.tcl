# Central block: rows of kahv cells, PC0 to PC3 on Metal3 straps, signals routed by the router.
#   openroad -exit block/flow.tcl   (FLOW_HOME in the environment; BLOCK_OUT overrides build/block)

set start [clock milliseconds]
set root [file normalize [file dirname [info script]]/..]
set out [expr {[info exists ::env(BLOCK_OUT)] ? $::env(BLOCK_OUT) : "$root/build/block"}]
file mkdir $out

# views
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef $root/lef/kahv_site.lef
foreach lef [lsort [glob $root/lef/kahv_*.lef]] {
  if {[file tail $lef] ne "kahv_site.lef"} {
    read_lef $lef
  }
}
read_liberty $root/lib/kahv_typ_3p30V_25C.lib
read_liberty $root/lib/kahv_pc_typ_3p30V_25C.lib
read_verilog $root/block/central.v
link_design central

# OpenSTA ignores clear arcs unless told otherwise
sta::set_preset_clr_arcs_enabled 1

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDefUnits]
proc dbu {um} {
  return [expr {round($um * $::dbu)}]
}

# floorplan
# The left margin holds the PC spines, and the margins above and below hold the signal pins.
set row_height 5.04
set rows 3
set core_x 7.68
set core_y 5.04
set core_width 23.04
set die_width 34.56
set core_top [expr {$core_y + $rows * $row_height}]
set die_height [expr {$core_top + 5.04}]
initialize_floorplan -site kahv_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] $core_top]

make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

# power-clock nets
# They are special supply nets, so the placers and routers leave them to the straps drawn here.
set phases {0 1 2 3}
foreach phase $phases {
  set net [$block findNet PC$phase]
  $net setSpecial
  $net setSigType POWER
}

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground

# taps, one per row in the middle
set tap_master [[ord::get_db] findMaster kahv_tap]
set tap_x [expr {$core_x + 11.52}]
set index 0
foreach row [$block getRows] {
  set tap [odb::dbInst_create $block $tap_master tap_$index]
  $tap setOrient [$row getOrient]
  $tap setLocation [dbu $tap_x] [lindex [$row getOrigin] 1]
  $tap setPlacementStatus LOCKED
  incr index
}
global_connect

# power-clock straps and spines
set metal2 [$tech findLayer Metal2]
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set via2_cut [$tech findLayer Via2]
set via3_cut [$tech findLayer Via3]
set strap_width 0.21
set spine_width 0.30

# Own vias: the Metal2 pad is exactly as wide as the cells' 0.2 um PC bar, so it leaves no step beside it.
set via2 [odb::dbVia_create $block pc_via2]
odb::dbBox_create $via2 $metal2 [dbu -0.1] [dbu -0.145] [dbu 0.1] [dbu 0.145]
odb::dbBox_create $via2 $via2_cut [dbu -0.095] [dbu -0.095] [dbu 0.095] [dbu 0.095]
odb::dbBox_create $via2 $metal3 [dbu -0.145] [dbu -0.105] [dbu 0.145] [dbu 0.105]
set via3 [odb::dbVia_create $block pc_via3]
odb::dbBox_create $via3 $metal3 [dbu -0.145] [dbu -0.105] [dbu 0.145] [dbu 0.105]
odb::dbBox_create $via3 $via3_cut [dbu -0.095] [dbu -0.095] [dbu 0.095] [dbu 0.095]
odb::dbBox_create $via3 $metal4 [dbu -0.15] [dbu -0.145] [dbu 0.15] [dbu 0.145]

proc strap_y {row_y phase} {
  return [expr {$row_y + 1.26 + 0.84 * $phase}]
}

set row_ys {}
foreach row [$block getRows] {
  lappend row_ys [expr {[lindex [$row getOrigin] 1] / double($dbu)}]
}
set row_ys [lsort -real $row_ys]
set strap_end [expr {$core_x + $core_width}]

foreach phase $phases {
  set net [$block findNet PC$phase]
  set wire [odb::dbSWire_create $net ROUTED]
  set spine_x [expr {1.68 + 1.44 * $phase}]
  set low [strap_y [lindex $row_ys 0] $phase]
  set high [strap_y [lindex $row_ys end] $phase]
  odb::dbSBox_create $wire $metal4 [dbu [expr {$spine_x - $spine_width / 2}]] [dbu [expr {$low - 0.145}]] \
    [dbu [expr {$spine_x + $spine_width / 2}]] [dbu [expr {$high + 0.145}]] STRIPE
  foreach row_y $row_ys {
    set y [strap_y $row_y $phase]
    odb::dbSBox_create $wire $metal3 0 [dbu [expr {$y - $strap_width / 2}]] \
      [dbu $strap_end] [dbu [expr {$y + $strap_width / 2}]] STRIPE
    odb::dbSBox_create $wire $via3 [dbu $spine_x] [dbu $y] STRIPE
  }

  # block pin on the lowest strap at the left edge
  set bterm [$block findBTerm PC$phase]
  set pin [odb::dbBPin_create $bterm]
  odb::dbBox_create $pin $metal3 0 [dbu [expr {$low - $strap_width / 2}]] [dbu 0.42] [dbu [expr {$low + $strap_width / 2}]]
  $pin setPlacementStatus FIRM
}

# supply grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid rails -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid rails -layer Metal4 -width 0.60 -spacing 1.32 -pitch 11.52 -offset 5.52 -extend_to_boundary
add_pdn_connect -grid rails -layers {Metal1 Metal4}
pdngen

# signal pins above and below
place_pins -hor_layers Metal3 -ver_layers Metal2 \
  -exclude left:* -exclude right:* -exclude bottom:0-[expr {$core_x}] -exclude top:0-[expr {$core_x}]

# placement
global_placement -density 0.6
detailed_placement
check_placement -verbose

# one Via2 per PC bar, on the strap of its own net
set via_count 0
foreach inst [$block getInsts] {
  set iterm [$inst findITerm PC]
  if {$iterm eq "NULL" || $iterm eq ""} {
    continue
  }
  set net [$iterm getNet]
  set phase [string range [$net getName] 2 end]
  set bar [$iterm getBBox]
  set x [expr {([$bar xMin] + [$bar xMax]) / 2}]
  set row_y [expr {[lindex [$inst getLocation] 1] / double($dbu)}]
  set y [dbu [strap_y $row_y $phase]]
  if {$y - [dbu 0.145] < [$bar yMin] || $y + [dbu 0.145] > [$bar yMax]} {
    error "[$inst getName]: the strap of [$net getName] misses its PC bar"
  }
  set wire [lindex [$net getSWires] 0]
  odb::dbSBox_create $wire $via2 $x $y STRIPE
  incr via_count
}
puts "power-clock vias: $via_count"

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $out/route_drc.rpt

# fill
filler_placement kahv_fill_1
global_connect
check_placement

write_db $out/central.odb
write_def $out/central.def

# figures
set signal_nets {}
foreach net [$block getNets] {
  if {![$net isSpecial]} {
    lappend signal_nets [$net getName]
  }
}
report_wire_length -net $signal_nets -detailed_route -file $out/wire_length.csv
set length 0
set table [open $out/wire_length.csv]
foreach line [lrange [split [read $table] "\n"] 1 end] {
  if {[llength $line] >= 3} {
    set length [expr {$length + [lindex $line 2]}]
  }
}
close $table
set violations 0
set markers [$block findMarkerCategory DRC]
if {$markers ne "NULL" && $markers ne ""} {
  set violations [$markers getMarkerCount]
}
puts [format "wall time: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
puts [format "wire length: %.2f um" $length]
puts "router violations: $violations"
if {$violations} {
  exit 1
}
