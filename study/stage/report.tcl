# ------------------------------------------------------------------------
# report.tcl    window table of the stage study
# ------------------------------------------------------------------------

# Rows the window is judged on
set rating_vdd      1.32
set rating_sections {mos_tt mos_ss}
set rating_mv       1600
set boost_points    {{mos_tt 25 1.2} {mos_ss 125 1.08}}
set boost_mv        500
set static_na       1000
set swing_pct       95

# Figures, as suffix, heading and format, or a count of significant digits
set figures {
    x_start_mv   "X at the DC start (mV)"                   %.0f
    x_peak_mv    "X's peak (mV)"                            %.0f
    x_rise_mv    "X's rise from NQ at 10% of VDD (mV)"      %.0f
    tnq_ps       "D falling to NQ rising (ps)"              %.0f
    tq_ps        "D falling to Q falling (ps)"              %.0f
    nq_end_pct   "NQ 10 ns after D's edge (% of VDD)"       %.1f
    static_na_1  "Static current, stored 1, NQ low (nA)"    3
    static_na_0  "Static current, stored 0, NQ high (nA)"   3
    qcrit_fc     "Critical charge of NQ held high (fC)"     %.2f
}

# -- Reading ---------------------------------------------------------------

proc read_figures {path} {
    global figures
    if {![file exists $path]} {
        error "no $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    set run {}
    set points {}
    set variants {}
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^# (tclsh .*|commit .*)$} $line - note]} {
            lappend run $note
        } elseif {[regexp {^# corner (\S+) (\S+) (\S+) (\S+)$} $line - name section temp vdd]} {
            dict set points $name [list $section $temp $vdd]
        } elseif {[regexp {^(\S+) \S+ (\S+) = (\S+)$} $line - point name value]} {
            foreach {suffix - -} $figures {
                if {[regexp "^(\\w+)_$suffix\$" $name - variant]} {
                    if {$variant ni $variants} {
                        lappend variants $variant
                    }
                    dict set values $variant $point $suffix $value
                }
            }
        }
    }
    if {$variants eq ""} {
        error "$path holds no figure of the stage study"
    }
    list $run $points $variants $values
}

# Figure of a variant at a point, which must be there
proc value {values variant point suffix} {
    if {![dict exists $values $variant $point $suffix]} {
        error "no $suffix of $variant at $point"
    }
    dict get $values $variant $point $suffix
}

proc number {value} {
    string is double -strict $value
}

# A figure in its format, or as the run gave it (none)
proc shown {value form} {
    if {![number $value]} {
        return $value
    }
    if {[string is integer -strict $form]} {
        set places [expr {$value == 0 ? 0 : max(0, $form - 1 - int(floor(log10(abs($value)))))}]
        return [format %.${places}f $value]
    }
    format $form $value
}

# -- Judging ---------------------------------------------------------------

# Verdicts of a variant, as {rating bootstrap write}
proc judge {points values variant} {
    global rating_vdd rating_sections rating_mv boost_points boost_mv static_na swing_pct
    set rating 1
    set boost 1
    set write 1
    set rated 0
    set boosted 0
    dict for {point entry} $points {
        lassign $entry section temp vdd
        set peak [value $values $variant $point x_peak_mv]
        if {$section in $rating_sections && abs($vdd - $rating_vdd) < 1e-6} {
            incr rated
            set rating [expr {$rating && $peak <= $rating_mv}]
        }
        foreach wanted $boost_points {
            lassign $wanted bsection btemp bvdd
            if {$section eq $bsection && $temp == $btemp && abs($vdd - $bvdd) < 1e-6} {
                incr boosted
                set rise [value $values $variant $point x_rise_mv]
                set worst [expr {max([value $values $variant $point static_na_1],
                                     [value $values $variant $point static_na_0])}]
                set boost [expr {$boost && [number $rise] && $rise >= $boost_mv && $worst < $static_na}]
            }
        }
        set swing [value $values $variant $point nq_end_pct]
        set write [expr {$write && $swing >= $swing_pct}]
    }
    if {$rated == 0 || $boosted != [llength $boost_points]} {
        error "the run lacks a point of the rating or of the bootstrap"
    }
    lmap verdict [list $rating $boost $write] {expr {$verdict ? "yes" : "no"}}
}

# -- Writing ---------------------------------------------------------------

proc heading {point entry} {
    lassign $entry section temp vdd
    format "%s %.2f V %s C" [string range $section 4 end] $vdd $temp
}

proc row {cells} {
    return "| [join $cells " | "] |"
}

proc write_report {path run points variants values} {
    global figures rating_mv boost_mv static_na swing_pct
    set out [open $path w]
    puts $out "<!-- Written by study/stage/report.tcl from figures.txt. -->"
    puts $out "# Stage study window table\n"
    puts $out "The run was `[lindex $run 0]` at [lindex $run 1].\n"

    # Window
    puts $out "## 1. Window\n"
    puts $out "Each cell gives X's peak and X's rise from NQ at 10% of VDD, in mV. The rating holds if X's\
        peak is at most $rating_mv mV at 1.32 V at tt and ss. The bootstrap holds if X rises at least\
        $boost_mv mV at tt 1.2 V 25 C and ss 1.08 V 125 C, with less than $static_na nA in either stored\
        state there. The write holds if NQ reaches $swing_pct% of VDD within 10 ns at every point.\n"
    set header [list variant]
    dict for {point entry} $points {
        lappend header [heading $point $entry]
    }
    lappend header rating bootstrap write
    puts $out [row $header]
    puts $out [row [lrepeat [llength $header] ---]]
    foreach variant $variants {
        set cells [list $variant]
        dict for {point entry} $points {
            set peak [value $values $variant $point x_peak_mv]
            set rise [value $values $variant $point x_rise_mv]
            lappend cells "[shown $peak %.0f] / [shown $rise %.0f]"
        }
        lappend cells {*}[judge $points $values $variant]
        puts $out [row $cells]
    }

    # One table a figure
    puts $out "\n## 2. Figures\n"
    puts $out "The tables below give every figure of the run, by variant and point. A crossing that did\
        not come within 10 ns of D's edge is given as none.\n"
    foreach {suffix title form} $figures {
        set shown {}
        dict for {point entry} $points {
            foreach variant $variants {
                if {[dict exists $values $variant $point $suffix]} {
                    lappend shown $point
                    break
                }
            }
        }
        if {$shown eq ""} {
            continue
        }
        puts $out "### $title\n"
        set header [list variant]
        foreach point $shown {
            lappend header [heading $point [dict get $points $point]]
        }
        puts $out [row $header]
        puts $out [row [lrepeat [llength $header] ---]]
        foreach variant $variants {
            set cells [list $variant]
            foreach point $shown {
                set value [value $values $variant $point $suffix]
                lappend cells [shown $value $form]
            }
            puts $out [row $cells]
        }
        puts $out ""
    }
    close $out
}

# -- Main ------------------------------------------------------------------

if {[catch {
    lassign [read_figures figures.txt] run points variants values
    write_report window.md $run $points $variants $values
} message]} {
    puts stderr "report: $message"
    exit 1
}
