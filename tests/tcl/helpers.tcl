# Shared test helpers

# Run a command and return its error, failing where none is raised
proc refusal {script} {
    set before [cellname list allcells]
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    set after [cellname list allcells]
    if {$before ne $after} {
        return "cells changed: [lmap cell $after {expr {$cell in $before ? [continue] : $cell}}]"
    }
    return $message
}

# Count the devices that Magic extracts from a cell
proc extracted_devices {cell} {
    set folder [file join [tcltest::configure -tmpdir] extract_$cell]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    extract do local
    extract all
    cd $here
    set count 0
    set file [open [file join $folder $cell.ext]]
    foreach line [split [read $file] \n] {
        if {[regexp {^device msubckt sky130_fd_pr__nfet_01v8 } $line]} {
            incr count
        }
    }
    close $file
    return $count
}

# Read the rectangles of one layer from a saved cell, in nm
proc saved_rects {cell layer} {
    set folder [file join [tcltest::configure -tmpdir] saved]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    save $cell
    cd $here
    set file [open [file join $folder $cell.mag]]
    set text [read $file]
    close $file
    # Magic leaves magscale out when every edge lies on its 10 nm lambda
    set numerator 1
    set denominator 1
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set scale [expr {10.0 * $numerator / $denominator}]
    set rects {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [lmap value [list $a $b $c $d] {expr {round($value * $scale)}}]
        }
    }
    return $rects
}

# Write a cell to GDS and list its vertices off the manufacturing grid
proc off_grid_vertices {cell grid_nm} {
    set gds [file join [tcltest::configure -tmpdir] $cell.gds]
    load $cell
    gds write $gds
    set script {
import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
step = round(float(sys.argv[2]) / (layout.dbu * 1000))
bad = 0
for cell in layout.each_cell():
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                for point in shape.polygon.each_point_hull():
                    if point.x % step or point.y % step:
                        bad += 1
print(bad)
}
    return [string trim [exec $::env(PYTHON_EXE) -c $script $gds $grid_nm]]
}
