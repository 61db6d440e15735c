# Sourced after a settings file written by tests/test_rails.py.

# LIBRARY
read_lef $rails_tech_lef
if {$rails_hd_lef ne ""} {
  read_lef $rails_hd_lef
}
read_lef $rails_site_lef
read_verilog $rails_netlist
link_design rails_test
source $rails_power_tcl

# FLOORPLAN
initialize_floorplan -die_area {0 0 20.24 21.76} -core_area {2.76 5.44 17.48 16.32} \
  -site unithd -additional_sites adsel_dh
set block [ord::get_db_block]

proc print_rows {when} {
  foreach row [[ord::get_db_block] getRows] {
    puts "rails: $when [$row getName] [[$row getSite] getName] [$row getOrigin] [$row getOrient]\
      [$row getDirection] [$row getSiteCount] [$row getSpacing]"
  }
}

# GRID
print_rows before
switch $rails_grid {
  proc - no_rows - odd_site {
    if {[catch {adsel_power_grid} message]} {
      print_rows after
      puts "rails: grid stopped: $message"
      exit 1
    }
  }
  rows_in {
    # the same taps and grid with the adsel_dh rows left in
    adsel::taps_and_grid
  }
  none {}
  drawn {
    # rails_drawn: each rail as {net x1 y1 x2 y2} in database units
    set layer [[$block getTech] findLayer met1]
    foreach name {VPWR VGND} type {POWER GROUND} {
      set net [odb::dbNet_create $block $name]
      $net setSpecial
      $net setSigType $type
      set swires($name) [odb::dbSWire_create $net ROUTED]
    }
    foreach rail $rails_drawn {
      lassign $rail name x1 y1 x2 y2
      odb::dbSBox_create $swires($name) $layer $x1 $y1 $x2 $y2 FOLLOWPIN
    }
  }
  default {
    puts "rails: no grid named $rails_grid"
    exit 1
  }
}
print_rows after

# ROWS
if {$rails_grid eq "no_rows"} {
  foreach row [$block getRows] {
    odb::dbRow_destroy $row
  }
}
if {$rails_grid eq "odd_site"} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite unithddbl]
    if {$site ne "NULL"} break
  }
  odb::dbRow_create $block ROW_DOUBLE $site 2760 5440 R0 HORIZONTAL 32 460
}

# CHECK
adsel_check_rails
puts "rails: end"
