# ectype-ring: a routed block's clock-to-output arrival times at one corner, under the
# conditions of its extracted simulation (block/sim.py's bench), printed as EC_ lines that
# block/arrivals.py reads (read_timer_log). One openroad process per corner, so that
# nothing of another corner is loaded beside this one's.
# Inputs, from the environment (block/arrivals.py sets them):
#   EC_LIBS EC_ODB EC_SDC EC_RCX_RULES EC_SPEF   as for block/corner_sta.tcl
#   EC_CLOCK      the clock's name (the SDC's); its launching edge is its rise
#   EC_PORTS      the output ports timed from that clock
#   EC_LOAD_PF    the bench's load on every one of them, pF
#   EC_SLEW_NS    the bench's ideal edge as the timer measures a transition, ns
# Prints, each read back from the tool rather than echoed from the inputs:
#   EC_LIB name file  EC_UNITS time cap  EC_CLOCK name period  EC_RCX file
#                               as block/corner_sta.tcl prints them
#   EC_LOAD port farad          the pin load the timer holds on each timed output
#   EC_SLEW port rise fall      the transition the timer holds on each input port, ns
#   EC_ARRIVAL derate port sense arrival start end
#                               the latest arrival (max path) of a `sense` transition at
#                               the port, launched by the clock's rise, ns from that rise
#                               at the clock port; start is the path's first pin, end the
#                               transition the timer ends it with; all NONE where the
#                               timer has no such path. derate: "sdc" under the SDC's own
#                               derates, "unit" with every derate 1 (the bench's case):
#                               the pair shows from the tool's own numbers that the
#                               derate really was taken out
#   EC_DONE                     the last line: everything above was printed

source [file join [file dirname [info script]] rcx.tcl]

proc ns_or_none {value} {
  if {$value eq "" || [string is double -strict $value] == 0 || abs($value) > 1e20} {
    return NONE
  }
  return [format %.4f $value]
}

proc print_setup {} {
  foreach lib [get_libs *] {
    puts "EC_LIB [get_name $lib] [get_property $lib filename]"
  }
  puts [format "EC_UNITS %.3g %.3g" [sta::unit_scale time] [sta::unit_scale capacitance]]
  foreach clock [get_clocks *] {
    puts "EC_CLOCK [get_name $clock] [ns_or_none [get_property $clock period]]"
  }
}

proc extract {rules spef tmp} {
  # the same extraction as the timing stage's (block/corner_sta.tcl): OpenRCX with the
  # corner's rule file, its own log line naming the file it read, then the timer reads
  # the parasitics back from the SPEF
  rcx_extract $rules $tmp
  write_spef $spef
  read_spef $spef
}

proc print_conditions {ports} {
  foreach name $ports {
    set port [get_ports -quiet $name]
    if {[llength $port] != 1} {
      puts "EC_LOAD $name NONE"
      continue
    }
    puts [format "EC_LOAD %s %.6g" $name [sta::port_ext_pin_cap $port max]]
  }
  foreach port [all_inputs] {
    puts "EC_SLEW [get_name $port] [ns_or_none [get_property $port slew_max_rise]]\
          [ns_or_none [get_property $port slew_max_fall]]"
  }
}

proc print_arrivals {derate clock ports} {
  foreach name $ports {
    set port [get_ports -quiet $name]
    foreach sense {rise fall} {
      set line "EC_ARRIVAL $derate $name $sense NONE NONE NONE"
      if {[llength $port] == 1} {
        # the worst (latest) of the paths the clock's rise launches to this transition
        set ends [find_timing_paths -path_delay max -rise_from [get_clocks $clock] \
                    -${sense}_to $port -group_path_count 1 -endpoint_path_count 1]
        if {[llength $ends] == 1} {
          set end [lindex $ends 0]
          set pins [[$end path] pins]
          set edge [expr {[$end end_transition] eq "^" ? "rise" : "fall"}]
          set line "EC_ARRIVAL $derate $name $sense\
                    [ns_or_none [sta::time_sta_ui [$end data_arrival_time]]]\
                    [get_full_name [lindex $pins end]] $edge"
        }
      }
      puts $line
    }
  }
}

foreach lib $::env(EC_LIBS) {
  read_liberty $lib
}
read_db $::env(EC_ODB)
read_sdc $::env(EC_SDC)
set_propagated_clock [all_clocks]
print_setup
extract $::env(EC_RCX_RULES) $::env(EC_SPEF) $::env(EC_SPEF).rcx.log
# the bench's conditions: its load on every timed output, its edge on every input
set_load -pin_load $::env(EC_LOAD_PF) [get_ports $::env(EC_PORTS)]
set_input_transition $::env(EC_SLEW_NS) [all_inputs]
print_conditions $::env(EC_PORTS)
print_arrivals sdc $::env(EC_CLOCK) $::env(EC_PORTS)
# no derate: the simulation is one typical (or slow) circuit, not a spread around it
set_timing_derate -early 1
set_timing_derate -late 1
print_arrivals unit $::env(EC_CLOCK) $::env(EC_PORTS)
puts "EC_DONE"
