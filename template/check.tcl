# ------------------------------------------------------------------------
# check.tcl    template clearances against the kit's rules
# ------------------------------------------------------------------------

package require Tcl 8.6
package require json

# Source at the global level, because mrl.tcl names its namespace relative to the caller's.
namespace eval :: [list source [file join [file dirname [file normalize [info script]]] mrl.tcl]]

# -- Checks ----------------------------------------------------------------

namespace eval mrl::check {
    # Template clearances
    # A row holds the tag, rule, kind (min, max or eq), measured and required expressions, and
    # what is measured. The expressions read the numbers in mrl::t and the rule values as $R(M1_b).
    variable table {
        {m1-pitch M1.b min
            {$m1_pitch - $via1 / 2 - $via1_m1_end - $m1_w / 2} {$R(M1_b)}
            "Via1 Metal1 pad, end cap across the track, to a wire on the next Metal1 track"}
        {track-vss M1.b/M1.e min
            {$m1_offset + $m1_pitch - $m1_w / 2 - $rail_w / 2}
            {$rail_w > $R(M1_e_w) ? $R(M1_e) : $R(M1_b)}
            "VSS rail to a wire on the lowest usable Metal1 track"}
        {track-vdd M1.b/M1.e min
            {$site_h - $rail_w / 2 - ($m1_offset + (round($site_h / $m1_pitch) - 2) * $m1_pitch + $m1_w / 2)}
            {$rail_w > $R(M1_e_w) ? $R(M1_e) : $R(M1_b)}
            "VDD rail to a wire on the highest usable Metal1 track"}
        {vddc-via M1.b min
            {$site_h - $rail_w / 2 - ($vddc_y + $via1 / 2 + $via1_m1_end)} {$R(M1_b)}
            "VDD rail to the Metal1 pad (V1.c1 end cap towards the rail) of a Via1 under VDDC"}
        {drain-vss M1.b min
            {$dc_lo - $m1_end - $rail_w / 2} {$R(M1_b)}
            "VSS rail to a drain contact's Metal1 (M1.c1 end cap)"}
        {drain-vdd M1.b min
            {$site_h - $rail_w / 2 - ($dc_hi + $m1_end)} {$R(M1_b)}
            "VDD rail to a drain contact's Metal1 (M1.c1 end cap)"}
        {m2-pitch Mn.b min
            {$m2_pitch - $via1 / 2 - $via1_m2_end - $m2_w / 2} {$R(Mn_b)}
            "Via1 Metal2 pad, end cap across the track, to a wire on the next Metal2 track"}
        {band-width Mn.a min
            {$vddc_w} {$R(Mn_a)}
            "VDDC band width"}
        {band-via Mn.c min
            {($vddc_w - $via1) / 2} {$R(Mn_c)}
            "VDDC band enclosure of a Via1 across the band"}
        {band-narrow Mn.e max
            {$vddc_w} {$R(Mn_e_w)}
            "VDDC band width, at most Mn.e's width so that Mn.b holds beside it"}
        {band-m2 Mn.b min
            {($vddc_y - $vddc_w / 2) - ($vddc_y - $m1_pitch + $m2_w / 2)}
            {$vddc_w > $R(Mn_e_w) ? $R(Mn_e) : $R(Mn_b)}
            "VDDC band to a Metal2 wire on the track below it"}
        {n-nwell NW.d min
            {$well_y - $n_hi} {$R(NW_d)}
            "NMOS window top to the NWell edge"}
        {n-psd pSD.j min
            {$well_y - $n_hi} {$R(pSD_j)}
            "NMOS window top to the pSD edge"}
        {p-nwell NW.c min
            {$p_lo - $well_y} {$R(NW_c)}
            "NWell edge to the PMOS window bottom"}
        {p-psd pSD.i min
            {$p_lo - $well_y} {$R(pSD_i)}
            "pSD edge to the PMOS window bottom"}
        {p-top-nwell NW.c min
            {$site_h + $nwell_over - $p_hi} {$R(NW_c)}
            "PMOS window top to the NWell top, past the top edge"}
        {p-top-psd pSD.i min
            {$site_h - $p_hi} {$R(pSD_i)}
            "PMOS window top to the pSD band's end at the top edge"}
        {nwell-pair NW.a min
            {2 * $nwell_over} {$R(NW_a)}
            "NWell overlap of two rows mirrored about the VDD rail"}
        {n-gates-vss Gat.b min
            {2 * ($n_lo - $poly_end)} {$R(Gat_b)}
            "GatPoly end caps of NMOS gates in two rows mirrored about the VSS rail"}
        {p-gates-vdd Gat.b min
            {2 * ($site_h - $p_hi - $poly_end)} {$R(Gat_b)}
            "GatPoly end caps of PMOS gates in two rows mirrored about the VDD rail"}
        {n-drain-window Cnt.c min
            {$dc_lo - $n_lo} {$R(Cnt_c)}
            "NMOS window bottom to the lowest drain contact"}
        {p-drain-window Cnt.c min
            {$p_hi - $dc_hi} {$R(Cnt_c)}
            "highest drain contact to the PMOS window top"}
        {gate-n-cont Cnt.e min
            {$gate_n_y - $cont / 2 - $n_hi} {$R(Cnt_e)}
            "NMOS window top to a poly contact's Cont on the lower gate track"}
        {gate-n-poly Gat.d min
            {$gate_n_y - $cont / 2 - $poly_cont - $n_hi} {$R(Gat_d)}
            "NMOS window top to a poly contact's GatPoly pad on the lower gate track"}
        {gate-p-cont Cnt.e min
            {$p_lo - ($gate_p_y + $cont / 2)} {$R(Cnt_e)}
            "a poly contact's Cont on the upper gate track to the PMOS window bottom"}
        {gate-p-poly Gat.d min
            {$p_lo - ($gate_p_y + $cont / 2 + $poly_cont)} {$R(Gat_d)}
            "a poly contact's GatPoly pad on the upper gate track to the PMOS window bottom"}
        {gate-n-m1 M1.b min
            {($gate_n_y - $cont / 2) - ($n_hi - $act_cont + $m1_end)} {$R(M1_b)}
            "NMOS drain contact's Metal1 to a poly contact's Metal1 on the lower gate track"}
        {gate-p-m1 M1.b min
            {($p_lo + $act_cont - $m1_end) - ($gate_p_y + $cont / 2)} {$R(M1_b)}
            "a poly contact's Metal1 on the upper gate track to a PMOS drain contact's Metal1"}
        {p2-nwell NW.c min
            {$p2_lo - $well_y} {$R(NW_c)}
            "NWell's lower edge to the double-height PMOS window bottom"}
        {p2-top-nwell NW.c min
            {($site2_h - $well_y) - $p2_hi} {$R(NW_c)}
            "double-height PMOS window top to the NWell's upper edge"}
        {p2-psd pSD.i min
            {$p2_lo - $well_y} {$R(pSD_i)}
            "pSD band's lower edge to the double-height PMOS window bottom"}
        {p2-top-psd pSD.i min
            {($site2_h - $well_y) - $p2_hi} {$R(pSD_i)}
            "double-height PMOS window top to the pSD band's upper edge"}
        {source-vdd M1.b min
            {($sc2_lo - $m1_end) - ($site_h + $rail_w / 2)} {$R(M1_b)}
            "VDD rail to the Metal1 (M1.c1 end cap) of a source contact above it"}
    }

