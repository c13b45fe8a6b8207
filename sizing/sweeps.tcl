# Biases of the device sweeps

set folder [file dirname [file normalize [info script]]]
source [file join $folder settings.tcl]

# List the sweep of each device at tt and ss
# M1 sits between ground and the cascode node, and M2 between the node and
# the filtered rail, so each gets the VDS and VSB that it sees in the core.
# The ss rail takes the supply 10% low and the ss current through RF. M3 is
# diode-connected, so its sweep runs at a VDS near M1's gate voltage.
proc sweeps {settings kit} {
    if {![dict exists $settings $kit]} {
        error "sweeps: kit $kit has no settings"
    }
    set kit_settings [dict get $settings $kit]
    foreach key {supply current ss_ratio ss_temperature node resistors m3_vds} {
        if {![dict exists $kit_settings $key]} {
            error "sweeps: the settings of kit $kit have no $key"
        }
        set $key [dict get $kit_settings $key]
    }
    set supply_resistance [dict get $resistors rf]
    set rail_tt [expr {$supply - $current * $supply_resistance}]
    set rail_ss [expr {0.9 * $supply - $ss_ratio * $current * $supply_resistance}]
    set lines {}
    foreach {name corner temperature vds vsb} [list \
            m1_tt tt 27 $node 0 \
            m2_tt tt 27 [expr {$rail_tt - $node}] $node \
            m1_ss ss $ss_temperature $node 0 \
            m2_ss ss $ss_temperature [expr {$rail_ss - $node}] $node \
            m3_tt tt 27 $m3_vds 0] {
        lappend lines [format "%s %s %s %.2f %.2f" $name $corner $temperature $vds $vsb]
    }
    return $lines
}

# Print the sweeps when run as a script
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/sweeps.tcl KIT"
        exit 1
    }
    if {[catch {sweeps $settings [lindex $argv 0]} lines]} {
        puts stderr $lines
        exit 1
    }
    puts [join $lines \n]
}
