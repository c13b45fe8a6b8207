# Chosen point of the LNA core

namespace eval choose {
    variable folder [file dirname [file normalize [info script]]]
    variable root [file dirname $folder]
    variable candidate_columns {fingers_cs fingers_cg current gm_id_cs gm_id_cg ga_tt_db nf_tt_db k_tt current_ss gm_id_cs_ss gm_id_cg_ss ga_ss_db nf_ss_db k_ss margin_db status}
}

source [file join $choose::folder method.tcl]
source [file join $choose::folder settings.tcl]
source [file join $choose::root lew sizing.tcl]

# Figures of one point

# Evaluate the cascode with its output resistor at one current
# M1 and M2 carry the same current, so each device's gm/ID follows from its
# finger count in its own characterisation. RD is a shunt two-port after the
# CG stage, and its noise enters Friis' formula as a third stage.
proc choose::evaluate {processes kit_settings fingers_cs fingers_cg current} {
    foreach key {frequency l1 rg rd} {
        set $key [dict get $kit_settings $key]
    }
    set figures [dict create current $current]
    foreach {name fingers} [list cs $fingers_cs cg $fingers_cg] process $processes {
        set width [dict get $process finger_width]
        set length [dict get $process length]
        set gm_id [method::gm_id_at $process $current $width $length $fingers]
        dict set figures gm_id_$name $gm_id
        set device($name) [method::device $process $gm_id $width $length $fingers]
    }

    # Cascade the stages and the load
    set cs [method::y_to_s [method::cs_y $device(cs) $frequency -l1 $l1 -rg $rg]]
    set cg [method::y_to_s [method::cg_y $device(cg) $frequency]]
    set bare [method::cascade $cs $cg]
    set whole [method::cascade $bare [method::shunt_s [expr {1.0 / $rd}]]]

    # Sum the noise of the three stages
    set first [method::friis [method::cs_noise_factor $device(cs) $frequency -l1 $l1 -rg $rg] \
        [method::available_gain $cs] [method::cg_noise_factor $device(cg) $frequency]]
    set factor [method::friis $first [method::available_gain $bare] [expr {1.0 + 50.0 / $rd}]]

    dict set figures ga_db [expr {10.0 * log10([method::available_gain $whole])}]
    dict set figures nf_db [method::nf_db $factor]
    dict set figures k [method::stern_k $whole]
    dict set figures s $whole
    dict set figures vgs_cs [dict get $device(cs) vgs]
    dict set figures vgs_cg [dict get $device(cg) vgs]
    return $figures
}

# Split the supply current between M1, the reference and the divider
# M3 sits at a higher VDS than M1, so the mirror ratio is not the finger
# ratio. The split starts from the finger ratio and takes M3's current at
# M1's VGS from M3's own characterisation; four passes settle it to well
# under 0.1%. Returns the M1 and the reference current.
proc choose::m1_current {kit_settings m1_process m3_process fingers_cs} {
    foreach key {current divider_current m3_fingers} {
        set $key [dict get $kit_settings $key]
    }
    set width [dict get $m1_process finger_width]
    set length [dict get $m1_process length]
    set share [expr {double($m3_fingers) / $fingers_cs}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set m1 [expr {($current - $divider_current) / (1.0 + $share)}]
        set gm_id [method::gm_id_at $m1_process $m1 $width $length $fingers_cs]
        set vgs [lindex [method::lookup [dict get $m1_process table] $gm_id] 0]
        set reference [expr {[method::square_current_at $m3_process $vgs] * $m3_fingers * $width / $length}]
        set share [expr {$reference / $m1}]
    }
    return [list [expr {($current - $divider_current) / (1.0 + $share)}] $reference]
}

