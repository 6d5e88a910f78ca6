# ------------------------------------------------------------------------
# variants.tcl    variants of an extracted netlist for studies
# ------------------------------------------------------------------------

namespace eval variants {}

proc variants::read_text {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Netlist lines with continuations joined
proc variants::lines {text cell} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" $text]} {
        error "the netlist holds no subcircuit $cell"
    }
    split [regsub -all {\n\+} $text " "] \n
}

# Parameter value in um, or empty
proc variants::param_um {line name} {
    if {[regexp -nocase "\\m$name=(\[0-9.e+-\]+)u" $line - value]} {
        return $value
    }
    return ""
}

# Only device of a model and size, within 1 nm
proc variants::find_device {lines model w l what} {
    set found {}
    set index 0
    foreach line $lines {
        if {[lindex $line 5] eq $model} {
            set lw [param_um $line w]
            set ll [param_um $line l]
            if {$lw ne "" && $ll ne "" && abs($lw - $w) < 0.001 && abs($ll - $l) < 0.001} {
                lappend found $index
            }
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "$what: [llength $found] $model of W $w um and L $l um, not one"
    }
    return [lindex $found 0]
}

# Net name as the netlist spells it
proc variants::net {lines name} {
    foreach line $lines {
        if {[string match {[Xx]*} $line]} {
            foreach node [lrange $line 1 4] {
                if {[string equal -nocase $node $name]} {
                    return $node
                }
            }
        }
    }
    error "no net $name in the netlist"
}

# Rename the subcircuit and apply edits, a dict from line index to {terminals {D G S}} or {size {W L}}.
proc variants::write_variant {lines cell name edits} {
    set out {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\M(.*)$" $line - ports]} {
            set line ".subckt $name$ports"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set line ".ends $name"
        } elseif {[dict exists $edits $index]} {
            foreach {kind value} [dict get $edits $index] {
                switch -- $kind {
                    terminals {set line [lreplace $line 1 3 {*}$value]}
                    size {
                        lassign $value w l
                        regsub -nocase {\mw=\S+} $line "w=$w" line
                        regsub -nocase {\ml=\S+} $line "l=$l" line
                    }
                    default {error "write_variant: no edit $kind"}
                }
            }
        }
        lappend out $line
        incr index
    }
    join $out \n
}
