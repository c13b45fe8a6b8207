# Prediction against ngspice sp

namespace eval agreement {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]

    # Limits of each entry
    variable limit_db 1.0
    variable limit_deg 10.0

    variable kits {sky130 ihp}
    variable matrices {cs cg cascode}
    variable entries {s11 s12 s21 s22}
    variable prefix lewrfcells:sizing:agreement

    # Operating point lines that the deck prints
    variable operating_names {m1_gate m1_source node drain m2_gate m1_current cs_current cg_current}

    # Bias tee elements, open and short at the analysis frequency
    # Keep them near 10 mH and 10 mF; from about 0.1 H and 0.1 F up the sp
    # solution picks up numerical noise of 1e-5 to 1e-4 in S.
    variable tee_inductance 10m
    variable tee_capacitance 10m
}

source [file join $agreement::folder method.tcl]
source [file join $agreement::folder touchstone.tcl]
source [file join $agreement::folder netlist.tcl]
source [file join $agreement::root lew sizing.tcl]

# Comparison

# Wrap an angle to -180 .. 180 degrees
proc agreement::wrap {degrees} {
    if {![method::is_number $degrees]} {
        error "agreement: angle \"$degrees\" is not a number"
    }
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return [expr {$wrapped - 180.0}]
}

# Compare one predicted entry with the simulated one
# The errors are predicted less simulated.
proc agreement::compare {matrix entry predicted simulated} {
    set row [dict create matrix $matrix entry $entry]
    foreach {name value} [list predicted $predicted simulated $simulated] {
        if {[catch {method::parts $value}]} {
            error "agreement: $matrix $entry: the $name value \"$value\" is not a complex number {re im}"
        }
        if {[method::abs $value] == 0} {
            error "agreement: $matrix $entry: the $name value is 0, which has no magnitude in dB"
        }
        dict set row ${name}_db [method::db20 $value]
        dict set row ${name}_deg [method::phase_deg $value]
    }
    dict set row error_db [expr {[dict get $row predicted_db] - [dict get $row simulated_db]}]
    dict set row error_deg [wrap [expr {[dict get $row predicted_deg] - [dict get $row simulated_deg]}]]
    return $row
}

# Compare every entry of every matrix
# PREDICTED and SIMULATED are dicts of matrix name to {s11 s12 s21 s22}.
proc agreement::compare_all {predicted simulated} {
    variable matrices
    variable entries
    set rows {}
    foreach matrix $matrices {
        foreach {name source} [list predicted $predicted simulated $simulated] {
            if {[catch {dict exists $source $matrix} present] || !$present} {
                error "agreement: the $name $matrix matrix is missing"
            }
            set count [llength [dict get $source $matrix]]
            if {$count != 4} {
                error "agreement: the $name $matrix matrix has $count entries, not 4 (s11 s12 s21 s22)"
            }
        }
        foreach entry $entries first [dict get $predicted $matrix] second [dict get $simulated $matrix] {
            lappend rows [compare $matrix $entry $first $second]
        }
    }
    return $rows
}

# Tell whether both errors lie within the limits
# An error of exactly a limit passes.
proc agreement::within {error_db error_deg} {
    variable limit_db
    variable limit_deg
    foreach value [list $error_db $error_deg] {
        if {![method::is_number $value]} {
            error "agreement: error \"$value\" is not a number"
        }
    }
    return [expr {abs($error_db) <= $limit_db && abs($error_deg) <= $limit_deg}]
}

# Name the pending row of an entry
proc agreement::pending_id {kit matrix entry} {
    variable prefix
    return $prefix:$kit:$matrix:$entry
}

