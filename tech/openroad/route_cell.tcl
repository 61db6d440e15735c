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

# Followpins would take the 5.44 um rows for their pitch and put VPWR where the hd rows need VGND,
# so the double-height rows leave before tapcell and pdngen and come back unchanged after.
set block [ord::get_db_block]
set saved_rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "adsel_dh"} {
    lappend saved_rows [list [$row getName] [$row getSite] [$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}

# TAPS AND POWER
tapcell -distance 13.8 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
pdngen

foreach saved $saved_rows {
  lassign $saved name site origin orient direction count spacing
  odb::dbRow_create $block $name $site [lindex $origin 0] [lindex $origin 1] \
    $orient $direction $count $spacing
}
foreach row [$block getRows] {
  puts "route: row [$row getName] [[$row getSite] getName] [$row getOrigin] [$row getOrient]"
}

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
