# gm/ID sweeps and the SG13G2 model check

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [makeDirectory sweep]

# Run a command with PDK set as on this machine, returning status and output
proc run_with_pdk {pdk args} {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) $pdk
    set status [catch {exec {*}$args 2>@1} output]
    set ::env(PDK) $saved
    return [list $status $output]
}

# Read a whole file
proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

test sweep-1.1 {the SG13G2 sweep simulates the PSP model although PDK names SKY130} -body {
    set out [file join $work ihp]
    lassign [run_with_pdk sky130A bash [file join $root sizing run_sweep.sh] ihp $out] status output
    list $status [regexp {PSP103VA} [slurp [file join $out sweep.log]]]
} -result {0 1}

test sweep-1.2 {the SG13G2 table holds every size at every VGS step} -body {
    set rows 0
    foreach line [split [slurp [file join $work ihp sweep.txt]] \n] {
        if {[regexp {^[0-9]} $line]} {
            incr rows
        }
    }
    set rows
} -result [expr {6 * 45}]

test sweep-1.3 {the same deck with the kit's .spiceinit and PDK=sky130A loses the PSP model} -body {
    set out [file join $work hazard]
    file mkdir $out
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $out
    set here [pwd]
    cd $out
    lassign [run_with_pdk sky130A ngspice -b [file join $root sizing sweep_ihp.sp]] status output
    cd $here
    regexp {PSP103VA} $output
} -result 0

test sweep-2.1 {an unknown kit stops the sweep with its name} -body {
    lassign [run_with_pdk sky130A bash [file join $root sizing run_sweep.sh] nokit [file join $work nokit]] status output
    list $status [string match "*nokit*" $output]
} -result {1 1}

cleanupTests
