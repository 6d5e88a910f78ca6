# ------------------------------------------------------------------------
# variants.tcl    variants of an extracted netlist for studies
# ------------------------------------------------------------------------

namespace eval variants {}

# -- Reading ---------------------------------------------------------------

# Netlist lines of one cell's file
proc variants::read_netlist {path cell} {
    if {![file exists $path]} {
        error "$cell: no netlist $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    lines $text $cell
}

# Netlist lines with continuations joined
proc variants::lines {text cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" $text]} {
        error "$cell: the netlist holds no subcircuit $cell"
    }
    set lines [split [regsub -all {\n\+} $text " "] \n]
    set inside 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        } elseif {$inside && [regexp {^[XxMm]} $line] && [llength [tokens $line]] < 6} {
            error "$cell: a device line with no model: $line"
        }
    }
    error "$cell: the subcircuit $cell has no .ends"
}

proc variants::tokens {line} {
    regexp -all -inline {\S+} $line
}

# Parameter value in um, or empty
proc variants::param_um {line name} {
    if {[regexp -nocase "\\m$name=(\[0-9.e+-\]+)u" $line - value]} {
        return $value
    }
    return ""
}

# -- Finding devices -------------------------------------------------------

proc variants::same {net pattern} {
    expr {$pattern eq "*" || [string equal -nocase $net $pattern]}
}

# Nets {D G S}, where * matches any net. Extraction may swap drain and source, so they match either way.
proc variants::on_nets {line nets} {
    lassign [lrange [tokens $line] 1 3] d g s
    lassign $nets pd pg ps
    if {![same $g $pg]} {
        return 0
    }
    expr {([same $d $pd] && [same $s $ps]) || ([same $d $ps] && [same $s $pd])}
}

# Only device of a model, with options -size {W L} in um (within 1 nm) and -nets {D G S}
proc variants::find {lines what model args} {
    set size {}
    set nets {}
    foreach {option value} $args {
        switch -- $option {
            -size {set size $value}
            -nets {set nets $value}
            default {error "find: no option $option"}
        }
    }
    set found {}
    set index 0
    foreach line $lines {
        if {[lindex [tokens $line] 5] eq $model && [regexp {^[XxMm]} $line]} {
            set match 1
            if {$size ne ""} {
                lassign $size w l
                set lw [param_um $line w]
                set ll [param_um $line l]
                set match [expr {$lw ne "" && $ll ne "" && abs($lw - $w) < 0.001 && abs($ll - $l) < 0.001}]
            }
            if {$match && $nets ne ""} {
                set match [on_nets $line $nets]
            }
            if {$match} {
                lappend found $index
            }
        }
        incr index
    }
    if {[llength $found] != 1} {
        set which ""
        if {$size ne ""} {
            append which " of W [lindex $size 0] um and L [lindex $size 1] um"
        }
        if {$nets ne ""} {
            append which " on [join $nets]"
        }
        error "$what: [llength $found] $model$which, not one"
    }
    return [lindex $found 0]
}

# Fingers of one device, which lvs merges: every device of the model, L and nets, whose widths must
# add up to W (within 1 nm)
proc variants::fingers {lines what model size nets} {
    lassign $size w l
    set found {}
    set total 0
    set index 0
    foreach line $lines {
        if {[lindex [tokens $line] 5] eq $model && [regexp {^[XxMm]} $line] && [on_nets $line $nets]} {
            set lw [param_um $line w]
            set ll [param_um $line l]
            if {$lw ne "" && $ll ne "" && abs($ll - $l) < 0.001} {
                lappend found $index
                set total [expr {$total + $lw}]
            }
        }
        incr index
    }
    if {$found eq "" || abs($total - $w) >= 0.001} {
        error "$what: [llength $found] $model of L $l um on [join $nets], [format %.2f $total] um wide in\
            all, not $w um"
    }
    return $found
}

# Drain or source of a device that is not the given net
proc variants::other_net {lines index net} {
    lassign [lrange [tokens [lindex $lines $index]] 1 3] d - s
    if {[string equal -nocase $d $net]} {
        return $s
    }
    if {[string equal -nocase $s $net]} {
        return $d
    }
    error "device [lindex [tokens [lindex $lines $index]] 0] has no drain or source on $net"
}

# Net name as the netlist spells it
proc variants::net {lines name} {
    foreach line $lines {
        if {[string match {[Xx]*} $line]} {
            foreach node [lrange [tokens $line] 1 4] {
                if {[string equal -nocase $node $name]} {
                    return $node
                }
            }
        }
    }
    error "no net $name in the netlist"
}

# -- Writing ---------------------------------------------------------------

# Nodes of an element line, before its model or value
proc variants::nodes {line} {
    set words [tokens $line]
    switch -regexp -- $line {
        {^[XxMm]} {
            set end [lsearch -regexp $words =]
            if {$end < 0} {
                set end [llength $words]
            }
            return [lrange $words 1 [expr {$end - 2}]]
        }
        {^[A-Za-z]} {return [lrange $words 1 2]}
        default {return {}}
    }
}

# A device line after its edits, or empty if dropped
proc variants::edited {line changes} {
    set words [tokens $line]
    foreach {kind value} $changes {
        switch -- $kind {
            drop {return ""}
            terminals {set words [lreplace $words 1 3 {*}$value]}
            model {lset words 5 $value}
            net {
                lassign $value from to
                foreach position {1 3} {
                    if {[string equal -nocase [lindex $words $position] $from]} {
                        lset words $position $to
                    }
                }
            }
            size {
                lassign $value w l
                set words [lmap word $words {
                    regsub -nocase {^l=.*} [regsub -nocase {^w=.*} $word "w=$w"] "l=$l"
                }]
            }
            default {error "write_variant: no edit $kind"}
        }
    }
    join $words " "
}

# Rename the subcircuit, apply edits and add lines before .ends. Edits are a dict from line index to
# pairs of kind and value: drop {}, terminals {D G S}, net {FROM TO} on drain or source, model NAME and
# size {W L}.
proc variants::write_variant {lines cell name edits {added {}}} {
    set out {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M(.*)$" $line - ports]} {
            set line ".subckt $name$ports"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend out {*}$added
            set line ".ends $name"
        } elseif {[dict exists $edits $index]} {
            set line [edited $line [dict get $edits $index]]
            if {$line eq ""} {
                incr index
                continue
            }
        }
        lappend out $line
        incr index
    }
    tie_floating $out
}

# Nets that a dropped device leaves with wiring capacitance alone get 1 TOhm to VSS, because a node
# held by capacitors alone has no DC solution and ngspice then falls back on a transient op.
proc variants::tie_floating {lines} {
    set ports {}
    set ground ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line - names]} {
            set ports [string tolower $names]
            set ground [lsearch -inline -nocase $names vss]
        }
    }
    set driven {}
    set loaded {}
    foreach line $lines {
        foreach node [nodes $line] {
            if {[regexp {^[Cc]} $line]} {
                dict set loaded [string tolower $node] $node
            } else {
                dict set driven [string tolower $node] 1
            }
        }
    }
    set ties {}
    foreach key [dict keys $loaded] {
        if {![dict exists $driven $key] && $key ni $ports && $key ne "0"} {
            if {$ground eq ""} {
                error "net [dict get $loaded $key] floats and the subcircuit has no port VSS"
            }
            lappend ties "Rfloat[llength $ties] [dict get $loaded $key] $ground 1T"
        }
    }
    if {$ties eq ""} {
        return [join $lines \n]
    }
    set end [lsearch -regexp $lines {^\.[Ee][Nn][Dd][Ss]}]
    join [linsert $lines $end {*}$ties] \n
}
