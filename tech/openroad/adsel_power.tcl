namespace eval adsel {
  variable site adsel_dh
  variable hd_site unithd
  variable rail_layer met1
}

# ROWS
proc adsel::take_rows {block} {
  variable site
  set saved {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $site} {
      lappend saved [list [$row getName] [$row getSite] [$row getOrigin] [$row getOrient] \
        [$row getDirection] [$row getSiteCount] [$row getSpacing]]
      odb::dbRow_destroy $row
    }
  }
  return $saved
}

# Rows made in reverse take back their old places in the block's list, which reuses the last freed
# place first, so the DEF lists them in the same order as before.
proc adsel::put_rows {block saved} {
  foreach row [lreverse $saved] {
    lassign $row name site origin orient direction count spacing
    odb::dbRow_create $block $name $site [lindex $origin 0] [lindex $origin 1] \
      $orient $direction $count $spacing
  }
}

# TAPS AND POWER
# The taps and grid of the library's block; adsel_power_grid runs them with the adsel_dh rows out.
proc adsel::taps_and_grid {} {
  tapcell -distance 13.8 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
  add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -pin_pattern {^VPB$}
  add_global_connection -net VGND -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -pin_pattern {^VNB$}
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name grid -voltage_domains CORE
  add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
  pdngen
}

# Followpins would take the 5.44 um rows for their pitch and put VPWR where the hd rows need VGND,
# so the adsel_dh rows leave before tapcell and pdngen and come back unchanged after, also when
# either stops with an error.
proc adsel_power_grid {} {
  set block [ord::get_db_block]
  if {$block eq "NULL"} {
    error "adsel_power_grid: no design loaded"
  }
  set saved [adsel::take_rows $block]
  set failed [catch {adsel::taps_and_grid} message options]
  adsel::put_rows $block $saved
  if {$failed} {
    return -options $options $message
  }
  puts "adsel_power_grid: [llength $saved] adsel_dh rows taken out for tapcell and pdngen and put back"
}

# RAIL CHECK
# The nets a row needs on its met1 rails, bottom to top, as {offset net} in database units. An hd
# row R0 has VGND at its bottom edge and VPWR at its top, an MX row the reverse. An adsel_dh row
# covers an R0 and an MX hd row, so it needs VGND, VPWR, VGND in either orientation.
proc adsel::row_edges {row power ground} {
  variable site
  variable hd_site
  set site_name [[$row getSite] getName]
  set height [[$row getSite] getHeight]
  set orient [$row getOrient]
  if {$site_name eq $site && $orient in {R0 MX MY R180}} {
    return [list [list 0 $ground] [list [expr {$height / 2}] $power] [list $height $ground]]
  }
  if {$site_name eq $hd_site && $orient in {R0 MY}} {
    return [list [list 0 $ground] [list $height $power]]
  }
  if {$site_name eq $hd_site && $orient in {MX R180}} {
    return [list [list 0 $power] [list $height $ground]]
  }
  error "adsel_check_rails: row [$row getName] (site $site_name, $orient) is not a row of\
    $hd_site or $site in R0, MX, MY or R180, so its rails can't be judged"
}

# The parts of [low, high] that no span covers, as {low high} pairs.
proc adsel::gaps {spans low high} {
  set gaps {}
  set reached $low
  foreach span [lsort -integer -index 0 $spans] {
    lassign $span start end
    if {$start >= $high} break
    if {$start > $reached} {
      lappend gaps [list $reached $start]
    }
    set reached [expr {max($reached, $end)}]
  }
  if {$reached < $high} {
    lappend gaps [list $reached $high]
  }
  return $gaps
}

# Checks each row edge against the met1 rails of the power and ground nets: the rails that reach
# the edge's y over the row must all be the net the row needs there, and they must cover the row's
# whole length. Stops with an error naming every row and y that differ.
proc adsel_check_rails {{power VPWR} {ground VGND}} {
  set block [ord::get_db_block]
  if {$block eq "NULL"} {
    error "adsel_check_rails: no design loaded"
  }
  set dbu [$block getDbUnitsPerMicron]

  # RAILS
  set rails {}
  foreach name [list $power $ground] {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
      error "adsel_check_rails: no net $name, so no power grid to check"
    }
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if {[$box isVia] || [[$box getTechLayer] getName] ne $adsel::rail_layer} continue
        lappend rails [list $name [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
      }
    }
  }
  if {[llength $rails] == 0} {
    error "adsel_check_rails: no $adsel::rail_layer rail of $power or $ground"
  }

  # ROWS
  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "adsel_check_rails: no rows"
  }
  set problems {}
  set edges 0
  set used [dict create]
  foreach row $rows {
    set box [$row getBBox]
    set x_low [$box xMin]
    set x_high [$box xMax]
    foreach edge [adsel::row_edges $row $power $ground] {
      lassign $edge offset need
      set y [expr {[$box yMin] + $offset}]
      set where [format "row %s (%s %s) y = %.3f um" [$row getName] [[$row getSite] getName] \
        [$row getOrient] [expr {double($y) / $dbu}]]
      incr edges
      set spans {}
      set wrong {}
      foreach rail $rails {
        lassign $rail net rail_x_low rail_y_low rail_x_high rail_y_high
        if {$rail_y_low > $y || $rail_y_high < $y} continue
        if {$rail_x_high <= $x_low || $rail_x_low >= $x_high} continue
        dict set used $rail 1
        if {$net eq $need} {
          lappend spans [list $rail_x_low $rail_x_high]
        } else {
          lappend wrong $net
        }
      }
      if {[llength $wrong] > 0} {
        lappend problems "$where: [lindex $wrong 0] rail where the row needs $need"
        continue
      }
      foreach gap [adsel::gaps $spans $x_low $x_high] {
        lassign $gap gap_low gap_high
        lappend problems [format "%s: no %s rail from x = %.3f to %.3f um" $where $need \
          [expr {double($gap_low) / $dbu}] [expr {double($gap_high) / $dbu}]]
      }
    }
  }
  if {[llength $problems] > 0} {
    error "adsel_check_rails: [llength $problems] of $edges row edges differ from their rails\n[join $problems \n]"
  }
  puts "adsel_check_rails: [dict size $used] $adsel::rail_layer rails match $edges row edges of\
    [llength $rows] rows"
  return $edges
}
