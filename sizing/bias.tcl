# Bias sweep of the LNA core over the corners and crossings

namespace eval bias {
    variable here [file dirname [file normalize [info script]]]

    # Corners: process, passives, supply factor, temperature
    variable corners {
        tt               {process tt passives typical supply 1.0 temperature 27}
        ss               {process ss passives high    supply 0.9 temperature 85}
        ff               {process ff passives low     supply 1.1 temperature -40}
        ss_cold_low      {process ss passives high    supply 0.9 temperature -40}
        ff_hot_low       {process ff passives low     supply 0.9 temperature 85}
        ff_hot_high      {process ff passives low     supply 1.1 temperature 85}
        ss_low_passives  {process ss passives low     supply 0.9 temperature 85}
        ff_high_passives {process ff passives high    supply 1.1 temperature -40}
        sf               {process sf passives typical supply 1.0 temperature 27}
        fs               {process fs passives typical supply 1.0 temperature 27}
    }

    # Mismatch run
    variable mismatch {corner ff_hot_high samples 30 seed 1001}

    # Limits of the specification and the plan's budgets
    # The least ss ratio is the one at which sizing/choose.tcl evaluates the
    # point, from sizing/settings.tcl.
    variable limits {idd 5e-3 margin 0.05 vload 1.0}
    variable vload_corners {ss ss_cold_low}

    # Figures that each corner run writes, in the order of the table
    variable figures {
        supply temperature idd m1_current reference_current divider_current
        vload m1_gate node m2_gate m1_margin m2_margin
    }
    variable columns {
        corner supply temperature idd m1_current reference_current divider_current
        vload m1_gate node m2_gate m1_margin m2_margin idd_ratio
    }

    # Runs of ngspice side by side
    variable parallel 2
}

source [file join $bias::here settings.tcl]
source [file join $bias::here netlist.tcl]

# Kits

