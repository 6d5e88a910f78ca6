# ------------------------------------------------------------------------
# sleep_drivers.tcl    drivers of the sleep nets
# ------------------------------------------------------------------------

set mrl_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $mrl_root char liberty.tcl]

namespace eval sleep {
    variable root $::mrl_root
    variable problems {}
}

# -- Checks ----------------------------------------------------------------

proc sleep::problem {text} {
    variable problems
    lappend problems $text
    puts "sleep_drivers: FAIL $text"
}

# Outputs whose description says power VDDC
proc sleep::vddc_outputs {} {
    variable root
    set found {}
    foreach path [lsort [glob -nocomplain -directory [file join $root char cells] *.tcl]] {
        set cell [file rootname [file tail $path]]
        set desc [liberty::read_description $path $cell]
        dict for {pin attrs} [dict get $desc pins] {
            if {[dict get $attrs direction] in {output inout} && [dict exists $attrs power]
                && [dict get $attrs power] eq "VDDC"} {
                lappend found $cell/$pin
            }
        }
    }
    return $found
}

# Drivers of one net
proc sleep::check_net {net what allowed} {
    set drivers {}
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] in {INPUT INOUT}} {
            lappend drivers "pin [$bterm getName]"
        }
    }
    set bad 0
    foreach iterm [$net getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getIoType] ni {OUTPUT INOUT}} {
            continue
        }
        set inst [$iterm getInst]
        set master [[$inst getMaster] getName]
        set pin "$master/[$mterm getName]"
        lappend drivers "[$inst getName] ($pin)"
        if {$pin ni $allowed} {
            problem "net [$net getName] ($what) is driven by [$inst getName] ($pin), which is not powered from VDDC"
            set bad 1
        }
    }
    if {$drivers eq ""} {
        problem "net [$net getName] ($what) has no driver"
    } elseif {!$bad} {
        puts "sleep_drivers: ok net [$net getName] ($what): [join $drivers {, }]"
    }
}

# -- Main ------------------------------------------------------------------

proc sleep::main {} {
    variable problems
    if {![info exists ::env(MRL_ODB)] || $::env(MRL_ODB) eq ""} {
        problem "no database: set MRL_ODB"
        return
    }
    set odb $::env(MRL_ODB)
    if {![file exists $odb]} {
        problem "no database $odb"
        return
    }
    if {[catch {read_db $odb} message]} {
        problem "cannot read $odb: $message"
        return
    }

    set block [ord::get_db_block]
    if {$block eq "NULL" || $block eq ""} {
        problem "$odb holds no block"
        return
    }
    set allowed [vddc_outputs]

    # Each net once, with where it was found
    set nets [dict create]
    foreach name {SLEEP SLEEP_B} {
        set bterm [$block findBTerm $name]
        if {$bterm eq "NULL"} {
            problem "the block has no pin $name"
            continue
        }
        dict lappend nets [[$bterm getNet] getName] "block pin $name"
    }
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {$master ni {mrl_hdrsw_1 mrl_rlatvbst_1}} {
            continue
        }
        set pin [expr {$master eq "mrl_hdrsw_1" ? "SLEEP" : "SLEEP_B"}]
        set net [[$inst findITerm $pin] getNet]
        if {$net eq "NULL"} {
            problem "[$inst getName] ($master/$pin) is not connected"
            continue
        }
        dict lappend nets [$net getName] "$master/$pin"
    }

    dict for {name whats} $nets {
        check_net [$block findNet $name] [join [lsort -unique $whats] {, }] $allowed
    }
    puts "sleep_drivers: [dict size $nets] nets checked, [llength $problems] problems"
}

if {[catch {sleep::main} message]} {
    sleep::problem "the check could not run: $message"
}
exit [expr {[llength $sleep::problems] > 0}]
