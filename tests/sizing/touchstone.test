# Touchstone reader tests

package require tcltest
source [file join [file dirname [file normalize [info script]]] .. .. sizing touchstone.tcl]

# Keep the helpers and values in their own namespace, as all.tcl sources
# every test file into one interpreter
namespace eval touchstone_test {
namespace import ::tcltest::*

variable root [file normalize [file join [file dirname [info script]] .. ..]]
variable folder [file join $root build tests sizing touchstone]
variable data
file mkdir $folder

# Write a test file and return its path
proc sample {name text} {
    variable folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Round a matrix for comparison
proc rounded {matrix} {
    lmap entry $matrix {lmap part $entry {format %.9f $part}}
}

# Read a file and return the error, failing where none is raised
proc refusal {path} {
    if {[catch {touchstone::read $path} message]} {
        return $message
    }
    return "no error"
}

# The same matrix in three forms: s11 0.5 at 30 degrees, s21 2 at -150
# degrees, s12 0.05 at 80 degrees, s22 0.8 at -20 degrees
variable ri_text "! same matrix, real and imaginary
# GHZ S RI R 50
2.44 0.433012701892 0.25 -1.732050807569 -1.0 0.008682408883 0.049240387650 0.751754096629 -0.273616114661
"
variable ma_text "# GHZ S MA R 50
2.44 0.5 30 2.0 -150 0.05 80 0.8 -20
"
variable db_text "# GHZ S DB R 50
2.44 -6.020599913280 30 6.020599913280 -150 -26.020599913280 80 -1.938200260161 -20
"
variable expected {{0.433012702 0.250000000} {0.008682409 0.049240388} {-1.732050808 -1.000000000} {0.751754097 -0.273616115}}

# forms
test form-ri {a real and imaginary file reads as written} -body {
    rounded [touchstone::at [touchstone::read [sample ri.s2p $ri_text]] 2.44e9]
} -result $expected

test form-ma {a magnitude and angle file reads as the same matrix} -body {
    rounded [touchstone::at [touchstone::read [sample ma.s2p $ma_text]] 2.44e9]
} -result $expected

test form-db {a dB and angle file reads as the same matrix} -body {
    rounded [touchstone::at [touchstone::read [sample db.s2p $db_text]] 2.44e9]
} -result $expected

test form-lower-case {an option line in lower case reads the same} -body {
    rounded [touchstone::at [touchstone::read [sample lower.s2p [string tolower $ma_text]]] 2.44e9]
} -result $expected

# order
test order-s21-s12 {the second pair of a row is S21 and the third S12} -body {
    set data [touchstone::read [sample order.s2p "# HZ S RI R 50\n1e9 1 0 2 0 3 0 4 0\n"]]
    touchstone::at $data 1e9
} -result {{1.0 0.0} {3.0 0.0} {2.0 0.0} {4.0 0.0}}

# units
variable unit
variable value
foreach {unit value} {HZ 2440000000 KHZ 2440000 MHZ 2440 GHZ 2.44} {
    test unit-[string tolower $unit] "a $unit file gives its frequencies in Hz" -body {
        set data [touchstone::read [sample unit_$unit.s2p "# $unit S RI R 50\n$value 1 0 0 0 0 0 1 0\n"]]
        format %.6f [lindex [dict get $data frequencies] 0]
    } -result 2440000000.000000
}

test unit-default {an option line without a unit reads GHz} -body {
    set data [touchstone::read [sample unit_default.s2p "# S RI R 50\n2.44 1 0 0 0 0 0 1 0\n"]]
    dict get $data frequencies
} -result 2440000000.0

# reference
test z0-75 {the reference resistance is returned} -body {
    dict get [touchstone::read [sample z0.s2p "# GHZ S RI R 75\n2.44 1 0 0 0 0 0 1 0\n"]] z0
} -result 75.0

# comments and numbers
test comment-trailing {a comment after a data row is dropped} -body {
    set data [touchstone::read [sample trailing.s2p "# GHZ S RI R 50\n! header\n\n2.44 1 0 0 0 0 0 1 0 ! last point\n"]]
    touchstone::at $data 2.44e9
} -result {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}

test number-leading-zero {a value with a leading zero reads as decimal} -body {
    set data [touchstone::read [sample zero.s2p "# GHZ S RI R 50\n2.44 010 0 0 0 0 0 1 0\n"]]
    lindex [touchstone::at $data 2.44e9] 0
} -result {10.0 0.0}

# fixtures
test fixture-sky130 {the SKY130 CS stage has the 2.44 GHz point} -body {
    set data [touchstone::read [file join $root tests cases sizing sky130_cs.s2p]]
    list [dict get $data z0] [llength [dict get $data frequencies]] [llength [touchstone::at $data 2.44e9]]
} -result {50.0 3 4}

# frequency lookup
variable lookup [touchstone::read [sample lookup.s2p "# GHZ S RI R 50\n1.22 1 0 0 0 0 0 1 0\n2.44 0.5 0 0 0 0 0 0.5 0\n"]]

test at-inside {a frequency 0.9e-9 off finds the point} -body {
    lindex [touchstone::at $lookup [expr {2.44e9 * (1 + 0.9e-9)}]] 0
} -result {0.5 0.0}

test at-past-high {a frequency 1.1e-9 high finds no point} -body {
    touchstone::at $lookup [expr {2.44e9 * (1 + 1.1e-9)}]
} -returnCodes error -match glob -result {touchstone: no point at * Hz*}

test at-past-low {a frequency 1.1e-9 low finds no point} -body {
    touchstone::at $lookup [expr {2.44e9 * (1 - 1.1e-9)}]
} -returnCodes error -match glob -result {touchstone: no point at * Hz*}

test at-absent {a frequency outside the sweep finds no point} -body {
    touchstone::at $lookup 3.66e9
} -returnCodes error -match glob -result {touchstone: no point at 3.66e9 Hz*}

test at-garbled {a frequency that is no number is refused} -body {
    touchstone::at $lookup 2.44G
} -returnCodes error -result {touchstone: frequency "2.44G" is not a number}

# failures
test fail-missing-file {a missing file is refused with its name} -body {
    refusal [file join $folder absent.s2p]
} -match glob -result "touchstone: [file join $folder absent.s2p]: cannot open:*"

test fail-empty-file {an empty file is refused} -body {
    refusal [sample blank.s2p "\n\n"]
} -match glob -result {touchstone: */blank.s2p: the file is empty}

test fail-no-option-line {data before the option line is refused} -body {
    refusal [sample no_option.s2p "! no option line\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */no_option.s2p line 2: data before the option line}

test fail-empty {a file with comments only has no option line} -body {
    refusal [sample empty.s2p "! comment only\n"]
} -match glob -result {touchstone: */empty.s2p line 1: no option line in the file}

test fail-unknown-option {an unknown option is refused} -body {
    refusal [sample unknown.s2p "# GHZ S XY R 50\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */unknown.s2p line 1: unknown option "XY"}

test fail-y-parameters {Y parameters are refused} -body {
    refusal [sample admittance.s2p "# GHZ Y RI R 50\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */admittance.s2p line 1: Y parameters are not read, only S}

test fail-reference {a reference that is no number is refused} -body {
    refusal [sample reference.s2p "# GHZ S RI R fifty\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */reference.s2p line 1: "FIFTY" is not a number}

test fail-second-option-line {a second option line is refused} -body {
    refusal [sample second.s2p "# GHZ S RI R 50\n# MHZ S RI R 50\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */second.s2p line 2: a second option line}

test fail-short-row {a row of 8 values is refused} -body {
    refusal [sample short.s2p "# GHZ S RI R 50\n1.22 1 0 0 0 0 0 1 0\n2.44 1 0 0 0 0 0 1\n"]
} -match glob -result {touchstone: */short.s2p line 3: 8 values where a 2-port row has 9}

test fail-long-row {a row of 10 values is refused} -body {
    refusal [sample long.s2p "# GHZ S RI R 50\n2.44 1 0 0 0 0 0 1 0 0\n"]
} -match glob -result {touchstone: */long.s2p line 2: 10 values where a 2-port row has 9}

test fail-not-number {a value that is no number is refused} -body {
    refusal [sample word.s2p "# GHZ S RI R 50\n2.44 1 0 0 x 0 0 1 0\n"]
} -match glob -result {touchstone: */word.s2p line 2: "x" is not a number}

test fail-two-points {a value with two decimal points is refused} -body {
    refusal [sample points.s2p "# GHZ S RI R 50\n2.44 1.0.0 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */points.s2p line 2: "1.0.0" is not a number}

test fail-not-finite {a value past the double range is refused} -body {
    refusal [sample huge.s2p "# GHZ S RI R 50\n2.44 1e999 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */huge.s2p line 2: "1e999" is not a number}

test fail-no-data {a file with an option line and no rows is refused} -body {
    refusal [sample no_data.s2p "! header\n# GHZ S RI R 50\n! nothing\n"]
} -match glob -result {touchstone: */no_data.s2p line 3: no data rows in the file}

test fail-frequency-order {a repeated frequency is refused} -body {
    refusal [sample repeated.s2p "# GHZ S RI R 50\n2.44 1 0 0 0 0 0 1 0\n2.44 1 0 0 0 0 0 1 0\n"]
} -match glob -result {touchstone: */repeated.s2p line 3: frequency * Hz does not increase}

}

tcltest::cleanupTests
