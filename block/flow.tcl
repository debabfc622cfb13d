# Place and route of a small row block in plain OpenROAD Tcl.
# Inputs come from the environment (block/build.py sets them):
#   PDK_ROOT, FLOW_HOME     kit and ORFS (files used by reference only)
#   EC_VERILOG, EC_TOP      structural netlist and its top module
#   EC_OUT                  output folder (DEF, power-pin Verilog, reports)
#   EC_CELL_LEF, EC_CELL_LIB  extra LEF/Liberty of the project's cells (space separated, may be empty)
#   EC_ADDITIONAL_SITES     e.g. "unithddbl" once double-height cells are used (may be empty)
#   EC_CORE_UTIL, EC_ASPECT, EC_CORE_SPACE  floorplan knobs
# Every stage prints "EC_STAGE <name> <seconds>" so the caller can time it.

proc envor {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

set hd        $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set platform  $::env(FLOW_HOME)/platforms/sky130hd
set out       $::env(EC_OUT)
set top       $::env(EC_TOP)
set cell_lefs [envor EC_CELL_LEF ""]
set cell_libs [envor EC_CELL_LIB ""]
# Double-height cells: set to "unithddbl" (see KIT-NOTES: pdngen needs the double rows removed)
set additional_sites [envor EC_ADDITIONAL_SITES ""]
set util      [envor EC_CORE_UTIL 40]
set aspect    [envor EC_ASPECT 1.0]
set core_sp   [envor EC_CORE_SPACE 1.38]

set tap_cell  sky130_fd_sc_hd__tapvpwrvgnd_1
set fill_cells {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

set t0 [clock milliseconds]
proc stage {name} {
  set now [clock milliseconds]
  puts [format "EC_STAGE %s %.3f" $name [expr {($now - $::t0) / 1000.0}]]
  set ::t0 $now
}

# ---- read
read_lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $hd/lef/sky130_fd_sc_hd.lef
foreach f $cell_lefs { read_lef $f }
read_liberty $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach f $cell_libs { read_liberty $f }
read_verilog $::env(EC_VERILOG)
link_design $top
stage read

# ---- floorplan
set fp_args [list -utilization $util -aspect_ratio $aspect -core_space $core_sp -site unithd]
if {$additional_sites ne ""} { lappend fp_args -additional_sites $additional_sites }
initialize_floorplan {*}$fp_args
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92
# tapcell puts no tap in a row shorter than -distance (measured: 0 taps at 14 um in an
# 11.5 um core), so shrink the distance for small cores, then require a tap in every row.
set core [ord::get_core_area]
set core_w [expr {[lindex $core 2] - [lindex $core 0]}]
set tap_dist [expr {min(14.0, floor($core_w / 2.0))}]
tapcell -distance $tap_dist -tapcell_master $tap_cell
set rows_with_tap {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq $tap_cell} {
    dict set rows_with_tap [lindex [$inst getLocation] 1] 1
  }
}
foreach row [[ord::get_db_block] getRows] {
  set y [lindex [$row getOrigin] 1]
  if {![dict exists $rows_with_tap $y]} {
    utl::error FLW 1 "row [$row getName] at y=$y has no tap cell"
  }
}
stage floorplan

# ---- power: met1 followpins on the rails, met4 straps tie the rails and carry the block's power pins
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
set strap_pitch [expr {max(6.0, $core_w / 2.0)}]
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch $strap_pitch -offset [expr {$strap_pitch / 4.0}]
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
check_power_grid -net VPWR
check_power_grid -net VGND
stage pdn

# ---- place
set_routing_layers -signal met1-met5
global_placement -density 0.6 -skip_io
detailed_placement
check_placement -verbose
stage place

# ---- route
global_route -congestion_report_file $out/congestion.rpt
stage global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
stage detailed_route

# ---- fill and write
filler_placement $fill_cells
check_placement -verbose
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/${top}_pwr.v
set die [ord::get_die_area]
set core [ord::get_core_area]
puts "EC_DIE [lindex $die 0] [lindex $die 1] [lindex $die 2] [lindex $die 3]"
puts "EC_CORE [lindex $core 0] [lindex $core 1] [lindex $core 2] [lindex $core 3]"
set n 0; set nphys 0
foreach inst [[ord::get_db_block] getInsts] {
  incr n
  if {[[$inst getMaster] getType] ne "CORE"} { incr nphys }
}
puts "EC_INSTS $n"
stage write
exit