    # Kit numbers against their rules
    # via1_m2_end (Mn.c1, 0.05) is left out, because the kit's rules file has no key for it. The
    # lambda keeps the loop variables out of this namespace and the global one.
    lappend table {*}[apply {{rows} {
        lmap {name rule kind what} $rows {
            list kit-$name $rule $kind "\$$name" "\$R([string map {. _} $rule])" $what
        }
    }} {
        gate_l      Gat.a  min "gate length"
        cont        Cnt.a  eq  "Cont width"
        cont_space  Cnt.b  min "Cont space"
        act_cont    Cnt.c  min "Activ enclosure of Cont"
        cont_gate   Cnt.f  min "Cont on Activ to GatPoly"
        poly_cont   Cnt.d  min "GatPoly enclosure of Cont"
        poly_end    Gat.c  min "GatPoly end cap over Activ"
        m1_w        M1.a   min "Metal1 width"
        m1_space    M1.b   min "Metal1 space"
        m1_end      M1.c1  min "Metal1 end cap over Cont"
        via1        V1.a   eq  "Via1 width"
        via1_m1     V1.c   min "Metal1 enclosure of Via1"
        via1_m1_end V1.c1  min "Metal1 end cap over Via1"
        m2_w        Mn.a   min "Metal2 width"
        m2_space    Mn.b   min "Metal2 space"
        via1_m2     Mn.c   min "Metal2 enclosure of Via1"
        act_space   Act.b  min "Activ space"
        gate_space  Gat.b  min "GatPoly space"
        psd_ntap    pSD.d1 min "pSD space to an NWell tie's N+Activ"
        psd_ptap    pSD.c1 min "pSD enclosure of a substrate tie's P+Activ"
    }]