# Judge one candidate against the targets
# The margin is the least of the four distances to the targets in dB. A
# candidate meets the targets when it keeps the wanted margin and is stable.
proc choose::judge {kit_settings tt ss} {
    foreach key {ga_tt_db nf_tt_db ga_ss_db nf_ss_db margin_db} {
        set $key [dict get $kit_settings $key]
    }
    set margins [list [expr {[dict get $tt ga_db] - $ga_tt_db}] \
        [expr {$nf_tt_db - [dict get $tt nf_db]}] \
        [expr {[dict get $ss ga_db] - $ga_ss_db}] \
        [expr {$nf_ss_db - [dict get $ss nf_db]}]]
    set margin [tcl::mathfunc::min {*}$margins]
    set stable [expr {[dict get $tt k] > 1.0 && [dict get $ss k] > 1.0}]
    if {!$stable} {
        return [list $margin unstable]
    }
    return [list $margin [expr {$margin >= $margin_db ? "meets" : "misses"}]]
}

# Pick the smallest candidate that meets the targets
# The total finger count sets the area and the input capacitance. A tie goes
# to the larger margin, then to the earlier row.
proc choose::best {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate status] ne "meets"} {
            continue
        }
        if {$best eq ""} {
            set best $candidate
            continue
        }
        set margin [dict get $candidate margin_db]
        set best_margin [dict get $best margin_db]
        set size [expr {[dict get $candidate fingers_cs] + [dict get $candidate fingers_cg]}]
        set best_size [expr {[dict get $best fingers_cs] + [dict get $best fingers_cg]}]
        if {$size < $best_size || ($size == $best_size && $margin > $best_margin)} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "choose: no candidate meets the targets"
    }
    return $best
}

# Search

# Evaluate every pair of finger counts at the tt and ss currents
# PROCESSES and PROCESSES_SS each hold the M1 and the M2 characterisation.
proc choose::search {processes processes_ss m3_process kit_settings fingers} {
    set low [dict get $::settings grid gm_id_low]
    set high [dict get $::settings grid gm_id_high]
    set ratio [dict get $kit_settings ss_ratio]
    set candidates {}
    foreach fingers_cs $fingers {
        set split_failed [catch {m1_current $kit_settings [lindex $processes 0] $m3_process $fingers_cs} split]
        set current [expr {$split_failed ? [dict get $kit_settings current] : [lindex $split 0]}]
        foreach fingers_cg $fingers {
            set row [dict create fingers_cs $fingers_cs fingers_cg $fingers_cg current $current]

            # Keep gm/ID inside the fitted range
            set reason [expr {$split_failed ? "outside the table" : ""}]
            foreach {name pair share} [list tt $processes 1.0 ss $processes_ss $ratio] {
                foreach {stage count} [list cs $fingers_cs cg $fingers_cg] figures_process $pair {
                    if {[catch {method::gm_id_at $figures_process [expr {$current * $share}] \
                            [dict get $figures_process finger_width] [dict get $figures_process length] $count} gm_id]} {
                        set reason "outside the table"
                    } elseif {$gm_id < $low || $gm_id > $high} {
                        set reason "outside the fitted range"
                    }
                }
            }
            if {$reason ne ""} {
                foreach column {gm_id_cs gm_id_cg ga_tt_db nf_tt_db k_tt current_ss gm_id_cs_ss gm_id_cg_ss ga_ss_db nf_ss_db k_ss margin_db} {
                    dict set row $column -
                }
                dict set row status [string map {" " _} $reason]
                lappend candidates $row
                continue
            }

            # Evaluate at tt and at ss
            set tt [evaluate $processes $kit_settings $fingers_cs $fingers_cg $current]
            set ss [evaluate $processes_ss $kit_settings $fingers_cs $fingers_cg [expr {$current * $ratio}]]
            lassign [judge $kit_settings $tt $ss] margin status
            dict set row gm_id_cs [dict get $tt gm_id_cs]
            dict set row gm_id_cg [dict get $tt gm_id_cg]
            dict set row ga_tt_db [dict get $tt ga_db]
            dict set row nf_tt_db [dict get $tt nf_db]
            dict set row k_tt [dict get $tt k]
            dict set row current_ss [dict get $ss current]
            dict set row gm_id_cs_ss [dict get $ss gm_id_cs]
            dict set row gm_id_cg_ss [dict get $ss gm_id_cg]
            dict set row ga_ss_db [dict get $ss ga_db]
            dict set row nf_ss_db [dict get $ss nf_db]
            dict set row k_ss [dict get $ss k]
            dict set row margin_db $margin
            dict set row status $status
            lappend candidates $row
        }
    }
    return $candidates
}

