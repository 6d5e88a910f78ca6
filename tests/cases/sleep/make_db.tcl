# ------------------------------------------------------------------------
# make_db.tcl    sleep net case databases
# ------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef [file join $root template mrl_site.lef]
read_lef [file join $root template mrl_site_2.lef]
foreach cell {mrl_hdrsw_1 mrl_rlatvbst_1 mrl_latref_1} {
    read_lef [file join $root lef $cell.lef]
}

set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] sleep_case]

# -- Helpers ---------------------------------------------------------------

proc pin_net {block name} {
    set net [odb::dbNet_create $block $name]
    [odb::dbBTerm_create $net $name] setIoType INPUT
    return $net
}

proc inst {block master name} {
    odb::dbInst_create $block [[ord::get_db] findMaster $master] $name
}

proc join_pin {inst pin net} {
    [$inst findITerm $pin] connect $net
}

# VDD-powered latch between a net and its loads
proc buffered {block net name} {
    set buf [inst $block mrl_latref_1 $name]
    join_pin $buf D $net
    set out [odb::dbNet_create $block ${name}_out]
    join_pin $buf Q $out
    return $out
}

# -- Case ------------------------------------------------------------------

set case    $::env(MRL_CASE)
set sleep   [pin_net $block SLEEP]
set sleep_b [pin_net $block SLEEP_B]
set hdr0    [inst $block mrl_hdrsw_1 hdr0]
set hdr1    [inst $block mrl_hdrsw_1 hdr1]
set ret0    [inst $block mrl_rlatvbst_1 ret0]

# Header gates, SLEEP_B and their drivers
set gate $sleep
if {$case eq "buffer_sleep"} {
    set gate [buffered $block $sleep buf_sleep]
}
set keep $sleep_b
if {$case eq "buffer_sleep_b"} {
    set keep [buffered $block $sleep_b buf_sleep_b]
}
join_pin $hdr0 SLEEP $gate
if {$case eq "no_driver"} {
    join_pin $hdr1 SLEEP [odb::dbNet_create $block dangling]
} else {
    join_pin $hdr1 SLEEP $gate
}
join_pin $ret0 SLEEP_B $keep

write_db $::env(MRL_OUT)
