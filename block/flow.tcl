# Central block: kahv stages in a column on PC0 to PC3 Metal3 straps, dual-rail nets drawn as combs, the rest routed.
#   openroad -exit block/flow.tcl   (FLOW_HOME in the environment; BLOCK_OUT overrides build/block, TRIMS the trims)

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
# The left margin holds the PC spines, and the margins above and below hold the signal pins. Each stage of the
# pipeline gets a row of its own.
set row_height 5.04
set rows 4
set core_x 7.68
set core_y 5.04
set core_width 23.04
set die_width 34.56
set core_top [expr {$core_y + $rows * $row_height}]
set die_height [expr {$core_top + 5.04}]
initialize_floorplan -site kahv_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] $core_top]

set track_offset 0.24
set track_pitch_x 0.48
set track_pitch_y 0.42
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $track_offset -x_pitch $track_pitch_x -y_offset 0 -y_pitch $track_pitch_y
}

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

# instance geometry, in DBU
proc half_size {via layer} {
  foreach shape [$via getBoxes] {
    if {[[$shape getTechLayer] getName] eq $layer} {
      return [list [expr {([$shape xMax] - [$shape xMin]) / 2}] [expr {([$shape yMax] - [$shape yMin]) / 2}]]
    }
  }
}

set track_x [dbu $track_offset]
set pitch_x [dbu $track_pitch_x]
set pitch_y [dbu $track_pitch_y]
set grid [$tech getManufacturingGrid]
lassign [half_size [$tech findVia Via1_YY] Metal1] landing_x landing_y

proc to_block {inst box} {
  lassign $box x0 y0 x1 y1
  set width [[$inst getMaster] getWidth]
  set height [[$inst getMaster] getHeight]
  lassign [$inst getLocation] x y
  switch [$inst getOrient] {
    R0 { return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]] }
    MY { return [list [expr {$x + $width - $x1}] [expr {$y + $y0}] [expr {$x + $width - $x0}] [expr {$y + $y1}]] }
    MX { return [list [expr {$x + $x0}] [expr {$y + $height - $y1}] [expr {$x + $x1}] [expr {$y + $height - $y0}]] }
    R180 {
      return [list [expr {$x + $width - $x1}] [expr {$y + $height - $y1}] [expr {$x + $width - $x0}] \
        [expr {$y + $height - $y0}]]
    }
  }
  error "[$inst getName]: orientation [$inst getOrient] is not handled"
}

proc box_of {shape} {
  return [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
}

proc pin_boxes {iterm layer} {
  set boxes {}
  foreach mpin [[$iterm getMTerm] getMPins] {
    foreach shape [$mpin getGeometry] {
      if {[[$shape getTechLayer] getName] eq $layer} {
        lappend boxes [to_block [$iterm getInst] [box_of $shape]]
      }
    }
  }
  return $boxes
}

proc centre_x {inst} {
  set box [$inst getBBox]
  return [expr {([$box xMin] + [$box xMax]) / 2.0}]
}

proc pin_centre_x {inst pin} {
  set sum 0.0
  set area 0.0
  foreach box [pin_boxes [$inst findITerm $pin] Metal1] {
    lassign $box x0 y0 x1 y1
    set part [expr {double($x1 - $x0) * ($y1 - $y0)}]
    set sum [expr {$sum + $part * ($x0 + $x1) / 2}]
    set area [expr {$area + $part}]
  }
  return [expr {$sum / $area}]
}

# -1 when the pin lies left of its instance's centre, 1 when right
proc pin_side {inst pin} {
  return [expr {[pin_centre_x $inst $pin] < [centre_x $inst] ? -1 : 1}]
}

proc sorted_rows {} {
  global block
  set found {}
  foreach row [$block getRows] {
    lappend found [list [lindex [$row getOrigin] 1] $row]
  }
  return [lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}]
}

# The orientation of a FIRM instance cannot change, so it is released first.
proc put {inst x row mirrored} {
  set orient [$row getOrient]
  if {$mirrored} {
    set orient [dict get {R0 MY MX R180} $orient]
  }
  $inst setPlacementStatus PLACED
  $inst setOrient $orient
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
}