# Passive devices

# Read the resistor kinds of a kit
proc choose::resistor_kinds {file} {
    if {![file isfile $file]} {
        error "choose: $file: no such file (run sizing/resistors.tcl first)"
    }
    set child [interp create -safe]
    try {
        if {[catch {$child eval [read_file $file]} message]} {
            error "choose: $file: $message"
        }
        if {![$child eval {info exists resistors}]} {
            error "choose: $file sets no variable resistors"
        }
        return [$child eval {set resistors}]
    } finally {
        interp delete $child
    }
}

# Read a whole file
proc choose::read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Size a resistor of a kind for a value
# The length is rounded to the 5 nm grid, and the written value is the one
# that the rounded length gives.
proc choose::resistor {kinds kind ohms} {
    if {![dict exists $kinds $kind]} {
        error "choose: no resistor kind $kind (kinds: [join [dict keys $kinds] {, }])"
    }
    set entry [dict get $kinds $kind]
    foreach key {model width ohms_per_metre end_ohms} {
        if {![dict exists $entry $key]} {
            error "choose: resistor kind $kind has no $key"
        }
    }
    dict with entry {}
    set length [expr {($ohms - $end_ohms) / $ohms_per_metre}]
    set length [expr {round($length / 5e-9) * 5e-9}]
    set least [expr {[dict exists $entry length_min] ? [dict get $entry length_min] : 0.0}]
    if {$length < $least} {
        error "choose: [format %.4g $ohms] ohm of kind $kind needs [format %.4g $length] m, under the least length [format %.4g $least] m"
    }
    return [dict create model $model width $width length $length \
        ohms [expr {$end_ohms + $length * $ohms_per_metre}]]
}

# Size a MIM capacitor array of unit cells for a value
proc choose::capacitor {kit_settings value} {
    foreach key {mim_model mim_density mim_side} {
        set $key [dict get $kit_settings $key]
    }
    set unit [expr {$mim_density * $mim_side * $mim_side}]
    set count [expr {max(1, int(ceil($value / $unit - 1e-9)))}]
    return [dict create model $mim_model width $mim_side length $mim_side count $count farads $value]
}

# Output

# Format a number for the sizing file
proc choose::number {value} {
    return [format %.5g $value]
}

# Write a device entry on one line
proc choose::entry {name fields} {
    set words {}
    dict for {key value} $fields {
        if {[string is double -strict $value]} {
            set value [number $value]
        }
        lappend words $key $value
    }
    return "$name {[join $words { }]}"
}

