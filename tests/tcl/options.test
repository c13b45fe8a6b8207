# Option handling of lew commands

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set good {-kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -gate one_end}

# Drop an option and its value from a list of words
proc without {words option} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at $at+1]
}

# kits
test kit-unknown {an unknown kit is refused by name} -body {
    refusal {lew::rfmos {*}[without $good -kit] -kit nokit -name t_kit}
} -match glob -result {*-kit nokit is not a known kit*sky130*}

test kit-missing {a missing kit is refused} -body {
    refusal {lew::rfmos {*}[without $good -kit] -name t_kit2}
} -match glob -result {*-kit is required*}

# option words
test option-unknown {an unknown option is refused} -body {
    refusal {lew::rfmos {*}$good -fingers 3 -name t_opt}
} -match glob -result {*unknown option -fingers*}

test option-unpaired {an option without its value is refused} -body {
    refusal {lew::rfmos {*}$good -name}
} -match glob -result {*options come in pairs*}

test option-twice {an option given twice is refused} -body {
    refusal {lew::rfmos {*}$good -nf 3 -name t_twice}
} -match glob -result {*-nf is given twice*}

test option-required {a missing finger count is refused} -body {
    refusal {lew::rfmos {*}[without $good -nf] -name t_required}
} -match glob -result {*-nf is required*}

# devices
test device-unknown {a device the kit lacks is refused} -body {
    refusal {lew::rfmos {*}[without $good -dev] -dev sg13_lv_nmos -name t_dev}
} -match glob -result {*-dev sg13_lv_nmos is not a device of kit sky130*}

# width limit
test width-under {a width just under the minimum is refused with the rule} -body {
    refusal {lew::rfmos {*}[without $good -w] -w 0.415 -name t_w1}
} -match glob -result {*-w 0.415 um is under 0.42 um*difftap.2*}

test width-least {the minimum width is drawn} -body {
    lew::rfmos {*}[without $good -w] -w 0.42 -name t_w2
} -result t_w2

# length limit
test length-under {a length just under the minimum is refused with the rule} -body {
    refusal {lew::rfmos {*}[without $good -l] -l 0.145 -name t_l1}
} -match glob -result {*-l 0.145 um is under 0.15 um*poly.1a*}

test length-least {the minimum length is drawn} -body {
    lew::rfmos {*}[without $good -l] -l 0.15 -name t_l2
} -result t_l2

# grid
test grid-off {a width off the manufacturing grid is refused} -body {
    refusal {lew::rfmos {*}[without $good -w] -w 1.002 -name t_grid}
} -match glob -result {*-w 1.002 um is off the manufacturing grid of 0.005 um (x.1b)*}

test length-garbled {a length that is no number is refused} -body {
    refusal {lew::rfmos {*}[without $good -l] -l 0.15u -name t_garbled}
} -match glob -result {*-l 0.15u is not a positive length*}

test length-negative {a negative width is refused} -body {
    refusal {lew::rfmos {*}[without $good -w] -w -1 -name t_negative}
} -match glob -result {*-w -1 is not a positive length*}

# finger count
test fingers-zero {zero fingers are refused} -body {
    refusal {lew::rfmos {*}[without $good -nf] -nf 0 -name t_nf0}
} -match glob -result {*-nf 0 is not a whole number of at least 1*}

test fingers-fraction {a fraction of a finger is refused} -body {
    refusal {lew::rfmos {*}[without $good -nf] -nf 1.5 -name t_nf1}
} -match glob -result {*-nf 1.5 is not a whole number*}

test fingers-one {one finger is drawn} -body {
    lew::rfmos {*}[without $good -nf] -nf 1 -name t_nf2
} -result t_nf2

# choices
test gate-unknown {an unknown gate strap is refused} -body {
    refusal {lew::rfmos {*}[without $good -gate] -gate middle -name t_gate}
} -match glob -result {*-gate middle is not one of one_end, both_ends*}

# names
test name-taken {a cell name in use is refused} -body {
    refusal {lew::rfmos {*}$good -name t_w2}
} -match glob -result {*-name t_w2 names a cell that exists already*}

test name-garbled {a name that is no cell name is refused} -body {
    refusal {lew::rfmos {*}$good -name {two words}}
} -match glob -result {*is not a cell name*}

test name-default {a missing name is made from the options} -body {
    lew::rfmos {*}$good
} -result rfmos_nfet_01v8_w1_l0p15_nf2_one_end

# ring options
test ring-around-missing {a ring around a cell Magic lacks is refused} -body {
    refusal {lew::ring -kit sky130 -type ptap -around no_such_cell -name t_ring1}
} -match glob -result {*-around no_such_cell is not a cell that Magic has loaded*}

test ring-type-unknown {an unknown ring type is refused} -body {
    refusal {lew::ring -kit sky130 -type psub -around t_w2 -name t_ring2}
} -match glob -result {*-type psub is not one of ptap, ntap*}

test ring-dnw-ntap {a deep n-well under an n-tap ring is refused} -body {
    refusal {lew::ring -kit sky130 -type ntap -around t_w2 -dnw 1 -name t_ring3}
} -match glob -result {*-dnw 1 needs -type ptap*}

test ring-dnw-value {a deep n-well flag other than 0 or 1 is refused} -body {
    refusal {lew::ring -kit sky130 -type ptap -around t_w2 -dnw yes -name t_ring4}
} -match glob -result {*-dnw yes is not one of 0, 1*}

test ring-kit-unknown {a ring with an unknown kit is refused} -body {
    refusal {lew::ring -kit nokit -around t_w2 -name t_ring5}
} -match glob -result {*-kit nokit is not a known kit*}

# technology
test kit-technology {a kit that differs from the loaded technology is refused} -body {
    set script [file join [tcltest::configure -tmpdir] technology.tcl]
    set file [open $script w]
    puts $file "lappend auto_path [list [file normalize lew]]"
    puts $file {package require lew}
    puts $file {if {[catch {lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 1 -name t_tech} message]} {puts "refused: $message"} else {puts "drawn"}}
    puts $file {quit -noprompt}
    close $file
    set output [exec magic -dnull -noconsole -rcfile /dev/null $script 2>@1]
    regexp -line {^(refused|drawn).*$} $output line
    set line
} -match glob -result {refused: *-kit sky130 needs the technology sky130A, but Magic has loaded minimum*}

cleanupTests