# Name the model library lines of a kit at a corner
# SKY130 bundles nominal passives with its ss and ff sections, so each corner
# is put together from the parameter and model files of the continuous models,
# with the switches that the kit's .lib sections set.
proc bias::library {kit process passives {mismatch 0}} {
    switch -- $kit {
        sky130 {
            set folder {$PDK_ROOT/sky130A/libs.tech/combined/continuous}
            set level [dict get {typical nom high high low low} $passives]
            set lines [list \
                "* Kit at fet $process, resistors and capacitors $level" \
                ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
            foreach file [list parameters_fet_$process parameters_res_$level parameters_cap_$level \
                    models_global models_fet models_resistors models_capacitors] {
                lappend lines ".include $folder/$file.spice"
            }
            lappend lines ".include [file join [file dirname $bias::here] models res_linear_sky130.spice]"
        }
        ihp {
            # res_bcs holds the low sheet resistance and res_wcs the high one
            # (rppd 234 and 286 ohm/sq against 260 at res_typ)
            set level [dict get {typical typ high wcs low bcs} $passives]
            set suffix [expr {$mismatch ? "_mismatch" : ""}]
            set lines [list \
                "* Kit at mos $process, resistors and capacitors $level" \
                ".lib cornerMOSlv.lib mos_$process$suffix" \
                ".lib cornerRES.lib res_$level$suffix" \
                ".lib cornerCAP.lib cap_$level$suffix"]
        }
        default {
            error "bias: kit $kit is not a kit of this project (sky130, ihp)"
        }
    }
    return [join $lines \n]
}

# Write a transistor line from its sizing entry
proc bias::transistor {kit name drain gate source entry} {
    return [netlist::transistor $kit x$name $drain $gate $source $entry]
}

# Write a resistor line from its sizing entry
proc bias::resistor {kit name first second entry} {
    set model [dict get $entry model]
    set width [dict get $entry width]
    set length [dict get $entry length]
    switch -- $kit,$model {
        sky130,sky130_fd_pr__res_xhigh_po {
            # Write the linear copy, whose temperature coefficient the kit
            # model loses in ngspice (models/res_linear_sky130.spice).
            return "x$name $first $second 0 lew_res_xhigh_po w=[format %.6g [expr {$width * 1e6}]] l=[format %.6g [expr {$length * 1e6}]]"
        }
        sky130,sky130_fd_pr__res_high_po {
            return "x$name $first $second 0 $model w=[format %.6g [expr {$width * 1e6}]] l=[format %.6g [expr {$length * 1e6}]]"
        }
        sky130,sky130_fd_pr__res_generic_po {
            return "x$name $first $second $model w=[format %.6g [expr {$width * 1e6}]] l=[format %.6g [expr {$length * 1e6}]]"
        }
        ihp,rppd {
            return "x$name $first $second 0 $model w=[format %.6g $width] l=[format %.6g $length] b=0"
        }
    }
    error "bias: resistor $name model $model is not a resistor of kit $kit"
}

# Name the operating-point values of a transistor
proc bias::device_values {kit name} {
    switch -- $kit {
        sky130 {
            set device "@m.x$name.msky130_fd_pr__nfet_01v8"
            return [list $device\[vds\] $device\[vdsat\]]
        }
        ihp {
            # PSP names its drain saturation voltage vdss
            set device "@n.x$name.nsg13_lv_nmos"
            return [list $device\[vds\] $device\[vdss\]]
        }
    }
    error "bias: kit $kit is not a kit of this project (sky130, ihp)"
}

# Decks

# Write the DC core
proc bias::circuit {kit sizing} {
    set lines {}
    lappend lines "* DC core"
    lappend lines "* Capacitors are open at DC and left out. The bench load inductor shorts rfout"
    lappend lines "* to vload and the degeneration inductor shorts src to ground, through the"
    lappend lines "* probes vinductor and vdegeneration. RD lies across that short and is left out."
    lappend lines "vsupply vdd 0 dc {supply}"
    lappend lines [resistor $kit rf vdd vload [dict get $sizing rf]]
    lappend lines ""
    lappend lines "* Reference: R1 into diode M3, R2 to the M1 gate"
    lappend lines [resistor $kit r1 vload reference_in [dict get $sizing r1]]
    lappend lines "vreference reference_in reference dc 0"
    lappend lines [transistor $kit m3 reference reference 0 [dict get $sizing m3]]
    lappend lines [resistor $kit r2 reference gate1 [dict get $sizing r2]]
    lappend lines ""
    lappend lines "* Cascode"
    lappend lines [transistor $kit m1 node gate1 src [dict get $sizing m1]]
    lappend lines "vdegeneration src 0 dc 0"
    lappend lines [transistor $kit m2 rfout gate2 node [dict get $sizing m2]]
    lappend lines "vinductor vload rfout dc 0"
    lappend lines ""
    lappend lines "* M2 gate divider"
    lappend lines [resistor $kit rb1 vload gate2 [dict get $sizing rb1]]
    lappend lines [resistor $kit rb2 gate2 divider_out [dict get $sizing rb2]]
    lappend lines "vdivider divider_out 0 dc 0"
    return [join $lines \n]
}

# Write the measurement lines of one operating point
proc bias::measures {kit} {
    lassign [device_values $kit m1] m1_vds m1_vdsat
    lassign [device_values $kit m2] m2_vds m2_vdsat
    return [join [list \
        "let idd = abs(i(vsupply))" \
        "let m1_current = i(vdegeneration)" \
        "let reference_current = i(vreference)" \
        "let divider_current = i(vdivider)" \
        "let vload = v(vload)" \
        "let m1_gate = v(gate1)" \
        "let node = v(node)" \
        "let m2_gate = v(gate2)" \
        "let m1_margin = $m1_vds - $m1_vdsat" \
        "let m2_margin = $m2_vds - $m2_vdsat"] \n]
}

# Write the title, kit, supply, circuit and control start of a deck
proc bias::deck_head {title kit sizing process passives mismatch volts temperature} {
    return [list $title "" [library $kit $process $passives $mismatch] "" \
        "* Supply and temperature" ".param supply=$volts" ".temp $temperature" "" \
        [circuit $kit $sizing] "" ".control" "set num_threads=1"]
}

# Write the deck of one corner
proc bias::corner_deck {kit sizing corner file} {
    variable corners
    variable figures
    set setting [dict get $corners $corner]
    dict with setting {}
    set volts [format %.6g [expr {$supply * [dict get $sizing supply]}]]

    set lines [deck_head "Bias network of the LNA core, $kit, corner $corner" \
        $kit $sizing $process $passives 0 $volts $temperature]
    lappend lines "op"
    lappend lines [measures $kit]
    lappend lines "let supply = $volts"
    lappend lines "let temperature = $temperature"
    lappend lines ""
    lappend lines "* Write the figures"
    lappend lines "echo \"corner $corner\" > $corner.txt"
    foreach figure $figures {
        lappend lines "echo \"$figure \$&$figure\" >> $corner.txt"
    }
    lappend lines "echo \"end $corner\" >> $corner.txt"
    lappend lines "echo \"bias: $kit $corner done\""
    lappend lines ".endc"
    lappend lines ".end"
    write_file $file [join $lines \n]
}

# Write the mismatch deck
# ngspice draws the kit's random values when it parses the circuit, and reset
# parses it again. setseed before each reset fixes every sample's draw. A
# .options seed line would be applied again by each reset and repeat the draw.
proc bias::mismatch_deck {kit sizing file} {
    variable corners
    variable mismatch
    dict with mismatch {}
    set setting [dict get $corners $corner]
    set process [dict get $setting process]
    set passives [dict get $setting passives]
    set temperature [dict get $setting temperature]
    set volts [format %.6g [expr {[dict get $setting supply] * [dict get $sizing supply]}]]

    set lines [deck_head "Bias network of the LNA core, $kit, mismatch at corner $corner" \
        $kit $sizing $process $passives 1 $volts $temperature]
    lappend lines "echo \"corner $corner samples $samples seed $seed\" > mismatch.txt"
    lappend lines ""
    lappend lines "* Draw and solve each sample"
    lappend lines "let sample = 0"
    lappend lines "while sample < $samples"
    lappend lines "  let sample_seed = $seed + sample"
    lappend lines "  setseed \$&sample_seed"
    lappend lines "  reset"
    lappend lines "  op"
    lappend lines "  let idd = abs(i(vsupply))"
    lappend lines "  echo \"sample \$&sample seed \$&sample_seed idd \$&idd\" >> mismatch.txt"
    lappend lines "  destroy"
    lappend lines "  let sample = sample + 1"
    lappend lines "end"
    lappend lines "echo \"end mismatch\" >> mismatch.txt"
    lappend lines "echo \"bias: $kit mismatch done\""
    lappend lines ".endc"
    lappend lines ".end"
    write_file $file [join $lines \n]
}

# Write a whole file
proc bias::write_file {file text} {
    set channel [open $file w]
    puts $channel $text
    close $channel
}

# Results

# Read the figures of one corner
# Another bench may name its own figures, and its own word for a corner.
proc bias::read_corner {file corner {figures ""} {word corner}} {
    if {$figures eq ""} {
        set figures $bias::figures
    }
    if {![file isfile $file]} {
        error "$word $corner: result $file is missing"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set values [dict create]
    set number 0
    set ended 0
    foreach line $lines {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$word $corner: $file line $number is garbled: $line"
        }
        lassign $line name value
        switch -- $name {
            corner - end {
                if {$value ne $corner} {
                    error "$word $corner: $file line $number names $word $value"
                }
                if {$name eq "end"} {
                    set ended 1
                }
                continue
            }
        }
        if {$name ni $figures} {
            error "$word $corner: $file line $number names an unknown figure $name"
        }
        if {[dict exists $values $name]} {
            error "$word $corner: $file line $number gives $name a second time"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$word $corner: $file line $number has $name \"$value\", not a number"
        }
        dict set values $name $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$word $corner: $file gives no $figure"
        }
    }
    if {!$ended} {
        error "$word $corner: $file stops before its end line"
    }
    return $values
}