proc on_site {x} {
  global core_x site
  set origin [dbu $core_x]
  return [expr {$origin + int(floor(double($x - $origin) / $site)) * $site}]
}

proc loads {iterm} {
  set found {}
  foreach load [[$iterm getNet] getITerms] {
    if {[$load isInputSignal]} {
      lappend found $load
    }
  }
  return $found
}

# Via1 landings on a pin: {x low high} for each Metal2 track where the via's Metal1 pad fits inside the pin, low
# and high bounding the via's centre
proc landings {iterm} {
  global track_x pitch_x landing_x landing_y grid
  set boxes [pin_boxes $iterm Metal1]
  set left [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
  set right [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
  set found {}
  set x [expr {$track_x + int(ceil(double($left - $track_x) / $pitch_x)) * $pitch_x}]
  for {} {$x <= $right} {incr x $pitch_x} {
    # The pad is cut into slabs at the pin's edges, and every slab must be covered over the same span.
    set pad_left [expr {$x - $landing_x}]
    set pad_right [expr {$x + $landing_x}]
    set edges [list $pad_left $pad_right]
    foreach box $boxes {
      foreach edge [list [lindex $box 0] [lindex $box 2]] {
        if {$edge > $pad_left && $edge < $pad_right} {
          lappend edges $edge
        }
      }
    }
    set edges [lsort -integer -unique $edges]
    set spans {{-1000000000 1000000000}}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
      set covered {}
      foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 <= $a && $x1 >= $b} {
          lappend covered [list $y0 $y1]
        }
      }
      set spans [intersect_spans $spans [merge_spans $covered]]
    }
    foreach span $spans {
      lassign $span low high
      set low [expr {int(ceil(double($low + $landing_y) / $grid)) * $grid}]
      set high [expr {int(floor(double($high - $landing_y) / $grid)) * $grid}]
      if {$low <= $high} {
        lappend found [list $x $low $high]
      }
    }
  }
  return $found
}

proc merge_spans {spans} {
  set merged {}
  foreach span [lsort -integer -index 0 $spans] {
    lassign $span low high
    if {[llength $merged] && $low <= [lindex $merged end 1]} {
      lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
    } else {
      lappend merged [list $low $high]
    }
  }
  return $merged
}

proc intersect_spans {first second} {
  set found {}
  foreach a $first {
    foreach b $second {
      set low [expr {max([lindex $a 0], [lindex $b 0])}]
      set high [expr {min([lindex $a 1], [lindex $b 1])}]
      if {$low < $high} {
        lappend found [list $low $high]
      }
    }
  }
  return $found
}

proc subtract_spans {spans cuts} {
  foreach cut $cuts {
    lassign $cut a b
    set rest {}
    foreach span $spans {
      lassign $span low high
      if {$b <= $low || $a >= $high} {
        lappend rest $span
        continue
      }
      if {$a > $low} {
        lappend rest [list $low $a]
      }
      if {$b < $high} {
        lappend rest [list $b $high]
      }
    }
    set spans $rest
  }
  return $spans
}

# Pipeline column: one stage a row, each turned so that its inputs lie on the side of its driver's outputs, and
# the readers beside the last stage, mirrored about it. The column starts at left with a reader, and the other
# stages are centred on the last one, or half a site left of its axis when their widths differ by an odd number
# of sites.
proc place_column {stages left} {
  global block
  set rows [sorted_rows]
  set last [$block findInst [lindex $stages end]]
  set readers {}
  set reach 0
  foreach pin {Y Y_N} {
    foreach load [loads [$last findITerm $pin]] {
      lappend readers $pin $load
      set reach [expr {max($reach, [[[$load getInst] getMaster] getWidth])}]
    }
  }
  set axis [expr {$left + $reach + [[$last getMaster] getWidth] / 2}]

  set driver ""
  foreach name $stages row [lrange $rows 0 [llength $stages]-1] {
    set inst [$block findInst $name]
    set x [on_site [expr {$axis - [[$inst getMaster] getWidth] / 2}]]
    put $inst $x $row 0
    if {$driver ne "" && [pin_side $driver Y] != [pin_side $inst A]} {
      put $inst $x $row 1
    }
    set driver $inst
  }

  set row [lindex $rows [llength $stages]-1]
  set box [$last getBBox]
  foreach {pin load} $readers {
    set inst [$load getInst]
    set input [[$load getMTerm] getName]
    set x [expr {[pin_side $last $pin] > 0 ? [$box xMax] : [$box xMin] - [[$inst getMaster] getWidth]}]
    put $inst $x $row 0
    set plain [expr {abs([pin_centre_x $inst $input] - $axis)}]
    put $inst $x $row 1
    if {abs([pin_centre_x $inst $input] - $axis) > $plain} {
      put $inst $x $row 0
    }
  }
}

