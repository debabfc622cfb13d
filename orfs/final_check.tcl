# ectype-ring: what orfs/check.py reads of a finished ORFS run, printed as EC_ lines.
# Run by orfs/check.py with openroad in the flow's environment (ORFS exports RESULTS_DIR,
# PLATFORM_DIR, LIB_FILES and the rest to the recipe's targets). It loads 6_final.odb and
# 6_final.sdc as ORFS's own final report does (scripts/load.tcl: the Liberty, the
# platform's derates and layer RC), with the clocks propagated and 6_final.spef when
# the flow wrote one, and prints:
#   EC_SUPPLY net POWER | GROUND     every supply net
#   EC_PGRID net ok | fail message   check_power_grid of each of them
#   EC_REG inst master pin setup hold   each register data pin's worst setup (max) and
#                                    hold (min) slack in ns, "INF" where no path is timed
#   EC_AREA logic core               um2: instances that are not physical only (not fill,
#                                    tap or endcap), and the core box
#   EC_PARASITICS spef | global_routing  where the wires' RC came from
#   EC_SLACK ws tns                  worst setup slack and total negative slack, ns
#   report_power's table             its Total row: W
#   EC_DONE                          the last line: everything above was printed
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
if {[file exists $::env(RESULTS_DIR)/6_final.spef]} {
  read_spef $::env(RESULTS_DIR)/6_final.spef
  puts "EC_PARASITICS spef"
} else {
  estimate_parasitics -global_routing
  puts "EC_PARASITICS global_routing"
}

set block [ord::get_db_block]
foreach net [$block getNets] {
  set type [$net getSigType]
  if {$type ne "POWER" && $type ne "GROUND"} { continue }
  set name [$net getName]
  puts "EC_SUPPLY $name $type"
  if {[catch {check_power_grid -net $name} msg]} {
    puts "EC_PGRID $name fail [string map {"\n" " "} $msg]"
  } else {
    puts "EC_PGRID $name ok"
  }
}

proc ns_or_inf {value} {
  # slack properties are in the user's time unit (ns on sky130hd); an untimed pin has
  # an infinite slack, printed as INF so the reader cannot take it for a number
  if {$value eq "" || [string is double -strict $value] == 0 || abs($value) > 1e20} {
    return INF
  }
  return [format %.4f $value]
}
foreach pin [get_pins -quiet [all_registers -data_pins]] {
  set cell [get_cells -of_objects $pin]
  puts "EC_REG [get_full_name $cell] [get_property $cell ref_name] [get_property $pin lib_pin_name]\
        [ns_or_inf [get_property $pin slack_max]] [ns_or_inf [get_property $pin slack_min]]"
}

set logic 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master isEndCap] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  set logic [expr {$logic + [ord::dbu_to_microns [$master getWidth]] \
                             * [ord::dbu_to_microns [$master getHeight]]}]
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts [format "EC_AREA %.4f %.4f" $logic $core_area]
# worst setup slack and total negative slack, from seconds into the user's unit (ns)
puts [format "EC_SLACK %.4f %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]] \
                                   [sta::time_sta_ui [sta::total_negative_slack_cmd max]]]
report_power -digits 8
puts "EC_DONE"