# Read the mismatch samples
proc bias::read_mismatch {file} {
    variable mismatch
    set samples [dict get $mismatch samples]
    if {![file isfile $file]} {
        error "mismatch: result $file is missing"
    }
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set currents {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        if {[catch {llength $line} count]} {
            error "mismatch: $file line $number is garbled: $line"
        }
        switch -- [lindex $line 0] {
            corner {
                continue
            }
            end {
                set ended 1
                continue
            }
            sample {
                if {$count != 6 || [lindex $line 2] ne "seed" || [lindex $line 4] ne "idd"} {
                    error "mismatch: $file line $number is garbled: $line"
                }
                set value [lindex $line 5]
                if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                    error "mismatch: $file line $number has idd \"$value\", not a number"
                }
                lappend currents $value
            }
            default {
                error "mismatch: $file line $number is garbled: $line"
            }
        }
    }
    if {!$ended} {
        error "mismatch: $file stops before its end line"
    }
    if {[llength $currents] != $samples} {
        error "mismatch: $file holds [llength $currents] samples, not $samples"
    }
    return $currents
}

# Mean, sample standard deviation and mean plus three of them
proc bias::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mismatch: $count samples are too few for a standard deviation"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create mean $mean sigma $sigma limit [expr {$mean + 3.0 * $sigma}]]
}