set site [[[lindex [$block getRows] 0] getSite] getWidth]
place_column {s0 s1 s2 s3} [dbu $core_x]

# supply grid
# A pair of stripes is centred on the inverting stages, so that both nets of a pair pass the stripes alike.
set stripe_width 0.60
set stripe_spacing 1.32
set stripe_pitch 11.52
set middle [expr {[centre_x [$block findInst s1]] / $dbu}]
set stripe_offset [expr {fmod($middle - ($stripe_width + $stripe_spacing) / 2 - $core_x, $stripe_pitch)}]
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid rails -layer Metal1 -width 0.30 -followpins
add_pdn_stripe -grid rails -layer Metal4 -width $stripe_width -spacing $stripe_spacing -pitch $stripe_pitch \
  -offset $stripe_offset -extend_to_boundary
add_pdn_connect -grid rails -layers {Metal1 Metal4}
pdngen

# signal pins above and below
place_pins -hor_layers Metal3 -ver_layers Metal2 \
  -exclude left:* -exclude right:* -exclude bottom:0-[expr {$core_x}] -exclude top:0-[expr {$core_x}]

# the other cells in the first row, right of its tap
set x [expr {[dbu $tap_x] + [$tap_master getWidth]}]
set row [lindex [sorted_rows] 0]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] in {NONE UNPLACED}} {
    put $inst $x $row 0
    incr x [[$inst getMaster] getWidth]
  }
}

# each signal pin moved in line with the pin it serves, inputs below and outputs above
foreach bterm [$block getBTerms] {
  set net [$bterm getNet]
  if {[$net isSpecial]} {
    continue
  }
  set x [lindex [landings [lindex [$net getITerms] 0]] 0 0]
  set y [expr {[$bterm getIoType] eq "INPUT" ? 0 : $die_height}]
  place_pin -pin_name [$bterm getName] -layer Metal2 -location [list [expr {$x / double($dbu)}] $y] \
    -pin_size {0.2 0.72} -force_to_die_boundary
}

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

# comb routes
# A comb is a Metal2 tooth from each pin of a net to a Metal3 spine, or a single Metal2 run when every pin lands
# on the same track: {cost teeth spine stubs}, each tooth {x pin_y spine_y via} with via 1 for a Via2 onto the
# spine, 2 where another tooth has already put one there and 0 for a Via1 at the far end.
set spacing [[$tech findLayer Metal2] getSpacing]
lassign [half_size [$tech findVia Via2_YX] Metal2] tooth_x pad_y
lassign [half_size [$tech findVia Via2_YX] Metal3] spine_pad
set wire_half [expr {[[$tech findLayer Metal3] getWidth] / 2}]
set min_tooth $pitch_y
set bin 2000

proc add_obstacle {layer box net} {
  global obstacles bin
  lassign $box x0 y0 x1 y1
  for {set index [expr {$x0 / $bin}]} {$index <= $x1 / $bin} {incr index} {
    dict update obstacles $layer bins {
      dict lappend bins $index [list $box $net]
    }
  }
}