# Write the sizing file
proc choose::write_sizing {file kit kit_settings sizing} {
    set title [dict get {sky130 SKY130 ihp SG13G2} $kit]
    set channel [open $file w]
    puts $channel "# $title LNA core sizing"
    puts $channel "# Generated by sizing/choose.tcl from the M1 and M2 constants and the resistors in"
    puts $channel "# sizing/$kit/ and from sizing/settings.tcl. Do not edit."
    puts $channel ""
    foreach key {kit frequency supply temperature} {
        puts $channel "$key [dict get $sizing $key]"
    }
    puts $channel ""
    puts $channel "# Transistors: finger width and length in m"
    foreach key {m1 m2 m3} {
        puts $channel [entry $key [dict get $sizing $key]]
    }
    puts $channel ""
    puts $channel "# Resistors: width and length in m, nominal ohms at tt and 27 C"
    foreach key {r1 r2 rf rb1 rb2 rd} {
        puts $channel [entry $key [dict get $sizing $key]]
    }
    puts $channel ""
    puts $channel "# Capacitors: unit cell width and length in m, cell count, farads asked for"
    foreach key {cf cg} {
        puts $channel [entry $key [dict get $sizing $key]]
    }
    puts $channel ""
    puts $channel "# Bias at tt: currents in A, voltages in V, gm/ID in 1/V"
    puts $channel [entry bias [dict get $sizing bias]]
    puts $channel ""
    puts $channel "# Bench elements outside the core: degeneration inductor in H"
    puts $channel [entry bench [dict get $sizing bench]]
    puts $channel ""
    puts $channel "# Figures of the method, for reference only: dB, currents in A, source and load"
    puts $channel "# impedances of the simultaneous conjugate match in ohm"
    set method [dict get $sizing method]
    set tt [lmap {key value} [dict get $method tt] {list $key [number $value]}]
    set ss [lmap {key value} [dict get $method ss] {list $key [number $value]}]
    set input [lmap value [dict get $method input_impedance] {number $value}]
    set output [lmap value [dict get $method output_impedance] {number $value}]
    puts $channel "method {tt {[join [concat {*}$tt] { }]} ss {[join [concat {*}$ss] { }]} input_impedance {$input} output_impedance {$output}}"
    close $channel
}

# Write the table of every candidate
proc choose::write_candidates {file candidates} {
    variable candidate_columns
    set channel [open $file w]
    puts $channel [join $candidate_columns " "]
    foreach row $candidates {
        set fields {}
        foreach column $candidate_columns {
            set value [dict get $row $column]
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.4g $value]
            }
            lappend fields $value
        }
        puts $channel [join $fields " "]
    }
    close $channel
}

# Design

# Work out every device and the bias of the chosen pair
proc choose::design {kit process kit_settings resistor_kinds best tt ss} {
    dict with kit_settings {}
    set width [dict get $process finger_width]
    set length [dict get $process length]
    set fingers_cs [dict get $best fingers_cs]
    set m1_current [dict get $best current]
    set reference [dict get $best reference]

    # Set the rail, the gates and the divider
    # M2's table was swept with its source at the node, so its VGS holds the
    # body effect.
    set vload [expr {$supply - $current * [dict get $resistors rf]}]
    set m1_gate [dict get $tt vgs_cs]
    set m2_gate [expr {$node + [dict get $tt vgs_cg]}]
    set divider_total [expr {$vload / $divider_current}]
    set rb2_ohms [expr {$divider_total * $m2_gate / $vload}]
    set rb1_ohms [expr {$divider_total - $rb2_ohms}]
    set r1_ohms [expr {($vload - $m1_gate) / $reference}]

    # Size the devices
    set model [dict get {sky130 sky130_fd_pr__nfet_01v8 ihp sg13_lv_nmos} $kit]
    set sizing [dict create kit $kit frequency [number $frequency] supply $supply temperature 27]
    foreach {key fingers} [list m1 $fingers_cs m2 [dict get $best fingers_cg] m3 $m3_fingers] {
        dict set sizing $key [dict create model $model finger_width $width length $length fingers $fingers]
    }
    foreach {key ohms} [list r1 $r1_ohms r2 [dict get $resistors r2] rf [dict get $resistors rf] \
            rb1 $rb1_ohms rb2 $rb2_ohms rd $rd] {
        dict set sizing $key [resistor $resistor_kinds [dict get $resistor_roles $key] $ohms]
    }
    dict set sizing cf [capacitor $kit_settings $cf]
    dict set sizing cg [capacitor $kit_settings $cg]

    # Record the bias and the method's figures
    dict set sizing bias [dict create idd $current m1_current $m1_current \
        reference_current $reference divider_current $divider_current \
        m1_gate $m1_gate m2_gate $m2_gate node $node vload $vload \
        m1_gm_id [dict get $tt gm_id_cs] m2_gm_id [dict get $tt gm_id_cg]]
    dict set sizing bench [dict create l1 $l1]
    lassign [method::conjugate_match [dict get $tt s]] source load
    dict set sizing method [dict create \
        tt [dict create ga_db [dict get $tt ga_db] nf_db [dict get $tt nf_db] k [dict get $tt k]] \
        ss [dict create ga_db [dict get $ss ga_db] nf_db [dict get $ss nf_db] current [dict get $ss current]] \
        input_impedance $source output_impedance $load]
    return $sizing
}

