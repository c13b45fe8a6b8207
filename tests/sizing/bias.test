# Tests of the bias sweep and the resistor fit

package require tcltest

# Keep the helpers and values in their own namespace, as all.tcl sources
# every test file into one interpreter
namespace eval bias_test {
namespace import ::tcltest::*

variable root [file normalize [file join [file dirname [info script]] .. ..]]
variable folder [file join $root build tests sizing bias]
file delete -force $folder
file mkdir $folder

# Declare the test variables here
# Unqualified names in namespace eval write a global of the same name when
# one exists, and all.tcl keeps globals such as file and name.
variable run verdict summary failures rows values status output path text
variable table fits lines channel line resistors first second deck kind slope ends length
variable results rows_a rows_b

# Load the scripts without running them
test bias-loads {sizing/bias.tcl and sizing/resistors.tcl load without running} -body {
    namespace eval :: [list source [file join $root sizing bias.tcl]]
    namespace eval :: [list source [file join $root sizing resistors.tcl]]
    list [namespace exists ::bias] [namespace exists ::resistors]
} -result {1 1}

# Helpers

# Figures of a sound corner
proc sound {} {
    return {
        supply 1.2 temperature 27 idd 3.0e-3 m1_current 2.8e-3 reference_current 1.2e-4
        divider_current 4.0e-5 vload 1.1 m1_gate 0.56 node 0.38 m2_gate 0.99
        m1_margin 0.19 m2_margin 0.55
    }
}

# Write a result file of one corner, with changed, added and dropped lines
proc corner_file {path corner changes {extra {}} {end 1} {drop {}}} {
    set values [dict remove [dict merge [sound] $changes] {*}$drop]
    set channel [open $path w]
    puts $channel "corner $corner"
    dict for {name value} $values {
        puts $channel "$name $value"
    }
    foreach line $extra {
        puts $channel $line
    }
    if {$end} {
        puts $channel "end $corner"
    }
    close $channel
}

# Write mismatch samples whose mean plus three sigma is a given limit
# Half the samples sit above the mean and half below, so the sample sigma is
# the offset times sqrt(n / (n - 1)).
proc mismatch_file {path mean limit {count 30} {extra {}}} {
    set offset [expr {($limit - $mean) / (3.0 * sqrt($count / ($count - 1.0)))}]
    set channel [open $path w]
    puts $channel "corner ff_hot_high samples $count seed 1001"
    for {set sample 0} {$sample < $count} {incr sample} {
        set sign [expr {$sample % 2 ? -1.0 : 1.0}]
        puts $channel "sample $sample seed [expr {1001 + $sample}] idd [expr {$mean + $sign * $offset}]"
    }
    foreach line $extra {
        puts $channel $line
    }
    puts $channel "end mismatch"
    close $channel
}

# Write a whole run folder
# changes maps a corner to its changed figures; a corner in skip gets no file.
proc run_folder {name {changes {}} {skip {}} {mean 4.0e-3} {limit 4.5e-3}} {
    variable folder
    set path [file join $folder $name]
    file delete -force $path
    file mkdir $path
    foreach corner [dict keys $::bias::corners] {
        if {$corner in $skip} {
            continue
        }
        set change [expr {[dict exists $changes $corner] ? [dict get $changes $corner] : {}}]
        if {![dict exists $change idd]} {
            dict set change idd [dict get {
                tt 3.0e-3 ss 2.1e-3 ff 4.0e-3 ss_cold_low 1.9e-3 ff_hot_low 3.1e-3 ff_hot_high 4.4e-3
                ss_low_passives 2.4e-3 ff_high_passives 3.5e-3 sf 2.9e-3 fs 3.1e-3
            } $corner]
        }
        corner_file [file join $path $corner.txt] $corner $change
    }
    if {"mismatch" ni $skip} {
        mismatch_file [file join $path mismatch.txt] $mean $limit
    }
    return $path
}

# Judge a run folder
proc judge {kit path} {
    return [::bias::check $kit [::bias::collect $path]]
}

# Failures of a run folder
proc failures {kit path} {
    return [dict get [judge $kit $path] failures]
}

# Write a text file and return its path
proc sample {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Parsing

test bias-1.1 {a sound run folder passes on both kits} -body {
    set path [run_folder sound]
    list [failures sky130 $path] [failures ihp $path] [dict get [judge ihp $path] summary status]
} -result {{} {} pass}

test bias-1.2 {a corner's figures are read as numbers} -body {
    set path [run_folder read]
    set values [::bias::read_corner [file join $path ss.txt] ss]
    list [dict get $values idd] [dict size $values]
} -result {2.1e-3 12}

test bias-1.3 {ngspice's upper-case exponent is read} -body {
    set path [run_folder exponent {tt {divider_current 4.36046E-05}}]
    dict get [::bias::read_corner [file join $path tt.txt] tt] divider_current
} -result 4.36046E-05

test bias-1.4 {a garbled line fails and names the corner and the line} -body {
    set path [run_folder garbled]
    corner_file [file join $path ff.txt] ff {} {{idd}}
    failures sky130 $path
} -match glob -result {{corner ff: * line 14 is garbled: idd}}

test bias-1.5 {a figure that is not a number fails} -body {
    set path [run_folder word]
    corner_file [file join $path ss.txt] ss {m1_margin nan}
    failures ihp $path
} -match glob -result {{corner ss: * has m1_margin "nan", not a number}}

test bias-1.6 {a missing figure fails} -body {
    set path [run_folder short]
    corner_file [file join $path sf.txt] sf {} {} 1 node
    failures sky130 $path
} -match glob -result {{corner sf: * gives no node}}

test bias-1.7 {a run cut off before its end line fails} -body {
    set path [run_folder cut]
    corner_file [file join $path fs.txt] fs {} {} 0
    failures sky130 $path
} -match glob -result {{corner fs: * stops before its end line}}

test bias-1.8 {a missing corner fails and names the corner} -body {
    set path [run_folder missing {} {ss_cold_low}]
    failures ihp $path
} -match glob -result {{corner ss_cold_low: result * is missing}}

test bias-1.9 {a missing tt corner fails and leaves no ratio} -body {
    set path [run_folder no_tt {} {tt}]
    set verdict [judge sky130 $path]
    list [llength [dict get $verdict failures]] [dict exists $verdict summary ss_ratio]
} -result {1 0}

test bias-1.10 {a result that names another corner fails} -body {
    set path [run_folder swapped]
    corner_file [file join $path ff.txt] ss {}
    failures sky130 $path
} -match glob -result {{corner ff: * names corner ss}}

test bias-1.11 {a figure given twice fails} -body {
    set path [run_folder twice]
    corner_file [file join $path tt.txt] tt {} {{idd 3.0e-3}}
    failures sky130 $path
} -match glob -result {{corner tt: * gives idd a second time}}

test bias-1.12 {missing mismatch samples fail} -body {
    set path [run_folder no_mismatch {} {mismatch}]
    failures sky130 $path
} -match glob -result {{mismatch: result * is missing}}

test bias-1.13 {a mismatch run with a sample short fails} -body {
    set path [run_folder few]
    mismatch_file [file join $path mismatch.txt] 4.0e-3 4.5e-3 29
    failures sky130 $path
} -match glob -result {{mismatch: * holds 29 samples, not 30}}

test bias-1.14 {a garbled mismatch line fails} -body {
    set path [run_folder garbled_mismatch]
    mismatch_file [file join $path mismatch.txt] 4.0e-3 4.5e-3 30 {{sample 30 seed 1031 idd}}
    failures sky130 $path
} -match glob -result {{mismatch: * line 32 is garbled: sample 30 seed 1031 idd}}

test bias-1.15 {mean and sample sigma of known values} -body {
    set values [::bias::statistics {1.0 2.0 3.0 4.0}]
    lmap key {mean sigma limit} {format %.6f [dict get $values $key]}
} -result {2.500000 1.290994 6.372983}

test bias-1.16 {a corner without a result fails in the check itself} -body {
    set results [::bias::collect [run_folder unreported]]
    dict unset results rows fs
    dict get [::bias::check sky130 $results] failures
} -result {{corner fs: no result}}

# Limits

test bias-2.1 {idd of 5.001 mA at a corner fails and names the corner and value} -body {
    failures sky130 [run_folder idd_over {ff_high_passives {idd 5.001e-3}}]
} -result {{corner ff_high_passives: idd 5.0010 mA over 5.0000 mA}}

test bias-2.2 {idd of 4.999 mA at a corner passes} -body {
    failures sky130 [run_folder idd_under {ff_high_passives {idd 4.999e-3}}]
} -result {}

test bias-2.3 {an M1 margin of 49.9 mV fails} -body {
    failures ihp [run_folder m1_under {ss_cold_low {m1_margin 0.0499}}]
} -result {{corner ss_cold_low: M1 VDS - VDSAT 49.9 mV under 50.0 mV}}

test bias-2.4 {an M1 margin of 50.1 mV passes} -body {
    failures ihp [run_folder m1_over {ss_cold_low {m1_margin 0.0501}}]
} -result {}

test bias-2.5 {an M2 margin of 49.9 mV fails} -body {
    failures sky130 [run_folder m2_under {ff_hot_low {m2_margin 0.0499}}]
} -result {{corner ff_hot_low: M2 VDS - VDSAT 49.9 mV under 50.0 mV}}

test bias-2.6 {an M2 margin of 50.1 mV passes} -body {
    failures sky130 [run_folder m2_over {ff_hot_low {m2_margin 0.0501}}]
} -result {}

test bias-2.7 {vload of 0.999 V at ss fails on SG13G2} -body {
    failures ihp [run_folder vload_ss_under {ss {vload 0.999}}]
} -result {{corner ss: vload 0.9990 V under 1.0000 V}}

test bias-2.8 {vload of 1.001 V at ss passes on SG13G2} -body {
    failures ihp [run_folder vload_ss_over {ss {vload 1.001}}]
} -result {}

test bias-2.9 {vload of 0.999 V at ss_cold_low fails on SG13G2} -body {
    failures ihp [run_folder vload_cold_under {ss_cold_low {vload 0.999}}]
} -result {{corner ss_cold_low: vload 0.9990 V under 1.0000 V}}

test bias-2.10 {vload of 1.001 V at ss_cold_low passes on SG13G2} -body {
    failures ihp [run_folder vload_cold_over {ss_cold_low {vload 1.001}}]
} -result {}

test bias-2.11 {vload of 0.999 V at ss is no finding on SKY130} -body {
    failures sky130 [run_folder vload_sky130 {ss {vload 0.999}}]
} -result {}

test bias-2.12 {mismatch mean + 3 sigma of 5.001 mA fails} -body {
    failures sky130 [run_folder mismatch_over {} {} 4.4e-3 5.001e-3]
} -result {{mismatch at ff_hot_high: idd mean + 3 sigma 5.0010 mA over 5.0000 mA}}

test bias-2.13 {mismatch mean + 3 sigma of 4.999 mA passes} -body {
    set verdict [judge sky130 [run_folder mismatch_under {} {} 4.4e-3 4.999e-3]]
    list [dict get $verdict failures] [format %.4e [dict get $verdict summary mc_limit]]
} -result {{} 4.9990e-03}

# Worst and least picks

test bias-3.1 {the greatest idd is picked, ff_hot_high above ff} -body {
    set summary [dict get [judge sky130 [run_folder worst_a {ff {idd 4.1e-3} ff_hot_high {idd 4.2e-3}}]] summary]
    list [dict get $summary worst_corner] [dict get $summary worst_idd]
} -result {ff_hot_high 4.2e-3}

test bias-3.2 {the greatest idd is picked, ff above ff_hot_high} -body {
    set summary [dict get [judge sky130 [run_folder worst_b {ff {idd 4.2e-3} ff_hot_high {idd 4.1e-3}}]] summary]
    list [dict get $summary worst_corner] [dict get $summary worst_idd]
} -result {ff 4.2e-3}

test bias-3.3 {the least M1 margin is picked in both orders} -body {
    set first [dict get [judge ihp [run_folder least_a {ss {m1_margin 0.11} ss_cold_low {m1_margin 0.12}}]] summary]
    set second [dict get [judge ihp [run_folder least_b {ss {m1_margin 0.12} ss_cold_low {m1_margin 0.11}}]] summary]
    list [dict get $first m1_margin_corner] [dict get $second m1_margin_corner]
} -result {ss ss_cold_low}

test bias-3.4 {the least M2 margin is picked in both orders} -body {
    set first [dict get [judge ihp [run_folder least_c {tt {m2_margin 0.31} fs {m2_margin 0.32}}]] summary]
    set second [dict get [judge ihp [run_folder least_d {tt {m2_margin 0.32} fs {m2_margin 0.31}}]] summary]
    list [dict get $first m2_margin_corner] [dict get $second m2_margin_corner]
} -result {tt fs}

test bias-3.5 {the least vload of the slow corners is picked in both orders} -body {
    set first [dict get [judge ihp [run_folder vload_a {ss {vload 1.01} ss_cold_low {vload 1.02}}]] summary]
    set second [dict get [judge ihp [run_folder vload_b {ss {vload 1.02} ss_cold_low {vload 1.01}}]] summary]
    list [dict get $first vload_corner] [dict get $second vload_corner]
} -result {ss ss_cold_low}

test bias-3.6 {the pick of a greatest or least value does not depend on order} -body {
    set rows_a {one {idd 1.0} two {idd 2.0}}
    set rows_b {two {idd 2.0} one {idd 1.0}}
    list [::bias::extreme $rows_a idd greatest] [::bias::extreme $rows_b idd greatest] \
        [::bias::extreme $rows_a idd least] [::bias::extreme $rows_b idd least]
} -result {{two 2.0} {two 2.0} {one 1.0} {one 1.0}}

# The ss ratio

test bias-4.1 {an ss ratio of 0.64, under the 0.65 of the chosen point, fails} -body {
    set verdict [judge sky130 [run_folder ratio_low {ss {idd 1.92e-3}}]]
    list [format %.2f [dict get $verdict summary ss_ratio]] [dict get $verdict failures]
} -result {0.64 {{corner ss: idd is 0.640 of tt, under the 0.65 at which the chosen point meets its targets}}}

test bias-4.2 {an ss ratio of 0.66 passes} -body {
    set verdict [judge sky130 [run_folder ratio_high {ss {idd 1.98e-3}}]]
    list [format %.2f [dict get $verdict summary ss_ratio]] [dict get $verdict failures]
} -result {0.66 {}}

# Reports

test bias-5.1 {the summary is a dict with the figures that the chooser reads} -body {
    set path [run_folder report]
    set verdict [judge ihp $path]
    ::bias::write_summary [file join $path summary.tcl] ihp trial.tcl $verdict
    set text {}
    foreach line [split [::tcltest::viewFile [file join $path summary.tcl]] \n] {
        if {![string match #* $line]} {
            append text $line \n
        }
    }
    set missing {}
    foreach key {tt_idd worst_corner worst_idd ss_ratio mc_mean mc_sigma mc_limit
            m1_margin_least m1_margin_corner m2_margin_least m2_margin_corner vload_least status} {
        if {![dict exists $text $key]} {
            lappend missing $key
        }
    }
    list $missing [dict get $text status] [dict get $text worst_corner]
} -result {{} pass ff_hot_high}

test bias-5.2 {the table holds a row for each corner with every column} -body {
    set path [run_folder table]
    ::bias::write_table [file join $path bias.txt] sky130 trial.tcl [judge sky130 $path]
    set rows {}
    foreach line [split [::tcltest::viewFile [file join $path bias.txt]] \n] {
        if {![string match #* $line] && ![string match corner* $line]} {
            lappend rows [llength $line]
        }
    }
    lsort -unique $rows
} -result 14

# Decks

test bias-6.1 {the SKY130 deck composes a corner from the kit's parameter files} -body {
    set text [::bias::library sky130 ss high]
    list [regexp {parameters_fet_ss\.spice} $text] [regexp {parameters_res_high\.spice} $text] \
        [regexp {parameters_cap_high\.spice} $text] [regexp {MC_MM_SWITCH=0} $text]
} -result {1 1 1 1}

test bias-6.2 {the SG13G2 mismatch deck takes the mismatch sections, low resistance as bcs} -body {
    ::bias::library ihp ff low 1
} -match glob -result {*mos_ff_mismatch*res_bcs_mismatch*cap_bcs_mismatch}

test bias-6.3 {a SKY130 transistor carries its finger count in mult and m} -body {
    ::bias::transistor sky130 m1 node gate1 src {model sky130_fd_pr__nfet_01v8 finger_width 4e-06 length 1.5e-07 fingers 48}
} -result {xm1 node gate1 src 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=48 m=48}

test bias-6.5 {a SKY130 res_xhigh_po is written as the linear copy, a res_high_po as the kit's} -body {
    list [::bias::resistor sky130 r2 a b {model sky130_fd_pr__res_xhigh_po width 0.35e-6 length 5e-6 ohms 40000}] \
        [::bias::resistor sky130 r1 a b {model sky130_fd_pr__res_high_po width 0.69e-6 length 9e-6 ohms 4900}]
} -result {{xr2 a b 0 lew_res_xhigh_po w=0.35 l=5} {xr1 a b 0 sky130_fd_pr__res_high_po w=0.69 l=9}}

test bias-6.6 {the SKY130 deck loads the linear copy after the kit's capacitors} -body {
    set text [::bias::library sky130 ff low]
    list [regexp {models_capacitors\.spice\n\.include \S+/models/res_linear_sky130\.spice$} $text] \
        [file isfile [lindex [split $text] end]]
} -result {1 1}

test bias-6.4 {a resistor of another kit is refused} -body {
    ::bias::resistor ihp r1 a b {model sky130_fd_pr__res_xhigh_po width 1.41e-6 length 5e-6 ohms 7000}
} -returnCodes error -result {bias: resistor r1 model sky130_fd_pr__res_xhigh_po is not a resistor of kit ihp}

# Runs

test bias-7.1 {an unknown kit stops the sweep with its name} -body {
    set status [catch {exec tclsh [file join $root sizing bias.tcl] nokit \
        [file join $root tests cases sizing lna_sky130_trial.tcl] [file join $folder nokit] 2>@1} output]
    list $status [string match "*kit nokit*" $output]
} -result {1 1}

test bias-7.2 {a missing sizing file stops the sweep with its name} -body {
    set status [catch {exec tclsh [file join $root sizing bias.tcl] ihp \
        [file join $folder absent.tcl] [file join $folder absent] 2>@1} output]
    list $status [string match "*absent.tcl*" $output]
} -result {1 1}

test bias-7.3 {a failed ngspice run is recorded as failed} -body {
    set path [file join $folder failed_run]
    file mkdir $path
    set deck [sample [file join failed_run tt.sp] "broken deck\nx1 a 0 nosuchdevice\n.end\n"]
    set run [::bias::run_decks $path sky130 [list $deck]]
    string match "ngspice failed*" [dict get $run tt status]
} -result 1

test bias-7.4 {the SG13G2 trial passes every corner and the mismatch limit} -body {
    set path [file join $folder ihp]
    set status [catch {exec tclsh [file join $root sizing bias.tcl] ihp \
        [file join $root tests cases sizing lna_ihp_trial.tcl] $path 2>@1} output]
    set rows 0
    foreach line [split [::tcltest::viewFile [file join $path bias.txt]] \n] {
        if {![string match #* $line] && ![string match corner* $line]} {
            incr rows
        }
    }
    list $status $rows [string match "*ihp passes*" $output]
} -result {0 10 1}

test bias-7.5 {the SKY130 trial's divider leaves M1 without its margin at ss} -body {
    set path [file join $folder sky130]
    set status [catch {exec tclsh [file join $root sizing bias.tcl] sky130 \
        [file join $root tests cases sizing lna_sky130_trial.tcl] $path 2>@1} output]
    list $status [string match "*FAIL corner ss: M1 VDS - VDSAT*" $output]
} -result {1 1}

test bias-7.6 {the mismatch samples repeat from run to run} -body {
    set path [file join $folder ihp]
    set first [::tcltest::viewFile [file join $path mismatch.txt]]
    catch {exec tclsh [file join $root sizing bias.tcl] ihp \
        [file join $root tests cases sizing lna_ihp_trial.tcl] $path 2>@1}
    set second [::tcltest::viewFile [file join $path mismatch.txt]]
    set values {}
    foreach line [split $first \n] {
        if {[lindex $line 0] eq "sample"} {
            lappend values [lindex $line end]
        }
    }
    list [expr {$first eq $second}] [llength $values] [llength [lsort -unique $values]]
} -result {1 30 30}

# Resistor fit

test bias-8.1 {the fit gives back the line of a straight table} -body {
    set lines [list "kind model width length ohms"]
    foreach kind {bias supply load} slope {1.5e9 1.0e7 3.5e8} ends {50.0 0.0 30.0} {
        foreach length {1e-6 4e-6 16e-6} {
            lappend lines "$kind model_$kind 1e-6 $length [expr {$ends + $slope * $length}]"
        }
    }
    set table [sample resistors.txt [join $lines \n]]
    set fits [::resistors::fit [::resistors::read_table $table]]
    list [format %.4g [dict get $fits bias ohms_per_metre]] [format %.3f [dict get $fits bias ends]] \
        [format %.3f [dict get $fits supply ends]]
} -result {1.5e+09 50.000 0.000}

test bias-8.2 {the generated file reads back with the chooser's fields} -body {
    set path [file join $folder resistors.tcl]
    ::resistors::write ihp [::resistors::fit [::resistors::read_table [file join $folder resistors.txt]]] $path
    set resistors {}
    source $path
    list [lsort [dict keys $resistors]] [dict get $resistors load end_ohms] [dict get $resistors bias length_min]
} -result {{bias load supply} 30.000 5e-07}

test bias-8.3 {a table off the straight line fails and names the kind} -body {
    set table [sample bent.txt "kind model width length ohms\nbias m 1e-6 1e-6 1050\nbias m 1e-6 2e-6 2100\nbias m 1e-6 4e-6 4000\n"]
    ::resistors::fit [::resistors::read_table $table]
} -returnCodes error -match glob -result {resistors: kind bias at length *off the fitted line*}

test bias-8.4 {a kind with one length fails} -body {
    set table [sample single.txt "kind model width length ohms\nbias m 1e-6 1e-6 1050\nbias m 1e-6 1e-6 1050\n"]
    ::resistors::fit [::resistors::read_table $table]
} -returnCodes error -result {resistors: kind bias has 1 distinct length, the fit needs 2 or more}

test bias-8.5 {a garbled row fails and names its line} -body {
    set table [sample garbled_resistors.txt "# table\nkind model width length ohms\nbias m 1e-6 1e-6\n"]
    ::resistors::read_table $table
} -returnCodes error -match glob -result {resistors: * line 3 does not hold 5 fields: bias m 1e-6 1e-6}

test bias-8.6 {a table without the load kind fails} -body {
    set table [sample no_load.txt "kind model width length ohms\nbias m 1e-6 1e-6 1000\nbias m 1e-6 2e-6 2000\nsupply m 1e-6 1e-6 10\nsupply m 1e-6 2e-6 20\n"]
    ::resistors::write ihp [::resistors::fit [::resistors::read_table $table]] [file join $folder no_load.tcl]
} -returnCodes error -result {resistors: the table holds no kind load}

test bias-8.9 {a SKY130 table without the gate kind of R2 fails} -body {
    set rows "kind model width length ohms\n"
    foreach kind {bias reference supply load} {
        append rows "$kind m 1e-6 1e-6 1000\n$kind m 1e-6 2e-6 2000\n"
    }
    set table [sample no_gate.txt $rows]
    ::resistors::write sky130 [::resistors::fit [::resistors::read_table $table]] [file join $folder no_gate.tcl]
} -returnCodes error -result {resistors: the table holds no kind gate}

test bias-8.10 {a SKY130 table with every kind writes them in order} -body {
    set rows "kind model width length ohms\n"
    foreach kind {load gate supply reference bias} {
        append rows "$kind m 1e-6 1e-6 1000\n$kind m 1e-6 2e-6 2000\n"
    }
    set table [sample every_kind.txt $rows]
    set path [file join $folder every_kind.tcl]
    ::resistors::write sky130 [::resistors::fit [::resistors::read_table $table]] $path
    regexp -all -inline {dict set resistors (\w+)} [::tcltest::viewFile $path]
} -result {{dict set resistors bias} bias {dict set resistors reference} reference {dict set resistors gate} gate {dict set resistors supply} supply {dict set resistors load} load}

test bias-8.7 {an unknown kit stops the fit with its name} -body {
    set status [catch {exec tclsh [file join $root sizing resistors.tcl] nokit \
        [file join $folder resistors.txt] [file join $folder nokit.tcl] 2>@1} output]
    list $status [string match "*kit nokit*" $output] [file exists [file join $folder nokit.tcl]]
} -result {1 1 0}

test bias-8.8 {a missing table stops the fit with its name} -body {
    set status [catch {exec tclsh [file join $root sizing resistors.tcl] sky130 \
        [file join $folder absent.txt] [file join $folder absent_resistors.tcl] 2>@1} output]
    list $status [string match "*absent.txt*" $output] [file exists [file join $folder absent_resistors.tcl]]
} -result {1 1 0}

}

tcltest::cleanupTests