# Collect the results of every corner and the mismatch run
# A result that cannot be read becomes a failure that names its corner.
proc bias::collect {folder} {
    variable corners
    set rows [dict create]
    set failures {}
    foreach corner [dict keys $corners] {
        if {[catch {read_corner [file join $folder $corner.txt] $corner} values]} {
            lappend failures $values
        } else {
            dict set rows $corner $values
        }
    }
    set statistics {}
    if {[catch {statistics [read_mismatch [file join $folder mismatch.txt]]} message]} {
        lappend failures $message
    } else {
        set statistics $message
    }
    return [dict create rows $rows mismatch $statistics failures $failures]
}

# Check

# Pick the corner with the greatest or least value of a figure
proc bias::extreme {rows figure direction} {
    set best_corner ""
    set best_value ""
    dict for {corner values} $rows {
        set value [dict get $values $figure]
        if {$best_corner eq "" ||
                ($direction eq "greatest" && $value > $best_value) ||
                ($direction eq "least" && $value < $best_value)} {
            set best_corner $corner
            set best_value $value
        }
    }
    return [list $best_corner $best_value]
}

# Judge the results against the limits
# Returns the rows, the summary and the failures.
proc bias::check {kit results} {
    variable corners
    variable limits
    variable vload_corners
    variable mismatch
    set rows [dict get $results rows]
    set failures [dict get $results failures]
    set summary [dict create kit $kit]

    # Add the ratio to tt
    if {[dict exists $rows tt]} {
        set tt_idd [dict get $rows tt idd]
        dict set summary tt_idd $tt_idd
        dict for {corner values} $rows {
            dict set rows $corner idd_ratio [expr {$tt_idd > 0 ? [dict get $values idd] / $tt_idd : 0.0}]
        }
    } else {
        dict for {corner values} $rows {
            dict set rows $corner idd_ratio 0.0
        }
    }

    # Check each corner
    # A corner that collect could not read is already a failure.
    foreach corner [dict keys $corners] {
        if {![dict exists $rows $corner]} {
            if {[lsearch -glob $failures "corner $corner:*"] < 0} {
                lappend failures "corner $corner: no result"
            }
            continue
        }
        set values [dict get $rows $corner]
        set idd [dict get $values idd]
        if {$idd > [dict get $limits idd]} {
            lappend failures [format "corner %s: idd %.4f mA over %.4f mA" $corner [expr {$idd * 1e3}] \
                [expr {[dict get $limits idd] * 1e3}]]
        }
        foreach device {m1 m2} {
            set margin [dict get $values ${device}_margin]
            if {$margin < [dict get $limits margin]} {
                lappend failures [format "corner %s: %s VDS - VDSAT %.1f mV under %.1f mV" $corner \
                    [string toupper $device] [expr {$margin * 1e3}] [expr {[dict get $limits margin] * 1e3}]]
            }
        }
        if {$kit eq "ihp" && $corner in $vload_corners && [dict get $values vload] < [dict get $limits vload]} {
            lappend failures [format "corner %s: vload %.4f V under %.4f V" $corner [dict get $values vload] \
                [dict get $limits vload]]
        }
    }

    # Pick the worst current and the least margins
    if {[dict size $rows]} {
        lassign [extreme $rows idd greatest] corner value
        dict set summary worst_corner $corner
        dict set summary worst_idd $value
        foreach device {m1 m2} {
            lassign [extreme $rows ${device}_margin least] corner value
            dict set summary ${device}_margin_least $value
            dict set summary ${device}_margin_corner $corner
        }
        set low_rows [dict filter $rows script {corner values} {expr {$corner in $vload_corners}}]
        if {[dict size $low_rows]} {
            lassign [extreme $low_rows vload least] corner value
            dict set summary vload_least $value
            dict set summary vload_corner $corner
        }
    }

    # Check the ss current against the chosen point's
    if {[dict exists $rows ss] && [dict exists $rows tt]} {
        set ratio [dict get $rows ss idd_ratio]
        set least [dict get $::settings $kit ss_ratio]
        dict set summary ss_ratio $ratio
        if {$ratio < $least} {
            lappend failures [format "corner ss: idd is %.3f of tt, under the %.2f at which the chosen point meets its targets" \
                $ratio $least]
        }
    }

    # Check the mismatch spread
    set statistics [dict get $results mismatch]
    if {[dict size $statistics]} {
        dict set summary mc_corner [dict get $mismatch corner]
        dict set summary mc_samples [dict get $mismatch samples]
        dict set summary mc_mean [dict get $statistics mean]
        dict set summary mc_sigma [dict get $statistics sigma]
        dict set summary mc_limit [dict get $statistics limit]
        if {[dict get $statistics limit] > [dict get $limits idd]} {
            lappend failures [format "mismatch at %s: idd mean + 3 sigma %.4f mA over %.4f mA" \
                [dict get $mismatch corner] [expr {[dict get $statistics limit] * 1e3}] \
                [expr {[dict get $limits idd] * 1e3}]]
        }
    }

    dict set summary status [expr {[llength $failures] ? "fail" : "pass"}]
    return [dict create rows $rows summary $summary failures $failures]
}

