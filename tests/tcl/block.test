# Core command and its sizing file

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set trial [file normalize tests/cases/sizing/lna_sky130_trial.tcl]

# Reading
test block-reads {a good sizing file is read before the unbuilt drawing stops the command} -body {
    refusal {lew::block t_block -kit sky130 -from $trial}
} -match glob -result {*lna_sky130_trial.tcl was read, but drawing the core is not built yet*}

test block-garbled {a garbled sizing file stops the command with the reader's message} -body {
    set file [file join [tcltest::configure -tmpdir] garbled_sizing.tcl]
    set channel [open $file w]
    # Write the open brace as an escape, so that this test's own braces balance
    puts $channel "kit sky130\nm1 \x7bmodel sky130_fd_pr__nfet_01v8 fingers 48"
    close $channel
    refusal {lew::block t_garbled -kit sky130 -from $file}
} -match glob -result {lew::read_sizing: *garbled_sizing.tcl: the entries do not form a list*}

test block-missing {a missing sizing file is refused} -body {
    refusal {lew::block t_missing -kit sky130 -from no_such_sizing.tcl}
} -match glob -result {*-from no_such_sizing.tcl is not a file}

test block-nokit {an unknown kit is refused by name} -body {
    refusal {lew::block t_nokit -kit nokit -from $trial}
} -match glob -result {*-kit nokit is not a known kit*}

test block-from-required {the sizing file is required} -body {
    refusal {lew::block t_from -kit sky130}
} -match glob -result {*-from is required*}

cleanupTests
