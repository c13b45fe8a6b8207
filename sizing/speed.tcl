# Speed of the Tcl map against ngspice

set here [file dirname [file normalize [info script]]]
source [file join $here agreement.tcl]

namespace eval speed {
    variable here $::here

    # Evaluations of each point for the Tcl time
    # One evaluation takes a few milliseconds, so a single reading would
    # mostly measure the other work on a shared machine; the mean of many
    # readings does not.
    variable repetitions 200

    # Map points on each side of the chosen point
    variable reach 1
}

# Read the map grid of the settings
# settings.tcl is a script of dict set commands, so it runs in a child
# interpreter.
proc speed::grid {} {
    variable here
    set child [interp create]
    try {
        $child eval [list source [file join $here settings.tcl]]
        set grid [$child eval {dict get $settings grid}]
    } finally {
        interp delete $child
    }
    foreach key {gm_id_low gm_id_high gm_id_step} {
        if {![dict exists $grid $key] || ![method::is_number [dict get $grid $key]]} {
            error "speed: sizing/settings.tcl has no number for grid $key"
        }
    }
    return $grid
}

# Evaluate one map point
# The same steps as a map point: both devices, both stage matrices, the
# cascade, its gain and K, and the Friis noise figure, which also needs the
# available gain of the CS stage.
proc speed::evaluate {processes sizing gm_id_cs gm_id_cg} {
    lassign $processes process m2_process
    set frequency [dict get $sizing frequency]
    set m1 [dict get $sizing m1]
    set m2 [dict get $sizing m2]
    set first [method::device $process $gm_id_cs [dict get $m1 finger_width] \
        [dict get $m1 length] [dict get $m1 fingers]]
    set second [method::device $m2_process $gm_id_cg [dict get $m2 finger_width] \
        [dict get $m2 length] [dict get $m2 fingers]]
    set options [list -l1 [dict get $sizing bench l1]]
    if {[dict exists $sizing c1]} {
        lappend options -c1 [dict get $sizing c1 farads]
    }
    set cs [method::y_to_s [method::cs_y $first $frequency {*}$options]]
    set cg [method::y_to_s [method::cg_y $second $frequency]]
    set cascode [method::cascade $cs $cg]
    set gain [method::available_gain $cascode]
    set k [method::stern_k $cascode]
    set factor [method::friis [method::cs_noise_factor $first $frequency {*}$options] \
        [method::available_gain $cs] [method::cg_noise_factor $second $frequency]]
    return [dict create ga_db [expr {10.0 * log10($gain)}] nf_db [method::nf_db $factor] k $k \
        m1_gate [dict get $first vgs] m2_vgs [dict get $second vgs]]
}

# Time the Tcl evaluation of one point in microseconds
proc speed::time_point {processes sizing gm_id_cs gm_id_cg} {
    variable repetitions

    # Evaluate once untimed, so that the compile is not counted
    set figures [evaluate $processes $sizing $gm_id_cs $gm_id_cg]

    set start [clock microseconds]
    for {set count 0} {$count < $repetitions} {incr count} {
        evaluate $processes $sizing $gm_id_cs $gm_id_cg
    }
    set elapsed [expr {double([clock microseconds] - $start) / $repetitions}]
    return [list $elapsed $figures]
}

