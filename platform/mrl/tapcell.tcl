# ------------------------------------------------------------------------
# tapcell.tcl    end caps and well taps after pdngen
# ------------------------------------------------------------------------

# Tie spacing limits of LU.a and LU.b (um)
namespace eval mrl_tap {
  variable pitch_um 36.0
  variable end_um   18.0
}

# -- Placement -------------------------------------------------------------

proc mrl_tap::um {dbu} {
  return [expr {$dbu / double([[ord::get_db_block] getDbUnitsPerMicron])}]
}

# Any placed instance over a box (dbu)
proc mrl_tap::covered {x0 y0 x1 y1} {
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} {
      continue
    }
    set b [$inst getBBox]
    if {[$b xMin] < $x1 && [$b xMax] > $x0 && [$b yMin] < $y1 && [$b yMax] > $y0} {
      return 1
    }
  }
  return 0
}

# Tap origins of a row (dbu)
proc mrl_tap::places {row master} {
  variable pitch_um
  set box [$row getBBox]
  set x0 [$box xMin]
  set x1 [$box xMax]
  set site [[$row getSite] getWidth]
  set w [$master getWidth]
  set n [expr {int(ceil([um [expr {$x1 - $x0}]] / $pitch_um))}]
  set xs {}
  for {set k 0} {$k < $n} {incr k} {
    set centre [expr {$x0 + ($k + 0.5) * ($x1 - $x0) / $n}]
    set x [expr {$x0 + $site * round(($centre - $w / 2.0 - $x0) / $site)}]
    lappend xs [free_place $x $x0 [expr {$x1 - $w}] $site $w [$box yMin] [$box yMax]]
  }
  return $xs
}

# Nearest free site to x
proc mrl_tap::free_place {x lo hi site w y0 y1} {
  for {set step 0} {$step * $site <= $hi - $lo} {incr step} {
    foreach cand [list [expr {$x - $step * $site}] [expr {$x + $step * $site}]] {
      if {$cand >= $lo && $cand <= $hi && ![covered $cand $y0 [expr {$cand + $w}] $y1]} {
        return $cand
      }
    }
  }
  error "tapcell.tcl: no free place for a tap near x = [um $x] um"
}

# Pitch check of one row
proc mrl_tap::check_row {row centres} {
  variable pitch_um
  variable end_um
  set box [$row getBBox]
  set edges [list [$box xMin] {*}[lsort -integer $centres] [$box xMax]]
  for {set i 1} {$i < [llength $edges]} {incr i} {
    set gap [um [expr {[lindex $edges $i] - [lindex $edges [expr {$i - 1}]]}]]
    set limit [expr {($i == 1 || $i == [llength $edges] - 1) ? $end_um : $pitch_um}]
    if {$gap > $limit} {
      error "tapcell.tcl: row [$row getName]: $gap um between ties or to the row's end, over $limit um"
    }
  }
}

# -- Insertion -------------------------------------------------------------

# A cell at a row's end would break NW.c and pSD.c, because its NWell and pSD end at its side. Place
# an end cap on both end sites of every row that no header covers.
proc mrl_tap::endcaps {master_name} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} {
    error "tapcell.tcl: no master $master_name"
  }
  set w [$master getWidth]
  set count 0
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne "mrl_site"} {
      continue
    }
    set box [$row getBBox]
    foreach {x end} [list [$box xMin] left [expr {[$box xMax] - $w}] right] {
      if {[covered $x [$box yMin] [expr {$x + $w}] [$box yMax]]} {
        continue
      }
      set inst [odb::dbInst_create $block $master "ENDCAP_[$row getName]_$end"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [$box yMin]
      $inst setPlacementStatus FIRM
      incr count
    }
  }
  return $count
}

proc mrl_tap::insert {master_name} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $master_name]
  if {$master eq "NULL"} {
    error "tapcell.tcl: no master $master_name"
  }
  set count 0
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne "mrl_site"} {
      continue
    }
    set centres {}
    set k 0
    foreach x [places $row $master] {
      set inst [odb::dbInst_create $block $master "TAP_[$row getName]_$k"]
      $inst setOrient [$row getOrient]
      $inst setLocation $x [[$row getBBox] yMin]
      $inst setPlacementStatus FIRM
      lappend centres [expr {$x + [$master getWidth] / 2}]
      incr k
      incr count
    }
    check_row $row $centres
  }
  return $count
}

# End caps first, then taps, then their supply pins
puts "tapcell.tcl: inserted [mrl_tap::endcaps $::env(ENDCAP_CELL_NAME)] $::env(ENDCAP_CELL_NAME) as end caps"
puts "tapcell.tcl: inserted [mrl_tap::insert $::env(TAP_CELL_NAME)] $::env(TAP_CELL_NAME)"
global_connect