proc via_boxes {via x y} {
  set found {}
  foreach shape [$via getBoxes] {
    lassign [box_of $shape] x0 y0 x1 y1
    lappend found [[$shape getTechLayer] getName] \
      [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
  }
  return $found
}

# every Metal2 and Metal3 shape placed so far, with its net
proc collect_obstacles {} {
  global block obstacles
  set obstacles [dict create Metal2 {} Metal3 {}]
  foreach inst [$block getInsts] {
    foreach shape [[$inst getMaster] getObstructions] {
      set layer [[$shape getTechLayer] getName]
      if {[dict exists $obstacles $layer]} {
        add_obstacle $layer [to_block $inst [box_of $shape]] ""
      }
    }
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      set name [expr {$net in {"" NULL} ? "" : [$net getName]}]
      foreach layer {Metal2 Metal3} {
        foreach box [pin_boxes $iterm $layer] {
          add_obstacle $layer $box $name
        }
      }
    }
  }
  foreach net [$block getNets] {
    foreach wire [$net getSWires] {
      foreach shape [$wire getWires] {
        if {[$shape isVia]} {
          set via [$shape getBlockVia]
          if {$via in {"" NULL}} {
            set via [$shape getTechVia]
          }
          lassign [$shape getViaXY] x y
          set boxes [via_boxes $via $x $y]
        } else {
          set boxes [list [[$shape getTechLayer] getName] [box_of $shape]]
        }
        foreach {layer box} $boxes {
          if {[dict exists $obstacles $layer]} {
            add_obstacle $layer $box [$net getName]
          }
        }
      }
    }
  }
  foreach bterm [$block getBTerms] {
    foreach bpin [$bterm getBPins] {
      foreach shape [$bpin getBoxes] {
        set layer [[$shape getTechLayer] getName]
        if {[dict exists $obstacles $layer]} {
          add_obstacle $layer [box_of $shape] [[$bterm getNet] getName]
        }
      }
    }
  }
}

# whether a box keeps the minimum spacing to every shape of another net on its layer
proc clear {layer box net} {
  global obstacles spacing bin
  lassign $box x0 y0 x1 y1
  set bins [dict get $obstacles $layer]
  set near {}
  for {set index [expr {($x0 - $spacing) / $bin}]} {$index <= ($x1 + $spacing) / $bin} {incr index} {
    if {[dict exists $bins $index]} {
      lappend near {*}[dict get $bins $index]
    }
  }
  foreach entry $near {
    lassign $entry other owner
    if {$owner eq $net && $net ne ""} {
      continue
    }
    lassign $other a0 b0 a1 b1
    set dx [expr {max($a0 - $x1, $x0 - $a1)}]
    set dy [expr {max($b0 - $y1, $y0 - $b1)}]
    if {$dx >= $spacing || $dy >= $spacing || ($dx > 0 && $dy > 0 && hypot($dx, $dy) >= $spacing)} {
      continue
    }
    return 0
  }
  return 1
}

proc tooth_box {x from to} {
  global tooth_x pad_y
  return [list [expr {$x - $tooth_x}] [expr {min($from, $to) - $pad_y}] [expr {$x + $tooth_x}] \
    [expr {max($from, $to) + $pad_y}]]
}

proc run_box {from to y} {
  global spine_pad wire_half
  return [list [expr {min($from, $to) - $spine_pad}] [expr {$y - $wire_half}] [expr {max($from, $to) + $spine_pad}] \
    [expr {$y + $wire_half}]]
}

# length along which a box runs on the next track to a pair wire
proc beside {layer box} {
  global pair_wires pitch_x pitch_y
  if {![dict exists $pair_wires $layer]} {
    return 0
  }
  lassign $box x0 y0 x1 y1
  set total 0
  foreach wire [dict get $pair_wires $layer] {
    lassign $wire a0 b0 a1 b1
    if {$layer eq "Metal2"} {
      set across [expr {abs(($a0 + $a1) - ($x0 + $x1)) / 2}]
      set along [expr {min($b1, $y1) - max($b0, $y0)}]
      set pitch $pitch_x
    } else {
      set across [expr {abs(($b0 + $b1) - ($y0 + $y1)) / 2}]
      set along [expr {min($a1, $x1) - max($a0, $x0)}]
      set pitch $pitch_y
    }
    if {$across > 0 && $across < 1.5 * $pitch && $along > 0} {
      incr total $along
    }
  }
  return $total
}

proc clamp {value low high} {
  return [expr {min(max($value, $low), $high)}]
}

# where a tooth from a spine at y meets a landing, at least the shortest tooth away
proc tooth_end {y low high} {
  global min_tooth
  set end [clamp $y $low $high]
  if {abs($end - $y) >= $min_tooth} {
    return $end
  }
  foreach end [list [expr {$y - $min_tooth}] [expr {$y + $min_tooth}]] {
    if {$end >= $low && $end <= $high} {
      return $end
    }
  }
  return ""
}

