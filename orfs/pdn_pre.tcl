# ectype-ring, PRE_PDN_TCL of orfs/ectype_ring.mk: run by ORFS's pdn.tcl before pdngen.
#
# pdngen's -followpins take each met1 rail's net from the orientation of the row under
# it. A double-height row (tech/ec_sites.lef, ec_dbl: VGND on both outer edges, VPWR in
# the middle) is one row of one orientation, so it would get VDD on one outer edge, where
# its cells have VGND: a short that the router and the KLayout decks do not see (KIT-NOTES,
# "OpenROAD-flow-scripts with the library's cells"). The rows of every site but
# PLACE_SITE are taken out here; pdn_post.tcl puts them back after pdngen, which then
# draws the rails from the single rows alone, alternating as the cells expect.
#
# ORFS sources this file inside a proc: what must outlive it lives in ::ec.

if {[info exists ::env(EC_USER_PRE_PDN_TCL)] && $::env(EC_USER_PRE_PDN_TCL) ne ""} {
  source $::env(EC_USER_PRE_PDN_TCL)
}

namespace eval ::ec {
  variable saved_rows {}
  set block [ord::get_db_block]
  foreach row [$block getRows] {
    set site [$row getSite]
    if {[$site getName] ne $::env(PLACE_SITE)} {
      lappend saved_rows [list [$row getName] $site {*}[$row getOrigin] [$row getOrient] \
                            [$row getDirection] [$row getSiteCount] [$row getSpacing]]
      odb::dbRow_destroy $row
    }
  }
  puts "ectype_ring: [llength $saved_rows] rows of other sites than $::env(PLACE_SITE) taken out for pdngen"
}
