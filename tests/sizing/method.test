# Tests of the sizing method library

package require tcltest
namespace import ::tcltest::*

set library [file normalize [file join [file dirname [info script]] .. .. sizing method.tcl]]

# Load the library, failing one test where it does not load
test library-loads {sizing/method.tcl loads} -body {
    source $library
    namespace exists ::method
} -result 1

# Comparisons

# Compare lists of real numbers, each to a relative 1e-9
# A slack of 1e-12 of the largest expected value lets values that are zero
# in closed form come out as rounding noise.
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    set largest [tcl::mathfunc::max 0.0 {*}[lmap e $expected {expr {abs($e)}}]]
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-9 * abs($e) + 1e-12 * $largest} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Compare lists of complex numbers, each to a relative 1e-9
# An expected entry may be a plain real number. The slack is as for near.
proc near_complex {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    set expected [lmap e $expected {
        expr {[llength $e] == 1 ? [list $e 0.0] : $e}
    }]
    set largest 0.0
    foreach e $expected {
        lassign $e re im
        set largest [expr {max($largest, hypot($re, $im))}]
    }
    foreach e $expected a $actual {
        lassign $e e_re e_im
        lassign $a a_re a_im
        if {[llength $a] != 2 || ![string is double -strict $a_re] || ![string is double -strict $a_im]} {
            return 0
        }
        set error [expr {hypot($a_re - $e_re, $a_im - $e_im)}]
        if {$error > 1e-9 * hypot($e_re, $e_im) + 1e-12 * $largest} {
            return 0
        }
    }
    return 1
}
customMatch complex near_complex

# Run a command and return its error, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Constants and test devices

set boltzmann 1.380649e-23
set charge 1.602176634e-19
set pi [expr {acos(-1.0)}]
set f0 2.44e9
set omega [expr {2.0 * $pi * $f0}]

# Build a process of round test values
# The kit name is real but the constants and the table are test numbers.
proc test_process {args} {
    set process [dict create kit sky130 cox 8.5e-3 cov 3e-10 cj 1e-3 \
        ldiff 0.29e-6 n 1.3 gm_id_max 28 va 5 temp 300.15 \
        table {{0.4 24 1e-7} {0.5 20 5e-7} {0.6 15 2e-6} {0.7 10 6e-6}}]
    return [dict merge $process $args]
}

# Build a device with every element zero unless given
proc bare_device {args} {
    set device [dict create gm 0 gmb 0 gds 0 qs 0 n 1.3 temp 290 \
        cgsi 0 cgbi 0 cbsi 0 cgd_ov 0 cgs_ov 0 cjd 0 cjs 0]
    return [dict merge $device $args]
}

# Write a process file with the given lines
proc process_file {name lines} {
    return [makeFile [join $lines \n] $name]
}

set good_process_lines {
    {dict set process kit sky130}
    {dict set process cox 8.5e-3}
    {dict set process cov 3e-10}
    {dict set process cj 1e-3}
    {dict set process ldiff 0.29e-6}
    {dict set process n 1.3}
    {dict set process gm_id_max 28}
    {dict set process va 5}
    {dict set process temp 300.15}
    {dict set process table {{0.4 24 1e-7} {0.5 20 5e-7} {0.6 15 2e-6} {0.7 10 6e-6}}}
}

# Drop the line that sets one key
proc without_key {lines key} {
    return [lsearch -all -inline -not -glob $lines "dict set process $key *"]
}

# Complex arithmetic

test complex-make {a real number becomes a complex number} -body {
    list [method::complex 2] [method::complex 1 -3]
} -result {{2.0 0.0} {1.0 -3.0}}

test complex-add-sub {sums and differences} -body {
    list [method::add {1 2} {3 -1}] [method::add {1 2} 3 {0 1}] [method::sub {1 2} {3 -1}]
} -result {{4.0 1.0} {4.0 3.0} {-2.0 3.0}}

test complex-multiply {(1 + 2j)(3 + 4j) = -5 + 10j} -body {
    method::mul {1 2} {3 4}
} -result {-5.0 10.0}

test complex-divide {(1 + 2j)/(3 + 4j) = 0.44 + 0.08j, both branches} -body {
    concat [method::div {1 2} {3 4}] [method::div {1 2} {4 3}]
} -match near -result {0.44 0.08 0.4 0.2}

test complex-divide-integers {whole numbers divide as reals} -body {
    method::div 1 4
} -result {0.25 0.0}

test complex-divide-zero {a zero divisor fails} -body {
    refusal {method::div {1 2} {0 0}}
} -match glob -result {*division of 1 2 by zero*}

test complex-divide-tiny {a divisor just above zero divides} -body {
    list [method::div {1 0} {0 1e-300}]
} -match complex -result {{0 -1e300}}

test complex-unary {negation, conjugate, magnitude, phase and scale} -body {
    list [method::neg {1 -2}] [method::conj {1 -2}] [method::abs {3 4}] \
        [method::phase_deg {0 1}] [method::phase_deg {-1 0}] [method::scale {1 -2} 3]
} -result {{-1.0 2.0} {1.0 2.0} 5.0 90.0 180.0 {3.0 -6.0}}

test complex-db20 {20 log10 of 0.1 is -20 dB} -body {
    method::db20 {0 0.1}
} -match near -result -20.0

test complex-db20-zero {zero has no magnitude in dB} -body {
    refusal {method::db20 {0 0}}
} -match glob -result {*has no magnitude in dB*}

test complex-garbled {a word that is no number fails} -body {
    refusal {method::add {1 x} {2 0}}
} -match glob -result {*"1 x" is not a complex number*}

test complex-too-long {three parts fail} -body {
    refusal {method::mul {1 2 3} {2 0}}
} -match glob -result {*"1 2 3" is not a complex number*}

# Matrices

test matrix-det {det {1 2 3 4} = -2, det of complex entries} -body {
    concat [method::matrix_det {1 2 3 4}] [method::matrix_det {{0 1} 2 {1 0} {0 1}}]
} -match near -result {-2 0 -3 0}

test matrix-multiply {{1 2 3 4} times {5 6 7 8}} -body {
    method::matrix_multiply {1 2 3 4} {5 6 7 8}
} -match complex -result {19 22 43 50}