# A comb through one landing of each pin, or "" when it breaks a spacing. Its cost is its length, plus weight
# times the length it runs beside a pair wire.
proc comb {net choice spine_y weight} {
  global min_tooth
  set xs [lsort -integer -unique [lmap landing $choice {lindex $landing 0}]]
  if {[llength $xs] == 1} {
    set x [lindex $xs 0]
    set ys [lmap landing $choice {clamp $spine_y [lindex $landing 1] [lindex $landing 2]}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set box [tooth_box $x $low $high]
    if {$high - $low < $min_tooth || ![clear Metal2 $box $net]} {
      return ""
    }
    return [list [expr {$high - $low + $weight * [beside Metal2 $box]}] [list [list $x $low $high 0]] {} {}]
  }
  set cost 0
  set teeth {}
  set joined {}
  foreach landing $choice {
    lassign $landing x low high
    set y [tooth_end $spine_y $low $high]
    if {$y eq ""} {
      return ""
    }
    set box [tooth_box $x $y $spine_y]
    if {![clear Metal2 $box $net]} {
      return ""
    }
    lappend teeth [list $x $y $spine_y [expr {$x in $joined ? 2 : 1}]]
    lappend joined $x
    incr cost [expr {abs($y - $spine_y) + $weight * [beside Metal2 $box]}]
  }
  set left [lindex $xs 0]
  set right [lindex $xs end]
  set box [run_box $left $right $spine_y]
  if {![clear Metal3 $box $net]} {
    return ""
  }
  incr cost [expr {$right - $left + $weight * [beside Metal3 $box]}]
  return [list $cost $teeth [list $left $right $spine_y] {}]
}

# every way of picking one landing per pin
proc choices {pins} {
  if {![llength $pins]} {
    return {{}}
  }
  set found {}
  foreach rest [choices [lrange $pins 1 end]] {
    foreach landing [lindex $pins 0] {
      lappend found [concat [list $landing] $rest]
    }
  }
  return $found
}

proc best_comb {net pins spine_y weight} {
  set best ""
  foreach choice [choices $pins] {
    set route [comb $net $choice $spine_y $weight]
    if {$route ne "" && ($best eq "" || [lindex $route 0] < [lindex $best 0])} {
      set best $route
    }
  }
  return $best
}

proc add_route {net route {pair 0}} {
  global pair_wires
  lassign $route cost teeth spine stubs
  set boxes {}
  foreach tooth $teeth {
    lappend boxes Metal2 [tooth_box {*}[lrange $tooth 0 2]]
  }
  if {[llength $spine]} {
    lappend boxes Metal3 [run_box {*}$spine]
  }
  foreach stub $stubs {
    lappend boxes Metal3 [run_box {*}[lrange $stub 0 2]]
  }
  foreach {layer box} $boxes {
    add_obstacle $layer $box $net
    if {$pair} {
      dict lappend pair_wires $layer $box
    }
  }
}

proc write_route {net route} {
  global tech pad_y tooth_x spacing
  lassign $route cost teeth spine stubs
  set metal1 [$tech findLayer Metal1]
  set metal2 [$tech findLayer Metal2]
  set metal3 [$tech findLayer Metal3]
  set via1 [$tech findVia Via1_YY]
  set via2 [$tech findVia Via2_YX]
  set encoder [odb::dbWireEncoder]
  $encoder begin [odb::dbWire_create $net]
  set pads {}
  foreach tooth $teeth {
    lassign $tooth x from to via
    $encoder newPath $metal1 FIXED
    $encoder addPoint $x $from
    $encoder addTechVia $via1
    $encoder addPoint $x $to
    if {$via == 1} {
      $encoder addTechVia $via2
      dict lappend pads $x $to
    } elseif {$via == 0} {
      $encoder addTechVia $via1
    }
  }
  if {[llength $spine]} {
    lassign $spine left right y
    $encoder newPath $metal3 FIXED
    $encoder addPoint $left $y
    $encoder addPoint $right $y
  }
  foreach stub $stubs {
    lassign $stub from to y via
    if {$via} {
      $encoder newPath $metal2 FIXED
      $encoder addPoint $from $y
      $encoder addTechVia $via2
      dict lappend pads $from $y
    } else {
      $encoder newPath $metal3 FIXED
      $encoder addPoint $from $y
    }
    $encoder addPoint $to $y
  }

  # Two Via2 pads on a tooth, closer than a spacing, leave a notch in the Metal2 between them, so it is filled.
  dict for {x ys} $pads {
    set ys [lsort -integer -unique $ys]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
      if {$high - $low > 2 * $pad_y && $high - $low < 2 * $pad_y + $spacing} {
        $encoder newPath $metal2 FIXED
        $encoder addPoint $x $low
        $encoder addRect -$tooth_x 0 $tooth_x [expr {$high - $low}]
      }
    }
  }
  $encoder end
}

