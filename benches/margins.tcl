# Saturation margins of the cascode

namespace eval margins {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Kits: model files past the corner library, ngspice environment, .spiceinit
    # and whether vload is held to the plan's headroom budget
    # The schematic draws the fixed-width xhigh_po resistors, which SKY130
    # defines in its rescap wrapper file and not in the continuous models.
    # The SG13G2 .spiceinit loads the OSDI models through $PDK, which this
    # machine sets to sky130A, so the SG13G2 runs set PDK themselves.
    variable kits {
        sky130 {
            includes {$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice}
            environment {}
            spiceinit {}
            vload_check 0
        }
        ihp {
            includes {}
            environment {PDK=ihp-sg13g2}
            spiceinit {ihp-sg13g2/libs.tech/ngspice/.spiceinit}
            vload_check 1
        }
    }

    # Points and the bias corners that set them
    variable points {ss_hot ss ss_cold_low ss_cold_low}

    # Figures that each point writes, in the order of the table
    variable figures {supply temperature idd vload m1_margin m2_margin}
    variable columns {point supply temperature idd vload m1_margin_mv m2_margin_mv}
}

source [file join $margins::root sizing bias.tcl]
source [file join $margins::root lew sizing.tcl]

# Decks

# Refuse a kit without a table entry
proc margins::kit {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "kit $kit is not a kit of this bench ([join [dict keys $kits] {, }])"
    }
    return [dict get $kits $kit]
}

# Take the circuit lines of the op bench
# Everything between the title and the control block is the circuit.
proc margins::bench_circuit {file} {
    if {![file isfile $file]} {
        error "op bench $file is missing"
    }
    set channel [open $file]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel

    set end [lsearch -regexp $lines {^\s*\.control\M}]
    if {$end < 0} {
        error "op bench $file has no .control block"
    }
    set circuit [lrange $lines 0 $end-1]
    if {[lsearch -regexp $circuit {^\s*xdut\s}] < 0} {
        error "op bench $file has no xdut line"
    }
    return [string trimright [join $circuit \n]]
}

# Write the deck of one point
proc margins::point_deck {kit sizing netlist match point file} {
    variable points
    variable figures
    variable here
    set entry [kit $kit]
    set setting [dict get $bias::corners [dict get $points $point]]
    dict with setting {}
    set volts [format %.6g [expr {$supply * [dict get $sizing supply]}]]
    lassign [bias::device_values $kit dut.xm1] m1_vds m1_vdsat
    lassign [bias::device_values $kit dut.xm2] m2_vds m2_vdsat

    set lines [list "Saturation margins of the LNA core, $kit, point $point" ""]
    lappend lines [bias::library $kit $process $passives]
    foreach include [dict get $entry includes] {
        lappend lines ".include $include"
    }
    lappend lines "" "* Supply and temperature" ".param vdd=$volts" ".temp $temperature"
    lappend lines "" "* Bench matching networks and core"
    lappend lines ".include \"$match\"" ".include \"$netlist\"" ""
    lappend lines [bench_circuit [file join $here op.sp]]
    lappend lines "" ".control" "set num_threads=1" "op"
    lappend lines "let idd = abs(i(vsupply))"
    lappend lines "let vload = v(vload)"
    lappend lines "let m1_margin = $m1_vds - $m1_vdsat"
    lappend lines "let m2_margin = $m2_vds - $m2_vdsat"
    lappend lines "let supply = $volts"
    lappend lines "let temperature = $temperature"
    lappend lines "" "* Write the figures"
    lappend lines "echo \"corner $point\" > $point.txt"
    foreach figure $figures {
        lappend lines "echo \"$figure \$&$figure\" >> $point.txt"
    }
    lappend lines "echo \"end $point\" >> $point.txt"
    lappend lines "echo \"margins: $kit $point done\""
    lappend lines ".endc" ".end"
    bias::write_file $file [join $lines \n]
}

# Results

# Read the figures of one point
proc margins::read_point {file point} {
    variable figures
    return [bias::read_corner $file $point $figures point]
}

# Read every point of a run folder
# A result that cannot be read becomes a failure that names its point.
proc margins::collect {folder} {
    variable points
    set rows [dict create]
    set failures {}
    foreach point [dict keys $points] {
        if {[catch {read_point [file join $folder $point.txt] $point} values]} {
            lappend failures $values
        } else {
            dict set rows $point $values
        }
    }
    return [dict create rows $rows failures $failures]
}

# Judge the margins against the plan's limit
proc margins::check {results {kit sky130}} {
    variable points
    set rows [dict get $results rows]
    set failures [dict get $results failures]
    set limit [dict get $bias::limits margin]
    set vload_check [dict get [kit $kit] vload_check]
    set vload_limit [dict get $bias::limits vload]
    set summary [dict create]

    # Check each point
    foreach point [dict keys $points] {
        if {![dict exists $rows $point]} {
            if {[lsearch -glob $failures "point $point:*"] < 0} {
                lappend failures "point $point: no result"
            }
            continue
        }
        foreach device {m1 m2} {
            set margin [dict get $rows $point ${device}_margin]
            if {$margin < $limit} {
                lappend failures [format "point %s: %s VDS - VDSAT %.1f mV under %.1f mV" $point \
                    [string toupper $device] [expr {$margin * 1e3}] [expr {$limit * 1e3}]]
            }
        }
        set vload [dict get $rows $point vload]
        if {$vload_check && $vload < $vload_limit} {
            lappend failures [format "point %s: vload %.4f V under %.4f V" $point $vload $vload_limit]
        }
    }

    # Pick the least margins
    if {[dict size $rows]} {
        foreach device {m1 m2} {
            lassign [bias::extreme $rows ${device}_margin least] point value
            dict set summary ${device}_least $value
            dict set summary ${device}_point $point
        }
    }
    dict set summary status [expr {[llength $failures] ? "fail" : "pass"}]
    return [dict create rows $rows summary $summary failures $failures]
}

