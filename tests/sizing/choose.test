# Tests of the chosen point

package require tcltest
namespace import ::tcltest::*

namespace eval choose_test {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Load the chooser without running it
test choose-loads {sizing/choose.tcl loads} -body {
    source [file join $choose_test::root sizing choose.tcl]
    namespace which -command ::choose::best
} -result ::choose::best

# Run a command and return its error
proc choose_test::refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Build a candidate row
proc choose_test::candidate {fingers_cs fingers_cg margin {status meets}} {
    return [dict create fingers_cs $fingers_cs fingers_cg $fingers_cg margin_db $margin status $status]
}

# Targets of the tests
set choose_test::targets {ga_tt_db 12.5 nf_tt_db 2.5 ga_ss_db 10.0 nf_ss_db 3.5 margin_db 1.0}

# Judging

test judge-inside {every figure 1.01 dB inside its target meets} -body {
    choose::judge $choose_test::targets {ga_db 13.51 nf_db 1.49 k 2} {ga_db 11.01 nf_db 2.49 k 2}
} -match glob -result {1.0* meets}

foreach {name tt ss} {
    ga-tt {ga_db 13.49 nf_db 1.0 k 2} {ga_db 12.0 nf_db 2.0 k 2}
    nf-tt {ga_db 14.0 nf_db 1.51 k 2} {ga_db 12.0 nf_db 2.0 k 2}
    ga-ss {ga_db 14.0 nf_db 1.0 k 2} {ga_db 10.99 nf_db 2.0 k 2}
    nf-ss {ga_db 14.0 nf_db 1.0 k 2} {ga_db 12.0 nf_db 2.51 k 2}
} {
    test judge-$name "a $name figure 0.99 dB inside its target misses" -body {
        lindex [choose::judge $choose_test::targets $tt $ss] 1
    } -result misses
}

test judge-margin {the margin is the least distance} -body {
    format %.2f [lindex [choose::judge $choose_test::targets {ga_db 15.0 nf_db 1.0 k 2} {ga_db 11.3 nf_db 2.0 k 2}] 0]
} -result 1.30

test judge-unstable-tt {K of 1 at tt is unstable} -body {
    lindex [choose::judge $choose_test::targets {ga_db 15 nf_db 1 k 1.0} {ga_db 12 nf_db 2 k 2}] 1
} -result unstable

test judge-unstable-ss {K just over 1 at ss is stable} -body {
    lindex [choose::judge $choose_test::targets {ga_db 15 nf_db 1 k 2} {ga_db 12 nf_db 2 k 1.001}] 1
} -result meets

# Picking

test best-smaller-first {the smaller candidate wins when it comes first} -body {
    set best [choose::best [list [choose_test::candidate 16 16 1.2] [choose_test::candidate 24 16 3.0]]]
    dict get $best fingers_cs
} -result 16

test best-smaller-second {the smaller candidate wins when it comes second} -body {
    set best [choose::best [list [choose_test::candidate 24 16 3.0] [choose_test::candidate 16 16 1.2]]]
    dict get $best fingers_cs
} -result 16

test best-tie-margin-first {at equal size the larger margin wins, first} -body {
    set best [choose::best [list [choose_test::candidate 16 24 2.0] [choose_test::candidate 24 16 1.5]]]
    dict get $best fingers_cs
} -result 16

test best-tie-margin-second {at equal size the larger margin wins, second} -body {
    set best [choose::best [list [choose_test::candidate 24 16 1.5] [choose_test::candidate 16 24 2.0]]]
    dict get $best fingers_cs
} -result 16

test best-skips-misses {a smaller candidate that misses is passed over} -body {
    set best [choose::best [list [choose_test::candidate 8 8 0.5 misses] [choose_test::candidate 8 16 0.2 unstable] \
        [choose_test::candidate 32 32 1.1]]]
    dict get $best fingers_cs
} -result 32

test best-none {no candidate that meets fails} -body {
    choose_test::refusal {choose::best [list [choose_test::candidate 8 8 0.5 misses]]}
} -result {choose: no candidate meets the targets}

# Resistors and capacitors

set choose_test::kinds {bias {model sky130_fd_pr__res_xhigh_po width 1.41e-6 ohms_per_metre 1.5e9 end_ohms 100 length_min 0.5e-6}}

test resistor-length {10 kohm with 100 ohm of ends is 6.6 um at 1.5 kohm/um} -body {
    set resistor [choose::resistor $choose_test::kinds bias 10000]
    list [format %.4g [dict get $resistor length]] [format %.5g [dict get $resistor ohms]]
} -result {6.6e-06 10000}

test resistor-grid {the length falls on the 5 nm grid and the value follows it} -body {
    set resistor [choose::resistor $choose_test::kinds bias 10004]
    list [format %.4g [dict get $resistor length]] [format %.5g [dict get $resistor ohms]]
} -result {6.605e-06 10008}

test resistor-short {a value under the least length fails} -body {
    choose_test::refusal {choose::resistor $choose_test::kinds bias 800}
} -match glob -result {*800 ohm of kind bias needs 4.65e-07 m, under the least length 5e-07 m}

test resistor-unknown-kind {an unknown kind fails} -body {
    choose_test::refusal {choose::resistor $choose_test::kinds supply 30}
} -match glob -result {*no resistor kind supply (kinds: bias)}

test resistor-incomplete-kind {a kind without its end resistance fails} -body {
    choose_test::refusal {choose::resistor {bias {model rppd width 1e-6 ohms_per_metre 2e8}} bias 1000}
} -result {choose: resistor kind bias has no end_ohms}

test resistor-file-missing {a missing resistor file fails} -body {
    choose_test::refusal {choose::resistor_kinds [file join [temporaryDirectory] no_resistors.tcl]}
} -match glob -result {*no_resistors.tcl: no such file*}

test resistor-file-garbled {a garbled resistor file fails} -body {
    set file [makeFile "dict set resistors bias \{model rppd" garbled_resistors.tcl]
    choose_test::refusal {choose::resistor_kinds $file}
} -match glob -result {*garbled_resistors.tcl: missing close-brace}

test capacitor-count {40 pF of 1.8 pF cells takes 23 cells} -body {
    set capacitor [choose::capacitor {mim_model sky130_fd_pr__cap_mim_m3_1 mim_density 2e-3 mim_side 30e-6} 40e-12]
    dict get $capacitor count
} -result 23

test capacitor-exact {3.6 pF of 1.8 pF cells takes 2 cells} -body {
    set capacitor [choose::capacitor {mim_model sky130_fd_pr__cap_mim_m3_1 mim_density 2e-3 mim_side 30e-6} 3.6e-12]
    dict get $capacitor count
} -result 2

# Figures

test evaluate-chain {the gain equals a direct chain of library calls} -body {
    set process [method::load_process [file join $choose_test::root sizing sky130 process.tcl]]
    set kit_settings {frequency 2.44e9 l1 0.5e-9 rg 0 rd 600}
    set figures [choose::evaluate [list $process $process] $kit_settings 24 16 2e-3]
    set width [dict get $process finger_width]
    set m1 [method::device $process [dict get $figures gm_id_cs] $width 0.15e-6 24]
    set m2 [method::device $process [dict get $figures gm_id_cg] $width 0.15e-6 16]
    set cs [method::y_to_s [method::cs_y $m1 2.44e9 -l1 0.5e-9]]
    set whole [method::cascade [method::cascade $cs [method::y_to_s [method::cg_y $m2 2.44e9]]] \
        [method::shunt_s [expr {1.0 / 600}]]]
    list [format %.9g [dict get $figures ga_db]] [format %.6g [dict get $m1 id]] [format %.6g [dict get $m2 id]] \
        [expr {[format %.9g [dict get $figures ga_db]] == [format %.9g [expr {10 * log10([method::available_gain $whole])}]]}]
} -match glob -result {* 0.002 0.002 1}

test evaluate-outside {a current outside the table fails} -body {
    set process [method::load_process [file join $choose_test::root sizing sky130 process.tcl]]
    choose_test::refusal {choose::evaluate [list $process $process] {frequency 2.44e9 l1 0.5e-9 rg 0 rd 600} 8 8 1.0}
} -match glob -result {*outside the table's range*}

# Sweep biases

test sweeps-biases {each device is swept at the VDS and VSB it sees in the core} -body {
    source [file join $choose_test::root sizing sweeps.tcl]
    set settings_copy [dict create sky130 {supply 1.8 current 3e-3 ss_ratio 0.5 ss_temperature 85
        node 0.4 m3_vds 0.8 resistors {rf 100}}]
    sweeps $settings_copy sky130
} -result {{m1_tt tt 27 0.40 0.00} {m2_tt tt 27 1.10 0.40} {m1_ss ss 85 0.40 0.00} {m2_ss ss 85 1.07 0.40} {m3_tt tt 27 0.80 0.00}}

test sweeps-missing {settings without the node fail} -body {
    choose_test::refusal {sweeps [dict create sky130 {supply 1.8 current 3e-3 ss_ratio 0.5 ss_temperature 85
        m3_vds 0.8 resistors {rf 100}}] sky130}
} -result {sweeps: the settings of kit sky130 have no node}

test sweeps-nokit {an unknown kit fails} -body {
    choose_test::refusal {sweeps [dict create sky130 {}] nokit}
} -result {sweeps: kit nokit has no settings}

cleanupTests
