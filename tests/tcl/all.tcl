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
tcltest::configure -testdir [file normalize tests/tcl] -singleproc 1 -verbose {start pass fail error}
tcltest::configure -tmpdir [file normalize build/tests/tcl]
file mkdir [tcltest::configure -tmpdir]
tcltest::runAllTests
quit -noprompt