proc strap_gap {y} {
  global strap_ys
  return [tcl::mathfunc::min {*}[lmap strap $strap_ys {expr {abs($y - $strap)}}]]
}

# Both nets of each power-clocked output pair, as combs on a shared spine track. Quiet tracks, two pitches or
# more from every strap, are taken before the straps' neighbours, because the straps couple strongly.
proc route_pairs {} {
  global block phases pair_routes pair_partners pair_clocks pair_wires strap_ys clock_straps pitch_y
  foreach name {pair_routes pair_partners pair_clocks pair_wires strap_ys clock_straps} {
    set $name {}
  }
  foreach phase $phases {
    foreach shape [[lindex [[$block findNet PC$phase] getSWires] 0] getWires] {
      if {![$shape isVia] && [[$shape getTechLayer] getName] eq "Metal3"} {
        set y [expr {([$shape yMin] + [$shape yMax]) / 2}]
        lappend strap_ys $y
        dict lappend clock_straps PC$phase $y
      }
    }
  }
  collect_obstacles

  foreach inst [$block getInsts] {
    set clock [$inst findITerm PC]
    if {$clock in {"" NULL}} {
      continue
    }
    set nets {}
    set pins {}
    foreach pin {Y Y_N} {
      set iterm [$inst findITerm $pin]
      lappend nets [[$iterm getNet] getName]
      lappend pins [lmap term [concat [list $iterm] [loads $iterm]] {landings $term}]
    }
    set ys [concat {*}[lmap landing [concat {*}[concat {*}$pins]] {lrange $landing 1 2}]]
    set low [expr {(int(floor(double([tcl::mathfunc::min {*}$ys]) / $pitch_y)) - 2) * $pitch_y}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 2 * $pitch_y}]
    set best ""
    for {set y $low} {$y <= $high} {incr y $pitch_y} {
      set routes {}
      foreach net $nets terminals $pins {
        set route [best_comb $net $terminals $y 0]
        if {$route eq ""} {
          break
        }
        lappend routes $route
      }
      if {[llength $routes] != 2} {
        continue
      }
      set noisy 0
      foreach strap $strap_ys {
        if {abs($y - $strap) < 2 * $pitch_y} {
          incr noisy
        }
      }
      set cost [expr {$noisy * 1000000 + [lindex $routes 0 0] + [lindex $routes 1 0]}]
      if {$best eq "" || $cost < [lindex $best 0]} {
        set best [list $cost $y $routes]
      }
    }
    if {$best eq ""} {
      error "[$inst getName]: no pair route found"
    }
    lassign $best cost y routes
    lassign $nets first second
    dict set pair_partners $first $second
    dict set pair_partners $second $first
    foreach net $nets route $routes {
      add_route $net $route 1
      dict set pair_routes $net $route
      dict set pair_clocks $net [[$clock getNet] getName]
      puts [format "pair route %s: spine at %.2f um, %.2f um long" $net [expr {$y / 1000.0}] \
        [expr {[lindex $route 0] / 1000.0}]]
    }
  }
}

# The nets into the power-clocked inputs that no pair route has taken, each a comb of its own that keeps off the
# tracks next to the pair wires where it can. The nets are routed in every order, and the cheapest is kept.
proc route_inputs {} {
  global block obstacles pair_routes best_order
  set nets {}
  foreach inst [$block getInsts] {
    if {[$inst findITerm PC] in {"" NULL}} {
      continue
    }
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if {[$iterm isInputSignal] && $net ni {"" NULL} && ![$net isSpecial] && ![dict exists $pair_routes [$net getName]]
          && $net ni $nets} {
        lappend nets $net
      }
    }
  }
  set start $obstacles
  set best_order ""
  order_inputs $nets 0 {}
  set obstacles $start
  if {$best_order eq ""} {
    error "no order of the input nets routes them all"
  }
  foreach {net route} [lindex $best_order 1] {
    add_route [$net getName] $route
    write_route $net $route
  }
}

