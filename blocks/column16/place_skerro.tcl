# Place the Skerro instances in both row orientations before global placement.
# Copy c of every cell (instance u<c>_<cell>) goes into a row of orientation
# N when c is even and FS when c is odd, so the router must reach every Skerro
# pin both ways up; the kit cells are then placed around them.  FIRM: global
# and detailed placement leave them where they are.
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set n_rows [llength $rows]
set site_w [[[lindex $rows 0] getSite] getWidth]
set core [$block getCoreArea]
set core_w [expr {[$core xMax] - [$core xMin]}]
# one column of Skerro cells per copy pair: rows 1, 3, 5 ... for N, 2, 4, 6 ... for FS
set by_copy [dict create]
foreach inst [$block getInsts] {
  if {[regexp {^u(\d+)_(skr_\S+)$} [$inst getName] -> copy cell]} {
    dict lappend by_copy $copy $inst
  }
}
set gap [expr {4 * $site_w}]
foreach copy [lsort -integer [dict keys $by_copy]] {
  set want [expr {$copy % 2 ? "MX" : "R0"}]
  set pair [expr {$copy / 2}]
  set r [expr {$copy % 2 ? 2 : 1}]
  set x [expr {[$core xMin] + $gap + $pair * $core_w / 2}]
  foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [dict get $by_copy $copy]] {
    set w [[$inst getMaster] getWidth]
    if {$x + $w > [$core xMax] - $gap} {
      set x [expr {[$core xMin] + $gap + $pair * $core_w / 2}]
      incr r 2
    }
    while {$r < $n_rows && [[lindex $rows $r] getOrient] ne $want} { incr r }
    if {$r >= $n_rows} { error "place_skerro: no $want row left for [$inst getName]" }
    set row [lindex $rows $r]
    set xs [expr {$x - ($x - [lindex [$row getOrigin] 0]) % $site_w}]
    $inst setOrient $want
    $inst setLocation $xs [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    puts "place_skerro: [$inst getName] at [expr {$xs / 1000.0}] [expr {[lindex [$row getOrigin] 1] / 1000.0}] $want"
    set x [expr {$xs + $w + $gap}]
  }
}