# Reports

# Write the table of every corner
proc bias::write_table {file kit sizing_file verdict} {
    variable columns
    variable corners
    set rows [dict get $verdict rows]
    set lines {}
    lappend lines "# Bias network of the $kit LNA core over the corners and crossings"
    lappend lines "# Written by sizing/bias.tcl from $sizing_file; currents in A, voltages in V"
    lappend lines [join $columns " "]
    foreach corner [dict keys $corners] {
        if {![dict exists $rows $corner]} {
            continue
        }
        set fields [list $corner]
        foreach column [lrange $columns 1 end] {
            set value [dict get $rows $corner $column]
            switch -- $column {
                supply - temperature {lappend fields [format %.4g $value]}
                idd_ratio {lappend fields [format %.4f $value]}
                default {lappend fields [format %.5g $value]}
            }
        }
        lappend lines [join $fields " "]
    }
    set summary [dict get $verdict summary]
    if {[dict exists $summary mc_limit]} {
        lappend lines [format "# mismatch at %s, %d samples: idd mean %.5g, sigma %.5g, mean + 3 sigma %.5g" \
            [dict get $summary mc_corner] [dict get $summary mc_samples] [dict get $summary mc_mean] \
            [dict get $summary mc_sigma] [dict get $summary mc_limit]]
    }
    write_file $file [join $lines \n]
}

# Write the summary as a Tcl dict
proc bias::write_summary {file kit sizing_file verdict} {
    set lines {}
    lappend lines "# Bias sweep summary of $kit"
    lappend lines "# Generated by sizing/bias.tcl from $sizing_file. Do not edit."
    lappend lines "# Currents in A, voltages in V; mc_limit is the mismatch mean + 3 sigma."
    dict for {key value} [dict get $verdict summary] {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.5g $value]
        }
        lappend lines "$key $value"
    }
    write_file $file [join $lines \n]
}

# Print the table in engineering units
proc bias::print_table {verdict} {
    variable corners
    set rows [dict get $verdict rows]
    puts [format "%-17s %6s %5s %7s %7s %7s %6s %6s %6s %6s %6s %6s %6s %6s" \
        corner supply temp idd_mA m1_mA ref_uA div_uA vload gate1 node gate2 m1_mV m2_mV ratio]
    foreach corner [dict keys $corners] {
        if {![dict exists $rows $corner]} {
            puts [format "%-17s missing" $corner]
            continue
        }
        dict with rows $corner {}
        puts [format "%-17s %6.3f %5.0f %7.3f %7.3f %7.1f %6.1f %6.3f %6.3f %6.3f %6.3f %6.0f %6.0f %6.3f" \
            $corner $supply $temperature [expr {$idd * 1e3}] [expr {$m1_current * 1e3}] \
            [expr {$reference_current * 1e6}] [expr {$divider_current * 1e6}] $vload $m1_gate $node $m2_gate \
            [expr {$m1_margin * 1e3}] [expr {$m2_margin * 1e3}] $idd_ratio]
    }
}

# Runs

# Run the decks, at most two at once
proc bias::run_decks {folder kit decks} {
    variable parallel
    variable pending $decks
    variable running 0
    variable outcomes [dict create]
    set environment {}
    if {$kit eq "ihp"} {
        set environment [list env PDK=ihp-sg13g2]
    }
    while {[llength $pending] || $running} {
        while {$running < $parallel && [llength $pending]} {
            set pending [lassign $pending deck]
            start $folder $environment $deck
        }
        if {$running} {
            vwait [namespace current]::running
        }
    }
    return $outcomes
}

# Start one ngspice run in the run folder
proc bias::start {folder environment deck} {
    variable running
    set name [file rootname [file tail $deck]]
    set log [open [file join $folder $name.log] w]
    set command [list | {*}$environment ngspice -b $deck 2>@1]
    if {[catch {open $command r} channel]} {
        close $log
        finish_run $name "ngspice did not start: $channel" 0
        return
    }
    fconfigure $channel -blocking 0
    incr running
    puts "bias: $name started"
    fileevent $channel readable [list [namespace current]::read_run $channel $log $name [clock milliseconds]]
}

