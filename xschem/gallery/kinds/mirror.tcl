# Gallery schematic of lew::mirror

# Read the core finger from the kit table
# lew::mirror takes it where the options leave -dev, -w or -l out, and so
# does the schematic.
namespace eval ::lew {}
if {![namespace exists ::lew::kit::sky130]} {
    source [file join $root lew kit sky130.tcl]
}
namespace eval kinds::mirror {
    variable defaults $::lew::kit::sky130::core_finger
}

# Check the options and return the entry
proc kinds::mirror::check {cell words} {
    variable defaults
    set mirror [option_dict $cell mirror $words {-dev -ratio -dummies -centroid -w -l}]
    foreach option {-ratio -dummies} {
        if {![dict exists $mirror $option]} {
            fail "$cell: the mirror has no $option"
        }
    }
    set mirror [dict merge $defaults $mirror]

    # device and sizes
    set dev [dict get $mirror -dev]
    if {$dev ne "nfet_01v8"} {
        fail "$cell: device $dev has no schematic here (only nfet_01v8)"
    }
    foreach option {-w -l} {
        set value [dict get $mirror $option]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$cell: $option $value is not a positive length in um"
        }
    }

    # ratio, dummies and arrangement
    set ratio [dict get $mirror -ratio]
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} $ratio -> reference output]} {
        fail "$cell: -ratio $ratio is not A:B with whole positive finger counts A and B"
    }
    set dummies [dict get $mirror -dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        fail "$cell: -dummies $dummies is not a whole number of at least 0"
    }
    set centroid 1
    if {[dict exists $mirror -centroid]} {
        set centroid [dict get $mirror -centroid]
    }
    if {$centroid ni {0 1}} {
        fail "$cell: -centroid $centroid is neither 0 nor 1"
    }
    if {$centroid && $output % 2} {
        fail "$cell: -ratio $ratio with -centroid 1 has an odd output count $output, which cannot be halved"
    }
    return [dict create width [dict get $mirror -w] length [dict get $mirror -l] \
        reference $reference output $output dummies $dummies centroid $centroid \
        ports {dref dout g s}]
}

# Count the dummies on each drain net
# A dummy that touches a drain column of the row has that drain, its gate
# and its source on s, and the rest lie wholly on s. With the reference at the
# centre, an odd reference stands between two more dummies, the right one on
# dref, and an odd half of the output ends in a dout column beside an end
# dummy on each side. In a plain row an odd reference ends in a dref column
# beside the left end dummy and an odd output in a dout column beside the
# right one. Returns the counts on s, dref and dout.
proc kinds::mirror::dummy_counts {entry} {
    dict with entry {}
    set inner 0
    set on_dref 0
    set on_dout 0
    if {$centroid} {
        if {$reference % 2} {
            set inner 2
            set on_dref 1
        }
        if {$dummies > 0 && ($output / 2) % 2} {
            set on_dout 2
        }
    } elseif {$dummies > 0} {
        set on_dref [expr {$reference % 2}]
        set on_dout [expr {$output % 2}]
    }
    set on_source [expr {2 * $dummies + $inner - $on_dref - $on_dout}]
    return [list $on_source $on_dref $on_dout]
}

# Describe the mirror in one line
proc kinds::mirror::describe {entry} {
    dict with entry {}
    set place [expr {$centroid ? "reference at the centre" : "reference first"}]
    if {$centroid && $reference % 2} {
        append place " between two dummies"
    }
    switch -- $dummies {
        0 { set ends "no dummies" }
        1 { set ends "1 dummy at each end" }
        default { set ends "$dummies dummies at each end" }
    }
    return "nfet_01v8 mirror $reference:$output of $width um x $length um fingers, $place, $ends"
}

# Write the device lines
# The dummies are one device for each drain net they touch, so that LVS
# matches the extracted fingers.
proc kinds::mirror::devices {entry body} {
    dict with entry {}
    set lines [kinds::rfmos::nfet M1 400 0 $width $length $reference dref g s $body]
    lappend lines {*}[kinds::rfmos::nfet M2 700 0 $width $length $output dout g s $body]
    set x 1000
    set number 3
    foreach count [dummy_counts $entry] drain {s dref dout} {
        if {$count > 0} {
            lappend lines {*}[kinds::rfmos::nfet M$number $x 0 $width $length $count $drain s s $body]
            incr x 300
            incr number
        }
    }
    return $lines
}
