# Tcl tests of the lew package

# Restore the clock command, which tcltest needs and Magic's interpreter lacks
if {[namespace which -command ::clock] eq ""} {
    namespace ensemble create -command ::clock -map [dict create \
        add ::tcl::clock::add clicks ::tcl::clock::clicks format ::tcl::clock::format \
        microseconds ::tcl::clock::microseconds milliseconds ::tcl::clock::milliseconds \
        scan ::tcl::clock::scan seconds ::tcl::clock::seconds]
}

# Run every test file in this Magic, one after another
package require tcltest
lappend auto_path [file normalize lew]
package require lew
set here [file normalize tests/tcl]
tcltest::configure -testdir $here -singleproc 1 -verbose {start pass fail error}
tcltest::configure -tmpdir [file normalize build/tests/tcl]
file mkdir [tcltest::configure -tmpdir]

# Source every test file in this interpreter
# runAllTests reports a test file that stops with an error only after the
# totals, so such a file is caught here and counted as one failed test.
set tcltest::testSingleFile false
foreach file [lsort [glob -directory $here *.test]] {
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
tcltest::cleanupTests 1
quit -noprompt
