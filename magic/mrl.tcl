# ------------------------------------------------------------------------
# mrl.tcl    drawing procedures for the cell scripts
# ------------------------------------------------------------------------

# Coordinates are in um in the cell's own frame, with the origin at the left end of the VSS rail
# centre line.

set mrl_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $mrl_root template mrl.tcl]

namespace eval mrl {
    variable root    $::mrl_root
    variable name    ""
    variable width   0
    variable ports   {}
    variable psd_add {}
    variable psd_cut {}

    # Gat.d, the step back of a wide Activ from an L = 0.50 gate
    variable gat_d   0.07
}

# -- Plain shapes ----------------------------------------------------------

proc mrl::box_at {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc mrl::rect {type x1 y1 x2 y2} {
    mrl::box_at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $type
}

# Manhattan wire through {x y x y ...}
# Each segment runs half the width past its end points, so that the corners are filled.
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

# -- Cell frame ------------------------------------------------------------

# Single-height cell, ports in schematic order
proc mrl::begin {cell sites class order} {
    mrl::frame $cell $sites $class $order $mrl::t::site_h mrl_site
    mrl::rails
    mrl::vddc_band
    mrl::nwell
    mrl::psd_band
}

# Double-height cell on mrl_site_2
# The cell is symmetric about the VDD rail, so it fits a row pair in either flip.
proc mrl::begin_double {cell sites class order} {
    mrl::frame $cell $sites $class $order $mrl::t::site2_h mrl_site_2
    mrl::rails_double
    mrl::vddc_bands_double
    mrl::nwell_double
    mrl::psd_band_double
}

# Empty frame and LEF properties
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

# VSS and VDD rails
proc mrl::rails {} {
    set top $mrl::t::site_h
    mrl::rail 0
    mrl::rail $top
    mrl::rail_pin VSS 0 ground
    mrl::rail_pin VDD $top power
}

# Rails of a mirrored row pair
# The two VSS rails are one port, joined through the row's neighbours.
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

# Metal1 rail centred on y
proc mrl::rail {y} {
    set h [expr {$mrl::t::rail_w / 2.0}]
    mrl::rect m1 0 [expr {$y - $h}] $mrl::width [expr {$y + $h}]
}

# Rail pin at y
proc mrl::rail_pin {name y use} {
    set h [expr {$mrl::t::rail_w / 2.0}]
    mrl::pin $name m1 0 [expr {$y - $h}] $mrl::width [expr {$y + $h}] inout $use
}

# VDDC band on Metal2
proc mrl::vddc_band {{y ""}} {
    lassign [mrl::vddc_span $y] lo hi
    mrl::rect m2 0 $lo $mrl::width $hi
    mrl::pin VDDC m2 0 $lo $mrl::width $hi inout power
}

# VDDC bands of both halves, one port
proc mrl::vddc_bands_double {} {
    mrl::vddc_band $mrl::t::vddc_y
    mrl::vddc_band $mrl::t::vddc2_y
}

# VDDC band edges {y1 y2}
proc mrl::vddc_span {{y ""}} {
    if {$y eq ""} {set y $mrl::t::vddc_y}
    set h [expr {$mrl::t::vddc_w / 2.0}]
    return [list [expr {$y - $h}] [expr {$y + $h}]]
}

# NWell past the top edge
proc mrl::nwell {} {
    mrl::rect nwell 0 $mrl::t::well_y $mrl::width [expr {$mrl::t::site_h + $mrl::t::nwell_over}]
}

# NWell of a mirrored row pair
proc mrl::nwell_double {} {
    mrl::rect nwell 0 $mrl::t::well_y $mrl::width $mrl::t::well2_y
}

# pSD band to the top edge
# The band is only recorded here, because Magic derives pSD from diffusion. magic/implants.py
# writes it into the GDS.
proc mrl::psd_band {} {
    lappend mrl::psd_add [list 0 $mrl::t::well_y $mrl::width $mrl::t::site_h]
}

# pSD band of a mirrored row pair
proc mrl::psd_band_double {} {
    lappend mrl::psd_add [list 0 $mrl::t::well_y $mrl::width $mrl::t::well2_y]
}

# pSD hole over an NWell tie
proc mrl::psd_hole {x1 y1 x2 y2} {
    lappend mrl::psd_cut [list $x1 $y1 $x2 $y2]
}

# pSD island over a substrate tie
proc mrl::psd_island {x1 y1 x2 y2} {
    lappend mrl::psd_add [list $x1 $y1 $x2 $y2]
}

# -- Devices and contacts --------------------------------------------------

# Device row Activ (ndiff, pdiff)
proc mrl::diff {type x1 x2 y1 y2} {
    mrl::rect $type $x1 $y1 $x2 $y2
}

# Vertical gate centred on x
proc mrl::gate {x y1 y2 {l ""}} {
    if {$l eq ""} {set l $mrl::t::gate_l}
    set h [expr {$l / 2.0}]
    mrl::rect poly [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Contact column (ndc, pdc, nsc, psc) with Metal1
# The area y1 to y2 is the cut area. Magic fills it with cuts of Cnt.a at Cnt.b.
proc mrl::dcont {type x y1 y2} {
    set h [expr {$mrl::t::cont / 2.0}]
    set e $mrl::t::m1_end
    mrl::rect $type [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    mrl::rect m1 [expr {$x - $h}] [expr {$y1 - $e}] [expr {$x + $h}] [expr {$y2 + $e}]
}

# Poly contact at (x, y)
# The Metal1 takes its end caps along dir (h horizontal, v vertical).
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

# Via1 at (x, y) with both pads
# m1dir and m2dir give the axis of each pad's end cap (V1.c1, Mn.c1). The other axis takes the
# plain enclosure.
proc mrl::via1 {x y {m1dir h} {m2dir h}} {
    set v [expr {$mrl::t::via1 / 2.0}]
    # Draw the via1 area 5 nm larger on each side, because Magic's GDS output leaves that border off.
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

# -- Latch row numbers -----------------------------------------------------

# Single-height latch numbers, set in the caller
#   n1 n2 p1 p2   device rows, NMOS W = 0.50 up from n_lo, PMOS W = 0.72 down from p_hi
#   w             half a contact (0.08)
#   gl2           half an L = 0.13 gate (0.065)
#   pc            contact centre to gate centre (0.255)
#   ac            Activ end to contact centre (0.15)
#   pad           half a poly contact pad (0.15)
#   cap           Gat.c (0.18)
#   gat_d         Gat.d (0.07)
#   gap           contact to contact across an island break (0.51)
#   nd ns pd ps   contact areas {y1 y2} of drains and sources
# Drain areas keep clear of the rails. Source areas run to the Activ edge beside their rail.
proc mrl::row_numbers {} {
    set n1    $mrl::t::n_lo
    set n2    [expr {$n1 + 0.50}]
    set p2    $mrl::t::p_hi
    set p1    [expr {$p2 - 0.72}]
    set w     [expr {$mrl::t::cont / 2.0}]
    set gl2   [expr {$mrl::t::gate_l / 2.0}]
    set pc    [expr {$mrl::t::cont_gate + $w + $gl2}]
    set ac    [expr {$mrl::t::act_cont + $w}]
    set pad   [expr {$w + $mrl::t::poly_cont}]
    set cap   $mrl::t::poly_end
    set gat_d $mrl::gat_d
    set gap   [expr {2 * $ac + $mrl::t::act_space}]
    set nd    [list $mrl::t::dc_lo [expr {$n2 - $mrl::t::act_cont}]]
    set ns    [list [expr {$n1 + $mrl::t::act_cont}] [expr {$n2 - $mrl::t::act_cont}]]
    set pd    [list [expr {$p1 + $mrl::t::act_cont}] $mrl::t::dc_hi]
    set ps    [list [expr {$p1 + $mrl::t::act_cont}] [expr {$p2 - $mrl::t::act_cont}]]
    foreach name {n1 n2 p1 p2 w gl2 pc ac pad cap gat_d gap nd ns pd ps} {
        uplevel 1 [list set $name [set $name]]
    }
}

# VB-ST long-gate pitches (M2, M3), set in the caller
#   l_long   gate length 0.50
#   pc_m3    contact centre to M3 gate centre at Cnt.f (0.44)
#   pc_m2    contact centre to M2 gate centre (0.47)
# Beside M2 the wide Activ steps back from the gate by Gat.d, and the contact keeps Cnt.c in it.
proc mrl::long_gate_numbers {} {
    set w      [expr {$mrl::t::cont / 2.0}]
    set l_long 0.50
    set pc_m3  [expr {$mrl::t::cont_gate + $w + $l_long / 2.0}]
    set pc_m2  [expr {$mrl::gat_d + $mrl::t::act_cont + $w + $l_long / 2.0}]
    foreach name {l_long pc_m3 pc_m2} {
        uplevel 1 [list set $name [set $name]]
    }
}

# -- Straps and latch columns ----------------------------------------------

# Source strap to its rail (nmos 1 VSS, 0 VDD)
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

# Drain strip across both rows
proc mrl::strip {x nd pd} {
    mrl::dcont ndc $x {*}$nd
    mrl::dcont pdc $x {*}$pd
    set w [expr {$mrl::t::cont / 2.0}]
    mrl::rect m1 [expr {$x - $w}] [lindex $nd 0] [expr {$x + $w}] [lindex $pd 1]
}

# GATEB step of the transmission gates
# TG1 and TG2 share N1 at x_n1 and swap their gates between the rows. TG2's NMOS gate (g_b) rises
# from the bottom to a poly contact at y_lo, and TG1's PMOS gate (g_a) falls from the top to one at
# y_hi. Each contact is shifted 0.14 towards the N1 column, and Metal1 joins them with a step at
# y_step over the GATE jog. The result is the upper contact's x, where GATEB arrives from I0.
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

# GATEB step fed on Metal2 from I0's drain (x_gb, y_gb)
proc mrl::gateb_cross {x_n1 g_a g_b bottom top y_lo y_hi y_step y_gb x_gb} {
    set x [mrl::gateb_step $x_n1 $g_a $g_b $bottom $top $y_lo $y_hi $y_step]
    mrl::via1 $x $y_gb v h
    mrl::via1 $x_gb $y_gb v h
    mrl::wire m2 [list $x_gb $y_gb $x $y_gb]
    return $x
}

# N1 column of the transmission gates
# The NMOS contact is a single cut at dc_lo, so that its Metal1 clears the GATEB poly contact
# above it by M1.b.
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

# -- Pins and labels -------------------------------------------------------

# Port label, indexed in schematic order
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

# Inner net label, probed by benches under a layout fault
proc mrl::tag {name type x y} {
    mrl::box_at $x $y $x $y
    label $name c $type
}

# -- Output ----------------------------------------------------------------

# Write the .mag, GDS and LEF
proc mrl::finish {} {
    # The tests set MRL_BUILD to write elsewhere. The flow leaves it unset.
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
    set rule "# [string repeat - 72]"
    set note "Generated by Magic's 'lef write' from cells/$mrl::name/$mrl::name.tcl (make cells)."
    mrl::stamp $lef [join [list $rule "# $mrl::name.lef    cell abstract for place and route" $rule \
        "# $note Do not edit."] \n]

    # Save from the mag folder, because Magic names a cell saved under a path after that path.
    set here [pwd]
    cd [file join $build mag]
    save $mrl::name
    cd $here

    exec [mrl::python] [file join $mrl::root magic implants.py] \
        [file join $build gds magic $mrl::name.gds] [file join $build gds $mrl::name.gds] $mrl::name \
        [join [concat {*}$mrl::psd_add] ,] [join [concat {*}$mrl::psd_cut] ,]
}

# Every port labelled at its index
proc mrl::check_ports {} {
    set index 0
    foreach port $mrl::ports {
        incr index
        if {[catch {port $index name} found] || $found ne $port} {
            error "mrl::finish: $mrl::name has no port $index named $port"
        }
    }
}

# Header lines of a written file
proc mrl::stamp {path line} {
    set in [open $path r]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out "$line\n$text"
    close $out
}

# Python with KLayout's module
proc mrl::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}