# Copy a run's output to its log and close it at the end
proc bias::read_run {channel log name started} {
    variable running
    append text [read $channel]
    puts -nonewline $log $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice failed: [lindex [split $message \n] 0]"
    }
    close $log
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    incr running -1
    finish_run $name $status $seconds
}

# Record how a run ended
proc bias::finish_run {name status seconds} {
    variable outcomes
    dict set outcomes $name [dict create status $status seconds $seconds]
    puts [format "bias: %s %s in %.1f s" $name [expr {$status eq "ok" ? "finished" : $status}] $seconds]
}

# Look for errors that ngspice reports without failing
proc bias::log_errors {file} {
    if {![file isfile $file]} {
        return "log $file is missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set errors [lsearch -all -inline -regexp [split $text \n] {^\s*Error\M|^\s*ERROR\M}]
    return [join [lrange $errors 0 2] "; "]
}

# Main

proc bias::main {argv} {
    variable corners
    variable here
    variable limits
    if {[llength $argv] != 3} {
        error "usage: tclsh sizing/bias.tcl KIT SIZING OUTDIR"
    }
    lassign $argv kit sizing_file folder
    if {$kit ni {sky130 ihp}} {
        error "kit $kit is not a kit of this project (sky130, ihp)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    uplevel #0 [list source [file join [file dirname $here] lew sizing.tcl]]
    set sizing [lew::read_sizing $sizing_file $kit]
    set folder [file normalize $folder]
    file mkdir $folder
    puts "bias: $kit from $sizing_file into $folder"

    # Clear the results of an earlier run
    set names [concat [dict keys $corners] mismatch]
    foreach name $names {
        foreach extension {sp txt log} {
            file delete [file join $folder $name.$extension]
        }
    }
    file delete [file join $folder bias.txt] [file join $folder summary.tcl] [file join $folder .spiceinit]

    # Write the decks
    set decks {}
    foreach corner [dict keys $corners] {
        corner_deck $kit $sizing $corner [file join $folder $corner.sp]
        lappend decks [file join $folder $corner.sp]
    }
    mismatch_deck $kit $sizing [file join $folder mismatch.sp]
    lappend decks [file join $folder mismatch.sp]
    if {$kit eq "ihp"} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    }

    # Run them in the run folder
    set started [clock milliseconds]
    set previous [pwd]
    cd $folder
    try {
        set outcomes [run_decks $folder $kit $decks]
    } finally {
        cd $previous
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "bias: %d runs in %.1f s" [llength $decks] $seconds]

    # Read and judge the results
    set results [collect $folder]
    foreach name $names {
        set status [dict get $outcomes $name status]
        if {$status ne "ok"} {
            dict lappend results failures "$name: $status, see [file join $folder $name.log]"
            continue
        }
        set errors [log_errors [file join $folder $name.log]]
        if {$errors ne ""} {
            dict lappend results failures "$name: ngspice reported $errors"
        }
    }
    set verdict [check $kit $results]
    print_table $verdict
    write_table [file join $folder bias.txt] $kit $sizing_file $verdict
    dict set verdict summary seconds [format %.1f $seconds]
    write_summary [file join $folder summary.tcl] $kit $sizing_file $verdict

    # Report
    set summary [dict get $verdict summary]
    if {[dict exists $summary mc_limit]} {
        puts [format "bias: mismatch at %s, %d samples: idd mean %.4f mA, sigma %.4f mA, mean + 3 sigma %.4f mA" \
            [dict get $summary mc_corner] [dict get $summary mc_samples] [expr {[dict get $summary mc_mean] * 1e3}] \
            [expr {[dict get $summary mc_sigma] * 1e3}] [expr {[dict get $summary mc_limit] * 1e3}]]
    }
    if {[dict exists $summary ss_ratio]} {
        puts [format "bias: ss_ratio %.3f" [dict get $summary ss_ratio]]
    }
    puts "bias: wrote [file join $folder bias.txt] and [file join $folder summary.tcl]"
    set failures [dict get $verdict failures]
    foreach failure $failures {
        puts "bias: FAIL $failure"
    }
    if {[llength $failures]} {
        puts "bias: $kit fails with [llength $failures] findings"
        return 1
    }
    puts "bias: $kit passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias::main $argv} status]} {
        puts stderr "bias: $status"
        exit 1
    }
    exit $status
}
