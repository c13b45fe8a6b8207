# Tests of the sizing agreement check

package require tcltest

# Keep the helpers and values in their own namespace, as all.tcl sources
# every test file into one interpreter
namespace eval agreement_test {
namespace import ::tcltest::*

variable root [file normalize [file join [file dirname [info script]] .. ..]]
variable folder [file join $root build tests sizing agreement]
file delete -force $folder
file mkdir $folder

# Declare the test variables here
# Unqualified names in namespace eval write a global of the same name when
# one exists, and all.tcl keeps globals such as file and name.
variable case name error_db error_deg status count
variable rows row result point text log listed path sizing without deck
variable process prediction simulated matrix

# Load the check, failing one test where it does not load
# The check and the libraries it sources name their namespaces relative to
# the global one, so they are sourced there.
test agreement-loads {sizing/agreement.tcl loads without running} -body {
    namespace eval :: [list source [file join $root sizing agreement.tcl]]
    namespace exists ::agreement
} -result 1

# Helpers

# Write a test file and return its path
proc sample {name text} {
    variable folder
    set path [file join $folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Make a complex number from dB and degrees
proc polar {db degrees} {
    set magnitude [expr {10.0 ** ($db / 20.0)}]
    set radians [expr {$degrees * acos(-1.0) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# Judge one cs s21 entry off a simulated 0.5 at 30 degrees
# Returns the status and the failure count.
proc verdict {error_db error_deg {listed {}}} {
    set simulated [polar -6.0 30.0]
    set predicted [polar [expr {-6.0 + $error_db}] [expr {30.0 + $error_deg}]]
    set row [agreement::compare cs s21 $predicted $simulated]
    set result [agreement::judge sky130 [list $row] $listed]
    return [list [dict get [lindex [dict get $result rows] 0] status] \
        [llength [dict get $result failures]]]
}

# Give the error a call raises, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Make a row with given errors
proc row {matrix entry error_db error_deg} {
    return [dict create matrix $matrix entry $entry error_db $error_db error_deg $error_deg]
}

# Give a Touchstone file of one matrix at 2.44 GHz
proc touchstone_text {matrix} {
    set values [lmap entry [lmap index {0 2 1 3} {lindex $matrix $index}] {join $entry " "}]
    return "# HZ S RI R 50\n2.44e9 [join $values { }]\n"
}

# Write the three result files of a run into a folder
proc results {name {skip ""} {garble ""}} {
    variable folder
    set matrix {{0.9 -0.4} {0.01 0.05} {-2.2 0.9} {0.8 -0.1}}
    foreach file {cs cg cascode} {
        if {$file eq $skip} {
            continue
        }
        set text [touchstone_text $matrix]
        if {$file eq $garble} {
            set text [string map {-2.2 -2.2x} $text]
        }
        sample $name/$file.s2p $text
    }
    return [file join $folder $name]
}

# Give the operating point lines of a log
proc log_text {} {
    return "No. of Data Rows : 1\nm1_gate = 7.830000e-01\nm1_source = 9.812870e-13\nnode = 4.227521e-01\ndrain = 1.710000e+00\nm2_gate = 1.250000e+00\nm1_current = 1.962468e-03\ncs_current = 1.962468e-03\ncg_current = 1.962468e-03\n"
}

# Limits

foreach case {
    {magnitude-above-high +1.001 0 MISS 1}
    {magnitude-above-low -1.001 0 MISS 1}
    {phase-above-high 0 +10.001 MISS 1}
    {phase-above-low 0 -10.001 MISS 1}
    {magnitude-below-high +0.999 0 ok 0}
    {magnitude-below-low -0.999 0 ok 0}
    {phase-below-high 0 +9.999 ok 0}
    {phase-below-low 0 -9.999 ok 0}
} {
    lassign $case name error_db error_deg status count
    test limit-$name "an error of $error_db dB and $error_deg degrees is $status" -body {
        verdict $error_db $error_deg
    } -result [list $status $count]
}

test limit-exact {an error of exactly a limit passes} -body {
    list [agreement::within 1.0 10.0] [agreement::within -1.0 -10.0] [agreement::within 1.0 -10.0000001]
} -result {1 1 0}

test limit-both {a miss in magnitude alone fails with the errors named} -body {
    set rows [list [row cascode s21 2.383 -1.08]]
    dict get [agreement::judge sky130 $rows {}] failures
} -result {{sky130 cascode s21 misses 1 dB or 10 degrees (magnitude error +2.383 dB, phase error -1.08 degrees)}}

test limit-sign {the errors are predicted less simulated} -body {
    set row [agreement::compare cg s11 [polar -11.0 -171.0] [polar -15.0 -166.0]]
    list [format %.6f [dict get $row error_db]] [format %.6f [dict get $row error_deg]]
} -result {4.000000 -5.000000}

# Phase wrap

test wrap-across-180 {179 against -179 degrees is 2 degrees} -body {
    set row [agreement::compare cs s11 [polar 0.0 179.0] [polar 0.0 -179.0]]
    format %.6f [dict get $row error_deg]
} -result -2.000000

test wrap-across-180-reverse {-179 against 179 degrees is 2 degrees the other way} -body {
    set row [agreement::compare cs s11 [polar 0.0 -179.0] [polar 0.0 179.0]]
    format %.6f [dict get $row error_deg]
} -result 2.000000

test wrap-passes {a 2 degree error across 180 degrees passes} -body {
    set row [agreement::compare cs s11 [polar 0.0 179.0] [polar 0.0 -179.0]]
    dict get [lindex [dict get [agreement::judge sky130 [list $row] {}] rows] 0] status
} -result ok

test wrap-values {angles wrap into -180 to 180 degrees} -body {
    lmap angle {358 -358 540 -190 90} {agreement::wrap $angle}
} -result {-2.0 2.0 -180.0 170.0 90.0}

# Simulation results

test results-read {three result files give three matrices} -body {
    set simulated [agreement::read_simulated [results complete] 2.44e9]
    list [dict keys $simulated] [dict get $simulated cascode]
} -result {{cs cg cascode} {{0.9 -0.4} {0.01 0.05} {-2.2 0.9} {0.8 -0.1}}}

test results-missing {a missing result file fails} -body {
    refusal {agreement::read_simulated [results missing cascode] 2.44e9}
} -match glob -result {agreement: the simulation wrote no */missing/cascode.s2p}

test results-garbled {a garbled result line fails} -body {
    refusal {agreement::read_simulated [results garbled "" cg] 2.44e9}
} -match glob -result {touchstone: */garbled/cg.s2p line 2: "-2.2x" is not a number}

test results-frequency {a result without the sizing frequency fails} -body {
    refusal {agreement::read_simulated [results complete] 2.4e9}
} -match glob -result {touchstone: no point at 2.4e9 Hz*}

test operating-point-read {the operating point lines read as numbers} -body {
    set point [agreement::read_operating_point [sample op/complete.log [log_text]] $agreement::operating_names]
    list [dict get $point node] [dict get $point m1_current]
} -result {0.4227521 0.001962468}

test operating-point-missing {a missing operating point line fails} -body {
    set text [regsub -line {^node = .*$} [log_text] {}]
    refusal {agreement::read_operating_point [sample op/missing.log $text] $agreement::operating_names}
} -match glob -result {agreement: */missing.log has no operating point line for node}

test operating-point-garbled {a garbled operating point line fails} -body {
    set text [string map {"m1_current = 1.962468e-03" "m1_current = 1.96e-03,0"} [log_text]]
    refusal {agreement::read_operating_point [sample op/garbled.log $text] $agreement::operating_names}
} -match glob -result {agreement: */garbled.log: the operating point line "m1_current = 1.96e-03,0" holds no number}

test operating-point-no-log {a missing log fails} -body {
    refusal {agreement::read_operating_point [file join $folder op none.log] {node}}
} -match glob -result {agreement: ngspice log */none.log is missing}

test log-errors {a log with an ngspice error fails} -body {
    set log [sample op/error.log "[log_text]Error: No Rbase vector given\n"]
    refusal {agreement::check_log $log}
} -match glob -result {agreement: ngspice reported errors in */error.log: Error: No Rbase vector given}

test entries-missing-matrix {a missing simulated matrix fails} -body {
    set matrix {{0.9 -0.4} {0.01 0.05} {-2.2 0.9} {0.8 -0.1}}
    refusal {agreement::compare_all [dict create cs $matrix cg $matrix cascode $matrix] \
        [dict create cs $matrix cg $matrix]}
} -result {agreement: the simulated cascode matrix is missing}

test entries-missing-entry {a matrix with a missing entry fails} -body {
    set matrix {{0.9 -0.4} {0.01 0.05} {-2.2 0.9} {0.8 -0.1}}
    refusal {agreement::compare_all [dict create cs $matrix cg [lrange $matrix 0 2] cascode $matrix] \
        [dict create cs $matrix cg $matrix cascode $matrix]}
} -result {agreement: the predicted cg matrix has 3 entries, not 4 (s11 s12 s21 s22)}

test entries-zero {an entry of 0 has no magnitude in dB and fails} -body {
    refusal {agreement::compare cs s12 {0.0 0.0} {0.01 0.05}}
} -result {agreement: cs s12: the predicted value is 0, which has no magnitude in dB}

test entries-garbled {an entry that is not a complex number fails} -body {
    refusal {agreement::compare cs s12 {0.01 0.05} {0.01 abc}}
} -result {agreement: cs s12: the simulated value "0.01 abc" is not a complex number {re im}}

# Pending rows

test listed-miss {a listed miss does not fail} -body {
    verdict 2.0 0 [dict create lewrfcells:sizing:agreement:sky130:cs:s21 {the trial sizing misses}]
} -result {{listed miss} 0}

test listed-now-passes {a listed entry within both limits fails and asks to remove its row} -body {
    set listed [dict create lewrfcells:sizing:agreement:sky130:cs:s21 {the trial sizing misses}]
    set row [agreement::compare cs s21 [polar -6.5 31.0] [polar -6.0 30.0]]
    set result [agreement::judge sky130 [list $row] $listed signoff/pending]
    list [dict get [lindex [dict get $result rows] 0] status] [dict get $result failures]
} -result {{listed ok} {{sky130 cs s21 is within 1 dB and 10 degrees now (magnitude error -0.500 dB, phase error +1.00 degrees); remove the row lewrfcells:sizing:agreement:sky130:cs:s21 from signoff/pending}}}

test listed-other-kit {a row of the other kit does not list an entry} -body {
    verdict 2.0 0 [dict create lewrfcells:sizing:agreement:ihp:cs:s21 {the trial sizing misses}]
} -result {MISS 1}

test pending-read {agreement rows are read and other rows are left alone} -body {
    set path [sample pending/good "# Open items\n\nlewrfcells:sizing:agreement the check is not written yet\nlna_core_sky130:spec:ga   no core yet\nlewrfcells:sizing:agreement:ihp:cascode:s21   the trial sizing misses by 2 dB\n"]
    agreement::read_pending $path
} -result {lewrfcells:sizing:agreement:ihp:cascode:s21 {the trial sizing misses by 2 dB}}

test pending-unknown-entry {an agreement row naming no entry fails} -body {
    set path [sample pending/unknown "lewrfcells:sizing:agreement:sky130:cs:s33 a typing slip\n"]
    refusal {agreement::read_pending $path}
} -match glob -result {agreement: */unknown line 1: lewrfcells:sizing:agreement:sky130:cs:s33 names no entry*}

test pending-unknown-kit {an agreement row of a kit not on this machine fails} -body {
    set path [sample pending/nokit "lewrfcells:sizing:agreement:nokit:cs:s21 no such kit\n"]
    refusal {agreement::read_pending $path}
} -match glob -result {agreement: */nokit line 1: lewrfcells:sizing:agreement:nokit:cs:s21 names no entry*}

test pending-no-reason {an agreement row without a reason fails} -body {
    set path [sample pending/bare "lewrfcells:sizing:agreement:sky130:cs:s21\n"]
    refusal {agreement::read_pending $path}
} -match glob -result {agreement: */bare line 1: lewrfcells:sizing:agreement:sky130:cs:s21 has no reason}

test pending-twice {an agreement row listed twice fails} -body {
    set path [sample pending/twice "lewrfcells:sizing:agreement:sky130:cs:s21 one\nlewrfcells:sizing:agreement:sky130:cs:s21 two\n"]
    refusal {agreement::read_pending $path}
} -match glob -result {agreement: */twice line 2: lewrfcells:sizing:agreement:sky130:cs:s21 is listed twice}

test pending-missing {a missing pending file fails} -body {
    refusal {agreement::read_pending [file join $folder pending none]}
} -match glob -result {agreement: pending file */none is missing}

# Worst error

test worst-magnitude-first {the larger magnitude error is picked when it comes second} -body {
    set rows [list [row cs s11 0.5 1.0] [row cs s21 -0.8 0.5] [row cg s11 3.0 0.0]]
    dict get [agreement::worst $rows cs error_db] entry
} -result s21

test worst-magnitude-second {the larger magnitude error is picked when it comes first} -body {
    set rows [list [row cs s21 -0.8 0.5] [row cs s11 0.5 1.0] [row cg s11 3.0 0.0]]
    dict get [agreement::worst $rows cs error_db] entry
} -result s21

test worst-phase-first {the larger phase error is picked when it comes second} -body {
    set rows [list [row cascode s12 0.1 2.0] [row cascode s22 0.2 -7.5]]
    dict get [agreement::worst $rows cascode error_deg] entry
} -result s22

test worst-phase-second {the larger phase error is picked when it comes first} -body {
    set rows [list [row cascode s22 0.2 -7.5] [row cascode s12 0.1 2.0]]
    dict get [agreement::worst $rows cascode error_deg] entry
} -result s22

test worst-no-rows {a matrix without rows fails} -body {
    refusal {agreement::worst [list [row cs s11 0.5 1.0]] cg error_db}
} -result {agreement: no row of matrix cg}

# Decks

test deck-device-sky130 {a SKY130 device nets each finger with mult and m the finger count} -body {
    agreement::device_line sky130 xm1 node gate source \
        {model sky130_fd_pr__nfet_01v8 finger_width 4e-06 length 1.5e-07 fingers 48}
} -result {xm1 node gate source 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=48 m=48}

test deck-device-ihp {an SG13G2 device has the total width and ng the finger count} -body {
    agreement::device_line ihp xm2 drain gate2 node \
        {model sg13_lv_nmos finger_width 4e-06 length 1.3e-07 fingers 32}
} -result {xm2 drain gate2 node 0 sg13_lv_nmos w=128u l=0.13u ng=32}

test deck-device-nokit {a kit not on this machine fails} -body {
    refusal {agreement::device_line nokit xm1 node gate source \
        {model nfet finger_width 4e-06 length 1.5e-07 fingers 8}}
} -result {netlist: kit nokit is not a kit of this project (sky130, ihp)}

test deck-c1 {C1 enters the CS copy and the cascode only when the sizing has it} -body {
    set sizing [lew::read_sizing [file join $root tests cases sizing lna_sky130_trial.tcl] sky130]
    set without [regexp -all -line {^\S*c1 } [agreement::agreement_deck sky130 $sizing]]
    dict set sizing c1 {model sky130_fd_pr__cap_mim_m3_1 width 10e-06 length 10e-06 count 1 farads 200e-15}
    set deck [agreement::agreement_deck sky130 $sizing]
    list $without [regexp -all -inline -line {^\S*c1 .*$} $deck]
} -result {0 {{c1 gate source {c1}} {ccs_c1 cs_gate cs_source {c1}}}}

# Prediction

test predict-shapes {the prediction holds three matrices of four entries} -body {
    set sizing [lew::read_sizing [file join $root tests cases sizing lna_sky130_trial.tcl] sky130]
    set process [method::load_process [file join $root sizing sky130 process.tcl]]
    set prediction [agreement::predict [list $process $process] $sizing]
    lmap matrix {cs cg cascode} {llength [dict get $prediction $matrix]}
} -result {4 4 4}


# The chosen points

# Run the check on a committed sizing file and return its status and verdict
# The SKY130 run loads the kit's models once, about 5 s.
proc run_chosen {kit} {
    variable root
    variable folder
    set arguments [list $kit [file join $root sizing lna_$kit.tcl] [file join $root sizing $kit m1_tt.tcl] \
        [file join $root sizing $kit m2_tt.tcl] [file join $folder chosen_$kit]]
    set status [catch {exec [info nameofexecutable] [file join $root sizing agreement.tcl] {*}$arguments 2>@1} output]
    set verdict [lindex [regexp -all -inline -line {^agreement: \S+: (?:PASS|FAIL).*$} $output] end]
    return [list $status $verdict]
}

test chosen-ihp {the SG13G2 point agrees in every entry} -body {
    run_chosen ihp
} -result {0 {agreement: ihp: PASS, 0 listed misses}}

test chosen-sky130 {the SKY130 point agrees but for its one listed miss} -body {
    run_chosen sky130
} -result {0 {agreement: sky130: PASS, 1 listed misses}}

}

tcltest::cleanupTests
