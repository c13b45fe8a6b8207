# Gallery schematic of lew::rfmos

namespace eval kinds::rfmos {}

# Check the options and return the entry
proc kinds::rfmos::check {cell words} {
    set device [option_dict $cell rfmos $words {-dev -w -l -nf -gate}]
    foreach option {-dev -w -l -nf} {
        if {![dict exists $device $option]} {
            fail "$cell: the rfmos has no $option"
        }
    }

    # device, sizes and finger count
    set dev [dict get $device -dev]
    if {$dev ne "nfet_01v8"} {
        fail "$cell: device $dev has no schematic here (only nfet_01v8)"
    }
    foreach option {-w -l} {
        set value [dict get $device $option]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$cell: $option $value is not a positive length in um"
        }
    }
    set fingers [dict get $device -nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail "$cell: -nf $fingers is not a finger count of 1 or more"
    }
    set gate one_end
    if {[dict exists $device -gate]} {
        set gate [dict get $device -gate]
    }
    if {$gate ni {one_end both_ends}} {
        fail "$cell: -gate $gate is neither one_end nor both_ends"
    }
    return [dict create width [dict get $device -w] length [dict get $device -l] \
        fingers $fingers gate $gate ports {d g s}]
}

# Describe the device in one line
proc kinds::rfmos::describe {entry} {
    dict with entry {}
    set count [expr {$fingers == 1 ? "1 finger" : "$fingers fingers"}]
    set ends [expr {$gate eq "one_end" ? "one end" : "both ends"}]
    return "nfet_01v8, $count of $width um x $length um, gate strapped at $ends"
}

# Write one nfet_01v8 of a finger count at a place
# The device sits at the finger width with nf = 1 and mult equal to the
# finger count. The kit models give another current for nf > 1 than for the
# same fingers in parallel, and the extracted layout holds the fingers.
proc kinds::rfmos::nfet {name x y width length fingers drain gate source body} {
    set lines {}
    lappend lines "C {sky130_fd_pr/nfet_01v8.sym} $x $y 0 0 {name=$name"
    lappend lines "W=$width"
    lappend lines "L=$length"
    lappend lines "nf=1"
    lappend lines "mult=$fingers"
    lappend lines {ad="'int((nf+1)/2) * W/nf * 0.29'"}
    lappend lines {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    lappend lines {as="'int((nf+2)/2) * W/nf * 0.29'"}
    lappend lines {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    lappend lines {nrd="'0.29 / W'" nrs="'0.29 / W'"}
    lappend lines "sa=0 sb=0 sd=0"
    lappend lines "model=nfet_01v8"
    lappend lines "spiceprefix=X"
    lappend lines "}"
    lappend lines {*}[pin_label [expr {$x + 20}] [expr {$y - 30}] $drain 1]
    lappend lines {*}[pin_label [expr {$x - 20}] $y $gate -1]
    lappend lines {*}[pin_label [expr {$x + 20}] [expr {$y + 30}] $source 1]
    lappend lines {*}[pin_label [expr {$x + 20}] $y $body 1]
    return $lines
}

# Write the device lines
proc kinds::rfmos::devices {entry body} {
    dict with entry {}
    return [nfet M1 400 0 $width $length $fingers d g s $body]
}
