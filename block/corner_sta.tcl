# ectype-ring: a routed block's timing at one corner, printed as EC_ lines that
# block/timing.py reads (read_corner). One openroad process per corner, so that nothing
# of another corner (a Liberty, an extraction) is loaded beside this one's.
# Inputs, from the environment (block/timing.py sets them):
#   EC_LIBS        the corner's Liberty files: the kit's, then the library's
#   EC_ODB EC_SDC  the flow's 6_final.odb and the SDC it wrote, 6_final.sdc
#   EC_RCX_RULES   the kit's OpenRCX rule file of the corner's RC
#   EC_SPEF        where the extracted parasitics go: the timer reads them back from it
#   EC_CHAIN       the shift register's stages in order; EC_CHAIN_D, EC_CHAIN_Q their pins
# Prints, each read back from the tool rather than echoed from the inputs:
#   EC_LIB name file           every library the timer holds (get_libs)
#   EC_UNITS time capacitance  the timer's units in s and F (the SDC's values are in them)
#   EC_CLOCK name period       every clock the timer holds, period in ns
#   EC_PORT name direction     every port of the block
#   EC_RCX file                the rule file OpenRCX says it read (its RCX-0435 line)
#   EC_CAP total               the extracted signal nets' total capacitance, fF
#   EC_REG inst master pin setup hold   every register data pin's worst slack, ns, INF
#                              where no path is timed
#   EC_CHAINPIN inst pin net   the net on each stage's D and Q pin (NONE: no such pin)
#   EC_CHAIN_HOLD slack        the worst hold slack over the D pins of stages 1 to n-1,
#                              from the timer's worst path to them (INF: none timed)
#   EC_SLACK setup hold        the worst setup and hold slack of the whole block, ns
#   EC_DRV slew cap            max_transition and max_capacitance violations (counts)
#   EC_DONE                    the last line: everything above was printed

source [file join [file dirname [info script]] rcx.tcl]

proc ns_or_inf {value} {
  # an untimed pin has an infinite slack, printed as INF so it is never read as a number
  if {$value eq "" || [string is double -strict $value] == 0 || abs($value) > 1e20} {
    return INF
  }
  return [format %.4f $value]
}

proc print_libraries {} {
  foreach lib [get_libs *] {
    puts "EC_LIB [get_name $lib] [get_property $lib filename]"
  }
  puts [format "EC_UNITS %.3g %.3g" [sta::unit_scale time] [sta::unit_scale capacitance]]
  foreach clock [get_clocks *] {
    puts "EC_CLOCK [get_name $clock] [ns_or_inf [get_property $clock period]]"
  }
  foreach port [get_ports *] {
    puts "EC_PORT [get_name $port] [get_property $port direction]"
  }
}

proc extract {rules spef tmp} {
  # OpenRCX needs a process corner before it extracts; its own log line names the rule
  # file it read, kept by tee and printed as EC_RCX
  rcx_extract $rules $tmp
  set total 0.0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} { continue }
    set total [expr {$total + [$net getTotalCapacitance]}]
  }
  puts [format "EC_CAP %.4f" $total]
  write_spef $spef
  read_spef $spef
}

proc print_registers {} {
  foreach pin [get_pins -quiet [all_registers -data_pins]] {
    set cell [get_cells -of_objects $pin]
    puts "EC_REG [get_full_name $cell] [get_property $cell ref_name]\
          [get_property $pin lib_pin_name] [ns_or_inf [get_property $pin slack_max]]\
          [ns_or_inf [get_property $pin slack_min]]"
  }
}

proc print_chain {stages d q} {
  set block [ord::get_db_block]
  set fed {}
  foreach inst_name $stages {
    set inst [$block findInst $inst_name]
    foreach pin [list $d $q] {
      set net NONE
      if {$inst ne "NULL"} {
        set iterm [$inst findITerm $pin]
        if {$iterm ne "NULL" && [$iterm getNet] ne "NULL"} {
          set net [[$iterm getNet] getName]
        }
      }
      puts "EC_CHAINPIN $inst_name $pin $net"
    }
  }
  # the D pins fed by a stage before them: every stage but the first
  foreach inst_name [lrange $stages 1 end] {
    set pin [get_pins -quiet $inst_name/$d]
    if {$pin ne ""} { lappend fed $pin }
  }
  # the least over the worst path of each path group that reaches them (one group, clk,
  # on this block; the least, so that a second group could not hide a worse path)
  set worst ""
  if {$fed ne ""} {
    foreach path [find_timing_paths -path_delay min -to $fed -group_path_count 1] {
      set slack [sta::time_sta_ui [$path slack]]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
  }
  puts "EC_CHAIN_HOLD [ns_or_inf $worst]"
}

foreach lib $::env(EC_LIBS) {
  read_liberty $lib
}
read_db $::env(EC_ODB)
read_sdc $::env(EC_SDC)
set_propagated_clock [all_clocks]
print_libraries
extract $::env(EC_RCX_RULES) $::env(EC_SPEF) $::env(EC_SPEF).rcx.log
print_registers
print_chain $::env(EC_CHAIN) $::env(EC_CHAIN_D) $::env(EC_CHAIN_Q)
puts [format "EC_SLACK %s %s" [ns_or_inf [sta::time_sta_ui [sta::worst_slack_cmd max]]] \
                               [ns_or_inf [sta::time_sta_ui [sta::worst_slack_cmd min]]]]
puts "EC_DRV [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"
puts "EC_DONE"
