# ------------------------------------------------------------------------
# vddc_blockage.tcl    Metal2 blockage over the VDDC bands
# ------------------------------------------------------------------------

source [file join $::env(PLATFORM_DIR) .. .. template mrl.tcl]

# -- Blockages -------------------------------------------------------------

# Band edges of a row (dbu)
proc vddc_band {row} {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  set y0 [[$row getBBox] yMin]
  set centre $mrl::t::vddc_y
  if {[$row getOrient] eq "MX"} {
    set centre [expr {$mrl::t::site_h - $mrl::t::vddc_y}]
  }
  set half [expr {$mrl::t::vddc_w / 2.0}]
  return [list [expr {$y0 + round(($centre - $half) * $dbu)}] [expr {$y0 + round(($centre + $half) * $dbu)}]]
}

# Rows of mrl_site only. The header's two bands are those of the row pair it spans, so the rows of
# mrl_site_2 add no blockage.
proc block_vddc_bands {} {
  set block [ord::get_db_block]
  set layer [[[ord::get_db] getTech] findLayer Metal2]
  set count 0
  foreach row [$block getRows] {
    if {[[$row getSite] getName] ne "mrl_site"} {
      continue
    }
    lassign [vddc_band $row] y0 y1
    set box [$row getBBox]
    odb::dbObstruction_create $block $layer [$box xMin] $y0 [$box xMax] $y1
    incr count
  }
  return $count
}

# -- Check -----------------------------------------------------------------

# Metal2 shapes of a VDDC pin (dbu). Detailed placement may mirror cells in x, so MY (FN) and R180 (S)
# occur besides the rows' R0 (N) and MX (FS).
proc vddc_shapes {inst} {
  set mterm [[$inst getMaster] findMTerm VDDC]
  if {$mterm eq "NULL"} {
    return {}
  }
  set b [$inst getBBox]
  set orient [$inst getOrient]
  if {$orient ni {R0 MX MY R180}} {
    error "vddc_blockage.tcl: [$inst getName] is $orient, not R0, MX, MY or R180"
  }
  set shapes {}
  foreach mpin [$mterm getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] ne "Metal2"} {
        continue
      }
      if {$orient in {MY R180}} {
        set x0 [expr {[$b xMax] - [$box xMax]}]
        set x1 [expr {[$b xMax] - [$box xMin]}]
      } else {
        set x0 [expr {[$b xMin] + [$box xMin]}]
        set x1 [expr {[$b xMin] + [$box xMax]}]
      }
      if {$orient in {MX R180}} {
        set y0 [expr {[$b yMax] - [$box yMax]}]
        set y1 [expr {[$b yMax] - [$box yMin]}]
      } else {
        set y0 [expr {[$b yMin] + [$box yMin]}]
        set y1 [expr {[$b yMin] + [$box yMax]}]
      }
      lappend shapes [list $x0 $y0 $x1 $y1]
    }
  }
  return $shapes
}

# Every VDDC band within a blockage
proc check_bands_covered {} {
  set block [ord::get_db_block]
  set blockages {}
  foreach obs [$block getObstructions] {
    set b [$obs getBBox]
    if {[[$b getTechLayer] getName] eq "Metal2"} {
      lappend blockages [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
    }
  }
  set count 0
  foreach inst [$block getInsts] {
    foreach shape [vddc_shapes $inst] {
      lassign $shape x0 y0 x1 y1
      set inside 0
      foreach blk $blockages {
        lassign $blk bx0 by0 bx1 by1
        if {$x0 >= $bx0 && $x1 <= $bx1 && $y0 >= $by0 && $y1 <= $by1} {
          set inside 1
          break
        }
      }
      if {!$inside} {
        error "vddc_blockage.tcl: the VDDC band of [$inst getName] at y = $y0 to $y1 dbu lies outside every blockage"
      }
      incr count
    }
  }
  return $count
}

puts "vddc_blockage.tcl: Metal2 blockage over the VDDC band of [block_vddc_bands] rows"
puts "vddc_blockage.tcl: [check_bands_covered] VDDC bands of placed cells lie within them"
