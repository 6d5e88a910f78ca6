# ------------------------------------------------------------------------
# liberty.tcl    Liberty writer for the tt and ss corners
# ------------------------------------------------------------------------

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # These must match the corners of signoff/mosretainlatch.limits.toml. The names are those of the
    # kit's Liberty.
    variable corners {
        tt {name typ_1p20V_25C   process 1  voltage 1.2   temperature 25}
        ss {name slow_1p08V_125C process 1  voltage 1.08  temperature 125}
    }
    variable keys       {pg_pins pins latch retention switch physical}
    variable pg_types   {primary_power primary_ground backup_power internal_power nwell}
    variable directions {input output inout}
}

# -- Cell descriptions -----------------------------------------------------

proc liberty::read_text {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Description as a checked dict
proc liberty::read_description {path cell} {
    if {![file exists $path]} {
        error "$cell: no description $path"
    }
    set text [regsub -all -line {^\s*#.*$} [read_text $path] ""]
    if {[catch {dict size $text}]} {
        error "$cell: the description is no Tcl dict"
    }
    variable keys
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            error "$cell: unknown key '$key' (known: $keys)"
        }
    }
    foreach key {pg_pins pins} {
        if {![dict exists $text $key]} {
            error "$cell: no $key"
        }
    }
    check_description $cell $text
    return $text
}

# Pin names in a function
proc liberty::function_names {function} {
    set names {}
    foreach word [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        lappend names $word
    }
    return $names
}

proc liberty::check_description {cell desc} {
    variable pg_types
    variable directions
    if {[catch {dict size [dict get $desc pg_pins]}] || [catch {dict size [dict get $desc pins]}]} {
        error "$cell: pg_pins and pins must each be a dict"
    }
    dict for {pg attrs} [dict get $desc pg_pins] {
        if {![dict exists $attrs pg_type] || [dict get $attrs pg_type] ni $pg_types} {
            error "$cell: pg_pin $pg has no pg_type of $pg_types"
        }
    }
    set known [dict keys [dict get $desc pins]]
    if {[dict exists $desc latch]} {
        set latch [dict get $desc latch]
        foreach key {variable enable data_in} {
            if {![dict exists $latch $key]} {
                error "$cell: the latch has no $key"
            }
        }
        foreach key {enable data_in} {
            foreach name [function_names [dict get $latch $key]] {
                if {$name ni $known} {
                    error "$cell: the latch's $key names '$name', which is no pin"
                }
            }
        }
        lappend known [dict get $latch variable]
    }
    dict for {pin attrs} [dict get $desc pins] {
        if {[catch {dict size $attrs}]} {
            error "$cell: pin $pin is no dict"
        }
        if {![dict exists $attrs direction] || [dict get $attrs direction] ni $directions} {
            error "$cell: pin $pin has no direction of $directions"
        }
        if {[dict exists $attrs function]} {
            foreach name [function_names [dict get $attrs function]] {
                if {$name ni $known} {
                    error "$cell: pin $pin's function names '$name', which is no pin"
                }
            }
        }
        if {[dict exists $attrs power] && [dict get $attrs power] ni [dict keys [dict get $desc pg_pins]]} {
            error "$cell: pin $pin's power [dict get $attrs power] is no pg_pin"
        }
    }
}

# -- LEF area --------------------------------------------------------------

proc liberty::lef_area {path cell} {
    if {![file exists $path]} {
        error "$cell: no LEF $path"
    }
    set text [read_text $path]
    if {![regexp "MACRO $cell\\M.*?\\mSIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $text - w h]} {
        error "$cell: no SIZE of MACRO $cell in $path"
    }
    return [expr {$w * $h}]
}

# -- Liberty text ----------------------------------------------------------

# First pg_pin of a type
proc liberty::primary {desc type} {
    dict for {pg attrs} [dict get $desc pg_pins] {
        if {[dict get $attrs pg_type] eq $type} {
            return $pg
        }
    }
    return ""
}

proc liberty::cell_text {cell desc area} {
    set lines [list "  cell ($cell) \{" "    area : [format %.4f $area] ;"]
    if {[dict exists $desc physical]} {
        lappend lines "    dont_touch : true ;" "    dont_use : true ;"
    }
    if {[dict exists $desc switch]} {
        lappend lines "    switch_cell_type : [dict get $desc switch] ;" "    dont_touch : true ;" "    dont_use : true ;"
    }
    if {[dict exists $desc retention]} {
        lappend lines "    retention_cell : \"[dict get $desc retention]\" ;"
    }

    # Power and ground pins
    set nwell ""
    dict for {pg attrs} [dict get $desc pg_pins] {
        lappend lines "    pg_pin ($pg) \{" "      voltage_name : $pg ;" "      pg_type : [dict get $attrs pg_type] ;"
        foreach key {direction switch_function pg_function} {
            if {[dict exists $attrs $key]} {
                set value [dict get $attrs $key]
                if {$key ne "direction"} {set value "\"$value\""}
                lappend lines "      $key : $value ;"
            }
        }
        if {[dict get $attrs pg_type] eq "nwell"} {
            lappend lines "      physical_connection : device_layer ;"
            set nwell $pg
        }
        lappend lines "    \}"
    }

    # Related supplies, latch group
    set power [primary $desc primary_power]
    set ground [primary $desc primary_ground]
    if {[dict exists $desc latch]} {
        set latch [dict get $desc latch]
        set var [dict get $latch variable]
        lappend lines "    latch (\"$var\", \"${var}N\") \{" \
            "      enable : \"[dict get $latch enable]\" ;" "      data_in : \"[dict get $latch data_in]\" ;" "    \}"
    }

    # Signal pins
    dict for {pin attrs} [dict get $desc pins] {
        lappend lines "    pin ($pin) \{" "      direction : [dict get $attrs direction] ;"
        if {[dict exists $attrs function]} {
            lappend lines "      function : \"[dict get $attrs function]\" ;"
        }
        set related $power
        if {[dict exists $attrs power]} {
            set related [dict get $attrs power]
        }
        lappend lines "      related_power_pin : $related ;" "      related_ground_pin : $ground ;"
        if {$nwell ne ""} {
            lappend lines "      related_bias_pin : $nwell ;"
        }
        if {[dict exists $attrs retention]} {
            lassign [dict get $attrs retention] class value
            lappend lines "      retention_pin ($class, \"$value\") ;"
        }
        if {[dict exists $attrs switch_pin]} {
            lappend lines "      switch_pin : [dict get $attrs switch_pin] ;"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    join $lines \n
}

proc liberty::library_text {corner cells} {
    variable corners
    set c [dict get $corners $corner]
    set name "mrl_[dict get $c name]"
    set v [dict get $c voltage]
    set lines [list \
        "/* Generated by char/liberty.tcl from char/cells/*.tcl and the built LEF; do not edit. */" \
        "/* mosretainlatch at $corner: [dict get $c voltage] V, [dict get $c temperature] C. No timing, power or capacitance tables yet. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup ;" \
        "  capacitive_load_unit (1, pf) ;" \
        "  current_unit : \"1uA\" ;" \
        "  leakage_power_unit : \"1pW\" ;" \
        "  pulling_resistance_unit : \"1kohm\" ;" \
        "  time_unit : \"1ns\" ;" \
        "  voltage_unit : \"1V\" ;" \
        "  input_threshold_pct_fall : 50 ;" \
        "  input_threshold_pct_rise : 50 ;" \
        "  output_threshold_pct_fall : 50 ;" \
        "  output_threshold_pct_rise : 50 ;" \
        "  slew_lower_threshold_pct_fall : 20 ;" \
        "  slew_lower_threshold_pct_rise : 20 ;" \
        "  slew_upper_threshold_pct_fall : 80 ;" \
        "  slew_upper_threshold_pct_rise : 80 ;" \
        "  slew_derate_from_library : 1 ;" \
        "  nom_process : [dict get $c process] ;" \
        "  nom_temperature : [dict get $c temperature] ;" \
        "  nom_voltage : $v ;" \
        "  operating_conditions ($name) \{" \
        "    process : [dict get $c process] ;" \
        "    temperature : [dict get $c temperature] ;" \
        "    voltage : $v ;" \
        "  \}" \
        "  default_operating_conditions : $name ;" \
        "  voltage_map (VDD, $v) ;" \
        "  voltage_map (VDDC, $v) ;" \
        "  voltage_map (VSS, 0) ;"]
    foreach {cell text} $cells {
        lappend lines $text
    }
    lappend lines "\}"
    join $lines \n
}

# -- Command line ----------------------------------------------------------

proc liberty::main {argv} {
    variable root
    variable corners
    set out [file join $root build lib]
    set lef [file join $root build lef]
    set dir [file join $root char cells]
    set names {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -out {set argv [lassign $argv out]}
            -lef {set argv [lassign $argv lef]}
            -cells {set argv [lassign $argv dir]}
            default {lappend names $word}
        }
    }

    # Every description unless cells are named
    if {$names eq ""} {
        set names [lsort [lmap path [glob -nocomplain -directory $dir *.tcl] {file rootname [file tail $path]}]]
    }
    if {$names eq ""} {
        error "no cell description in $dir"
    }

    # Every cell is read before a file is written, to avoid a partial Liberty on a bad description.
    set cells {}
    foreach cell $names {
        set desc [read_description [file join $dir $cell.tcl] $cell]
        lappend cells $cell [cell_text $cell $desc [lef_area [file join $lef $cell.lef] $cell]]
    }

    # One file a corner
    foreach corner [dict keys $corners] {
        file mkdir [file join $out $corner]
        set path [file join $out $corner mrl.lib]
        set f [open $path w]
        puts $f [library_text $corner $cells]
        close $f
        puts "wrote $path ([llength $names] cells)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
