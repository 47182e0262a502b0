# Runs after the tap cells are placed (ORFS POST_TAPCELL_TCL hook), before
# global placement: every Distem instance is placed here, fixed, in columns.
#
# Why columns: an hd cell carries hvtp over its whole n-well half; a Distem
# cell has none over its pfet_01v8 devices, only a strip one hvtp width wide
# centred on each side edge (distem/tech.py, the row conventions). Side by
# side that abuts cleanly. Across the shared VPWR edge of two rows it does
# not in two cases, which the kit's deck reports (hvtp.1 width, hvtp.2
# spacing, both 0.38 um):
#   - two Distem cells in adjacent rows that overlap by one site: one cell's
#     strip ends 0.08 um from where the other's starts;
#   - a Distem cell at a row end under or over an hd cell: the strip reaches
#     0.19 um past the row end and meets the hd hvtp by 0.19 um.
# A column of one cell type has every strip over the same strip, and the cells
# above and below a column are hd cells, whose hvtp is continuous. So each
# type gets a column over consecutive rows, centred vertically, kept two
# sites from the core edges, the tap cells and the other columns. (The layout
# conventions, not this placement, are where the cure belongs: a known gap.)
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {
  expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}
}}} [$block getRows]]
set n_rows [llength $rows]
if {$n_rows == 0} {
  error "place_distem: the floorplan has no rows"
}
set site_w [[[lindex $rows 0] getSite] getWidth]
set gap [expr {2 * $site_w}]
set core [$block getCoreArea]
set x_lo [expr {[$core xMin] + $gap}]
set x_hi [expr {[$core xMax] - $gap}]

# Distem instances by cell type (sorted, so the placement is repeatable).
set by_master [dict create]
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  if {[string match distem__* $m]} {
    dict lappend by_master $m [$inst getName]
  }
}
if {[dict size $by_master] == 0} {
  error "place_distem: no distem__* instances in the design"
}

# The x ranges taken in each row by what is already fixed (the tap cells).
proc taken_in {block row} {
  set rb [$row getBBox]
  set out {}
  foreach inst [$block getInsts] {
    if {![$inst isFixed]} {
      continue
    }
    set b [$inst getBBox]
    if {[$b yMin] < [$rb yMax] && [$b yMax] > [$rb yMin]} {
      lappend out [list [$b xMin] [$b xMax]]
    }
  }
  return $out
}

proc column_free {block rows r0 n x w gap} {
  for {set r $r0} {$r < $r0 + $n} {incr r} {
    foreach span [taken_in $block [lindex $rows $r]] {
      lassign $span a b
      if {$x - $gap < $b && $x + $w + $gap > $a} {
        return 0
      }
    }
  }
  return 1
}

set cursor $x_lo
set placed 0
foreach master [lsort [dict keys $by_master]] {
  set names [lsort [dict get $by_master $master]]
  set n [llength $names]
  if {$n > $n_rows} {
    error "place_distem: $n instances of $master do not fit one column of $n_rows rows"
  }
  set w [[[$block findInst [lindex $names 0]] getMaster] getWidth]
  set r0 [expr {($n_rows - $n) / 2}]
  set x [expr {$x_lo + (($cursor - $x_lo + $site_w - 1) / $site_w) * $site_w}]
  while {$x + $w <= $x_hi && ![column_free $block $rows $r0 $n $x $w $gap]} {
    incr x $site_w
  }
  if {$x + $w > $x_hi} {
    error "place_distem: no free column for $n x $master between the tap cells"
  }
  set r $r0
  foreach name $names {
    set inst [$block findInst $name]
    set row [lindex $rows $r]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
    incr r
    incr placed
  }
  puts "place_distem: $n $master in a column at x [expr {$x / 1000.0}] um, rows $r0-[expr {$r0 + $n - 1}]"
  set cursor [expr {$x + $w + $gap}]
}
puts "place_distem: $placed distem instances placed and fixed"