# Main

proc choose::main {argv} {
    if {[llength $argv] != 3} {
        error "choose: usage: tclsh sizing/choose.tcl KIT OUTPUT CANDIDATES"
    }
    lassign $argv kit output candidates_file
    if {![dict exists $::settings $kit]} {
        error "choose: kit $kit has no settings (kits: [join [lsearch -all -inline -not [dict keys $::settings] grid] {, }])"
    }
    variable folder
    set kit_settings [dict get $::settings $kit]
    foreach corner {tt ss} {
        set pair {}
        foreach device {m1 m2} {
            set file [file join $folder $kit ${device}_$corner.tcl]
            set process [method::load_process $file]
            if {[dict get $process kit] ne $kit} {
                error "$file is a process of [dict get $process kit], not of $kit"
            }
            lappend pair $process
        }
        set processes($corner) $pair
    }
    set process [lindex $processes(tt) 0]
    set resistor_kinds [resistor_kinds [file join $folder $kit resistors.tcl]]
    set fingers [dict get $::settings grid fingers]
    puts "choose: $kit, [llength $fingers] x [llength $fingers] finger counts at [number [dict get $kit_settings current]] A"

    # Search and pick
    set m3_file [file join $folder $kit m3_tt.tcl]
    set m3_process [method::load_process $m3_file]
    set candidates [search $processes(tt) $processes(ss) $m3_process $kit_settings $fingers]
    write_candidates $candidates_file $candidates
    set meeting [llength [lsearch -all -index end $candidates meets]]
    puts "choose: $meeting of [llength $candidates] candidates meet the targets, table in $candidates_file"
    set best [best $candidates]
    dict set best reference [lindex [m1_current $kit_settings [lindex $processes(tt) 0] $m3_process \
        [dict get $best fingers_cs]] 1]
    set tt [evaluate $processes(tt) $kit_settings [dict get $best fingers_cs] [dict get $best fingers_cg] [dict get $best current]]
    set ss [evaluate $processes(ss) $kit_settings [dict get $best fingers_cs] [dict get $best fingers_cg] \
        [expr {[dict get $best current] * [dict get $kit_settings ss_ratio]}]]
    puts [format "choose: M1 %d and M2 %d fingers, gm/ID %.2f and %.2f 1/V at %.3f mA" \
        [dict get $best fingers_cs] [dict get $best fingers_cg] [dict get $tt gm_id_cs] [dict get $tt gm_id_cg] \
        [expr {[dict get $tt current] * 1e3}]]
    puts [format "choose: tt GA %.2f dB, NF %.2f dB, K %.2f" [dict get $tt ga_db] [dict get $tt nf_db] [dict get $tt k]]
    puts [format "choose: ss GA %.2f dB, NF %.2f dB, K %.2f at %.3f mA" [dict get $ss ga_db] [dict get $ss nf_db] \
        [dict get $ss k] [expr {[dict get $ss current] * 1e3}]]

    # Design and write
    set sizing [design $kit $process $kit_settings $resistor_kinds $best $tt $ss]
    write_sizing $output $kit $kit_settings $sizing
    lew::read_sizing $output $kit
    puts "choose: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {choose::main $argv} message]} {
        if {![string match "choose: *" $message]} {
            set message "choose: $message"
        }
        puts stderr $message
        exit 1
    }
}
