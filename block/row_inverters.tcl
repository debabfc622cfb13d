# ectype-ring: a block's kit inverters, one fixed in every row of PLACE_SITE before
# placement (the mission's Template: "Kit tap, fill and inverter cells are used in every
# row"). A block's config.mk sets it as ORFS's POST_TAPCELL_TCL: the taps stand and
# nothing else is placed yet. The design's instances of sky130_fd_sc_hd__inv_*, in the
# order of their names, go one to a row, rows bottom to top, each at the leftmost gap of
# its row that is wide enough (before, between or after the taps), in the row's
# orientation, with the status FIRM (DEF FIXED) so that the placer leaves it there;
# inverters beyond the row count are left to the placer. Fewer inverters than rows is
# an error naming both counts.
namespace eval ::ec_rowinv {
  set block [ord::get_db_block]
  set rows {}
  foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $::env(PLACE_SITE)} {
      lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
  }
  set rows [lsort -integer -index 0 $rows]
  set invs {}
  foreach inst [$block getInsts] {
    if {[string match "sky130_fd_sc_hd__inv_*" [[$inst getMaster] getName]]} {
      lappend invs [list [$inst getName] $inst]
    }
  }
  set invs [lsort -index 0 $invs]
  if {[llength $invs] < [llength $rows]} {
    utl::error EC 3 "row_inverters.tcl: [llength $invs] kit inverters for [llength $rows] rows"
  }
  set n 0
  foreach r $rows {
    lassign $r y row
    set inst [lindex $invs $n 1]
    incr n
    set site_w [[$row getSite] getWidth]
    set x0 [lindex [$row getOrigin] 0]
    set x1 [expr {$x0 + [$row getSiteCount] * $site_w}]
    set w [[$inst getMaster] getWidth]
    # the row's placed instances (the taps) as [x_from x_to] pairs, left to right
    set used {}
    foreach other [$block getInsts] {
      if {![$other isPlaced]} { continue }
      set b [$other getBBox]
      if {[$b yMin] <= $y && $y < [$b yMax]} { lappend used [list [$b xMin] [$b xMax]] }
    }
    set x $x0
    foreach u [lsort -integer -index 0 $used] {
      lassign $u a b
      if {$x + $w <= $a} { break }
      if {$b > $x} { set x $b }
    }
    # on the site grid of the row
    set x [expr {$x0 + (($x - $x0 + $site_w - 1) / $site_w) * $site_w}]
    if {$x + $w > $x1} {
      utl::error EC 4 "row_inverters.tcl: no room for [$inst getName] in row [$row getName]"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    puts "ectype_ring: [$inst getName] fixed in row [$row getName] at x [ord::dbu_to_microns $x]"
  }
}
