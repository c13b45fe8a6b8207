# Tests of the cascode maps

package require tcltest

# Keep the helpers and values in their own namespace, as all.tcl sources
# every test file into one interpreter
namespace eval maps_test {
namespace import ::tcltest::*

variable root [file normalize [file join [file dirname [info script]] .. ..]]
variable script [file join $root sizing maps.tcl]
variable process_file [file join $root sizing sky130 process.tcl]
variable small_settings [file join $root tests cases sizing maps_settings.tcl]
variable folder [file join $root build tests sizing maps]
file delete -force $folder
file mkdir $folder

# Load the script, failing one test where it does not load
test maps-loads {sizing/maps.tcl loads without running} -body {
    uplevel #0 [list source $script]
    list [namespace exists ::maps] [info exists ::maps::folder]
} -result {1 1}

# Helpers

# Run a command and return its error, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run a command, returning its exit status and output
# Tcl adds a line of its own to the output of a command that exits with 1.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# Run the maps script, returning its exit status and output
proc run_maps {args} {
    variable script
    return [run [info nameofexecutable] $script {*}$args]
}

# Write a file into the test folder and return its path
proc sample {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a whole file
proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Picking

# Set two rows in both orders
variable rising {{name a ga_db 1.5} {name b ga_db 2.5}}
variable falling {{name b ga_db 2.5} {name a ga_db 1.5}}

test maps-pick-1.1 {the largest of two unequal values, in both orders} -body {
    list [dict get [maps::largest $rising ga_db] name] [dict get [maps::largest $falling ga_db] name]
} -result {b b}

test maps-pick-1.2 {the smallest of two unequal values, in both orders} -body {
    list [dict get [maps::smallest $rising ga_db] name] [dict get [maps::smallest $falling ga_db] name]
} -result {a a}

test maps-pick-1.3 {negative values pick the largest and smallest alike} -body {
    set rows {{name a k -3.0} {name b k -1.0} {name c k -2.0}}
    list [dict get [maps::largest $rows k] name] [dict get [maps::smallest $rows k] name]
} -result {b a}

test maps-pick-1.4 {a single row is both the largest and the smallest} -body {
    list [dict get [maps::largest {{name a nf_db 0.7}} nf_db] name] \
        [dict get [maps::smallest {{name a nf_db 0.7}} nf_db] name]
} -result {a a}

test maps-pick-2.1 {a tie for the largest goes to the earliest row} -body {
    set rows {{name a ga_db 1.0} {name b ga_db 3.0} {name c ga_db 3.0}}
    list [dict get [maps::largest $rows ga_db] name] \
        [dict get [maps::largest [lreverse $rows] ga_db] name]
} -result {b c}

test maps-pick-2.2 {a tie for the smallest goes to the earliest row} -body {
    set rows {{name a nf_db 0.5} {name b nf_db 0.5} {name c nf_db 0.9}}
    list [dict get [maps::smallest $rows nf_db] name] \
        [dict get [maps::smallest [lreverse $rows] nf_db] name]
} -result {a b}

test maps-pick-2.3 {values equal as numbers but not as words tie} -body {
    set rows {{name a ga_db 2} {name b ga_db 2.0}}
    dict get [maps::largest $rows ga_db] name
} -result a

test maps-pick-3.1 {an empty table fails} -body {
    refusal {maps::largest {} ga_db}
} -result {maps::largest: the table has no rows}

test maps-pick-3.2 {a value that is no number fails and names its row} -body {
    refusal {maps::smallest {{nf_db 0.5} {nf_db abc}} nf_db}
} -result {maps::smallest: row 2 has nf_db "abc", not a number}

test maps-pick-3.3 {a row without the column fails} -body {
    refusal {maps::largest {{ga_db 1.0} {nf_db 2.0}} ga_db}
} -result {maps::largest: row 2 has no column ga_db}

test maps-pick-3.4 {a row that is no dict fails} -body {
    refusal {maps::largest {{ga_db 1.0} {ga_db}} ga_db}
} -result {maps::largest: row 2 {ga_db} is not a list of column names and values}

test maps-pick-3.5 {NaN is no number} -body {
    refusal {maps::largest {{ga_db 1.0} {ga_db NaN}} ga_db}
} -result {maps::largest: row 2 has ga_db "NaN", not a number}

test maps-pick-3.6 {a garbled table file fails before a pick} -body {
    set file [sample garbled_stage.txt "fingers gm_id current ga_db nf_db k\n8 5 0.001 7.9 3.2\n"]
    refusal {maps::largest [method::read_table $file {} -as dicts] ga_db}
} -match glob -result {*garbled_stage.txt line 2: 5 fields where the header names 6}

test maps-pick-3.7 {an empty table file fails before a pick} -body {
    set file [sample empty_stage.txt "fingers gm_id current ga_db nf_db k\n"]
    refusal {maps::smallest [method::read_table $file {} -as dicts] nf_db}
} -match glob -result {*empty_stage.txt: no data rows}

test maps-find-1.1 {a missing gm/ID pair fails} -body {
    refusal {maps::find {{gm_id_cs 5 gm_id_cg 6}} gm_id_cs 5 gm_id_cg 7}
} -result {maps::find: no row with gm_id_cs 5 gm_id_cg 7}

# Grid

variable process [method::load_process $process_file]
variable gm_ids [lmap row [dict get $process table] {lindex $row 1}]
variable least [tcl::mathfunc::min {*}$gm_ids]
variable greatest [tcl::mathfunc::max {*}$gm_ids]

test maps-grid-1.1 {a grid from 5 to 6 in steps of 0.5} -body {
    maps::gm_id_values {gm_id_low 5.0 gm_id_high 6.0 gm_id_step 0.5} $process
} -result {5 5.5 6}

test maps-grid-1.2 {a grid on the ends of the process table runs} -body {
    set values [maps::gm_id_values [list gm_id_low $least gm_id_high $greatest \
        gm_id_step [expr {$greatest - $least}]] $process]
    expr {[lindex $values 0] == $least && [lindex $values end] == $greatest}
} -result 1

test maps-grid-1.3 {a grid just above the process table fails} -body {
    set high [expr {$greatest * 1.000001}]
    refusal {maps::gm_id_values [list gm_id_low 5.0 gm_id_high $high gm_id_step [expr {$high - 5.0}]] $process}
} -match glob -result {maps::gm_id_values: grid gm/ID 5.0 to * 1/V leaves the sky130 process table's range * to * 1/V}

test maps-grid-1.4 {a grid just below the process table fails} -body {
    set low [expr {$least * 0.999999}]
    refusal {maps::gm_id_values [list gm_id_low $low gm_id_high 10.0 gm_id_step [expr {10.0 - $low}]] $process}
} -match glob -result {maps::gm_id_values: grid gm/ID * to 10.0 1/V leaves the sky130 process table's range *}

test maps-grid-1.5 {a step that does not divide the range fails} -body {
    refusal {maps::gm_id_values {gm_id_low 5.0 gm_id_high 6.0 gm_id_step 0.3} $process}
} -result {maps::gm_id_values: grid gm/ID step 0.3 1/V does not divide 5.0 to 6.0 1/V}

test maps-grid-1.6 {a falling grid or a single value fails} -body {
    list [refusal {maps::gm_id_values {gm_id_low 6.0 gm_id_high 5.0 gm_id_step 0.5} $process}] \
        [refusal {maps::gm_id_values {gm_id_low 6.0 gm_id_high 6.0 gm_id_step 0.5} $process}]
} -result {{maps::gm_id_values: grid gm/ID runs from 6.0 to 5.0 1/V, not upward} {maps::gm_id_values: grid gm/ID runs from 6.0 to 6.0 1/V, not upward}}

test maps-grid-1.7 {a missing or garbled grid key fails} -body {
    list [refusal {maps::gm_id_values {gm_id_low 5.0 gm_id_step 0.5} $process}] \
        [refusal {maps::gm_id_values {gm_id_low 5.0 gm_id_high x gm_id_step 0.5} $process}]
} -result {{maps::gm_id_values: settings key grid/gm_id_high is missing} {maps::gm_id_values: settings key grid/gm_id_high is "x", not a positive number}}

test maps-grid-2.1 {finger counts of at least 1 pass} -body {
    maps::finger_counts {fingers {1 8}}
} -result {1 8}

test maps-grid-2.2 {a finger count of 0, a fraction or a repeat fails} -body {
    list [refusal {maps::finger_counts {fingers {0 8}}}] \
        [refusal {maps::finger_counts {fingers {8 8.5}}}] \
        [refusal {maps::finger_counts {fingers {8 16 8}}}] \
        [refusal {maps::finger_counts {fingers {}}}]
} -result {{maps::finger_counts: grid finger count "0" is not a whole number of at least 1} {maps::finger_counts: grid finger count "8.5" is not a whole number of at least 1} {maps::finger_counts: grid finger count 8 is listed twice} {maps::finger_counts: settings key grid/fingers holds no finger counts}}

test maps-settings-1.1 {L1 may be 0 but the frequency may not} -body {
    set settings {sky130 {frequency 0 l1 0}}
    list [maps::setting $settings {sky130 l1} zero] [refusal {maps::setting $settings {sky130 frequency}}]
} -result {0 {maps::setting: settings key sky130/frequency is "0", not a positive number}}

test maps-settings-1.2 {a missing settings file fails} -body {
    refusal {maps::load_settings [file join $folder absent_settings.tcl]}
} -match glob -result {maps::load_settings: *absent_settings.tcl: no such file}

# Runs that fail

test maps-run-1.1 {a wrong argument count fails with the usage} -body {
    run_maps sky130
} -result {1 {maps: usage: tclsh sizing/maps.tcl KIT PROCESS_CS PROCESS_CG OUTDIR ?SETTINGS?}}

test maps-run-1.2 {a kit that differs from the process fails} -body {
    run_maps nokit $process_file $process_file [file join $folder nokit]
} -match glob -result {1 {maps: *sky130/process.tcl is a process of sky130, not of nokit}}

test maps-run-1.3 {a grid outside the process table fails and writes no table} -body {
    set file [sample wide_settings.tcl [string map {12.0 30.0} [slurp $small_settings]]]
    set result [run_maps sky130 $process_file $process_file [file join $folder wide] $file]
    list {*}$result [file exists [file join $folder wide cs_stage.txt]]
} -match glob -result {1 {maps: maps::gm_id_values: grid gm/ID 8.0 to 30.0 1/V leaves the sky130 process table's range *} 0}

test maps-run-1.4 {a missing process file fails} -body {
    run_maps sky130 [file join $folder absent_process.tcl] $process_file [file join $folder absent]
} -match glob -result {1 {maps: method::load_process: *absent_process.tcl: no such file}}

test maps-run-1.5 {a missing gnuplot fails and names it} -body {
    set empty [file join $folder empty_path]
    file mkdir $empty
    run env PATH=$empty [info nameofexecutable] $script sky130 $process_file $process_file \
        [file join $folder no_gnuplot] $small_settings
} -result {1 {maps: gnuplot is not on the PATH; the PNG maps need it (Debian package gnuplot-nox)}}

# Put a stand-in gnuplot of a shell script on a PATH of its own
proc fake_gnuplot {name body} {
    variable folder
    set bin [file join $folder $name]
    file mkdir $bin
    set path [file join $bin gnuplot]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $bin
}

test maps-run-1.6 {a gnuplot that warns fails the run and shows the warning} -body {
    set bin [fake_gnuplot warning_bin {echo "warning: Skipping data file with no valid points"}]
    run env PATH=$bin [info nameofexecutable] $script sky130 $process_file $process_file \
        [file join $folder warning] $small_settings
} -match glob -result {1 {*maps: gnuplot on *maps.gp failed: warning: Skipping data file with no valid points}}

test maps-run-1.7 {a gnuplot that draws nothing fails the run} -body {
    set bin [fake_gnuplot silent_bin {exit 0}]
    run env PATH=$bin [info nameofexecutable] $script sky130 $process_file $process_file \
        [file join $folder silent] $small_settings
} -match glob -result {1 {*maps: gnuplot did not draw *gain_ga.png}}

test maps-run-1.8 {a settings file without the kit fails} -body {
    set file [sample ihp_only_settings.tcl [string map {sky130 ihp} [slurp $small_settings]]]
    run_maps sky130 $process_file $process_file [file join $folder ihp_only] $file
} -match glob -result {1 {maps: *ihp_only_settings.tcl has no settings for kit sky130}}

# A run on the small grid

variable outdir [file join $folder small]
variable run [run_maps sky130 $process_file $process_file $outdir $small_settings]

test maps-small-1.1 {the run passes and reports its progress} -body {
    lassign $run status output
    list $status [string match "*maps: sky130 cs stage 8 fingers done*" $output] \
        [string match "*maps: sky130 cg stage 16 fingers done*" $output] \
        [string match "*maps: sky130 plots done*" $output]
} -result {0 1 1 1}

test maps-small-1.2 {the run writes every table, report and picture} -body {
    lmap name {cs_stage.txt cg_stage.txt gain_map.txt noise_map.txt report.txt points.tcl
            gain_ga.png gain_nf.png gain_k.png noise_nf.png noise_ga.png noise_k.png} {
        expr {[file isfile [file join $outdir $name]] && [file size [file join $outdir $name]] > 0
            ? [continue] : $name}
    }
} -result {}

test maps-small-1.3 {the stage tables hold a row for each size and gm/ID} -body {
    lmap stage {cs cg} {
        set rows [method::read_table [file join $outdir ${stage}_stage.txt] {}]
        list [lindex [split [slurp [file join $outdir ${stage}_stage.txt]] \n] 0] \
            [lmap row $rows {lrange $row 0 1}]
    }
} -result [lrepeat 2 {{fingers gm_id current ga_db nf_db k} {{8 8} {8 10} {8 12} {16 8} {16 10} {16 12}}}]

test maps-small-1.4 {the maps hold three blocks of three rows} -body {
    lmap name {gain noise} {
        set text [slurp [file join $outdir ${name}_map.txt]]
        set blocks [regexp -all -inline {(?:[^\n]+\n)+} $text]
        list [lindex [split $text \n] 0] [llength $blocks] \
            [lmap block [lrange $blocks 1 end] {llength [split [string trim $block] \n]}] \
            [llength [split [string trim [lindex $blocks 0]] \n]]
    }
} -result [lrepeat 2 {{gm_id_cs gm_id_cg current_cs current_cg ga_db nf_db k} 3 {3 3} 4}]

variable points [maps::read_points [file join $outdir points.tcl]]

test maps-small-2.1 {the map's GA, NF and K match a direct chain of method calls} -body {
    set fingers_cs [dict get $points gain_p1 fingers_cs]
    set fingers_cg [dict get $points gain_p1 fingers_cg]
    set width [dict get $process finger_width]
    set length [dict get $process length]
    set m1 [method::device $process 10 $width $length $fingers_cs]
    set m2 [method::device $process 12 $width $length $fingers_cg]
    set cs [method::y_to_s [method::cs_y $m1 2.44e9 -l1 0.5e-9]]
    set cg [method::y_to_s [method::cg_y $m2 2.44e9]]
    set cascode [method::cascade $cs $cg]
    set expected [list [expr {10.0 * log10([method::available_gain $cascode])}] \
        [method::nf_db [method::friis [method::cs_noise_factor $m1 2.44e9 -l1 0.5e-9] \
            [method::available_gain $cs] [method::cg_noise_factor $m2 2.44e9]]] \
        [method::stern_k $cascode]]
    set row [maps::find [method::read_table [file join $outdir gain_map.txt] {} -as dicts] \
        gm_id_cs 10 gm_id_cg 12]
    set errors {}
    foreach column {ga_db nf_db k} value $expected {
        if {abs([dict get $row $column] - $value) > 1e-5 * max(1.0, abs($value))} {
            lappend errors $column [dict get $row $column] $value
        }
    }
    set errors
} -result {}

test maps-small-2.2 {the stage table's GA matches a direct chain of method calls} -body {
    set device [method::device $process 8 [dict get $process finger_width] [dict get $process length] 16]
    set expected [expr {10.0 * log10([method::available_gain [method::y_to_s [method::cg_y $device 2.44e9]]])}]
    set row [maps::find [method::read_table [file join $outdir cg_stage.txt] {} -as dicts] fingers 16 gm_id 8]
    expr {abs([dict get $row ga_db] - $expected) < 1e-5}
} -result 1

test maps-small-2.3 {the stage optima are the table's largest GA and smallest NF} -body {
    set found {}
    foreach stage {cs cg} {
        set rows [method::read_table [file join $outdir ${stage}_stage.txt] {} -as dicts]
        set gains [lmap row $rows {dict get $row ga_db}]
        set noises [lmap row $rows {dict get $row nf_db}]
        lappend found [expr {[dict get $points ${stage}_max_gain ga_db] == [tcl::mathfunc::max {*}$gains]}] \
            [expr {[dict get $points ${stage}_min_noise nf_db] == [tcl::mathfunc::min {*}$noises]}]
    }
    set found
} -result {1 1 1 1}

test maps-small-2.4 {P2 is the map's extreme at the stage optima sizes} -body {
    set gain_rows [method::read_table [file join $outdir gain_map.txt] {} -as dicts]
    set noise_rows [method::read_table [file join $outdir noise_map.txt] {} -as dicts]
    list [expr {[dict get $points gain_p2 ga_db] == [tcl::mathfunc::max {*}[lmap row $gain_rows {dict get $row ga_db}]]}] \
        [expr {[dict get $points noise_p2 nf_db] == [tcl::mathfunc::min {*}[lmap row $noise_rows {dict get $row nf_db}]]}] \
        [expr {[dict get $points gain_p2 fingers_cs] == [dict get $points cs_max_gain fingers]}] \
        [expr {[dict get $points gain_p2 fingers_cg] == [dict get $points cg_max_gain fingers]}] \
        [expr {[dict get $points noise_p2 fingers_cs] == [dict get $points cs_min_noise fingers]}] \
        [expr {[dict get $points noise_p2 fingers_cg] == [dict get $points cg_min_noise fingers]}]
} -result {1 1 1 1 1 1}

test maps-small-2.5 {P1 pairs equal the stage optima pairs} -body {
    expr {[dict get $points gain_p1 gm_id_cs] == [dict get $points cs_max_gain gm_id]
        && [dict get $points gain_p1 gm_id_cg] == [dict get $points cg_max_gain gm_id]
        && [dict get $points noise_p1 gm_id_cs] == [dict get $points cs_min_noise gm_id]
        && [dict get $points noise_p1 gm_id_cg] == [dict get $points cg_min_noise gm_id]}
} -result 1

test maps-small-2.6 {the report names both designs' P1 and P2} -body {
    set text [slurp [file join $outdir report.txt]]
    lmap line {"gain design P1 gm/ID" "gain design P2 gm/ID" "noise design P1 gm/ID" "noise design P2 gm/ID"
            "cs stage max gain" "cg stage min noise"} {
        string match "*maps: $line *" $text
    }
} -result {1 1 1 1 1 1}

test maps-small-2.7 {a points file without a design point fails} -body {
    set file [sample short_points.tcl "dict set points cs_max_gain {fingers 8}\n"]
    refusal {maps::read_points $file}
} -match glob -result {maps::read_points: *short_points.tcl: key cg_max_gain is missing}

}

tcltest::cleanupTests