# Read the agreement rows of a pending file
# Returns a dict of id to reason. Other rows belong to other checks and
# are left alone; an agreement row that names no entry of the check, or
# that has no reason, stops the check, because it could never be met.
proc agreement::read_pending {file} {
    variable prefix
    variable kits
    variable matrices
    variable entries
    if {![file isfile $file]} {
        error "agreement: pending file $file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line - id reason
        if {![string match $prefix:* $id]} {
            continue
        }

        # Check the row names an entry
        lassign [split [string range $id [string length $prefix:] end] :] kit matrix entry extra
        if {$kit ni $kits || $matrix ni $matrices || $entry ni $entries || $extra ne ""} {
            error "agreement: $file line $number: $id names no entry (kits [join $kits {, }]; matrices [join $matrices {, }]; entries [join $entries {, }])"
        }
        if {$reason eq ""} {
            error "agreement: $file line $number: $id has no reason"
        }
        if {[dict exists $rows $id]} {
            error "agreement: $file line $number: $id is listed twice"
        }
        dict set rows $id $reason
    }
    return $rows
}

# Judge every row against the limits and the pending rows
# Returns a dict of the rows, each with its id and status, and the failure
# messages. A listed entry within both limits fails, so that its row is
# removed and a later miss fails again.
proc agreement::judge {kit rows listed {pending signoff/pending}} {
    variable limit_db
    variable limit_deg
    set judged {}
    set failures {}
    foreach row $rows {
        set matrix [dict get $row matrix]
        set entry [dict get $row entry]
        set id [pending_id $kit $matrix $entry]
        set error_db [dict get $row error_db]
        set error_deg [dict get $row error_deg]
        set errors [format "magnitude error %+.3f dB, phase error %+.2f degrees" $error_db $error_deg]
        set is_listed [dict exists $listed $id]
        if {[within $error_db $error_deg]} {
            set status [expr {$is_listed ? "listed ok" : "ok"}]
            if {$is_listed} {
                lappend failures "$kit $matrix $entry is within [format %g $limit_db] dB and [format %g $limit_deg] degrees now ($errors); remove the row $id from $pending"
            }
        } else {
            set status [expr {$is_listed ? "listed miss" : "MISS"}]
            if {!$is_listed} {
                lappend failures "$kit $matrix $entry misses [format %g $limit_db] dB or [format %g $limit_deg] degrees ($errors)"
            }
        }
        dict set row id $id
        dict set row status $status
        lappend judged $row
    }
    return [dict create rows $judged failures $failures]
}

# Pick the row of a matrix with the largest error
# KEY is error_db or error_deg; the first of equal errors is kept.
proc agreement::worst {rows matrix key} {
    set found ""
    foreach row $rows {
        if {[dict get $row matrix] ne $matrix} {
            continue
        }
        if {$found eq "" || abs([dict get $row $key]) > abs([dict get $found $key])} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "agreement: no row of matrix $matrix"
    }
    return $found
}

# Simulation results

# Read the operating point lines of an ngspice log
# Each name must appear once as "name = number".
proc agreement::read_operating_point {log names} {
    if {![file isfile $log]} {
        error "agreement: ngspice log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set point [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = .*\$" $text]
        if {[llength $lines] == 0} {
            error "agreement: $log has no operating point line for $name"
        }
        if {[llength $lines] > 1} {
            error "agreement: $log has [llength $lines] operating point lines for $name"
        }
        set value [string trim [string range [lindex $lines 0] [string length "$name = "] end]]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "agreement: $log: the operating point line \"[lindex $lines 0]\" holds no number"
        }
        dict set point $name [scan $value %g]
    }
    return $point
}

# Read the simulated matrices at a frequency
# Each matrix comes from FOLDER/<matrix>.s2p, referred to 50 ohm.
proc agreement::read_simulated {folder frequency} {
    variable matrices
    set simulated [dict create]
    foreach matrix $matrices {
        set file [file join $folder $matrix.s2p]
        if {![file isfile $file]} {
            error "agreement: the simulation wrote no $file"
        }
        set data [touchstone::read $file]
        if {[dict get $data z0] != 50} {
            error "agreement: $file is referred to [dict get $data z0] ohm, not 50 ohm"
        }
        dict set simulated $matrix [touchstone::at $data $frequency]
    }
    return $simulated
}