test matrix-inverse {inverse of {2 1 1 1} is {1 -1 -1 2}} -body {
    method::matrix_inverse {2 1 1 1}
} -match complex -result {1 -1 -1 2}

test matrix-inverse-complex {a complex matrix times its inverse is the identity} -body {
    set m {{1 2} {0 -1} {3 0} {2 5}}
    method::matrix_multiply $m [method::matrix_inverse $m]
} -match complex -result {1 0 0 1}

test matrix-inverse-singular {a singular matrix fails} -body {
    refusal {method::matrix_inverse {1 2 2 4}}
} -match glob -result {*is singular*}

test matrix-inverse-tolerance-in {determinant 1e-11 of unit entries inverts} -body {
    lrange [method::matrix_inverse {1 1 1 1.00000000001}] 3 3
} -match complex -result [list [list [expr {1 / (1.00000000001 - 1)}] 0]]

test matrix-inverse-tolerance-out {determinant 1e-13 of unit entries fails} -body {
    refusal {method::matrix_inverse {1 1 1 1.0000000000001}}
} -match glob -result {*is singular*}

test matrix-short {three entries are no 2x2 matrix} -body {
    refusal {method::matrix_det {1 2 3}}
} -match glob -result {*is not a 2x2 matrix*}

# Linear systems

test solve-real {tridiagonal system with solution 1 2 3} -body {
    method::solve {{2 1 0} {1 3 1} {0 1 4}} {4 10 14}
} -match complex -result {1 2 3}

test solve-complex {[[1+j 2] [0 j]] x = [3+j j] gives x = [1 1]} -body {
    method::solve {{{1 1} 2} {0 {0 1}}} {{3 1} {0 1}}
} -match complex -result {1 1}

test solve-pivot {a zero in the first pivot place needs a row swap} -body {
    method::solve {{0 1} {1 0}} {2 3}
} -match complex -result {3 2}

test solve-singular {a singular system fails} -body {
    refusal {method::solve {{1 2} {2 4}} {1 1}}
} -match glob -result {*matrix is singular*}

test solve-tolerance-in {pivot 1e-11 of unit entries solves} -body {
    method::solve {{1 1} {1 1.00000000001}} {2 2.00000000001}
} -match complex -result {1 1}

test solve-tolerance-out {pivot 1e-13 of unit entries fails} -body {
    refusal {method::solve {{1 1} {1 1.0000000000001}} {2 2}}
} -match glob -result {*matrix is singular*}

test solve-shape {two rows against three values fail} -body {
    refusal {method::solve {{1 0} {0 1}} {1 2 3}}
} -match glob -result {*2 rows against 3 right-hand values*}

# Y to S and back

test y-to-s-series {series 50 ohm: S11 = R/(R + 2 z0) = 1/3, S21 = 2 z0/(R + 2 z0) = 2/3} -body {
    method::y_to_s {0.02 -0.02 -0.02 0.02}
} -match complex -result [list [expr {1 / 3.0}] [expr {2 / 3.0}] [expr {2 / 3.0}] [expr {1 / 3.0}]]

test y-to-s-series-75 {series 100 ohm at z0 75: S11 = 100/250, S21 = 150/250} -body {
    method::y_to_s {0.01 -0.01 -0.01 0.01} 75
} -match complex -result {0.4 0.6 0.6 0.4}

test y-to-s-shunt {j 0.02 S shunt at each port: S11 = (1 - j)/(1 + j) = -j, S21 = 0} -body {
    method::y_to_s {{0 0.02} 0 0 {0 0.02}}
} -match complex -result {{0 -1} 0 0 {0 -1}}

test y-to-s-pi {shunt 50 ohm then series 50 ohm: S11 = (33.3 - 50)/(83.3) = -0.2, S22 = 25/125} -body {
    method::y_to_s {0.04 -0.02 -0.02 0.02}
} -match complex -result {-0.2 0.4 0.4 0.2}

set stage_y [method::cs_y [method::device [test_process] 17.5 2e-6 0.15e-6 4] $f0 -l1 1e-9 -rg 7]

test s-to-y-round-trip {S to Y returns the Y of a stage at 50 and 75 ohm} -body {
    concat [method::s_to_y [method::y_to_s $stage_y]] [method::s_to_y [method::y_to_s $stage_y 75] 75]
} -match complex -result [concat $stage_y $stage_y]

test s-to-y-shunt-through {a shunt element across a through line has no Y matrix} -body {
    refusal {method::s_to_y [list [expr {-1 / 3.0}] [expr {2 / 3.0}] [expr {2 / 3.0}] [expr {-1 / 3.0}]]}
} -match glob -result {*has no Y matrix*}

test y-to-s-z0-zero {a zero reference impedance fails} -body {
    refusal {method::y_to_s {0.02 -0.02 -0.02 0.02} 0}
} -match glob -result {*z0 0 is not a positive number*}

# Cascade

# Build the S matrix of a matched pi pad of a loss in dB
proc pad {loss_db} {
    set k [expr {10 ** ($loss_db / 20.0)}]
    set shunt [expr {50.0 * ($k + 1) / ($k - 1)}]
    set series [expr {50.0 * ($k * $k - 1) / (2 * $k)}]
    set y11 [expr {1.0 / $shunt + 1.0 / $series}]
    return [method::y_to_s [list $y11 [expr {-1.0 / $series}] [expr {-1.0 / $series}] $y11]]
}

set series_50 [list [expr {1 / 3.0}] [expr {2 / 3.0}] [expr {2 / 3.0}] [expr {1 / 3.0}]]
set shunt_50 [list [expr {-1 / 3.0}] [expr {2 / 3.0}] [expr {2 / 3.0}] [expr {-1 / 3.0}]]

test cascade-pad {a 3 dB pi pad is matched with S21 of -3 dB} -body {
    set s [pad 3]
    list [method::abs [lindex $s 0]] [method::db20 [lindex $s 2]]
} -match near -result {0 -3}

test cascade-pads {two matched 3 dB pads give 6 dB of loss and stay matched} -body {
    set s [method::cascade [pad 3] [pad 3]]
    list [method::abs [lindex $s 0]] [method::db20 [lindex $s 2]] [method::abs [lindex $s 3]]
} -match near -result {0 -6 0}

