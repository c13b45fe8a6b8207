# Tests of the sizing file reader

package require tcltest
namespace import ::tcltest::*

namespace eval sizing_file {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable trial [file join $root tests cases sizing lna_sky130_trial.tcl]
    variable written {}
}

# Load the reader
test sizing-file-loads {lew/sizing.tcl loads in tclsh} -body {
    source [file join $sizing_file::root lew sizing.tcl]
    namespace which -command ::lew::read_sizing
} -result ::lew::read_sizing

# Write a changed copy of the trial file
# Each change is a regexp and its replacement on the whole text.
proc sizing_file::changed {name args} {
    variable trial
    set channel [open $trial r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line -- $pattern $text $replacement text]} {
            error "sizing_file::changed: pattern $pattern is not in the trial file"
        }
    }
    variable written
    set file [file join [temporaryDirectory] $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    lappend written $file
    return $file
}

# Read a file and return the error message
proc sizing_file::message {file {kit sky130}} {
    if {![catch {lew::read_sizing $file $kit} message]} {
        return "read without error"
    }
    return $message
}

# Good files

test sizing-file-trial {the trial file reads into a dict} -body {
    set sizing [lew::read_sizing $sizing_file::trial sky130]
    list [dict get $sizing kit] [dict get $sizing m1 fingers] [dict get $sizing bias m1_gm_id] \
        [dict exists $sizing c1]
} -result {sky130 48 12.8 0}

test sizing-file-c1 {an optional c1 of the capacitor form reads} -body {
    set file [sizing_file::changed c1 {^# Bias at tt} \
        "c1 {model sky130_fd_pr__cap_mim_m3_1 width 10e-06 length 10e-06 count 1 farads 2e-13}\n# Bias at tt"]
    dict get [lew::read_sizing $file sky130] c1 farads
} -result 2e-13

# Garbled and incomplete files

test sizing-file-missing {a missing file fails} -body {
    sizing_file::message [file join [temporaryDirectory] no_such_sizing.tcl]
} -match glob -result {*no_such_sizing.tcl: no such file}

test sizing-file-braces {an unbalanced brace fails} -body {
    sizing_file::message [sizing_file::changed braces {fingers 48\}} {fingers 48}]
} -match glob -result {*do not form a list*}

test sizing-file-odd {a key without a value fails} -body {
    sizing_file::message [sizing_file::changed odd {^temperature 27$} {temperature}]
} -match glob -result {*do not form a list*}

test sizing-file-empty {a file of comments only fails} -body {
    set file [file join [temporaryDirectory] comments.tcl]
    lappend sizing_file::written $file
    set channel [open $file w]
    puts $channel "# nothing here"
    close $channel
    sizing_file::message $file
} -match glob -result {*holds no entries}

test sizing-file-key-missing {a missing device fails} -body {
    sizing_file::message [sizing_file::changed no_m3 {^m3 .*$} {}]
} -match glob -result {*key m3 is missing}

test sizing-file-key-unknown {an unknown key fails} -body {
    sizing_file::message [sizing_file::changed unknown {^temperature 27$} "temperature 27\nm4 {}"]
} -match glob -result {*unknown key m4*}

test sizing-file-key-twice {a key given twice fails} -body {
    sizing_file::message [sizing_file::changed twice {^temperature 27$} "temperature 27\ntemperature 85"]
} -match glob -result {*key temperature is given 2 times}

test sizing-file-field-missing {a device without its finger count fails} -body {
    sizing_file::message [sizing_file::changed no_fingers { fingers 32\}} "\}"]
} -match glob -result {*m2 has no field fingers}

test sizing-file-field-unknown {a device with an unknown field fails} -body {
    sizing_file::message [sizing_file::changed extra { fingers 2\}} " fingers 2 nf 2\}"]
} -match glob -result {*m3 has an unknown field nf*}

test sizing-file-kit {a file of another kit fails} -body {
    sizing_file::message $sizing_file::trial ihp
} -match glob -result {*kit is "sky130", but kit ihp was asked for}

test sizing-file-nokit {an unknown kit fails} -body {
    sizing_file::message $sizing_file::trial nokit
} -result {lew::read_sizing: kit nokit has no sizing (known: sky130, ihp)}

test sizing-file-model {a model of another kit fails} -body {
    sizing_file::message [sizing_file::changed model {m1 \{model sky130_fd_pr__nfet_01v8} "m1 \{model sg13_lv_nmos"]
} -match glob -result {*m1 model sg13_lv_nmos is not a transistor of kit sky130*}

test sizing-file-word {a word for a number fails} -body {
    sizing_file::message [sizing_file::changed word {ohms 7700} {ohms 7k7}]
} -match glob -result {*r1 ohms is "7k7", not a number}

test sizing-file-negative {a negative length fails} -body {
    sizing_file::message [sizing_file::changed negative {length 5.0e-06} {length -5.0e-06}]
} -match glob -result {*r1 length is -5.0e-06, not a positive number}

test sizing-file-zero-current {a zero bias current fails} -body {
    sizing_file::message [sizing_file::changed zero {idd 3.0e-3} {idd 0}]
} -match glob -result {*bias idd is 0, not a positive number}

test sizing-file-fraction {a fractional finger count fails} -body {
    sizing_file::message [sizing_file::changed fraction {fingers 48} {fingers 47.5}]
} -match glob -result {*m1 fingers is 47.5, not a whole number of at least 1}

test sizing-file-impedance {an impedance without its imaginary part fails} -body {
    sizing_file::message [sizing_file::changed impedance {input_impedance \{20.0 -150.0\}} {input_impedance 20.0}]
} -match glob -result {*method input_impedance is "20.0", not a pair*}

test sizing-file-figure {a method figure that is not a number fails} -body {
    sizing_file::message [sizing_file::changed figure {nf_db 1.44} {nf_db low}]
} -match glob -result {*method tt nf_db is "low", not a number}

# Remove the written copies
file delete {*}$sizing_file::written
