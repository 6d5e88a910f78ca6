# ------------------------------------------------------------------------
# rows.tcl    bare rows of the library sites
# ------------------------------------------------------------------------

# Case scripts run from the root
set root [pwd]
read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef [file join $root template mrl_site.lef]
read_lef [file join $root template mrl_site_2.lef]
foreach lef [glob -directory [file join $root lef] mrl_*.lef] {
    read_lef $lef
}

set db [ord::get_db]
set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] platform_case]
set dbu [$block getDbUnitsPerMicron]

proc dbu {um} {
    return [expr {round($um * $::dbu)}]
}

# Site from any LEF library
proc site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite $name]
        if {$site ne "NULL"} {
            return $site
        }
    }
    error "no site $name"
}

# Row of mrl_site
proc row {name y n orient} {
    set site [site mrl_site]
    odb::dbRow_create $::block $name $site 0 [dbu $y] $orient HORIZONTAL $n [$site getWidth]
}

# Placed instance, position in um
proc place {master name x y orient} {
    set inst [odb::dbInst_create $::block [[ord::get_db] findMaster $master] $name]
    $inst setOrient $orient
    $inst setLocation [dbu $x] [dbu $y]
    $inst setPlacementStatus PLACED
    return $inst
}
