# Drawing procedures that every cell script uses. Magic 8.3, batch, with the kit's magicrc.
# Coordinates are in um, in the cell's own frame: x from 0 at the left edge, y from 0 on the VSS rail.
# A cell script calls mrl::begin (mrl::begin_double for the double-height site), draws, and ends with
# mrl::finish, which writes the .mag, GDS and LEF.

set mrl_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $mrl_root template mrl.tcl]

namespace eval mrl {
    variable root $::mrl_root
    variable name ""
    variable width 0
    variable ports {}
    variable psd_add {}
    variable psd_cut {}
    # Gat.d, GatPoly to Activ: the step back of a wide Activ beside an L = 0.50 gate.
    variable gat_d 0.07
}

# --- Plain shapes -------------------------------------------------------------------

proc mrl::box_at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc mrl::rect {type x1 y1 x2 y2} {
    mrl::box_at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $type
}

# A Manhattan wire through the points {x y x y ...}, of the layer's least width unless given.
# Each segment is extended by half the width at its ends, so that corners are filled.
proc mrl::wire {type points {w ""}} {
    if {$w eq ""} {
        set w [dict get {m1 0.16 m2 0.20 m3 0.20 poly 0.13} $type]
    }
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "mrl::wire: segment ($x1,$y1)-($x2,$y2) is not Manhattan"
        }
        mrl::rect $type [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# --- Cell frame ------------------------------------------------------------------

# Start a cell of the given number of sites. class is the LEF class; ports are in the schematic's order.
proc mrl::begin {cell sites class order} {
    mrl::frame $cell $sites $class $order $mrl::t::site_h mrl_site
    mrl::rails
    mrl::vddc_band
    mrl::nwell
    mrl::psd_band
}

# Start a double-height cell on mrl_site_2: a row pair mirrored about the VDD rail, as one cell.
# VSS on both edges and VDD in the middle, a VDDC band in each half, one NWell and one pSD band
# across the middle. The cell is symmetric about the VDD rail, so it fits a row pair in either flip.
proc mrl::begin_double {cell sites class order} {
    mrl::frame $cell $sites $class $order $mrl::t::site2_h mrl_site_2
    mrl::rails_double
    mrl::vddc_bands_double
    mrl::nwell_double
    mrl::psd_band_double
}

# The cell's frame: name, width, port order, fixed bounding box and LEF properties; an empty layout.
proc mrl::frame {cell sites class order height site} {
    variable name $cell
    variable width [expr {$sites * $mrl::t::site_w}]
    variable ports $order
    variable psd_add {}
    variable psd_cut {}
    drc off
    load $cell -silent
    select top cell
    erase *
    mrl::box_at 0 0 $width $height
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y"
}

# VSS and VDD: Metal1, rail_w wide, centred on the bottom and top edges, the full width.
proc mrl::rails {} {
    set top $mrl::t::site_h
    mrl::rail 0
    mrl::rail $top
    mrl::rail_pin VSS 0 ground
    mrl::rail_pin VDD $top power
}

# VSS on the bottom and top edges, VDD on the middle line: the rails of a row pair mirrored about VDD.
# The two VSS rails are one port; the row's neighbours join them.
proc mrl::rails_double {} {
    set middle $mrl::t::site_h
    set top $mrl::t::site2_h
    foreach y [list 0 $middle $top] {
        mrl::rail $y
    }
    mrl::rail_pin VSS 0 ground
    mrl::rail_pin VDD $middle power
    mrl::rail_pin VSS $top ground
}

# One rail: Metal1, rail_w wide, centred on y, the full width.
proc mrl::rail {y} {
    set h [expr {$mrl::t::rail_w / 2.0}]
    mrl::rect m1 0 [expr {$y - $h}] $mrl::width [expr {$y + $h}]
}

# The pin of the rail centred on y.
proc mrl::rail_pin {name y use} {
    set h [expr {$mrl::t::rail_w / 2.0}]
    mrl::pin $name m1 0 [expr {$y - $h}] $mrl::width [expr {$y + $h}] inout $use
}

# VDDC: Metal2, vddc_w wide, centred on y = vddc_y, the full width.
proc mrl::vddc_band {{y ""}} {
    lassign [mrl::vddc_span $y] lo hi
    mrl::rect m2 0 $lo $mrl::width $hi
    mrl::pin VDDC m2 0 $lo $mrl::width $hi inout power
}

# The band of each half of a double-height cell, y = vddc_y and vddc2_y: one port VDDC.
proc mrl::vddc_bands_double {} {
    mrl::vddc_band $mrl::t::vddc_y
    mrl::vddc_band $mrl::t::vddc2_y
}

# The {y1 y2} of the VDDC band centred on y (default vddc_y).
proc mrl::vddc_span {{y ""}} {
    if {$y eq ""} {set y $mrl::t::vddc_y}
    set h [expr {$mrl::t::vddc_w / 2.0}]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

# NWell from well_y up, the full width, reaching nwell_over past the top edge.
proc mrl::nwell {} {
    mrl::rect nwell 0 $mrl::t::well_y $mrl::width [expr {$mrl::t::site_h + $mrl::t::nwell_over}]
}

# NWell of a double-height cell: from well_y to well2_y, the merged wells of a mirrored row pair.
proc mrl::nwell_double {} {
    mrl::rect nwell 0 $mrl::t::well_y $mrl::width $mrl::t::well2_y
}

# pSD from well_y to the top edge, the full width. Magic derives pSD from diffusion, so the
# band is recorded here and written into the GDS by magic/implants.py (mrl::finish).
proc mrl::psd_band {} {
    lappend mrl::psd_add [list 0 $mrl::t::well_y $mrl::width $mrl::t::site_h]
}

# pSD of a double-height cell: one band from well_y to well2_y, the merged bands of a mirrored pair.
proc mrl::psd_band_double {} {
    lappend mrl::psd_add [list 0 $mrl::t::well_y $mrl::width $mrl::t::well2_y]
}

# A hole in the pSD band (an NWell tie) or an island of pSD (a substrate tie).
proc mrl::psd_hole {x1 y1 x2 y2} {
    lappend mrl::psd_cut [list $x1 $y1 $x2 $y2]
}

proc mrl::psd_island {x1 y1 x2 y2} {
    lappend mrl::psd_add [list $x1 $y1 $x2 $y2]
}

# --- Devices and contacts ------------------------------------------------------------

# Activ of one device row: type ndiff or pdiff, from x1 to x2, y1 to y2.
proc mrl::diff {type x1 x2 y1 y2} {
    mrl::rect $type $x1 $y1 $x2 $y2
}

# A vertical GatPoly stripe of the gate length, centred on x.
proc mrl::gate {x y1 y2 {l ""}} {
    if {$l eq ""} {set l $mrl::t::gate_l}
    set h [expr {$l / 2.0}]
    mrl::rect poly [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A column of diffusion contacts centred on x from y1 to y2 (the cut area), with its Metal1.
# type is ndc, pdc, nsc (NWell tie) or psc (substrate tie). Magic fills the area with cuts of Cnt.a at Cnt.b.
proc mrl::dcont {type x y1 y2} {
    set h [expr {$mrl::t::cont / 2.0}]
    set e $mrl::t::m1_end
    mrl::rect $type [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    mrl::rect m1 [expr {$x - $h}] [expr {$y1 - $e}] [expr {$x + $h}] [expr {$y2 + $e}]
}

# A poly contact centred on (x, y): a GatPoly pad with Cnt.d around the cut, and Metal1 with
# its end cap along the direction dir (h: the Metal1 runs horizontally, v: vertically).
proc mrl::pcont {x y {dir h}} {
    set c [expr {$mrl::t::cont / 2.0}]
    set p [expr {$c + $mrl::t::poly_cont}]
    set e [expr {$c + $mrl::t::m1_end}]
    mrl::rect poly [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    mrl::rect pc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    if {$dir eq "h"} {
        mrl::rect m1 [expr {$x - $e}] [expr {$y - $c}] [expr {$x + $e}] [expr {$y + $c}]
    } else {
        mrl::rect m1 [expr {$x - $c}] [expr {$y - $e}] [expr {$x + $c}] [expr {$y + $e}]
    }
}

# A Via1 centred on (x, y), with its Metal1 and Metal2 pads. m1dir and m2dir say along which
# axis each metal takes its end cap (V1.c1, Mn.c1); the other axis gets the plain enclosure.
proc mrl::via1 {x y {m1dir h} {m2dir h}} {
    set v [expr {$mrl::t::via1 / 2.0}]
    # Magic's via1 area holds the cut and a 5 nm border, which its GDS output leaves off.
    set c [expr {$v + 0.005}]
    mrl::rect via1 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    foreach type {m1 m2} dir [list $m1dir $m2dir] \
        side [list $mrl::t::via1_m1 $mrl::t::via1_m2] end [list $mrl::t::via1_m1_end $mrl::t::via1_m2_end] {
        set a [expr {$v + $end}]
        set b [expr {$v + $side}]
        if {$dir eq "h"} {
            mrl::rect $type [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
        } else {
            mrl::rect $type [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
        }
    }
}

# --- Numbers of the single-height rows ---------------------------------------------------

# Set, in the caller, the numbers that every single-height latch derives from the template:
#   n1 n2 p1 p2  device rows: NMOS W = 0.50 from the bottom of its window, PMOS W = 0.72 from the top
#   w gl2        half a contact (0.08), half an L = 0.13 gate (0.065)
#   pc ac pad    contact to gate centre (0.255), Activ end to contact centre (0.15), half a poly
#                contact's pad (0.15)
#   cap gat_d    Gat.c (0.18), Gat.d, GatPoly to Activ (0.07)
#   gap          contact to contact across an island break (0.51)
#   nd ns pd ps  contact areas {y1 y2}: drains keep clear of the rails; sources run to the Activ edge
#                next to their rail
proc mrl::row_numbers {} {
    set n1 $mrl::t::n_lo
    set n2 [expr {$n1 + 0.50}]
    set p2 $mrl::t::p_hi
    set p1 [expr {$p2 - 0.72}]
    set w [expr {$mrl::t::cont / 2.0}]
    set gl2 [expr {$mrl::t::gate_l / 2.0}]
    set pc [expr {$mrl::t::cont_gate + $w + $gl2}]
    set ac [expr {$mrl::t::act_cont + $w}]
    set pad [expr {$w + $mrl::t::poly_cont}]
    set cap $mrl::t::poly_end
    set gat_d $mrl::gat_d
    set gap [expr {2 * $ac + $mrl::t::act_space}]
    set nd [list $mrl::t::dc_lo [expr {$n2 - $mrl::t::act_cont}]]
    set ns [list [expr {$n1 + $mrl::t::act_cont}] [expr {$n2 - $mrl::t::act_cont}]]
    set pd [list [expr {$p1 + $mrl::t::act_cont}] $mrl::t::dc_hi]
    set ps [list [expr {$p1 + $mrl::t::act_cont}] [expr {$p2 - $mrl::t::act_cont}]]
    foreach name {n1 n2 p1 p2 w gl2 pc ac pad cap gat_d gap nd ns pd ps} {
        uplevel 1 [list set $name [set $name]]
    }
}

# Set, in the caller, the contact pitches beside the VB-ST stage's L = 0.50 gates (M2 and M3):
#   l_long  0.50
#   pc_m3   contact to M3's gate centre, keeping Cnt.f (0.44)
#   pc_m2   contact to M2's gate centre: the wide Activ steps back by Gat.d from the gate and the
#           contact keeps Cnt.c in it (0.47)
proc mrl::long_gate_numbers {} {
    set w [expr {$mrl::t::cont / 2.0}]
    set l_long 0.50
    set pc_m3 [expr {$mrl::t::cont_gate + $w + $l_long / 2.0}]
    set pc_m2 [expr {$mrl::gat_d + $mrl::t::act_cont + $w + $l_long / 2.0}]
    foreach name {l_long pc_m3 pc_m2} {
        uplevel 1 [list set $name [set $name]]
    }
}

# A source strap: the contacts of a source on Metal1 to its own row's rail (nmos 1: VSS, 0: VDD).
# contacts is the {y1 y2} of the cut area.
proc mrl::strap {x nmos contacts} {
    lassign $contacts c1 c2
    mrl::dcont [expr {$nmos ? "ndc" : "pdc"}] $x $c1 $c2
    set w [expr {$mrl::t::cont / 2.0}]
    if {$nmos} {
        mrl::rect m1 [expr {$x - $w}] 0 [expr {$x + $w}] $c2
    } else {
        mrl::rect m1 [expr {$x - $w}] $c1 [expr {$x + $w}] $mrl::t::site_h
    }
}

# A drain strip: one net's contacts in both rows, at the cut areas nd and pd, joined on Metal1.
proc mrl::strip {x nd pd} {
    mrl::dcont ndc $x {*}$nd
    mrl::dcont pdc $x {*}$pd
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] [lindex $nd 0] [expr {$x + $w}] [lindex $pd 1]
}

# GATEB of the latches' transmission gates, which share N1 at x_n1 and swap their gates between
# the rows: TG2's NMOS gate (at g_b) rises from the row's bottom end to a poly contact at y_lo,
# TG1's PMOS gate (at g_a) falls from the top end to one at y_hi, each contact shifted 0.14
# towards the N1 column; Metal1 joins them with a step at y_step over the GATE jog. It returns the
# x of the upper contact, where GATEB arrives from I0.
proc mrl::gateb_step {x_n1 g_a g_b bottom top y_lo y_hi y_step} {
    set shift 0.14
    mrl::gate $g_b $bottom $y_lo
    mrl::gate $g_a $y_hi $top
    mrl::pcont [expr {$x_n1 + $shift}] $y_lo v
    mrl::pcont [expr {$x_n1 - $shift}] $y_hi v
    mrl::wire m1 [list [expr {$x_n1 + $shift}] $y_lo [expr {$x_n1 + $shift}] $y_step \
                       [expr {$x_n1 - $shift}] $y_step [expr {$x_n1 - $shift}] $y_hi]
    return [expr {$x_n1 - $shift}]
}

# mrl::gateb_step, with GATEB brought from I0's drain column at x_gb on Metal2 at y_gb.
proc mrl::gateb_cross {x_n1 g_a g_b bottom top y_lo y_hi y_step y_gb x_gb} {
    set x [mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step]
    mrl::via1 $x $y_gb v h
    mrl::via1 $x_gb $y_gb v h
    mrl::wire m2 [list $x_gb $y_gb $x $y_gb]
    return $x
}

# N1, the shared middle column of the latches' transmission gates, at x_n1: a contact in each row,
# each with a Via1 onto Metal2 at y_lo and y_hi. The NMOS contact is one cut at dc_lo, so that its
# Metal1 clears the GATEB poly contact above it by M1.b; pd is the PMOS row's cut area.
proc mrl::n1_column {x_n1 pd y_lo y_hi} {
    set w [expr {$mrl::t::cont / 2.0}]
    set top [expr {$mrl::t::dc_lo + $mrl::t::cont}]
    mrl::dcont ndc $x_n1 $mrl::t::dc_lo $top
    mrl::dcont pdc $x_n1 {*}$pd
    mrl::via1 $x_n1 $y_lo h h
    mrl::rect m1 [expr {$x_n1 - 0.18}] [expr {$mrl::t::dc_lo - $mrl::t::m1_end}] \
        [expr {$x_n1 + 0.18}] [expr {$top + $mrl::t::m1_end}]
    mrl::via1 $x_n1 $y_hi h h
    mrl::rect m1 [expr {$x_n1 - $w}] $y_hi [expr {$x_n1 + $w}] [lindex $pd 0]
}

# --- Pins and labels -------------------------------------------------------------------

# A port label over a rectangle of metal. Its index follows the schematic's port order.
proc mrl::pin {name type x1 y1 x2 y2 class use} {
    set index [lsearch -exact $mrl::ports $name]
    if {$index < 0} {
        error "mrl::pin: $name is not a port of $mrl::name ($mrl::ports)"
    }
    mrl::box_at $x1 $y1 $x2 $y2
    label $name c $type
    port make [expr {$index + 1}]
    port class $class
    port use $use
}

# A plain label on an inner net, so that benches can probe it under a layout fault.
proc mrl::tag {name type x y} {
    mrl::box_at $x $y $x $y
    label $name c $type
}

# --- Output ---------------------------------------------------------------------------

# Write build/mag/CELL.mag, build/gds/CELL.gds (with the template's pSD) and build/lef/CELL.lef.
proc mrl::finish {} {
    # MRL_BUILD moves the output for the project's tests; the flow leaves it unset.
    set build [file join $mrl::root build]
    if {[info exists ::env(MRL_BUILD)]} {
        set build $::env(MRL_BUILD)
    }
    foreach dir {mag gds gds/magic lef} {
        file mkdir [file join $build $dir]
    }
    select top cell
    mrl::check_ports
    gds write [file join $build gds magic $mrl::name.gds]
    set lef [file join $build lef $mrl::name.lef]
    lef write $lef
    mrl::stamp $lef "# Generated by Magic's 'lef write' from cells/$mrl::name/$mrl::name.tcl (make cells); do not edit."
    # Magic names a cell saved under a path after that path, so save from its folder.
    set here [pwd]
    cd [file join $build mag]
    save $mrl::name
    cd $here
    exec [mrl::python] [file join $mrl::root magic implants.py] \
        [file join $build gds magic $mrl::name.gds] [file join $build gds $mrl::name.gds] $mrl::name \
        [join [concat {*}$mrl::psd_add] ,] [join [concat {*}$mrl::psd_cut] ,]
}

# Every port of the schematic has its label, with the schematic's index.
proc mrl::check_ports {} {
    set index 0
    foreach port $mrl::ports {
        incr index
        if {[catch {port $index name} found] || $found ne $port} {
            error "mrl::finish: $mrl::name has no port $index named $port"
        }
    }
}

# Put a line at the head of a written file: the generator's name.
proc mrl::stamp {path line} {
    set in [open $path r]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out "$line\n$text"
    close $out
}

# The Python that has KLayout's module: $PYTHON_EXE where the machine sets it, else python3.
proc mrl::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}
