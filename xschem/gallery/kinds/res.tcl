# Gallery schematic of lew::res

namespace eval kinds::res {}

# Read the kit table and the leg arithmetic of lew::res
# The schematic takes its leg count and length from the same procs that draw
# the layout, so that LVS compares like with like.
namespace eval ::lew {}
source [file join $root lew kit sky130.tcl]
source [file join $root lew res.tcl]

# Check the options and return the entry
proc kinds::res::check {cell words} {
    set options [option_dict $cell res $words {-dev -r -w}]
    foreach option {-dev -r} {
        if {![dict exists $options $option]} {
            fail "$cell: the res has no $option"
        }
    }

    # device, value and width
    set dev [dict get $options -dev]
    if {$dev ni {res_xhigh_po res_high_po res_generic_po}} {
        fail "$cell: device $dev has no schematic here (only res_xhigh_po, res_high_po, res_generic_po)"
    }
    set device [dict get $::lew::kit::sky130::devices $dev]
    set value [dict get $options -r]
    if {![string is double -strict $value] || $value <= 0 || $value > 1e12} {
        fail "$cell: -r $value is not a positive number of ohm"
    }
    set width 1.41
    if {[dict exists $options -w]} {
        set width [dict get $options -w]
    }
    if {![string is double -strict $width] || $width <= 0} {
        fail "$cell: -w $width is not a width in um"
    }

    # width on the grid and in the device's range
    lassign $::lew::kit::sky130::grid grid grid_rule
    set steps [expr {$width / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "$cell: -w $width um is off the manufacturing grid of $grid um ($grid_rule)"
    }
    if {[catch {::lew::res_width lew::res $device $dev $width} width]} {
        fail "$cell: $width"
    }

    # legs
    set most [lindex [dict get $::lew::kit::sky130::limits res_legs] 0]
    lassign [::lew::res_legs $device $value $width $grid $most] count length exact
    lassign [::lew::res_least_length $device] least rule
    if {$exact + 1e-9 < $least} {
        fail "$cell: -r $value ohm needs a length of [format %.6f $exact] um, under the least length $least um ($rule)"
    }
    if {$count > $most} {
        fail "$cell: -r $value ohm needs $count legs, over the $most legs that lew::res draws"
    }
    return [dict create dev $dev value $value width $width legs $count length $length \
        ports {plus minus}]
}

# Describe the device in one line
proc kinds::res::describe {entry} {
    dict with entry {}
    set count [expr {$legs == 1 ? "1 leg" : "$legs legs in series"}]
    return "$dev of $value ohm, $count of $width um x $length um"
}

# Write one leg at a place
# The extraction gives each leg as its own device, with plus on P and minus
# on M. The symbol of each res_xhigh_po and res_high_po width writes L and
# mult, and has a body pin. The res_generic_po symbol writes W as well, and
# has no body pin, since its model has no substrate node.
proc kinds::res::leg {dev name x y width length plus minus body} {
    set symbol $dev
    set fixed [expr {$dev in {res_xhigh_po res_high_po}}]
    if {$fixed} {
        set symbol ${dev}_[string map {. p} $width]
    }
    set lines {}
    lappend lines "C {sky130_fd_pr/$symbol.sym} $x $y 0 0 {name=$name"
    if {!$fixed} {
        lappend lines "W=$width"
    }
    lappend lines "L=$length"
    lappend lines "model=$symbol"
    lappend lines "spiceprefix=X"
    lappend lines "mult=1"
    lappend lines "}"
    lappend lines {*}[pin_label $x [expr {$y - 30}] $plus 1]
    lappend lines {*}[pin_label $x [expr {$y + 30}] $minus 1]
    if {$fixed} {
        lappend lines {*}[pin_label [expr {$x - 20}] $y $body -1]
    }
    return $lines
}

# Write the device lines
# The legs run in series from plus to minus through the nets n1, n2 and on.
proc kinds::res::devices {entry body} {
    dict with entry {}
    set lines {}
    for {set index 0} {$index < $legs} {incr index} {
        set from [expr {$index == 0 ? "plus" : "n$index"}]
        set to [expr {$index == $legs - 1 ? "minus" : "n[expr {$index + 1}]"}]
        lappend lines {*}[leg $dev R[expr {$index + 1}] [expr {400 + 200 * $index}] 0 \
            $width $length $from $to $body]
    }
    return $lines
}