proc best_input_comb {net} {
  global pitch_y
  set pins [lmap term [$net getITerms] {landings $term}]
  set ys [concat {*}[lmap landing [concat {*}$pins] {lrange $landing 1 2}]]
  set low [expr {(int(floor(double([tcl::mathfunc::min {*}$ys]) / $pitch_y)) - 4) * $pitch_y}]
  set high [expr {[tcl::mathfunc::max {*}$ys] + 4 * $pitch_y}]
  set best ""
  for {set y $low} {$y <= $high} {incr y $pitch_y} {
    set route [best_comb [$net getName] $pins $y 20]
    if {$route ne "" && ($best eq "" || [lindex $route 0] < [lindex $best 0])} {
      set best $route
    }
  }
  return $best
}

# depth first over the orders, leaving any that already costs more than the best so far
proc order_inputs {nets total routes} {
  global obstacles best_order
  if {![llength $nets]} {
    if {$best_order eq "" || $total < [lindex $best_order 0]} {
      set best_order [list $total $routes]
    }
    return
  }
  set start $obstacles
  foreach net $nets {
    set obstacles $start
    set route [best_input_comb $net]
    if {$route eq ""} {
      continue
    }
    set cost [expr {$total + [lindex $route 0]}]
    if {$best_order ne "" && $cost >= [lindex $best_order 0]} {
      continue
    }
    add_route [$net getName] $route
    order_inputs [lsearch -all -inline -not -exact $nets $net] $cost [concat $routes [list $net $route]]
  }
  set obstacles $start
}

# Trim stubs on Metal3, each from a pair net outwards: quiet stubs lengthen the spine along its own track,
# ground stubs leave a tooth on the track farthest from the straps, clock stubs on a track next to a strap of the
# pair's own clock and anti stubs next to one of the clock half a period away.
proc add_trims {trims} {
  global pair_routes pair_wires
  foreach {name kind length} $trims {
    set route [dict get $pair_routes $name]
    set stub [find_stub $name $route $kind [dbu $length]]
    if {$stub eq ""} {
      error "$name: no room for a $length um $kind trim"
    }
    lassign $stub from to y via
    set box [run_box $from $to $y]
    add_obstacle Metal3 $box $name
    dict lappend pair_wires Metal3 $box
    lset route 3 [concat [lindex $route 3] [list $stub]]
    dict set pair_routes $name $route
    puts [format "trim %s: %s stub from %.2f to %.2f um at %.2f um" $name $kind [expr {$from / 1000.0}] \
      [expr {$to / 1000.0}] [expr {$y / 1000.0}]]
  }
}

proc route_centre {route} {
  lassign $route cost teeth spine
  if {[llength $spine]} {
    return [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}]
  }
  return [lindex $teeth 0 0]
}