# Reports

# Write the table lines
proc margins::table {kit netlist verdict} {
    variable columns
    variable points
    set rows [dict get $verdict rows]
    set lines {}
    lappend lines "# Saturation margins of the $kit LNA core from the op bench"
    lappend lines "# Written by benches/margins.tcl from $netlist"
    lappend lines "# supply and vload in V, temperature in C, idd in mA, margins VDS - VDSAT in mV"
    lappend lines [join $columns " "]
    foreach point [dict keys $points] {
        if {![dict exists $rows $point]} {
            lappend lines "# $point: no result"
            continue
        }
        dict with rows $point {}
        lappend lines [format "%s %.4g %.4g %.4f %.4f %.1f %.1f" $point $supply $temperature \
            [expr {$idd * 1e3}] $vload [expr {$m1_margin * 1e3}] [expr {$m2_margin * 1e3}]]
    }
    set summary [dict get $verdict summary]
    foreach device {m1 m2} {
        if {[dict exists $summary ${device}_least]} {
            lappend lines [format "# least %s margin %.1f mV at %s" [string toupper $device] \
                [expr {[dict get $summary ${device}_least] * 1e3}] [dict get $summary ${device}_point]]
        }
    }
    foreach failure [dict get $verdict failures] {
        lappend lines "# FAIL $failure"
    }
    lappend lines "# status [dict get $summary status]"
    return $lines
}

# Runs

# Run one deck in the run folder
# A run that ngspice ends with an error or that logs one is a failure.
proc margins::run_deck {folder environment point} {
    set log [file join $folder $point.log]
    puts "margins: $point started"
    set started [clock milliseconds]
    set previous [pwd]
    cd $folder
    try {
        set status [catch {exec env {*}$environment ngspice -b $point.sp >& $log} message]
    } finally {
        cd $previous
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$status} {
        puts [format "margins: %s failed in %.1f s" $point $seconds]
        return "point $point: ngspice failed ([lindex [split $message \n] 0]), see $log"
    }
    puts [format "margins: %s finished in %.1f s" $point $seconds]
    set errors [bias::log_errors $log]
    if {$errors ne ""} {
        return "point $point: ngspice reported $errors"
    }
    return ""
}

# Main

proc margins::main {argv} {
    variable points
    variable root
    if {[llength $argv] != 3} {
        error "usage: tclsh benches/margins.tcl KIT NETLIST OUTDIR"
    }
    lassign $argv kit netlist folder
    set entry [kit $kit]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set netlist [file normalize $netlist]
    if {![file isfile $netlist]} {
        error "netlist $netlist is missing"
    }
    set match [file join $root benches match_$kit.spice]
    if {![file isfile $match]} {
        error "matching networks $match are missing"
    }
    set sizing_file [file join $root sizing lna_$kit.tcl]
    set sizing [lew::read_sizing $sizing_file $kit]
    set folder [file normalize $folder]
    file mkdir $folder
    puts "margins: $kit from $netlist into $folder"

    # Clear the results of an earlier run
    foreach point [dict keys $points] {
        foreach extension {sp txt log} {
            file delete [file join $folder $point.$extension]
        }
    }
    file delete [file join $folder margins.txt] [file join $folder .spiceinit]

    # Write the decks
    foreach point [dict keys $points] {
        point_deck $kit $sizing $netlist $match $point [file join $folder $point.sp]
    }
    if {[dict get $entry spiceinit] ne ""} {
        file copy [file join $::env(PDK_ROOT) [dict get $entry spiceinit]] [file join $folder .spiceinit]
    }

    # Run them one after the other
    set run_failures {}
    foreach point [dict keys $points] {
        set failure [run_deck $folder [dict get $entry environment] $point]
        if {$failure ne ""} {
            lappend run_failures $failure
        }
    }

    # Read, judge and report
    set results [collect $folder]
    dict set results failures [concat $run_failures [dict get $results failures]]
    set verdict [check $results $kit]
    set lines [table $kit $netlist $verdict]
    foreach line $lines {
        puts $line
    }
    bias::write_file [file join $folder margins.txt] [join $lines \n]
    puts "margins: wrote [file join $folder margins.txt]"
    set failures [dict get $verdict failures]
    foreach failure $failures {
        puts "margins: FAIL $failure"
    }
    if {[llength $failures]} {
        puts "margins: $kit fails with [llength $failures] findings"
        return 1
    }
    puts "margins: $kit passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main $argv} status]} {
        puts stderr "margins: $status"
        exit 1
    }
    exit $status
}