# Give the last lines of a log
proc agreement::log_tail {log {count 8}} {
    if {[catch {open $log r} channel]} {
        return "(no log)"
    }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# Refuse a log with ngspice errors
proc agreement::check_log {log} {
    if {![file isfile $log]} {
        error "agreement: ngspice log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set errors [regexp -all -inline -line {^\s*[Ee][Rr][Rr][Oo][Rr].*$} $text]
    if {[llength $errors]} {
        error "agreement: ngspice reported errors in $log: [join $errors {; }]"
    }
}

# Run ngspice on a deck in its folder
# SG13G2 finds its OSDI models through the kit's .spiceinit and $PDK, and
# this machine sets PDK=sky130A, so the run gets its own copy of the
# .spiceinit and PDK=ihp-sg13g2. Returns the run time in microseconds.
proc agreement::run_ngspice {kit deck log} {
    if {[auto_execok ngspice] eq ""} {
        error "agreement: ngspice is not on the path"
    }
    set folder [file dirname [file normalize $deck]]
    set log [file normalize $log]
    set command [list ngspice -b [file tail $deck]]
    if {$kit eq "ihp"} {
        set spiceinit [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file isfile $spiceinit]} {
            error "agreement: $spiceinit is missing"
        }
        file copy -force $spiceinit [file join $folder .spiceinit]
        set command [list env PDK=ihp-sg13g2 {*}$command]
    }

    # Run from the deck's folder
    set here [pwd]
    cd $folder
    set start [clock microseconds]
    try {
        set failed [catch {exec {*}$command >& $log} message options]
    } finally {
        set elapsed [expr {[clock microseconds] - $start}]
        cd $here
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "agreement: ngspice failed with status [lindex $code 2], see $log; it ends:\n[log_tail $log]"
        }
        error "agreement: ngspice did not run: $message"
    }
    check_log $log
    return $elapsed
}

# Decks

# Give the kit root
proc agreement::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "agreement: PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

# Give the library lines of a kit at tt
proc agreement::kit_lines {kit} {
    switch -- $kit {
        sky130 {
            return ".lib [pdk_root]/sky130A/libs.tech/combined/sky130.lib.spice tt"
        }
        ihp {
            return "* Run in a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2\n.lib cornerMOSlv.lib mos_tt"
        }
    }
    error "agreement: kit $kit is not a kit of this project (sky130, ihp)"
}

# Write one transistor line
proc agreement::device_line {kit name drain gate source transistor} {
    return [netlist::transistor $kit $name $drain $gate $source $transistor]
}

# Fetch a field of the sizing
proc agreement::field {sizing args} {
    if {![dict exists $sizing {*}$args]} {
        error "agreement: the sizing has no [join $args { }]"
    }
    return [dict get $sizing {*}$args]
}