proc find_stub {name route kind length} {
  global tech pair_routes pair_partners pair_clocks clock_straps min_tooth pitch_y spine_pad wire_half phases
  set partner [dict get $pair_routes [dict get $pair_partners $name]]
  set outward [expr {[route_centre $route] >= [route_centre $partner] ? 1 : -1}]
  lassign $route cost teeth spine

  # anchors {x y via directions}, best first
  set anchors {}
  set both [list $outward [expr {-$outward}]]
  if {$kind eq "quiet"} {
    # a route of one straight tooth has no spine to lengthen
    if {[llength $spine]} {
      lassign $spine left right y
      set anchors [list [list $left $y 0 -1] [list $right $y 0 1]]
      if {$outward > 0} {
        set anchors [lreverse $anchors]
      }
    }
  } else {
    set tracks {}
    foreach tooth $teeth {
      lassign $tooth x from to
      set low [expr {int(ceil(double(min($from, $to) + $min_tooth) / $pitch_y)) * $pitch_y}]
      for {set y $low} {$y <= max($from, $to) - $min_tooth} {incr y $pitch_y} {
        lappend tracks [list $x $y]
      }
    }
    if {$kind eq "ground"} {
      set tracks [lmap track $tracks {list [strap_gap [lindex $track 1]] {*}$track}]
      set anchors [lmap track [lsort -integer -decreasing -index 0 $tracks] {list {*}[lrange $track 1 2] 1 $both}]
    } else {
      set clock [dict get $pair_clocks $name]
      if {$kind eq "anti"} {
        set phase [string range $clock 2 end]
        set clock PC[expr {($phase + [llength $phases] / 2) % [llength $phases]}]
      }
      foreach track $tracks {
        foreach strap [dict get $clock_straps $clock] {
          if {abs([lindex $track 1] - $strap) == $pitch_y} {
            lappend anchors [list {*}$track 1 $both]
          }
        }
      }
    }
  }

  # A stub that starts on a Via2 must be long enough for the Metal3 minimum area.
  set shortest [expr {[[$tech findLayer Metal3] getArea] * 1e6 / (2 * $wire_half) - $spine_pad - $wire_half}]
  if {$kind ne "quiet" && $length < $shortest} {
    error "$name: a $kind trim must be [expr {$shortest / 1000.0}] um or longer"
  }
  foreach anchor $anchors {
    lassign $anchor x y via directions
    foreach direction $directions {
      set to [expr {$x + $direction * $length}]
      if {[clear Metal3 [run_box $x $to $y] $name]} {
        return [list $x $to $y $via]
      }
    }
  }
  return ""
}

# Keep-outs on the tracks either side of every pair wire, so that the router runs no other net alongside one.
# A keep-out leaves a gap wherever another net's pin can take a via on its track.
proc add_keepouts {} {
  global block tech pair_routes keepouts pitch_x pitch_y pad_y spacing
  set keepouts {}
  set metal2 [$tech findLayer Metal2]
  set metal3 [$tech findLayer Metal3]
  set half [expr {[$metal2 getWidth] / 2}]
  set gaps {}
  foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if {$net in {"" NULL} || [$net isSpecial] || [dict exists $pair_routes [$net getName]]} {
        continue
      }
      foreach landing [landings $iterm] {
        lassign $landing x low high
        dict lappend gaps $x [list [expr {$low - $pad_y - $spacing}] [expr {$high + $pad_y + $spacing}]]
      }
    }
  }
  dict for {net route} $pair_routes {
    lassign $route cost teeth spine stubs
    foreach tooth $teeth {
      lassign $tooth x from to
      foreach track [list [expr {$x - $pitch_x}] [expr {$x + $pitch_x}]] {
        set spans [list [list [expr {min($from, $to) - $pad_y}] [expr {max($from, $to) + $pad_y}]]]
        if {[dict exists $gaps $track]} {
          set spans [subtract_spans $spans [dict get $gaps $track]]
        }
        foreach span $spans {
          lassign $span low high
          lappend keepouts [odb::dbObstruction_create $block $metal2 [expr {$track - $half}] $low \
            [expr {$track + $half}] $high]
        }
      }
    }
    set runs [lmap stub $stubs {lrange $stub 0 2}]
    if {[llength $spine]} {
      lappend runs $spine
    }
    foreach run $runs {
      lassign $run from to y
      foreach track [list [expr {$y - $pitch_y}] [expr {$y + $pitch_y}]] {
        lappend keepouts [odb::dbObstruction_create $block $metal3 {*}[run_box $from $to $track]]
      }
    }
  }
}

# pair routes
# Trim stubs in um, as block/trim.py found them from the balance deck's figures. They must be found again whenever
# a cell's layout changes.
set trims {
  y0 clock 4.27
  y0_n clock 4.16
  y1 ground 3.34
  y1_n quiet 1.46
  y2 quiet 0.01
  y3 quiet 0.28
}
if {[info exists ::env(TRIMS)]} {
  set trims $::env(TRIMS)
}
route_pairs
route_inputs
add_trims $trims
dict for {name route} $pair_routes {
  write_route [$block findNet $name] $route
}
add_keepouts

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $out/route_drc.rpt
foreach obstruction $keepouts {
  odb::dbObstruction_destroy $obstruction
}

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
