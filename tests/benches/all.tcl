# Tcl tests of the bench scripts

package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set temporary [file join $root build tests benches]
file mkdir $temporary
tcltest::configure -testdir $here -tmpdir $temporary -singleproc 1 \
    -verbose {start pass fail error}
tcltest::configure {*}$argv

# Pick every test file
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    tcltest::test benches-files {test files are present} -body {
        error "no test files in $here"
    }
}

# Source every test file in this interpreter
# runAllTests reports a test file that stops with an error only after the
# totals, so such a file is caught here and counted as one failed test.
# Clearing testSingleFile keeps each file's counts for the closing totals.
set tcltest::testSingleFile false
foreach file $files {
    set name [file tail $file]
    puts [tcltest::outputChannel] $name
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts [tcltest::outputChannel] "Test file error: $message"
        tcltest::test $name-loads "$name runs to its end" -body {
            error $message
        }
    }
}

# Report the totals and fail on any failed test
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests 1
exit [expr {$failed > 0}]