# Series 50 ohm then shunt 50 ohm: looking in 50 + 50 || 50 = 75 ohm, S11 = 0.2;
# looking back 50 || 100 = 33.3 ohm, S22 = -0.2; S21 = 2 x 0.2 = 0.4.
test cascade-series-shunt {series then shunt matches the hand values} -body {
    method::cascade $series_50 $shunt_50
} -match complex -result {0.2 0.4 0.4 -0.2}

test cascade-shunt-series {shunt then series gives S11 = -0.2, S22 = 0.2} -body {
    method::cascade $shunt_50 $series_50
} -match complex -result {-0.2 0.4 0.4 0.2}

test cascade-order {the swapped order does not match the hand value of series then shunt} -body {
    near_complex {0.2 0.4 0.4 -0.2} [method::cascade $shunt_50 $series_50]
} -result 0

# The printed equation 20 would give S22 = 1/3 + (4/9)(1/3)/(10/9) = 0.467 here.
test cascade-s22-second-stage {S22 leads with S22 of the second stage} -body {
    lrange [method::cascade $series_50 $shunt_50] 3 3
} -match complex -result {{-0.2 0}}

test cascade-nodal {the cascade equals the S of the joined nodal circuit} -body {
    set joined [method::y_to_s [method::nodal_y {{r 1 2 50} {r 2 0 50}} {1 2} $f0]]
    near_complex $joined [method::cascade $series_50 $shunt_50]
} -result 1

test cascade-garbled {a matrix of three entries fails} -body {
    refusal {method::cascade {0 1 1} $series_50}
} -match glob -result {*is not a 2x2 matrix*}

# Gain and stability

test gain-available {GA = |S21|^2/(1 - |S22|^2) = 5/0.64} -body {
    method::available_gain {{0.3 0.1} 0.05 {2 1} {0 0.6}}
} -match near -result 7.8125

test gain-s22-under {abs(S22) just under 1 still has a gain} -body {
    method::available_gain {0 0 1 0.999999}
} -match near -result [expr {1.0 / (1.0 - 0.999999 ** 2)}]

test gain-s22-one {abs(S22) of 1 fails} -body {
    refusal {method::available_gain {0 0 1 {0 1}}}
} -match glob -result {*abs(S22) is 1.0, not under 1*}

test gain-s22-over {abs(S22) just over 1 fails} -body {
    refusal {method::available_gain {0 0 1 1.000001}}
} -match glob -result {*not under 1*}

# Matched pad of S21 0.5: K = (1 + 0.5^4)/(2 x 0.5^2) = 2.125, delta = 0.25.
test stability-stable {K and delta of a matched 6 dB pad} -body {
    list [method::stern_k {0 0.5 0.5 0}] [method::delta {0 0.5 0.5 0}]
} -match near -result {2.125 0.25}

# delta = 0.72 - 0.6 = 0.12, K = (1 - 0.81 - 0.64 + 0.0144)/(2 x 0.6) = -0.363.
test stability-unstable {K and delta of a potentially unstable amplifier} -body {
    list [method::stern_k {0.9 0.2 3 0.8}] [method::delta {0.9 0.2 3 0.8}]
} -match near -result {-0.363 0.12}

test stability-unilateral {K of a unilateral two-port fails} -body {
    refusal {method::stern_k {0 0 2 0}}
} -match glob -result {*S12 S21 is 0*}

# Friis

test friis-stages {1.5 + (3 - 1)/10 = 1.7} -body {
    method::friis 1.5 10 3
} -match near -result 1.7

test friis-order {the second stage first gives 3 + 0.5/5 = 3.1} -body {
    method::friis 3 5 1.5
} -match near -result 3.1

test friis-factor-one {a noiseless second stage adds nothing} -body {
    method::friis 1.5 10 1
} -match near -result 1.5

test friis-factor-under-one {a noise factor just under 1 fails} -body {
    refusal {method::friis 1.5 10 0.999999}
} -match glob -result {*noise factor F2 0.999999 is not a number of at least 1*}

test friis-gain-zero {a gain of 0 fails} -body {
    refusal {method::friis 1.5 0 3}
} -match glob -result {*gain G1 0 is not a positive number*}

test friis-gain-tiny {a gain just above 0 divides} -body {
    method::friis 1 1e-12 2
} -match near -result [expr {1 + 1e12}]

test nf-db {a noise factor of 2 is 3.0103 dB, 1 is 0 dB} -body {
    list [method::nf_db 2] [method::nf_db 1]
} -match near -result [list [expr {10 * log10(2)}] 0.0]

test nf-db-under-one {a noise factor just under 1 fails} -body {
    refusal {method::nf_db 0.999999}
} -match glob -result {*not a number of at least 1*}

# Process files

test process-load {a process file loads into a dict} -body {
    set file [process_file good.tcl $good_process_lines]
    set process [method::load_process $file]
    list [dict get $process kit] [dict get $process va] [llength [dict get $process table]]
} -result {sky130 5 4}

test process-child {a process file runs apart from the caller} -body {
    set file [process_file apart.tcl [linsert $good_process_lines 0 {set ::leaked 1}]]
    method::load_process $file
    info exists ::leaked
} -result 0

test process-missing-file {a missing process file fails with its name} -body {
    refusal {method::load_process [file join [temporaryDirectory] absent.tcl]}
} -match glob -result {*absent.tcl: no such file*}

test process-missing-key {a process file without va fails naming the file and the key} -body {
    set file [process_file nova.tcl [without_key $good_process_lines va]]
    refusal {method::load_process $file}
} -match glob -result {*nova.tcl: key va is missing*}

test process-missing-kit {a process file without kit fails} -body {
    set file [process_file kitless.tcl [without_key $good_process_lines kit]]
    refusal {method::load_process $file}
} -match glob -result {*kitless.tcl: key kit is missing*}

test process-garbled-key {a key that is no number fails naming the key} -body {
    set file [process_file garbled.tcl [concat [without_key $good_process_lines cox] \
        [list {dict set process cox {8.5e-3 F}}]]]
    refusal {method::load_process $file}
} -match glob -result {*garbled.tcl: key cox is "8.5e-3 F", not a number*}

