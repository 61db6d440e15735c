# Sourced after a settings file that sets route_tech_lef, route_hd_lef, route_site_lef,
# route_cell_lef, route_netlist, route_cell, route_orientation, route_die, route_core,
# route_location, route_tracks and route_drc_report.

# LIBRARY
read_lef $route_tech_lef
read_lef $route_hd_lef
read_lef $route_site_lef
read_lef $route_cell_lef
read_verilog $route_netlist
link_design route_test

# FLOORPLAN
initialize_floorplan -die_area $route_die -core_area $route_core \
  -site unithd -additional_sites adsel_dh
foreach track $route_tracks {
  lassign $track layer x_offset x_pitch y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# TAPS AND POWER
source [file join [file dirname [info script]] adsel_power.tcl]
adsel_power_grid
set block [ord::get_db_block]
foreach row [$block getRows] {
  puts "route: row [$row getName] [[$row getSite] getName] [$row getOrigin] [$row getOrient]"
}
adsel_check_rails

# PLACE
place_inst -name dut -location $route_location -orientation $route_orientation -status FIRM
global_connect
place_pins -hor_layers met3 -ver_layers met2

# ROUTE
global_route
# An unreachable pin stops pin_access, so its error is caught and printed alone: reading the
# access points it left half made crashes OpenROAD.
set access_log ""
if {[catch {tee -variable access_log {pin_access}} message]} {
  puts "route: stopped $message"
  exit 1
}

# Access points, counted per pin of the one instance. The table has no end marker and reading past
# it crashes, so the count comes from pin_access's own totals.
set total 0
foreach key {stdCellValidPlanarAp stdCellValidViaAp instTermValidViaApCnt} {
  if {![regexp "#$key += +(\\d+)" $access_log -> count]} {
    puts "route: stopped pin_access printed no #$key"
    exit 1
  }
  incr total $count
}
puts "route: points $total"
set counts [dict create]
for {set id 1} {$id <= $total} {incr id} {
  set pin [[odb::dbAccessPoint_getAccessPoint $block $id] getMPin]
  if {$pin ne "NULL"} {
    dict incr counts [[$pin getMTerm] getName]
  }
}
foreach iterm [[$block findInst dut] getITerms] {
  set net [$iterm getNet]
  if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} continue
  set pin [[$iterm getMTerm] getName]
  set count [expr {[dict exists $counts $pin] ? [dict get $counts $pin] : 0}]
  puts "route: access $route_cell $route_orientation $pin $count"
}

detailed_route -output_drc $route_drc_report -verbose 0

foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  puts "route: net [$net getName] [expr {[$net getWire] eq "NULL" ? "unrouted" : "routed"}]"
}
puts "route: end"