    # Tolerance, well under the 5 nm grid
    variable tolerance 1e-6
}

# -- Evaluation ------------------------------------------------------------

# Rule keys read, in table order
proc mrl::check::rule_keys {} {
    set keys {}
    foreach row $mrl::check::table {
        foreach part [lrange $row 3 4] {
            foreach {- key} [regexp -all -inline {\$R\(([A-Za-z0-9_]+)\)} $part] {
                if {$key ni $keys} {
                    lappend keys $key
                }
            }
        }
    }
    return $keys
}

# Expression over mrl::t and the rules
proc mrl::check::value {expression rules} {
    foreach qualified [info vars ::mrl::t::*] {
        namespace upvar ::mrl::t [namespace tail $qualified] [namespace tail $qualified]
    }
    array set R $rules
    return [expr $expression]
}

# Results as {tag rule ok measured required line}
proc mrl::check::results {rules} {
    set results {}
    foreach row $mrl::check::table {
        lassign $row tag rule kind measured required what
        set m [mrl::check::value $measured $rules]
        set r [mrl::check::value $required $rules]
        set tol $mrl::check::tolerance
        switch -- $kind {
            min {set ok [expr {$m >= $r - $tol}]; set relation ">="}
            max {set ok [expr {$m <= $r + $tol}]; set relation "<="}
            eq  {set ok [expr {abs($m - $r) <= $tol}]; set relation "=="}
        }
        set line [format "%s %s: %.3f um, needs %s %.3f um (%s)" $rule $tag $m $relation $r $what]
        lappend results [list $tag $rule $ok $m $r $line]
    }
    return $results
}

# Violations, one line each
proc mrl::check_template {rules} {
    set violations {}
    foreach result [mrl::check::results $rules] {
        if {![lindex $result 2]} {
            lappend violations [lindex $result 5]
        }
    }
    return $violations
}

# drc_rules of a rules file
proc mrl::read_rules {path} {
    if {![file isfile $path]} {
        error "no rules file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    # Validate as well, because json2dict stops at the first complete value and ignores the rest.
    if {[catch {json::json2dict $text} data] || ![json::validate $text]} {
        error "$path is not valid JSON"
    }
    if {[catch {dict get $data drc_rules} rules] || [catch {dict size $rules}]} {
        error "$path has no drc_rules object"
    }
    foreach key [mrl::check::rule_keys] {
        if {![dict exists $rules $key]} {
            error "$path has no rule $key ([string map {_ .} $key])"
        }
        if {![string is double -strict [dict get $rules $key]]} {
            error "$path: rule $key is no number: [dict get $rules $key]"
        }
    }
    return $rules
}

# -- Command line ----------------------------------------------------------

proc mrl::check::main {argv} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh template/check.tcl ?RULES.json?"
        return 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks \
            sg13g2_tech_default.json]
    } else {
        puts stderr "check.tcl: PDK_ROOT is not set and no rules file is given"
        return 2
    }
    if {[catch {mrl::read_rules $path} rules]} {
        puts stderr "check.tcl: $rules"
        return 2
    }
    set failed 0
    set results [mrl::check::results $rules]
    foreach result $results {
        lassign $result - - ok - - line
        puts [format "%-4s %s" [expr {$ok ? "ok" : "FAIL"}] $line]
        incr failed [expr {!$ok}]
    }
    puts "[llength $results] checks, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [mrl::check::main $::argv]
}
