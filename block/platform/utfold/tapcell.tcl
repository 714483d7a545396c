# Tap columns

# Taps stand in columns pitch_sites apart that line up in every row. The
# columns are centred on the rows, so the ends of a row are no farther from
# a tap than the middle of a gap between two taps.
proc utfold_place_taps { master_name site_name pitch_sites } {
  set db [ord::get_db]
  set block [ord::get_db_block]

  # Check the tap cell and the site
  set master [$db findMaster $master_name]
  if { $master == "NULL" } {
    error "utfold taps: tap cell $master_name is not in the loaded LEF"
  }
  set rows {}
  set other_sites {}
  foreach row [$block getRows] {
    set name [[$row getSite] getName]
    if { $name == $site_name } {
      lappend rows $row
    } else {
      lappend other_sites $name
    }
  }
  if { [llength $rows] == 0 } {
    if { [llength $other_sites] == 0 } {
      error "utfold taps: the floorplan has no rows of site $site_name"
    }
    error "utfold taps: the floorplan has no rows of site $site_name\
      (its rows use [lsort -unique $other_sites])"
  }
  set site_width [[[lindex $rows 0] getSite] getWidth]
  set tap_width [$master getWidth]
  set pitch [expr { $pitch_sites * $site_width }]
  if { $tap_width % $site_width != 0 || $tap_width >= $pitch } {
    error "utfold taps: $master_name is [ord::dbu_to_microns $tap_width] um wide,\
      which does not fit the [ord::dbu_to_microns $pitch] um tap pitch"
  }
  set reach [expr { ($pitch - $tap_width) / 2 }]

  # Find the span of every row
  set left {}
  set right {}
  foreach row $rows {
    set box [$row getBBox]
    lappend left [$box xMin]
    lappend right [$box xMax]
  }
  set x_min [tcl::mathfunc::min {*}$left]
  set x_max [tcl::mathfunc::max {*}$right]
  set width [expr { $x_max - $x_min }]
  if { $width < $tap_width } {
    error "utfold taps: the rows are [ord::dbu_to_microns $width] um wide,\
      narrower than $master_name"
  }

  # Centre the fewest columns that reach both ends
  set count 1
  set spare [expr { $width - $tap_width - 2 * $reach }]
  if { $spare > 0 } {
    set count [expr { 1 + ($spare + $pitch - 1) / $pitch }]
  }
  set slack_sites [expr { ($width - ($count - 1) * $pitch - $tap_width) / $site_width }]
  if { $slack_sites < 0 } {
    error "utfold taps: rows [ord::dbu_to_microns $width] um wide can't be tapped in\
      columns [ord::dbu_to_microns $pitch] um apart; make them at most\
      [ord::dbu_to_microns [expr { ($count - 1) * $pitch }]] um or at least\
      [ord::dbu_to_microns [expr { ($count - 1) * $pitch + $tap_width }]] um wide"
  }
  set first [expr { $x_min + ($slack_sites / 2) * $site_width }]
  set columns {}
  for { set column 0 } { $column < $count } { incr column } {
    lappend columns [expr { $first + $column * $pitch }]
  }

  # Place a tap in every column of every row
  set placed 0
  foreach row $rows {
    set box [$row getBBox]
    set row_name [$row getName]
    set edges {}
    set index 0
    foreach x $columns {
      if { $x < [$box xMin] || $x + $tap_width > [$box xMax] } {
        continue
      }
      set inst [odb::dbInst_create $block $master "TAP_${row_name}_$index"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus LOCKED
      lappend edges $x [expr { $x + $tap_width }]
      incr index
      incr placed
    }

    # Check the reach of the taps in this row
    if { [llength $edges] == 0 } {
      error "utfold taps: row $row_name has no room for a tap column"
    }
    set gaps [list [expr { 2 * ([lindex $edges 0] - [$box xMin]) }] \
      [expr { 2 * ([$box xMax] - [lindex $edges end]) }]]
    for { set i 1 } { $i + 1 < [llength $edges] } { incr i 2 } {
      lappend gaps [expr { [lindex $edges [expr { $i + 1 }]] - [lindex $edges $i] }]
    }
    if { [tcl::mathfunc::max {*}$gaps] > 2 * $reach } {
      error "utfold taps: part of row $row_name is more than\
        [ord::dbu_to_microns $reach] um from a tap"
    }
  }

  set microns [lmap x $columns { ord::dbu_to_microns [expr { $x - $x_min }] }]
  puts "utfold taps: placed $placed $master_name in [llength $rows] rows,\
    columns at $microns um from the row start"
}

set tap_site utfold_hv
if { [info exists ::env(PLACE_SITE)] } {
  set tap_site $::env(PLACE_SITE)
}
set tap_pitch 58
if { [info exists ::env(TAP_PITCH_SITES)] } {
  set tap_pitch $::env(TAP_PITCH_SITES)
}
utfold_place_taps $::env(TAP_CELL_NAME) $tap_site $tap_pitch
