# Gallery cell list

# Print each gallery cell with its deep n-well flag and its MOSFET flag
# The ring and tub rule runs on the cells that hold MOSFETs.
set kit [lindex $argv 0]
set list [file join [file dirname [info script]] gallery_$kit.tcl]
if {[llength $argv] > 1} {
    set list [lindex $argv 1]
}
if {![file exists $list]} {
    puts stderr "cells: kit $kit has no gallery list ($list)"
    exit 1
}
source $list
foreach {cell device ring} $gallery {
    set dnw 0
    if {[dict exists $ring -dnw]} {
        set dnw [dict get $ring -dnw]
    }
    set mosfets [expr {[lindex $device 0] in {rfmos stack mirror}}]
    puts "$cell $dnw $mosfets"
}