# Write the cascode deck of one point
# Without the analysis the deck only loads the kit and reads the netlist.
# It then ends with quit, because ngspice -b stops with status 1 on a deck
# that runs no analysis.
proc speed::cascode_deck {kit sizing m1_gate m2_gate analysis} {
    set frequency [dict get $sizing frequency]
    set lines [list "Sizing speed, $kit" "" [agreement::kit_lines $kit] ".temp 27" "" \
        "* Bias of this point" \
        [format ".param m1_gate = %.6g" $m1_gate] \
        [format ".param m2_gate = %.6g" $m2_gate] \
        ".param vload = [dict get $sizing bias vload]" \
        ".param l1 = [dict get $sizing bench l1]" \
        ".param tee_inductance = $agreement::tee_inductance" \
        ".param tee_capacitance = $agreement::tee_capacitance"]
    if {[dict exists $sizing c1]} {
        lappend lines ".param c1 = [dict get $sizing c1 farads]"
    }

    # Cascode with its two ports
    lappend lines "" "* Cascode, ports 1 (M1 gate) and 2 (M2 drain)" \
        "vcascode_in cascode_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "ccascode_in cascode_in gate {tee_capacitance}" \
        "vgate gate_bias 0 {m1_gate}" \
        "lgate gate_bias gate {tee_inductance}" \
        [agreement::device_line $kit xm1 node gate source [dict get $sizing m1]] \
        "l1 source 0 {l1}"
    if {[dict exists $sizing c1]} {
        lappend lines "c1 gate source {c1}"
    }
    lappend lines [agreement::device_line $kit xm2 drain gate2 node [dict get $sizing m2]] \
        "vgate2 gate2 0 {m2_gate}" \
        "vload load 0 {vload}" \
        "lload load drain {tee_inductance}" \
        "ccascode_out drain cascode_out {tee_capacitance}" \
        "vcascode_out cascode_out 0 dc 0 ac 0 portnum 2 z0 50" "" \
        ".csparam Rbase=50" "" ".control" "set num_threads=1"
    if {$analysis} {
        lappend lines "op" "let node = v(node)" "let m1_current = -i(vload)" "print node m1_current" \
            [format "sp lin 1 %.10g %.10g" $frequency $frequency] "wrs2p cascode.s2p" \
            "rusage netloadtime time"
    } else {
        lappend lines "rusage netloadtime" "quit"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Read a time that ngspice's rusage printed, in seconds
proc speed::read_usage {log pattern name} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$pattern\\s*=\\s*(\\S+)\\s*\$" $text - value]
            || ![method::is_number $value]} {
        error "speed: $log has no number for the $name"
    }
    return $value
}

# Run one deck in its own folder and check what it wrote
# Returns the time from start to exit in microseconds, and the netlist
# load and analysis times that ngspice reports, in seconds.
proc speed::run {kit folder text analysis frequency} {
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder cascode.sp]
    set log [file join $folder cascode.log]
    agreement::write_file $deck $text
    set elapsed [agreement::run_ngspice $kit $deck $log]
    set times [dict create elapsed $elapsed \
        load [read_usage $log {Netlist loading time} "netlist loading time"] analysis 0.0]
    if {$analysis} {
        agreement::read_operating_point $log {node m1_current}
        set file [file join $folder cascode.s2p]
        if {![file isfile $file]} {
            error "speed: the simulation wrote no $file"
        }
        touchstone::at [touchstone::read $file] $frequency
        dict set times analysis [read_usage $log {Total analysis time \(seconds\)} "analysis time"]
    }
    return $times
}

