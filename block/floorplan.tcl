# Floorplan and supply straps of cml_prbs7
#
# All numbers are in um. The core's corner lies on the Metal4 grid (0.48 um) and
# on the Metal3 and Metal5 grid (0.42 um), so the slices' Metal3 tracks fall on
# routing tracks in every row.

# Rows
set site_width 2.40
set site_height 30.24
set rows 4
set sites 39
set core_x 12.00
set core_y 12.60
set margin 12.00
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $site_height}]
set die_width [expr {$core_x + $core_width + $margin}]
set die_height [expr {$core_y + $core_height + $core_y}]
set bias_width [expr {10 * $site_width}]

# Target density of global placement; at 0.7 its first pass stops at once with
# the cells heaped in the middle.
set density 0.9

# Straps
# VEE: a TopMetal1 column beside each end of the rows, joined to every VEE rail by a
# TopMetal1 stub. A VEE strap across the rows would short the TopMetal1 under each
# VCC rail, so the columns stay outside the core.
set rail 2.00
set vee_gap 3.00
set vee_width 5.00
# VCC: TopMetal2 stripes across the rows, which cross the VEE rails on TopMetal1
set vcc_width 4.00
set vcc_stripes {0.25 0.75}

# Rows flip on alternate lines from an unflipped first row. They are made here and
# not by initialize_floorplan, which puts the core on a whole number of rows from
# the die's edge.
proc make_rows {} {
  global rows sites core_x core_y core_width core_height site_height die_width die_height
  set block [ord::get_db_block]
  set site NULL
  foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite CmlSite]] ne "NULL"} {
      set site $found
    }
  }
  $block setDieArea [odb::new_Rect 0 0 [micron $die_width] [micron $die_height]]
  $block setCoreArea [odb::new_Rect [micron $core_x] [micron $core_y] \
    [micron [expr {$core_x + $core_width}]] [micron [expr {$core_y + $core_height}]]]
  for {set row 0} {$row < $rows} {incr row} {
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    set y [expr {$core_y + $row * $site_height}]
    odb::dbRow_create $block ROW_$row $site [micron $core_x] [micron $y] $orient HORIZONTAL $sites [$site getWidth]
  }
}

proc micron {value} {
  return [expr {round($value * [[ord::get_db] getDbuPerMicron])}]
}

proc box {wire layer x1 y1 x2 y2} {
  odb::dbSBox_create $wire $layer [micron $x1] [micron $y1] [micron $x2] [micron $y2] STRIPE
}

proc supply_pin {net layer x1 y1 x2 y2} {
  set term [odb::dbBTerm_create $net [$net getName]]
  $term setSigType [$net getSigType]
  $term setIoType INOUT
  set pin [odb::dbBPin_create $term]
  odb::dbBox_create $pin $layer [micron $x1] [micron $y1] [micron $x2] [micron $y2]
  $pin setPlacementStatus FIRM
}

# Rails of the rows: VEE on every even row boundary, VCC on every odd one, as the
# rows flip on alternate lines from an unflipped first row.
proc rail_heights {kind} {
  global rows core_y site_height
  set heights {}
  for {set edge 0} {$edge <= $rows} {incr edge} {
    set even [expr {$edge % 2 == 0}]
    if {($kind eq "VEE") == $even} {
      lappend heights [expr {$core_y + $edge * $site_height}]
    }
  }
  return $heights
}

# Inside the core a rail is 2 um on each side of a shared edge, 2 um at the outer edges.
proc rail_band {y} {
  global core_y core_height rail
  set low [expr {max($core_y, $y - $rail)}]
  set high [expr {min($core_y + $core_height, $y + $rail)}]
  return [list $low $high]
}

proc join_rails {} {
  global core_x core_y core_width core_height vee_gap vee_width vcc_width vcc_stripes
  set block [ord::get_db_block]
  set tech [[ord::get_db] getTech]
  set topmetal1 [$tech findLayer TopMetal1]
  set topmetal2 [$tech findLayer TopMetal2]
  set core_right [expr {$core_x + $core_width}]

  # VEE columns and stubs
  set vee [$block findNet VEE]
  set wire [odb::dbSWire_create $vee ROUTED]
  set heights [rail_heights VEE]
  set bottom [lindex [rail_band [lindex $heights 0]] 0]
  set top [lindex [rail_band [lindex $heights end]] 1]
  set left_outer [expr {$core_x - $vee_gap - $vee_width}]
  set left_inner [expr {$core_x - $vee_gap}]
  set right_inner [expr {$core_right + $vee_gap}]
  set right_outer [expr {$core_right + $vee_gap + $vee_width}]
  box $wire $topmetal1 $left_outer $bottom $left_inner $top
  box $wire $topmetal1 $right_inner $bottom $right_outer $top
  foreach y $heights {
    lassign [rail_band $y] low high
    box $wire $topmetal1 $left_inner $low $core_x $high
    box $wire $topmetal1 $core_right $low $right_inner $high
    puts "VEE rail at y = $y joined at both ends"
  }
  supply_pin $vee $topmetal1 $left_outer $bottom $left_inner $top

  # VCC stripes
  set vcc [$block findNet VCC]
  set wire [odb::dbSWire_create $vcc ROUTED]
  set heights [rail_heights VCC]
  set bottom [lindex [rail_band [lindex $heights 0]] 0]
  set top [lindex [rail_band [lindex $heights end]] 1]
  set first 1
  foreach fraction $vcc_stripes {
    # Put each stripe on the 0.48 um grid
    set centre [expr {round(($core_x + $fraction * $core_width) / 0.48) * 0.48}]
    set x1 [expr {$centre - $vcc_width / 2}]
    set x2 [expr {$centre + $vcc_width / 2}]
    box $wire $topmetal2 $x1 $bottom $x2 $top
    if {$first} {
      supply_pin $vcc $topmetal2 $x1 $bottom $x2 $top
      set first 0
    }
    puts [format "VCC stripe at x = %.2f joins %d rails" $centre [llength $heights]]
  }
}