# Write the agreement deck
# The cascode holds the operating point and is itself the two-port of
# ports 5 and 6. The stage copies take their bias from its nodes through
# unit-gain sources, which sense without loading: a signal on the cascode
# reaches the copies through the open tee inductors but never returns, and
# no signal reaches the cascode from a copy, so each 2 x 2 block of the
# 6-port matrix is one two-port alone.
proc agreement::agreement_deck {kit sizing} {
    variable tee_inductance
    variable tee_capacitance
    set frequency [field $sizing frequency]
    set m1 [field $sizing m1]
    set m2 [field $sizing m2]
    set l1 [field $sizing bench l1]
    set has_c1 [dict exists $sizing c1]

    set lines [list "Sizing agreement, $kit" "" [kit_lines $kit] ".temp 27" ""]
    lappend lines "* Bias and bench values of the sizing file"
    foreach {name key} {m1_gate m1_gate m2_gate m2_gate vload vload} {
        lappend lines ".param $name = [field $sizing bias $key]"
    }
    lappend lines ".param l1 = $l1"
    if {$has_c1} {
        lappend lines ".param c1 = [field $sizing c1 farads]"
    }
    lappend lines ".param tee_inductance = $tee_inductance" ".param tee_capacitance = $tee_capacitance" ""

    # Cascode at the operating point
    lappend lines "* Cascode, ports 5 (M1 gate) and 6 (M2 drain)" \
        "* The source returns to ground through L1 and a 0 V source that reads" \
        "* the M1 current." \
        "vcascode_in cascode_in 0 dc 0 ac 0 portnum 5 z0 50" \
        "ccascode_in cascode_in gate {tee_capacitance}" \
        "vgate gate_bias 0 {m1_gate}" \
        "lgate gate_bias gate {tee_inductance}" \
        [device_line $kit xm1 node gate source $m1] \
        "l1 source sense {l1}" \
        "vsense sense 0 0"
    if {$has_c1} {
        lappend lines "c1 gate source {c1}"
    }
    lappend lines [device_line $kit xm2 drain gate2 node $m2] \
        "vgate2 gate2 0 {m2_gate}" \
        "vload load 0 {vload}" \
        "lload load drain {tee_inductance}" \
        "ccascode_out drain cascode_out {tee_capacitance}" \
        "vcascode_out cascode_out 0 dc 0 ac 0 portnum 6 z0 50" ""

    # CS stage copy
    lappend lines "* CS stage, ports 1 (gate) and 2 (drain)" \
        "vcs_in cs_in 0 dc 0 ac 1 portnum 1 z0 50" \
        "ccs_in cs_in cs_gate {tee_capacitance}" \
        "lcs_gate cs_gate_bias cs_gate {tee_inductance}" \
        "ecs_gate cs_gate_bias 0 gate 0 1" \
        [device_line $kit xm1s cs_drain cs_gate cs_source $m1] \
        "lcs_l1 cs_source 0 {l1}"
    if {$has_c1} {
        lappend lines "ccs_c1 cs_gate cs_source {c1}"
    }
    lappend lines "lcs_drain cs_drain_bias cs_drain {tee_inductance}" \
        "ecs_drain cs_drain_bias 0 node 0 1" \
        "ccs_out cs_drain cs_out {tee_capacitance}" \
        "vcs_out cs_out 0 dc 0 ac 0 portnum 2 z0 50" ""

    # CG stage copy
    lappend lines "* CG stage, ports 3 (source) and 4 (drain)" \
        "vcg_in cg_in 0 dc 0 ac 0 portnum 3 z0 50" \
        "ccg_in cg_in cg_source {tee_capacitance}" \
        "lcg_source cg_source_bias cg_source {tee_inductance}" \
        "ecg_source cg_source_bias 0 node 0 1" \
        [device_line $kit xm2s cg_drain cg_gate cg_source $m2] \
        "ecg_gate cg_gate 0 gate2 0 1" \
        "lcg_drain cg_drain_bias cg_drain {tee_inductance}" \
        "ecg_drain cg_drain_bias 0 drain 0 1" \
        "ccg_out cg_drain cg_out {tee_capacitance}" \
        "vcg_out cg_out 0 dc 0 ac 0 portnum 4 z0 50" "" \
        ".csparam Rbase=50" ""

    # Control section
    lappend lines ".control" "set num_threads=1" "" \
        "* Print the operating point" \
        "op" \
        "let m1_gate = v(gate)" \
        "let m1_source = v(source)" \
        "let node = v(node)" \
        "let drain = v(drain)" \
        "let m2_gate = v(gate2)" \
        "let m1_current = i(vsense)" \
        "let cs_current = -i(ecs_drain)" \
        "let cg_current = -i(ecg_drain)" \
        "print m1_gate m1_source node drain m2_gate m1_current cs_current cg_current" "" \
        "* Run sp at the sizing frequency" \
        [format "sp lin 1 %.10g %.10g" $frequency $frequency] "" \
        "* Write each block as ports 1 and 2" \
        "* wrs2p writes only ports 1 and 2, so each later block is copied onto" \
        "* them once the file before it is written." \
        "wrs2p cs.s2p"
    foreach {file first second} {cg.s2p 3 4 cascode.s2p 5 6} {
        lappend lines "let S_1_1 = S_${first}_${first}" "let S_1_2 = S_${first}_${second}" \
            "let S_2_1 = S_${second}_${first}" "let S_2_2 = S_${second}_${second}" "wrs2p $file"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Write text to a file
proc agreement::write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Prediction

# Predict the three matrices from the sizing
# Returns a dict of the matrices cs, cg and cascode and the devices m1, m2.
proc agreement::predict {processes sizing} {
    set frequency [field $sizing frequency]
    foreach name {m1 m2} process $processes {
        set transistor [field $sizing $name]
        dict set devices $name [method::device $process [field $sizing bias ${name}_gm_id] \
            [field $transistor finger_width] [field $transistor length] [field $transistor fingers]]
    }
    set options [list -l1 [field $sizing bench l1]]
    if {[dict exists $sizing c1]} {
        lappend options -c1 [field $sizing c1 farads]
    }
    set cs [method::y_to_s [method::cs_y [dict get $devices m1] $frequency {*}$options]]
    set cg [method::y_to_s [method::cg_y [dict get $devices m2] $frequency]]
    return [dict create cs $cs cg $cg cascode [method::cascade $cs $cg] \
        m1 [dict get $devices m1] m2 [dict get $devices m2]]
}

# Load the constants of M1 and M2 of a kit
proc agreement::load_processes {kit files} {
    set processes {}
    foreach file $files {
        set process [method::load_process $file]
        if {[dict get $process kit] ne $kit} {
            error "$file is the process of kit [dict get $process kit], not $kit"
        }
        lappend processes $process
    }
    return $processes
}

# Reports

# Format one row of the table
proc agreement::format_row {row} {
    return [format "%-8s %-5s %12.3f %12.3f %+9.3f %13.2f %13.2f %+9.2f  %s" \
        [dict get $row matrix] [dict get $row entry] \
        [dict get $row predicted_db] [dict get $row simulated_db] [dict get $row error_db] \
        [dict get $row predicted_deg] [dict get $row simulated_deg] [dict get $row error_deg] \
        [dict get $row status]]
}

# Format the worst errors of a matrix
proc agreement::format_worst {rows matrix} {
    set magnitude [worst $rows $matrix error_db]
    set phase [worst $rows $matrix error_deg]
    return [format "worst %-8s %+8.3f dB (%s) %+8.2f degrees (%s)" $matrix \
        [dict get $magnitude error_db] [dict get $magnitude entry] \
        [dict get $phase error_deg] [dict get $phase entry]]
}

# Main

# Run the check on one kit
proc agreement::main {arguments} {
    variable root
    variable kits
    variable matrices
    variable operating_names
    variable limit_db
    variable limit_deg

    # Check the arguments
    if {[llength $arguments] ni {5 6}} {
        error "usage: tclsh sizing/agreement.tcl KIT SIZING PROCESS_M1 PROCESS_M2 OUTDIR ?PENDING?"
    }
    lassign $arguments kit sizing_file process_file m2_process_file outdir pending
    if {$pending eq ""} {
        set pending [file join $root signoff pending]
    }
    if {$kit ni $kits} {
        error "kit $kit is not a kit of this project ([join $kits {, }])"
    }

    # Read the inputs
    puts "agreement: $kit: sizing $sizing_file, processes $process_file and $m2_process_file"
    set sizing [lew::read_sizing $sizing_file $kit]
    set processes [load_processes $kit [list $process_file $m2_process_file]]
    set listed [read_pending $pending]
    set frequency [field $sizing frequency]

    # Predict the matrices
    set prediction [predict $processes $sizing]

    # Clear the run folder of old results
    file mkdir $outdir
    foreach name [list {*}[lmap matrix $matrices {string cat $matrix .s2p}] agreement.log agreement.txt] {
        file delete -force [file join $outdir $name]
    }

    # Simulate the three two-ports
    set deck [file join $outdir agreement.sp]
    set log [file join $outdir agreement.log]
    write_file $deck [agreement_deck $kit $sizing]
    puts "agreement: $kit: ngspice on $deck"
    set elapsed [run_ngspice $kit $deck $log]
    puts [format "agreement: %s: ngspice ran in %.2f s" $kit [expr {$elapsed * 1e-6}]]
    set point [read_operating_point $log $operating_names]
    set simulated [read_simulated $outdir $frequency]

    # Print the operating point
    set m1 [dict get $prediction m1]
    set m2 [dict get $prediction m2]
    set bias [field $sizing bias]
    puts "agreement: $kit: operating point at tt, 27 C     simulated     method    sizing file"
    puts [format "  M1 current          %9.4f mA  %9.4f mA  %9.4f mA" \
        [expr {[dict get $point m1_current] * 1e3}] [expr {[dict get $m1 id] * 1e3}] \
        [expr {[dict get $bias m1_current] * 1e3}]]
    puts [format "  M2 current (method) %9s     %9.4f mA" "" [expr {[dict get $m2 id] * 1e3}]]
    puts [format "  M1 VGS              %9.4f V   %9.4f V   %9.4f V" \
        [expr {[dict get $point m1_gate] - [dict get $point m1_source]}] [dict get $m1 vgs] \
        [dict get $bias m1_gate]]
    puts [format "  M2 VGS              %9.4f V   %9.4f V   %9.4f V" \
        [expr {[dict get $point m2_gate] - [dict get $point node]}] [dict get $m2 vgs] \
        [expr {[dict get $bias m2_gate] - [dict get $bias node]}]]
    puts [format "  cascode node        %9.4f V   %9s     %9.4f V" \
        [dict get $point node] "" [dict get $bias node]]
    puts [format "  stage copies        CS %.4f mA, CG %.4f mA" \
        [expr {[dict get $point cs_current] * 1e3}] [expr {[dict get $point cg_current] * 1e3}]]

    # Compare and judge
    set rows [compare_all $prediction $simulated]
    set verdict [judge $kit $rows $listed $pending]
    set rows [dict get $verdict rows]
    set failures [dict get $verdict failures]

    # Print the table
    set header [format "%-8s %-5s %12s %12s %9s %13s %13s %9s  %s" matrix entry \
        predicted_db simulated_db error_db predicted_deg simulated_deg error_deg status]
    puts [format "agreement: %s: at %.4g GHz, limits %g dB and %g degrees" $kit \
        [expr {$frequency * 1e-9}] $limit_db $limit_deg]
    puts $header
    set table [lmap row $rows {format_row $row}]
    set worst [lmap matrix $matrices {format_worst $rows $matrix}]
    puts [join $table \n]
    puts [join $worst \n]

    # Write the table for the documentation
    set report [file join $outdir agreement.txt]
    write_file $report "# $kit at [format %.4g [expr {$frequency * 1e-9}]] GHz, tt, 27 C\n# $header\n[join $table \n]\n[join $worst \n]\n"
    puts "agreement: $kit: wrote $report"

    # Report the verdict
    flush stdout
    foreach failure $failures {
        puts stderr "agreement: $failure"
    }
    if {[llength $failures]} {
        puts "agreement: $kit: FAIL, [llength $failures] of [llength $rows] entries"
        return 1
    }
    set misses [llength [lsearch -all -exact [lmap row $rows {dict get $row status}] "listed miss"]]
    puts "agreement: $kit: PASS, $misses listed misses"
    return 0
}

# Run as a script, not when sourced by the tests
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main $argv} status]} {
        puts stderr "agreement: [regsub {^agreement: } $status {}]"
        exit 1
    }
    exit $status
}