# Run the comparison on one kit
proc speed::main {arguments} {
    variable reach
    variable repetitions

    # Check the arguments
    if {[llength $arguments] != 5} {
        error "usage: tclsh sizing/speed.tcl KIT SIZING PROCESS_M1 PROCESS_M2 OUTDIR"
    }
    lassign $arguments kit sizing_file process_file m2_process_file outdir
    if {$kit ni $agreement::kits} {
        error "kit $kit is not a kit of this project ([join $agreement::kits {, }])"
    }

    # Read the inputs
    puts "speed: $kit: sizing $sizing_file, processes $process_file and $m2_process_file"
    set sizing [lew::read_sizing $sizing_file $kit]
    set processes [agreement::load_processes $kit [list $process_file $m2_process_file]]
    set grid [grid]
    set step [dict get $grid gm_id_step]
    set frequency [dict get $sizing frequency]
    set node [dict get $sizing bias node]
    set chosen_cs [dict get $sizing bias m1_gm_id]
    set chosen_cg [dict get $sizing bias m2_gm_id]
    file mkdir $outdir

    # Time the kit load alone
    puts "speed: $kit: ngspice with the kit load and no analysis"
    set load [run $kit [file join $outdir load] \
        [cascode_deck $kit $sizing [dict get $sizing bias m1_gate] [dict get $sizing bias m2_gate] 0] 0 $frequency]
    puts [format "speed: %s: kit load %.3f s from start to exit, %.3f s of netlist loading" $kit \
        [expr {[dict get $load elapsed] * 1e-6}] [dict get $load load]]

    # Time each point both ways
    # M2's gate sits at the sizing's cascode node plus the VGS of M2 at the
    # point, so that the node stays where the sizing put it.
    set rows {}
    for {set i -$reach} {$i <= $reach} {incr i} {
        for {set j -$reach} {$j <= $reach} {incr j} {
            set gm_id_cs [expr {$chosen_cs + $i * $step}]
            set gm_id_cg [expr {$chosen_cg + $j * $step}]
            set label [format "%.2f/%.2f" $gm_id_cs $gm_id_cg]
            lassign [time_point $processes $sizing $gm_id_cs $gm_id_cg] tcl figures
            set m1_gate [dict get $figures m1_gate]
            set m2_gate [expr {$node + [dict get $figures m2_vgs]}]
            set folder [file join $outdir [format "point_%d_%d" [expr {$i + $reach}] [expr {$j + $reach}]]]
            set spice [run $kit $folder [cascode_deck $kit $sizing $m1_gate $m2_gate 1] 1 $frequency]
            lappend rows [dict merge $spice [dict create label $label tcl $tcl]]
            puts [format "speed: %s: point %s: Tcl %.3f ms, ngspice %.3f s" $kit $label \
                [expr {$tcl * 1e-3}] [expr {[dict get $spice elapsed] * 1e-6}]]
        }
    }

    # Average the times
    set means [dict create]
    foreach key {tcl elapsed load analysis} {
        set total 0.0
        foreach row $rows {
            set total [expr {$total + [dict get $row $key]}]
        }
        dict set means $key [expr {$total / [llength $rows]}]
    }
    dict set means label mean
    set side [expr {int(round(([dict get $grid gm_id_high] - [dict get $grid gm_id_low]) / $step)) + 1}]
    set map_points [expr {$side * $side}]

    # Form the table
    # Times in ms; load and analysis are ngspice's own rusage figures.
    set columns "%-13s %9s %11s %8s %11s %12s"
    set lines [list "# $kit: Tcl time the mean of $repetitions evaluations of a point;\
            ngspice time from start to exit of one run a point, with its netlist load and analysis" \
        [format $columns point tcl_ms ngspice_ms ratio load_ms analysis_ms]]
    foreach row [list {*}$rows $means] {
        lappend lines [format "%-13s %9.3f %11.1f %8.0f %11.1f %12.3f" [dict get $row label] \
            [expr {[dict get $row tcl] * 1e-3}] [expr {[dict get $row elapsed] * 1e-3}] \
            [expr {double([dict get $row elapsed]) / [dict get $row tcl]}] \
            [expr {[dict get $row load] * 1e3}] [expr {[dict get $row analysis] * 1e3}]]
    }
    lappend lines [format "%-13s %9s %11.1f %8s %11.1f %12s" "kit load" "" \
            [expr {[dict get $load elapsed] * 1e-3}] "" [expr {[dict get $load load] * 1e3}] none] \
        [format "# map of %d x %d points: Tcl %.1f s, ngspice with one run a point %.0f s" $side $side \
            [expr {$map_points * [dict get $means tcl] * 1e-6}] \
            [expr {$map_points * [dict get $means elapsed] * 1e-6}]]

    # Report the table
    puts [join $lines \n]
    set report [file join $outdir speed.txt]
    agreement::write_file $report [join $lines \n]\n
    puts "speed: $kit: wrote $report"
    return 0
}

# Run as a script
if {[catch {speed::main $argv} status]} {
    puts stderr "speed: [regsub {^(speed|agreement): } $status {}]"
    exit 1
}
exit $status