test process-script-error {a process file that stops with an error fails with its name} -body {
    set file [process_file broken.tcl [concat $good_process_lines {{dict set process}}]]
    refusal {method::load_process $file}
} -match glob -result {*broken.tcl: wrong # args*}

test process-key-zero {va of 0 fails} -body {
    refusal {method::device [test_process va 0] 17.5 2e-6 0.15e-6 4}
} -match glob -result {*key va is 0, not a positive number*}

test process-key-tiny {va just above 0 loads} -body {
    dict get [method::device [test_process va 1e-9] 17.5 2e-6 0.15e-6 4] gds
} -match near -result [expr {1.25e-6 * 4 * 2e-6 / 0.15e-6 / 1e-9}]

test process-dict-missing-key {a process dict without cov fails naming the key} -body {
    refusal {method::device [dict remove [test_process] cov] 17.5 2e-6 0.15e-6 4}
} -match glob -result {*key cov is missing*}

test process-dict-garbled-key {a process dict with a word for cj fails naming the key} -body {
    refusal {method::device [test_process cj abc] 17.5 2e-6 0.15e-6 4}
} -match glob -result {*key cj is "abc", not a number*}

# kT/q at 300.15 K is 25.8649 mV, so (gm/ID)max x kT/q reaches 1 at 38.662 1/V.
test process-gm-id-max-under {(gm/ID)max just under 1/(kT/q) loads} -body {
    set limit [expr {$charge / ($boltzmann * 300.15)}]
    dict exists [method::device [test_process gm_id_max [expr {$limit * 0.999999}]] 17.5 2e-6 0.15e-6 4] cgbi
} -result 1

test process-gm-id-max-over {(gm/ID)max just over 1/(kT/q) fails} -body {
    set limit [expr {$charge / ($boltzmann * 300.15)}]
    refusal {method::device [test_process gm_id_max [expr {$limit * 1.000001}]] 17.5 2e-6 0.15e-6 4}
} -match glob -result {*gm_id_max times kT/q is 1, not under 1*}

test process-table-order {a table whose vgs does not rise fails} -body {
    refusal {method::device [test_process table {{0.4 24 1e-7} {0.4 20 5e-7}}] 22 2e-6 0.15e-6 4}
} -match glob -result {*table row 2 has vgs 0.4, not above the row before*}

test process-table-row {a table row of two fields fails} -body {
    refusal {method::device [test_process table {{0.4 24 1e-7} {0.5 20}}] 22 2e-6 0.15e-6 4}
} -match glob -result {*table row 2 {0.5 20} is not {vgs gm_id id_square ?va?} like the first row}

test process-table-mixed {a table that drops its VA column part way fails} -body {
    refusal {method::device [test_process table {{0.4 24 1e-7 3.0} {0.5 20 5e-7}}] 22 2e-6 0.15e-6 4}
} -match glob -result {*table row 2 {0.5 20 5e-7} is not {vgs gm_id id_square ?va?} like the first row}

test process-table-va-negative {a negative VA in the table fails} -body {
    refusal {method::device [test_process table {{0.4 24 1e-7 3.0} {0.5 20 5e-7 -1.0}}] 22 2e-6 0.15e-6 4}
} -match glob -result {*table row 2 {0.5 20 5e-7 -1.0} needs positive gm_id, id_square and va}

test device-va-column {gds takes the VA of the table where it has one} -body {
    set process [test_process table {{0.4 24 1e-7 4.0} {0.5 20 5e-7 2.0}}]
    set device [method::device $process 22 1e-6 1e-6 1]
    list [format %.6g [dict get $device id]] [format %.6g [expr {[dict get $device id] / [dict get $device gds]}]]
} -result {3e-07 3}

test device-va-constant {gds takes the constant VA where the table has none} -body {
    set device [method::device [test_process] 22 1e-6 1e-6 1]
    format %.6g [expr {[dict get $device id] / [dict get $device gds]}]
} -result 5

# Devices

# Halfway between rows 2 and 3: vgs 0.55 V, ID/(W/L) 1.25 uA; W/L = 8 um/0.15 um.
test device-current {current, conductances and inversion level in closed form} -body {
    set d [method::device [test_process] 17.5 2e-6 0.15e-6 4]
    lmap key {vgs id gm gmb gds qs wtot} {dict get $d $key}
} -match near -result [list 0.55 [expr {1.25e-6 * 8 / 0.15}] [expr {17.5 * 1.25e-6 * 8 / 0.15}] \
    [expr {0.3 * 17.5 * 1.25e-6 * 8 / 0.15}] [expr {1.25e-6 * 8 / 0.15 / 5}] 1.2 8e-6]

# A = 17.5/28 = 0.625; Cox W L = 8.5e-3 x 8e-6 x 0.15e-6 = 1.02e-14 F.
test device-capacitances {Table 1 and Table 2 capacitances in closed form} -body {
    set d [method::device [test_process] 17.5 2e-6 0.15e-6 4]
    lmap key {cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs} {dict get $d $key}
} -match near -result [list 3.346875e-15 \
    [expr {(1 - 28 * $boltzmann * 300.15 / $charge) * 1.02e-14 / 3 * (1 + 0.625 + 0.390625)}] \
    [expr {($charge / (28 * $boltzmann * 300.15) - 1) * 3.346875e-15}] \
    2.4e-15 2.4e-15 2.32e-15 2.32e-15]

test device-whole-gm-id {a whole-number gm/ID interpolates as a real} -body {
    dict get [method::device [test_process] 17 2e-6 0.15e-6 4] vgs
} -match near -result 0.56

test device-table-row {gm/ID on a table row takes that row} -body {
    set d [method::device [test_process] 20 2e-6 0.15e-6 4]
    list [dict get $d vgs] [dict get $d id]
} -match near -result [list 0.5 [expr {5e-7 * 8 / 0.15}]]

test device-range-top {the top of the gm/ID range is inside} -body {
    dict get [method::device [test_process] 24 2e-6 0.15e-6 4] vgs
} -match near -result 0.4

test device-range-over {gm/ID just over the table's range fails} -body {
    refusal {method::device [test_process] 24.000001 2e-6 0.15e-6 4}
} -match glob -result {*gm/ID 24.000001 1/V is outside the table's range 10 to 24 1/V*}

test device-range-bottom {the bottom of the gm/ID range is inside} -body {
    dict get [method::device [test_process] 10 2e-6 0.15e-6 4] vgs
} -match near -result 0.7

test device-range-under {gm/ID just under the table's range fails} -body {
    refusal {method::device [test_process] 9.999999 2e-6 0.15e-6 4}
} -match glob -result {*gm/ID 9.999999 1/V is outside the table's range*}

set folded {{0.4 20 1e-7} {0.5 24 5e-7} {0.6 15 2e-6} {0.7 10 6e-6}}

test device-fold-single {below the fold gm/ID meets the table once} -body {
    dict get [method::device [test_process table $folded] 19.999 2e-6 0.15e-6 4] vgs
} -match near -result [expr {0.5 + 0.1 * (24 - 19.999) / 9}]

test device-fold-twice {just above the fold gm/ID meets the table twice and fails} -body {
    refusal {method::device [test_process table $folded] 20.001 2e-6 0.15e-6 4}
} -match glob -result {*not monotonic in gm/ID at 20.001 1/V (segments from rows 1, 2)*}

test device-fold-flat {a flat stretch of the table fails} -body {
    refusal {method::device [test_process table {{0.4 24 1e-7} {0.5 20 5e-7} {0.6 20 2e-6} {0.7 10 6e-6}}] 20 2e-6 0.15e-6 4}
} -match glob -result {*not monotonic in gm/ID at 20*}

set weak {{0.3 30 1e-8} {0.4 24 1e-7} {0.5 20 5e-7}}

test device-weak-over {gm/ID just above (gm/ID)max clamps qs at 0 and Cgsi at 0} -body {
    set d [method::device [test_process table $weak] 28.5 2e-6 0.15e-6 4]
    list [dict get $d qs] [dict get $d cgsi] [dict get $d cbsi]
} -match near -result {0 0 0}

test device-weak-under {gm/ID just under (gm/ID)max keeps a small qs} -body {
    dict get [method::device [test_process table $weak] 27.5 2e-6 0.15e-6 4] qs
} -match near -result [expr {2 * (28 / 27.5 - 1)}]

test device-fingers-zero {zero fingers fail} -body {
    refusal {method::device [test_process] 17.5 2e-6 0.15e-6 0}
} -match glob -result {*finger count 0 is not a whole number of at least 1*}

test device-fingers-one {one finger is a device} -body {
    dict get [method::device [test_process] 17.5 2e-6 0.15e-6 1] wtot
} -match near -result 2e-6

test device-fingers-fraction {a fraction of a finger fails} -body {
    refusal {method::device [test_process] 17.5 2e-6 0.15e-6 2.5}
} -match glob -result {*finger count 2.5 is not a whole number*}

test device-width-zero {a zero finger width fails} -body {
    refusal {method::device [test_process] 17.5 0 0.15e-6 4}
} -match glob -result {*W 0 is not a positive number*}

# Nodal circuits

# Tee of three 50 ohm resistors: Z = [100 50; 50 100], Y = [100 -50; -50 100]/7500.
test nodal-tee {the internal node of a tee is eliminated} -body {
    method::nodal_y {{r 1 m 50} {r m 2 50} {r m 0 50}} {1 2} $f0
} -match complex -result [list [expr {100 / 7500.0}] [expr {-50 / 7500.0}] \
    [expr {-50 / 7500.0}] [expr {100 / 7500.0}]]

test nodal-reactive {a capacitor and an inductor in series between the ports} -body {
    set z [method::add [method::complex 0 [expr {-1 / ($omega * 1e-12)}]] \
        [method::complex 0 [expr {$omega * 2e-9}]]]
    set y [method::div 1 $z]
    near_complex [list $y [method::neg $y] [method::neg $y] $y] \
        [method::nodal_y {{c 1 m 1e-12} {l m 2 2e-9}} {1 2} $f0]
} -result 1

test nodal-vccs {a transconductance from port 1 into port 2} -body {
    method::nodal_y {{vccs 1 0 2 0 0.01} {y 1 0 0.02} {y 2 0 0.001}} {1 2} $f0
} -match complex -result {0.02 0 0.01 0.001}

test nodal-floating {an internal node with no path fails} -body {
    refusal {method::nodal_y {{r 1 0 50} {vccs 1 0 m 0 0.001} {r 2 0 50}} {1 2} $f0}
} -match glob -result {*internal nodes m have no unique solution*}

test nodal-unknown-kind {an unknown element kind fails} -body {
    refusal {method::nodal_y {{q 1 2 50}} {1 2} $f0}
} -match glob -result {*unknown kind "q"*}

test nodal-garbled {a resistor with a word for its value fails} -body {
    refusal {method::nodal_y {{r 1 2 fifty}} {1 2} $f0}
} -match glob -result {*needs a positive value*}

test nodal-capacitor-zero {a capacitor of 0 is an open} -body {
    method::nodal_y {{c 1 2 0} {r 1 0 50} {r 2 0 50}} {1 2} $f0
} -match complex -result {0.02 0 0 0.02}

test nodal-capacitor-negative {a capacitor just under 0 fails} -body {
    refusal {method::nodal_y {{c 1 2 -1e-18} {r 1 0 50} {r 2 0 50}} {1 2} $f0}
} -match glob -result {*needs a value of at least 0*}

test nodal-port-absent {a port on no element fails} -body {
    refusal {method::nodal_y {{r 1 2 50}} {1 3} $f0}
} -match glob -result {*port 3 is on no element*}

# Stage Y matrices

# Build the CS stage as a nodal circuit, gate g, source s, drain d
proc cs_nodal {device c1 l1 rg} {
    set gate [expr {$rg > 0 ? "g" : "in"}]
    set elements {}
    if {$rg > 0} {
        lappend elements [list r in g $rg]
    }
    set values [dict map {key value} $device {expr {double($value)}}]
    dict with values {}
    lappend elements [list c $gate s [expr {$c1 + $cgsi}]] [list c $gate s $cgs_ov] \
        [list c $gate 0 $cgbi] [list c $gate d $cgd_ov] [list c d 0 $cjd] \
        [list c s 0 $cbsi] [list c s 0 $cjs] \
        [list vccs $gate s d s $gm] [list vccs 0 s d s $gmb] [list y d s $gds]
    if {$l1 > 0} {
        lappend elements [list l s 0 $l1]
    } else {
        # ground the source node
        set grounded {}
        foreach element $elements {
            set element [lmap word $element {expr {$word eq "s" ? 0 : $word}}]
            if {[lindex $element 0] eq "c" && [lindex $element 1] eq [lindex $element 2]} {
                continue
            }
            lappend grounded $element
        }
        set elements $grounded
    }
    return [method::nodal_y $elements {in d} $::f0]
}

# Build the CG stage as a nodal circuit, source port, drain port, gate through rg
proc cg_nodal {device rg} {
    set gate [expr {$rg > 0 ? "g" : "0"}]
    set elements {}
    if {$rg > 0} {
        lappend elements [list r g 0 $rg]
    }
    set values [dict map {key value} $device {expr {double($value)}}]
    dict with values {}
    lappend elements [list c $gate s $cgsi] [list c $gate s $cgs_ov] [list c d 0 $cjd] \
        [list c $gate d $cgd_ov] [list c s 0 $cbsi] [list c s 0 $cjs] \
        [list vccs $gate s d s $gm] [list vccs 0 s d s $gmb] [list y d s $gds]
    if {$rg > 0} {
        lappend elements [list c g 0 $cgbi]
    }
    return [method::nodal_y $elements {s d} $::f0]
}

set stage [method::device [test_process] 17.5 2e-6 0.15e-6 24]

foreach {name c1 l1 rg} {
    bare 0 0 0
    c1 150e-15 0 0
    l1 0 1.5e-9 0
    rg 0 0 8
    all 150e-15 1.5e-9 8
} {
    test cs-y-$name "CS closed form equals the nodal build at 2.44 GHz (C1 $c1, L1 $l1, rg $rg)" -body {
        near_complex [cs_nodal $stage $c1 $l1 $rg] \
            [method::cs_y $stage $f0 -c1 $c1 -l1 $l1 -rg $rg]
    } -result 1
}

foreach rg {0 12} {
    test cg-y-rg$rg "CG closed form equals the nodal build at 2.44 GHz (rg $rg)" -body {
        near_complex [cg_nodal $stage $rg] [method::cg_y $stage $f0 -rg $rg]
    } -result 1
}

test cs-y-grounded {without L1 the source is grounded and Y21 tends to gm at low frequency} -body {
    lassign [method::cs_y $stage 1e3] - - y21
    expr {abs([lindex $y21 0] / [dict get $stage gm] - 1.0) < 1e-9}
} -result 1

test cs-y-passive {a CS stage with gm and gmb 0 is reciprocal} -body {
    set passive [dict merge $stage {gm 0 gmb 0}]
    lassign [method::cs_y $passive $f0 -c1 150e-15 -l1 1.5e-9 -rg 8] - y12 y21
    near_complex [list $y12] [list $y21]
} -result 1

test cs-y-active {a CS stage with gm is not reciprocal} -body {
    lassign [method::cs_y $stage $f0 -l1 1.5e-9] - y12 y21
    near_complex [list $y12] [list $y21]
} -result 0

test cascode-nodal {the cascade of the CS and CG stages equals the nodal cascode} -body {
    set second [method::device [test_process] 20 2e-6 0.15e-6 40]
    set values [dict map {key value} $second {expr {double($value)}}]
    dict with values {}
    set elements [list {r g2 0 10} [list c g2 x $cgsi] [list c g2 x $cgs_ov] [list c g2 0 $cgbi] \
        [list c g2 out $cgd_ov] [list c out 0 $cjd] [list c x 0 $cbsi] [list c x 0 $cjs] \
        [list vccs g2 x out x $gm] [list vccs 0 x out x $gmb] [list y out x $gds]]
    set values [dict map {key value} $stage {expr {double($value)}}]
    dict with values {}
    lappend elements {r in g1 8} [list c g1 s1 [expr {$cgsi + $cgs_ov}]] [list c g1 0 $cgbi] \
        [list c g1 x $cgd_ov] [list c x 0 $cjd] [list c s1 0 [expr {$cbsi + $cjs}]] \
        {l s1 0 1.5e-9} [list vccs g1 s1 x s1 $gm] [list vccs 0 s1 x s1 $gmb] [list y x s1 $gds]
    set whole [method::y_to_s [method::nodal_y $elements {in out} $f0]]
    set first [method::y_to_s [method::cs_y $stage $f0 -l1 1.5e-9 -rg 8]]
    near_complex $whole [method::cascade $first [method::y_to_s [method::cg_y $second $f0 -rg 10]]]
} -result 1

test stage-frequency-zero {a frequency of 0 fails} -body {
    refusal {method::cs_y $stage 0}
} -match glob -result {*frequency 0 is not a positive number*}

test stage-frequency-low {a frequency just above 0 gives a matrix} -body {
    llength [method::cs_y $stage 1e-3 -l1 1e-9]
} -result 4

test stage-option-negative {a negative option value fails} -body {
    refusal {method::cs_y $stage $f0 -c1 -1e-18}
} -match glob -result {*-c1 -1e-18 is not a number of at least 0*}

test stage-option-unknown {an unknown option fails} -body {
    refusal {method::cg_y $stage $f0 -l1 1e-9}
} -match glob -result {*unknown option -l1*}

test stage-device-key {a device without gds fails naming the key} -body {
    refusal {method::cs_y [dict remove $stage gds] $f0}
} -match glob -result {*the device has no key gds*}

# Noise

test gamma-limits {gamma is 1/2 in weak inversion and tends to 2/3 in strong} -body {
    list [method::gamma 0] [method::gamma 1.2] [method::gamma 1e9]
} -match near -result [list 0.5 0.5625 [expr {(0.5 + 1e9 / 3.0) / (1 + 1e9 / 2.0)}]]

test gamma-negative {a negative inversion level fails} -body {
    refusal {method::gamma -0.001}
} -match glob -result {*inversion level -0.001 is not a number of at least 0*}

# An ideal transconductor with no gate capacitance draws no input current, so
# rg adds rg T/(zs 290) and the channel gamma n T/(gm zs 290), whatever the
# source degeneration, gmb and gds.
test noise-cs-transconductor {rg and channel noise of a CS stage without gate capacitance} -body {
    set device [bare_device gm 0.02 gmb 0.006 gds 1e-4 cjs 50e-15 qs 1.2 n 1.3 temp 358.15]
    method::cs_noise_factor $device $f0 -rg 20
} -match near -result [expr {1 + 358.15 / (290 * 50) * (20 + 0.5625 * 1.3 / 0.02)}]

test noise-cs-no-rg {without rg the same stage keeps only the channel noise} -body {
    set device [bare_device gm 0.02 gmb 0.006 gds 1e-4 cjs 50e-15 qs 1.2 n 1.3 temp 358.15]
    method::cs_noise_factor $device $f0 -zs 100
} -match near -result [expr {1 + 358.15 / (290 * 100) * 0.5625 * 1.3 / 0.02}]

# With Cgs = C1 + Cgsi and the source on L1 only, the channel noise refers to the
# input with |1 - w^2 L1 Cgs + j w Cgs zs|^2, so F = 1 + that x gamma n T/(gm zs 290).
test noise-cs-degenerated {channel noise of an inductively degenerated CS stage} -body {
    set device [bare_device gm 0.02 cgsi 100e-15 qs 0 n 1.4 temp 300]
    method::cs_noise_factor $device $f0 -c1 50e-15 -l1 2e-9
} -match near -result [expr {1 + ((1 - $omega ** 2 * 2e-9 * 150e-15) ** 2 + ($omega * 150e-15 * 50) ** 2) \
    * 0.5 * 1.4 * 300 / (0.02 * 50 * 290)}]

# With gmb the source sees Z = s L1/(1 + gmb s L1); solving the gate and source
# nodes in closed form gives, with D = 1 + Z (gm + s Cgs) + s Cgs zs and
# G = gm - gmb Z (gm + s Cgs), H_source = zs G/D and H_channel = 1 - gmb Z - Z G/D.
test noise-cs-body {channel noise of a degenerated CS stage with body transconductance} -body {
    set device [bare_device gm 0.02 gmb 0.006 cgsi 150e-15 qs 1.2 n 1.3 temp 300]
    method::cs_noise_factor $device $f0 -l1 2e-9
} -match near -result [apply {{omega boltzmann} {
    set s [list 0 $omega]
    set z [method::div [method::scale $s 2e-9] [method::add 1 [method::scale $s [expr {0.006 * 2e-9}]]]]
    set gate [method::add 0.02 [method::scale $s 150e-15]]
    set d [method::add 1 [method::mul $z $gate] [method::scale $s [expr {150e-15 * 50}]]]
    set g [method::sub 0.02 [method::scale [method::mul $z $gate] 0.006]]
    set source [method::div [method::scale $g 50] $d]
    set channel [method::sub [method::sub 1 [method::scale $z 0.006]] [method::div [method::mul $z $g] $d]]
    set density [expr {4 * $boltzmann * 300 * 0.5625 * 1.3 * 0.02}]
    expr {1 + [method::abs $channel] ** 2 * $density \
        / ([method::abs $source] ** 2 * 4 * $boltzmann * 290 / 50)}
}} $omega $boltzmann]

# With gm 0 the signal passes through Cgd alone and rg is a series loss at T.
test noise-cs-passive {rg in front of a passive CS stage gives 1 + rg T/(zs 290)} -body {
    set device [bare_device gds 1e-3 cgd_ov 50e-15 cjs 10e-15 temp 233.15]
    method::cs_noise_factor $device $f0 -rg 10
} -match near -result [expr {1 + 10 * 233.15 / (50 * 290)}]

test noise-cs-no-path {a CS stage with no path to the drain fails} -body {
    refusal {method::cs_noise_factor [bare_device cjs 10e-15 cgsi 1e-15] $f0}
} -match glob -result {*the signal does not reach the output*}

# CG with only gm and gmb: F = 1 + gamma n gm T/((gm + gmb)^2 zs 290).
test noise-cg-channel {channel noise of a CG stage} -body {
    set device [bare_device gm 0.02 gmb 0.005 qs 3 n 1.25 temp 233.15]
    method::cg_noise_factor $device $f0
} -match near -result [expr {1 + 0.6 * 1.25 * 0.02 * 233.15 / (0.025 ** 2 * 50 * 290)}]

# rg at the CG gate adds its voltage noise through gm: rg gm^2 T/((gm + gmb)^2 zs 290).
test noise-cg-rg {channel and gate resistance noise of a CG stage} -body {
    set device [bare_device gm 0.02 gmb 0.005 qs 3 n 1.25 temp 233.15]
    method::cg_noise_factor $device $f0 -rg 30
} -match near -result [expr {1 + (0.6 * 1.25 * 0.02 + 30 * 0.02 ** 2) * 233.15 / (0.025 ** 2 * 50 * 290)}]

test noise-cg-device {the CG noise of a sized device lies above 1} -body {
    expr {[method::cg_noise_factor $stage $f0 -rg 10] > 1}
} -result 1

test noise-zs-zero {a source resistance of 0 fails} -body {
    refusal {method::cg_noise_factor $stage $f0 -zs 0}
} -match glob -result {*-zs 0 is not a positive number*}

test noise-zs-small {a source resistance just above 0 gives a factor} -body {
    set device [bare_device gm 0.02 gmb 0.005 qs 3 n 1.25 temp 233.15]
    method::cg_noise_factor $device $f0 -zs 1e-3
} -match near -result [expr {1 + 0.6 * 1.25 * 0.02 * 233.15 / (0.025 ** 2 * 1e-3 * 290)}]

test noise-option-unknown {an unknown noise option fails} -body {
    refusal {method::cg_noise_factor $stage $f0 -c1 1e-15}
} -match glob -result {*unknown option -c1*}

# Sweep tables

set table_text {# vgs sweep of one finger
vgs id gm

0.40 1.0e-6 2.4e-5
# a comment between rows
0.45 3.0e-6 6.5e-5
}

test table-rows {rows come back in the column order asked for} -body {
    method::read_table [makeFile $table_text sweep.txt] {gm vgs}
} -result {{2.4e-5 0.40} {6.5e-5 0.45}}

test table-dicts {rows come back as dicts} -body {
    lindex [method::read_table [makeFile $table_text sweep.txt] {vgs id} -as dicts] 1
} -result {vgs 0.45 id 3.0e-6}

test table-all {an empty column list returns every column} -body {
    lindex [method::read_table [makeFile $table_text sweep.txt] {}] 0
} -result {0.40 1.0e-6 2.4e-5}

test table-missing-file {a missing table fails with its name} -body {
    refusal {method::read_table [file join [temporaryDirectory] nosweep.txt] {vgs}}
} -match glob -result {*nosweep.txt: no such file*}

test table-empty {a table with a header and no rows fails} -body {
    refusal {method::read_table [makeFile "# nothing yet\nvgs id gm\n" empty.txt] {vgs}}
} -match glob -result {*empty.txt: no data rows*}

test table-blank {a file of nothing fails} -body {
    refusal {method::read_table [makeFile "" blank.txt] {vgs}}
} -match glob -result {*blank.txt: no data rows*}

test table-short-row {a row with a field missing fails with its line} -body {
    refusal {method::read_table [makeFile "vgs id gm\n0.40 1.0e-6 2.4e-5\n0.45 3.0e-6\n" short.txt] {vgs}}
} -match glob -result {*short.txt line 3: 2 fields where the header names 3*}

test table-garbled {a field that is no number fails with its line} -body {
    refusal {method::read_table [makeFile "vgs id gm\n0.40 1.0e-6x 2.4e-5\n" garbled.txt] {vgs}}
} -match glob -result {*garbled.txt line 2: "1.0e-6x" is not a number*}

test table-nan {a field of nan fails} -body {
    refusal {method::read_table [makeFile "vgs id gm\n0.40 nan 2.4e-5\n" nan.txt] {vgs}}
} -match glob -result {*nan.txt line 2: "nan" is not a number*}

test table-missing-column {a column the header lacks fails} -body {
    refusal {method::read_table [makeFile $table_text sweep.txt] {vgs gds}}
} -match glob -result {*sweep.txt: no column gds (columns: vgs, id, gm)*}

test table-option {an unknown form fails} -body {
    refusal {method::read_table [makeFile $table_text sweep.txt] {vgs} -as lists}
} -match glob -result {*-as lists is not rows or dicts*}

# Current, shunt and match

test gm-id-at-segment {a current halfway up a segment gives the gm/ID halfway} -body {
    method::gm_id_at [test_process] 1.25e-6 1e-6 1e-6 1
} -match near -result 17.5

test gm-id-at-row {a current on a row gives that row's gm/ID} -body {
    method::gm_id_at [test_process] 2e-6 1e-6 1e-6 1
} -match near -result 15

test gm-id-at-fingers {four fingers share the current} -body {
    method::gm_id_at [test_process] 5e-6 1e-6 1e-6 4
} -match near -result 17.5

test gm-id-at-round-trip {the current of a device gives back its gm/ID} -body {
    set device [method::device [test_process] 12.5 4e-6 0.15e-6 8]
    method::gm_id_at [test_process] [dict get $device id] 4e-6 0.15e-6 8
} -match near -result 12.5

test gm-id-at-low {a current under the table fails} -body {
    refusal {method::gm_id_at [test_process] 0.9e-7 1e-6 1e-6 1}
} -match glob -result {*9e-08 A a square is outside the table's range 1e-07 to 6e-06 A}

test gm-id-at-high {a current over the table fails} -body {
    refusal {method::gm_id_at [test_process] 6.1e-6 1e-6 1e-6 1}
} -match glob -result {*6.1e-06 A a square is outside the table's range*}

test gm-id-at-falling {a table whose current falls fails} -body {
    refusal {method::gm_id_at [test_process table {{0.4 24 1e-7} {0.5 20 5e-8}}] 7e-8 1e-6 1e-6 1}
} -match glob -result {*does not rise at vgs 0.5 V}

test square-current-middle {halfway between rows gives the current halfway} -body {
    method::square_current_at [test_process] 0.55
} -match near -result 1.25e-6

test square-current-row {a row gives its own current} -body {
    method::square_current_at [test_process] 0.7
} -match near -result 6e-6

test square-current-low {a vgs under the table fails} -body {
    refusal {method::square_current_at [test_process] 0.399}
} -match glob -result {*vgs 0.399 V is outside the table's range 0.4 to 0.7 V}

test square-current-high {a vgs over the table fails} -body {
    refusal {method::square_current_at [test_process] 0.701}
} -match glob -result {*vgs 0.701 V is outside*}

test square-current-word {a word for vgs fails} -body {
    refusal {method::square_current_at [test_process] high}
} -match glob -result {*vgs "high" is not a number}

test shunt-real {50 ohm across a 50 ohm line gives S11 -1/3 and S21 2/3} -body {
    method::shunt_s 0.02
} -match complex -result {{-0.333333333333 0} {0.666666666667 0} {0.666666666667 0} {-0.333333333333 0}}

test shunt-imaginary {j0.02 S across a 50 ohm line} -body {
    method::shunt_s {0 0.02}
} -match complex -result {{-0.2 -0.4} {0.8 -0.4} {0.8 -0.4} {-0.2 -0.4}}

test match-conjugate {each port sees the conjugate of its termination} -body {
    set device [method::device [test_process] 12.0 4e-6 0.15e-6 24]
    set s [method::cascade [method::cascade [method::y_to_s [method::cs_y $device 2.44e9 -l1 0.5e-9]] \
        [method::y_to_s [method::cg_y $device 2.44e9]]] [method::shunt_s [expr {1.0 / 600}]]]
    lassign [method::conjugate_match $s] source load
    lassign $s s11 s12 s21 s22
    set seen {}
    foreach {termination own other} [list $load $s11 $s22 $source $s22 $s11] {
        set gamma [method::div [method::sub $termination 50.0] [method::add $termination 50.0]]
        set port [method::add $own [method::div [method::mul $s12 $s21 $gamma] \
            [method::sub 1.0 [method::mul $other $gamma]]]]
        lappend seen [method::scale [method::div [method::add 1.0 $port] [method::sub 1.0 $port]] 50.0]
    }
    list {*}[method::conj [lindex $seen 0]] {*}[method::conj [lindex $seen 1]]
} -match near -result [apply {{} {
    set device [method::device [test_process] 12.0 4e-6 0.15e-6 24]
    set s [method::cascade [method::cascade [method::y_to_s [method::cs_y $device 2.44e9 -l1 0.5e-9]] \
        [method::y_to_s [method::cg_y $device 2.44e9]]] [method::shunt_s [expr {1.0 / 600}]]]
    concat {*}[method::conjugate_match $s]
}}]

test match-unstable {a two-port with K under 1 has no simultaneous match} -body {
    refusal {method::conjugate_match {{0.9 0} {0.1 0} {5 0} {0.9 0}}}
} -match glob -result {*K is * not above 1, so no simultaneous match exists}

cleanupTests
