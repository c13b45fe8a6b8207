# Generated gallery schematics

package require tcltest
namespace import ::tcltest::*

# Compare each committed schematic with a fresh copy from its generator
test schematics-current {the committed schematics equal the generator's output} -body {
    set fresh [file join [tcltest::configure -tmpdir] schematics]
    file delete -force $fresh
    file mkdir $fresh
    exec tclsh xschem/gallery/make_schematics.tcl layout/gallery_sky130.tcl $fresh
    set differing {}
    foreach path [lsort [glob -directory $fresh *.sch]] {
        set committed [file join xschem gallery sky130 [file tail $path]]
        if {![file exists $committed]} {
            lappend differing "[file tail $path] (not committed)"
            continue
        }
        set a [open $path rb]
        set b [open $committed rb]
        if {[read $a] ne [read $b]} {
            lappend differing [file tail $path]
        }
        close $a
        close $b
    }
    set differing
} -result {}

cleanupTests
