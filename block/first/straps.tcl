# First block strap placement

# Two DRORX1 are fixed under TopMetal1 straps, one of each net, so that the routed block holds the
# grid's via stacks on a DRORX1's outer rails (VSS) and on its middle rail (VDD).
set fixed {or_left VSS 6 or_right VDD 7}

# The flow sources this file inside a procedure, so the shared names are global
set ::block [ord::get_db_block]
set ::dbu [$::block getDbUnitsPerMicron]

proc um { value } {
  return [format %.3f [expr { double($value) / $::dbu }]]
}

# Centre of the first vertical TopMetal1 strap of a net
proc strap_centre { net_name } {
  set found {}
  foreach swire [[$::block findNet $net_name] getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1" } {
        continue
      }
      if { [$box getDY] > [$box getDX] && [$box getDX] < round(3.0 * $::dbu) } {
        lappend found [expr { ([$box xMin] + [$box xMax]) / 2 }]
      }
    }
  }
  if { [llength $found] == 0 } {
    utl::error FLW 902 "no TopMetal1 strap of $net_name crosses the core"
  }
  return [lindex [lsort -integer $found] 0]
}

# DoubleSite rows from the bottom
set double_rows {}
foreach row [$::block getRows] {
  if { [[$row getSite] getName] eq "DoubleSite" } {
    lappend double_rows [list [lindex [$row getOrigin] 1] $row]
  }
}
set double_rows [lsort -integer -index 0 $double_rows]

# Each cell centred on its strap, on whole sites
foreach { name net_name row_index } $fixed {
  set inst [$::block findInst $name]
  if { $inst eq "NULL" } {
    utl::error FLW 904 "the block has no instance $name"
  }
  if { $row_index >= [llength $double_rows] } {
    utl::error FLW 903 "the floorplan has no DoubleSite row $row_index"
  }
  set row [lindex $double_rows $row_index 1]
  lassign [$row getOrigin] row_x row_y
  set site_width [[$row getSite] getWidth]
  set width [[$inst getMaster] getWidth]
  set centre [strap_centre $net_name]
  set sites [expr { round(double($centre - $width / 2 - $row_x) / $site_width) }]
  set x [expr { $row_x + $sites * $site_width }]

  # ODB calls DEF's FIXED status FIRM and refuses the name FIXED
  place_inst -name $name -location [list [um $x] [um $row_y]] -orientation [$row getOrient] -status FIRM
  puts "straps: $name at x [um $x] y [um $row_y] [$row getOrient], under the $net_name strap at x [um $centre]"
}
