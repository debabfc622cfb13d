# ectype-ring: OpenRCX on the loaded block with one of the kit's rule files, for
# block/corner_sta.tcl and block/arrivals.tcl. OpenRCX needs a process corner before it
# extracts; its own log line (RCX-0435) names the rule file it read, kept by tee and
# printed as `EC_RCX file`, so that the run reports what it read rather than what it
# was given.
proc rcx_extract {rules tmp} {
  define_process_corner -ext_model_index 0 X
  tee -file $tmp -quiet [list extract_parasitics -ext_model_file $rules]
  set f [open $tmp]
  foreach line [split [read $f] "\n"] {
    if {[regexp {RCX-0435\] Reading extraction model file (\S+)} $line -> path]} {
      puts "EC_RCX $path"
    }
  }
  close $f
}
