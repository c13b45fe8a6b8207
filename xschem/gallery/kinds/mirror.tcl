# Gallery schematic of lew::mirror

namespace eval kinds::mirror {}

# Check the options and return the entry
proc kinds::mirror::check {cell words} {
    set mirror [option_dict $cell mirror $words {-dev -ratio -dummies -centroid -w -l}]
    foreach option {-dev -ratio -dummies -w -l} {
        if {![dict exists $mirror $option]} {
            fail "$cell: the mirror has no $option"
        }
    }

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
    return [dict create width [dict get $mirror -w] length [dict get $mirror -l] \
        reference $reference output $output dummies $dummies centroid $centroid \
        ports {dref dout g s}]
}

# Describe the mirror in one line
proc kinds::mirror::describe {entry} {
    dict with entry {}
    set place [expr {$centroid ? "reference at the centre" : "reference first"}]
    switch -- $dummies {
        0 { set ends "no dummies" }
        1 { set ends "1 dummy at each end" }
        default { set ends "$dummies dummies at each end" }
    }
    return "nfet_01v8 mirror $reference:$output of $width um x $length um fingers, $place, $ends"
}

# Write the device lines
# The dummies are one device with every terminal on the source, at twice the
# count of one end.
proc kinds::mirror::devices {entry body} {
    dict with entry {}
    set lines [kinds::rfmos::nfet M1 400 0 $width $length $reference dref g s $body]
    lappend lines {*}[kinds::rfmos::nfet M2 700 0 $width $length $output dout g s $body]
    if {$dummies > 0} {
        lappend lines {*}[kinds::rfmos::nfet M3 1000 0 $width $length [expr {2 * $dummies}] s s s $body]
    }
    return $lines
}
