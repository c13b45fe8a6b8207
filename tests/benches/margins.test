# Tests of the saturation margin bench

package require tcltest

# Keep the helpers and values in their own namespace, as all.tcl sources
# every test file into one interpreter
namespace eval margins_test {
namespace import ::tcltest::*

variable root [file normalize [file join [file dirname [info script]] .. ..]]
variable folder [file join [tcltest::configure -tmpdir] margins]
file delete -force $folder
file mkdir $folder

# Declare the test variables here
# Unqualified names in namespace eval write a global of the same name when
# one exists, and all.tcl keeps globals such as file and name.
variable verdict summary failures path text lines status output netlist run_folder
variable point device other saved row m1 m2

# Load the script without running it
test margins-loads {benches/margins.tcl loads without running} -body {
    namespace eval :: [list source [file join $root benches margins.tcl]]
    list [namespace exists ::margins] [namespace exists ::bias]
} -result {1 1}

# Helpers

# Figures of a sound point
proc sound {} {
    return {supply 1.62 temperature 85 idd 2.1e-3 vload 1.36 m1_margin 0.2 m2_margin 0.8}
}

# Write a result file of one point, with changed, added and dropped lines
proc point_file {path point changes {extra {}} {end 1} {drop {}}} {
    set values [dict remove [dict merge [sound] $changes] {*}$drop]
    set channel [open $path w]
    puts $channel "corner $point"
    dict for {name value} $values {
        puts $channel "$name $value"
    }
    foreach line $extra {
        puts $channel $line
    }
    if {$end} {
        puts $channel "end $point"
    }
    close $channel
}

# Write a run folder of both points
# changes maps a point to its changed figures; a point in skip gets no file.
proc run_folder {name {changes {}} {skip {}}} {
    variable folder
    set path [file join $folder $name]
    file delete -force $path
    file mkdir $path
    foreach point {ss_hot ss_cold_low} {
        if {$point in $skip} {
            continue
        }
        set change {}
        if {[dict exists $changes $point]} {
            set change [dict get $changes $point]
        }
        point_file [file join $path $point.txt] $point $change
    }
    return $path
}

# Judge a run folder
proc judge {path} {
    return [margins::check [margins::collect $path]]
}

# Limits

# Check vload just past the SG13G2 headroom budget, and its absence on SKY130
foreach point {ss_hot ss_cold_low} {
    test margins-$point-vload-above "SG13G2 vload at $point passes at 1.001 V" -body {
        set path [run_folder $point-vload-above [list $point {vload 1.001}]]
        dict get [margins::check [margins::collect $path] ihp] failures
    } -result {}

    test margins-$point-vload-below "SG13G2 vload at $point fails at 0.999 V" -body {
        set path [run_folder $point-vload-below [list $point {vload 0.999}]]
        dict get [margins::check [margins::collect $path] ihp] failures
    } -result [list "point $point: vload 0.9990 V under 1.0000 V"]
}

test margins-vload-sky130 {SKY130 has no vload budget} -body {
    set path [run_folder vload-sky130 {ss_hot {vload 0.5}}]
    dict get [margins::check [margins::collect $path] sky130] failures
} -result {}

# Check each margin just past the limit on both sides
foreach point {ss_hot ss_cold_low} {
    foreach device {m1 m2} {
        test margins-$point-$device-above "$device at $point passes at 50.1 mV" -body {
            set verdict [judge [run_folder $point-$device-above [list $point [list ${device}_margin 0.0501]]]]
            list [dict get $verdict summary status] [dict get $verdict failures]
        } -result {pass {}}

        test margins-$point-$device-below "$device at $point fails at 49.9 mV" -body {
            set verdict [judge [run_folder $point-$device-below [list $point [list ${device}_margin 0.0499]]]]
            list [dict get $verdict summary status] [dict get $verdict failures]
        } -result [list fail [list "point $point: [string toupper $device] VDS - VDSAT 49.9 mV under 50.0 mV"]]
    }
}

# Least margins

# Pick the least margin of each device with the smaller one at either point
foreach device {m1 m2} {
    foreach {point other} {ss_hot ss_cold_low ss_cold_low ss_hot} {
        test margins-least-$device-$point "least $device margin is the one at $point" -body {
            set path [run_folder least-$device-$point \
                [list $point [list ${device}_margin 0.12] $other [list ${device}_margin 0.3]]]
            set summary [dict get [judge $path] summary]
            list [dict get $summary ${device}_point] [dict get $summary ${device}_least]
        } -result [list $point 0.12]
    }
}

# Missing and garbled results

test margins-missing-file {a missing result file fails and names its point} -body {
    set verdict [judge [run_folder missing {} ss_cold_low]]
    list [dict get $verdict summary status] [dict get $verdict failures]
} -match glob -result {fail {{point ss_cold_low: result */ss_cold_low.txt is missing}}}

test margins-garbled-line {a line of three words fails} -body {
    set path [run_folder garbled]
    point_file [file join $path ss_hot.txt] ss_hot {} {{idd 2.1e-3 mA}}
    dict get [judge $path] failures
} -match glob -result {{point ss_hot: */ss_hot.txt line 8 is garbled: idd 2.1e-3 mA}}

test margins-not-a-number {a figure that is not a number fails} -body {
    set path [run_folder not-a-number {ss_cold_low {m2_margin nan}}]
    dict get [judge $path] failures
} -match glob -result {{point ss_cold_low: * has m2_margin "nan", not a number}}

test margins-unknown-figure {a figure of another bench fails} -body {
    set path [run_folder unknown]
    point_file [file join $path ss_hot.txt] ss_hot {} {{m1_current 2.8e-3}}
    dict get [judge $path] failures
} -match glob -result {{point ss_hot: * names an unknown figure m1_current}}

test margins-no-end-line {a result without its end line fails} -body {
    set path [run_folder no-end]
    point_file [file join $path ss_cold_low.txt] ss_cold_low {} {} 0
    dict get [judge $path] failures
} -match glob -result {{point ss_cold_low: * stops before its end line}}

test margins-short {a result without a margin fails} -body {
    set path [run_folder short]
    point_file [file join $path ss_hot.txt] ss_hot {} {} 1 m2_margin
    dict get [judge $path] failures
} -match glob -result {{point ss_hot: * gives no m2_margin}}

test margins-other-point {a result of another point fails} -body {
    set path [run_folder other]
    point_file [file join $path ss_hot.txt] ss_cold_low {}
    dict get [judge $path] failures
} -match glob -result {{point ss_hot: * names point ss_cold_low}}

# Table

test margins-table {the table gives each point in mA, V and mV} -body {
    set path [run_folder table {ss_cold_low {temperature -40 idd 1.95e-3 m1_margin 0.0501}}]
    set lines [margins::table sky130 core.spice [judge $path]]
    lrange $lines 3 end
} -result {{point supply temperature idd vload m1_margin_mv m2_margin_mv} {ss_hot 1.62 85 2.1000 1.3600 200.0 800.0} {ss_cold_low 1.62 -40 1.9500 1.3600 50.1 800.0} {# least M1 margin 50.1 mV at ss_cold_low} {# least M2 margin 800.0 mV at ss_hot} {# status pass}}

# Decks

test margins-deck-points {each deck sets its point's process, passives, supply and temperature} -body {
    set output {}
    foreach point {ss_hot ss_cold_low} {
        set path [file join $folder deck_$point.sp]
        margins::point_deck sky130 {supply 1.8} /nowhere/core.spice /nowhere/match.spice $point $path
        set channel [open $path]
        set text [read $channel]
        close $channel
        lappend output $point \
            [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
            [regexp {parameters_cap_high\.spice} $text] [regexp -line -inline {^\.param vdd=.*$} $text] \
            [regexp -line -inline {^\.temp .*$} $text] [regexp {\nxdut rfin src rfout vload vdd 0 lna_core\n} $text] \
            [regexp {@m\.xdut\.xm1\.msky130_fd_pr__nfet_01v8\[vds\] - @m\.xdut\.xm1\.msky130_fd_pr__nfet_01v8\[vdsat\]} $text] \
            [regexp {@m\.xdut\.xm2\.msky130_fd_pr__nfet_01v8\[vds\] - @m\.xdut\.xm2\.msky130_fd_pr__nfet_01v8\[vdsat\]} $text]
    }
    set output
} -result {ss_hot 1 1 1 {{.param vdd=1.62}} {{.temp 85}} 1 1 1 ss_cold_low 1 1 1 {{.param vdd=1.62}} {{.temp -40}} 1 1 1}

test margins-bench-no-control {an op bench without a control block fails} -body {
    set path [file join $folder no_control.sp]
    set channel [open $path w]
    puts $channel "op bench\nxdut rfin src rfout vload vdd 0 lna_core\n.end"
    close $channel
    margins::bench_circuit $path
} -returnCodes error -match glob -result {op bench */no_control.sp has no .control block}

test margins-bench-missing {a missing op bench fails} -body {
    margins::bench_circuit [file join $folder nowhere.sp]
} -returnCodes error -match glob -result {op bench */nowhere.sp is missing}

# Kits

test margins-nokit {an unknown kit is refused} -body {
    margins::kit nokit
} -returnCodes error -result {kit nokit is not a kit of this bench (sky130, ihp)}

test margins-nokit-command {the script refuses an unknown kit and exits non-zero} -body {
    set status [catch {exec tclsh [file join $root benches margins.tcl] nokit core.spice \
        [file join $folder nokit]} output]
    list $status $output
} -result {1 {margins: kit nokit is not a kit of this bench (sky130, ihp)}}

test margins-missing-netlist {the script fails on a missing netlist} -body {
    set status [catch {exec tclsh [file join $root benches margins.tcl] sky130 \
        [file join $folder nowhere.spice] [file join $folder no_netlist]} output]
    list $status $output
} -match glob -result {1 {margins: netlist */nowhere.spice is missing}}

# End to end

# Run the script on the schematic netlist
# The netlist is built as the lead's commands do when it is missing, and a
# build that fails is a failed test.
test margins-schematic {both points of the schematic pass with margins above 50 mV} -body {
    set netlist [file join $root build sky130 netlist lna_core.spice]
    if {![file isfile $netlist]} {
        puts [outputChannel] "margins-schematic: building $netlist"
        exec tclsh [file join $root xschem make_core.tcl] sky130 >@ [outputChannel] 2>@1
        exec bash [file join $root xschem netlist.sh] [file join $root xschem lna_core_sky130.sch] \
            $netlist lna_core >@ [outputChannel] 2>@1
    }
    set run_folder [file join $folder schematic]
    set status [catch {exec tclsh [file join $root benches margins.tcl] sky130 $netlist $run_folder 2>@1} output]
    puts [outputChannel] $output
    if {$status} {
        error "margins.tcl failed: [lindex [split $output \n] end]"
    }

    # Read the margins of the table
    set channel [open [file join $run_folder margins.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set output {}
    foreach point {ss_hot ss_cold_low} {
        set row [lsearch -inline $lines "$point *"]
        if {$row eq ""} {
            error "margins.txt has no row $point"
        }
        lassign $row - - - - - m1 m2
        lappend output $point [expr {$m1 > 50.0}] [expr {$m2 > 50.0}]
    }
    lappend output [lindex $lines end]
} -result {ss_hot 1 1 ss_cold_low 1 1 {# status pass}}

cleanupTests
}
namespace delete margins_test
