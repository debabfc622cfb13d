# ectype-ring, POST_PDN_TCL of orfs/ectype_ring.mk: run by ORFS's pdn.tcl after pdngen.
# Puts back the rows pdn_pre.tcl took out (same name, site, origin, orientation and
# length), then runs the design's own POST_PDN_TCL if it had one.

namespace eval ::ec {
  variable saved_rows
  if {![info exists saved_rows]} {
    utl::error EC 1 "pdn_post.tcl: pdn_pre.tcl did not run (PRE_PDN_TCL was set after the include line of ectype_ring.mk?)"
  }
  set block [ord::get_db_block]
  foreach r $saved_rows {
    lassign $r name site x y orient dir count spacing
    odb::dbRow_create $block $name $site $x $y $orient $dir $count $spacing
  }
  puts "ectype_ring: [llength $saved_rows] rows put back after pdngen"
}

if {[info exists ::env(EC_USER_POST_PDN_TCL)] && $::env(EC_USER_POST_PDN_TCL) ne ""} {
  source $::env(EC_USER_POST_PDN_TCL)
}
