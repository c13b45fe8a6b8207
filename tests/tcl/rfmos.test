# Geometry of lew::rfmos

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# finger count
foreach fingers {1 2 7 24} {
    test fingers-$fingers "$fingers fingers extract as $fingers devices" -body {
        lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf $fingers -name g_fingers_$fingers
        extracted_devices g_fingers_$fingers
    } -result $fingers
}

# Tell on which sides of the fingers the poly contacts lie
proc strap_sides {cell} {
    set gates [saved_rects $cell nmos]
    set low [tcl::mathfunc::min {*}[lmap rect $gates {lindex $rect 1}]]
    set high [tcl::mathfunc::max {*}[lmap rect $gates {lindex $rect 3}]]
    set sides {}
    foreach rect [saved_rects $cell polycont] {
        lassign $rect x1 y1 x2 y2
        if {$y1 >= $high} {
            lappend sides above
        } elseif {$y2 <= $low} {
            lappend sides below
        } else {
            lappend sides across
        }
    }
    return [lsort -unique $sides]
}

# gate straps
test straps-one-end {one strap lies above the fingers} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf 3 -gate one_end -name g_one
    strap_sides g_one
} -result above

test straps-both-ends {two straps lie above and below the fingers} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf 3 -gate both_ends -name g_both
    strap_sides g_both
} -result {above below}

test straps-both-ends-single {a single finger has both straps too} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 0.42 -l 0.15 -nf 1 -gate both_ends -name g_both_single
    strap_sides g_both_single
} -result {above below}

# Sum the area of a rectangle that a list of disjoint rectangles covers
proc covered_area {rect rects} {
    lassign $rect x1 y1 x2 y2
    set area 0
    foreach other $rects {
        lassign $other a1 b1 a2 b2
        set width [expr {min($x2, $a2) - max($x1, $a1)}]
        set height [expr {min($y2, $b2) - max($y1, $b1)}]
        if {$width > 0 && $height > 0} {
            set area [expr {$area + $width * $height}]
        }
    }
    return $area
}

# Tell whether disjoint rectangles cover a rectangle wholly
proc covers {rects rect} {
    lassign $rect x1 y1 x2 y2
    expr {[covered_area $rect $rects] == ($x2 - $x1) * ($y2 - $y1)}
}

# List each finger's contacts into the gate bus, and the fingers that lack one
# A finger's contact on one side is the polycont across the finger's whole
# length of gate, with mcon on it and metal1 over both. The port check asks
# the gate label to lie on metal1 over every upper contact.
proc gate_contacts {cell} {
    set contacts [saved_rects $cell polycont]
    set mcons [saved_rects $cell viali]
    set metal1 [concat [saved_rects $cell metal1] $mcons [saved_rects $cell via1]]
    set gate_port {}
    foreach entry [lew::cell_property $cell lew_ports] {
        if {[lindex $entry 0] eq "g"} {
            set gate_port [lrange $entry 2 5]
        }
    }
    set report {}
    set finger 0
    foreach gate [lsort -integer -index 0 [saved_rects $cell nmos]] {
        lassign $gate x1 y1 x2 y2
        set sides {}
        foreach contact $contacts {
            lassign $contact c1 d1 c2 d2
            if {$c1 > $x1 || $c2 < $x2} {
                continue
            }
            set head [list $x1 $d1 $x2 $d2]
            if {![covers $mcons $head] || ![covers $metal1 $head]} {
                continue
            }
            if {$d1 >= $y2} {
                lappend sides above
                if {$gate_port ne "" && [covers [list $gate_port] $head] && [covers $metal1 $gate_port]} {
                    lappend sides port
                }
            } elseif {$d2 <= $y1} {
                lappend sides below
            }
        }
        lappend report $finger [lsort -unique $sides]
        incr finger
    }
    return $report
}

# Keep the fingers whose contacts differ from the expected sides
proc wrong_fingers {report expected} {
    set wrong {}
    foreach {finger sides} $report {
        if {$sides ne $expected} {
            lappend wrong $finger $sides
        }
    }
    return $wrong
}

# every finger contacted into the gate bus
foreach {fingers width} {1 0.42 2 4 7 4 24 4} {
    test bus-one-end-$fingers "each of $fingers fingers is contacted into the upper bus under the gate port" -body {
        set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w $width -l 0.15 -nf $fingers -gate one_end -name g_bus_one_$fingers]
        set report [gate_contacts $cell]
        list [expr {[llength $report] / 2}] [wrong_fingers $report {above port}]
    } -result [list $fingers {}]

    test bus-both-ends-$fingers "each of $fingers fingers is contacted into both buses" -body {
        set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w $width -l 0.15 -nf $fingers -gate both_ends -name g_bus_both_$fingers]
        set report [gate_contacts $cell]
        list [expr {[llength $report] / 2}] [wrong_fingers $report {above below port}]
    } -result [list $fingers {}]
}

# Erase part of the contacts, so that the check shows it can fail
test bus-lost-contact {a finger whose upper contact is cut is named} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 7 -gate both_ends -name g_bus_cut]
    set gate [lindex [lsort -integer -index 0 [saved_rects $cell nmos]] 3]
    set contact [lindex [lsort -integer -index 1 -decreasing [saved_rects $cell polycont]] 0]
    load $cell
    lew::set_box [lindex $gate 0] [lindex $contact 1] [lindex $gate 2] [lindex $contact 3]
    erase viali
    paint metal1
    wrong_fingers [gate_contacts $cell] {above below port}
} -result {3 below}

test bus-port-moved {a gate port off the bus is found} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 2 -gate one_end -name g_bus_port]
    set ports [lmap entry [lew::cell_property $cell lew_ports] {
        if {[lindex $entry 0] eq "g"} {
            lassign $entry name key x1 y1 x2 y2
            list $name $key $x1 [expr {$y1 - 2000}] $x2 [expr {$y2 - 2000}]
        } else {
            set entry
        }
    }]
    load $cell
    property lew_ports $ports
    wrong_fingers [gate_contacts $cell] {above port}
} -result {0 above 1 above}

# grid
test grid-odd-sizes {odd sizes leave no vertex off the 5 nm grid} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 0.425 -l 0.155 -nf 1 -gate both_ends -name g_grid_1
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 2.005 -l 0.185 -nf 3 -gate one_end -name g_grid_3
    list [off_grid_vertices g_grid_1 5] [off_grid_vertices g_grid_3 5]
} -result {0 0}

# ports
test ports-labelled {drain, gate and source are labelled on metal} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -name g_ports
    lsort -unique [lmap entry [lew::cell_property g_ports lew_ports] {lrange $entry 0 1}]
} -result {{d m2} {g m1} {s m2}}

# Measure the narrowest cross-section of a bar along its length, in nm
# The bar is found by its port box. At each stretch between metal edges the
# cross-section is the height of the run of metal2 that holds the box's
# middle line, so a strip that joins the bar only lengthens the run, and a
# stretch without metal2 gives 0.
proc bar_width {cell port {measured ""}} {
    if {$measured eq ""} {
        set measured $cell
    }
    set box [lrange [lsearch -inline -index 0 [lew::cell_property $cell lew_ports] $port] 2 5]
    if {[llength $box] != 4} {
        error "$cell has no port $port"
    }
    lassign $box x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set rects [concat [saved_rects $measured metal2] [saved_rects $measured via1]]

    # cut the bar at every metal edge inside it
    set cuts [list $x1 $x2]
    foreach rect $rects {
        foreach x [list [lindex $rect 0] [lindex $rect 2]] {
            if {$x > $x1 && $x < $x2} {
                lappend cuts $x
            }
        }
    }
    set cuts [lsort -integer -unique $cuts]

    # merge the metal over each stretch into runs
    set least ""
    foreach left [lrange $cuts 0 end-1] right [lrange $cuts 1 end] {
        set x [expr {($left + $right) / 2.0}]
        set spans [lmap rect $rects {
            lassign $rect a1 b1 a2 b2
            if {$a1 < $x && $x < $a2} {
                list $b1 $b2
            } else {
                continue
            }
        }]
        set runs {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high
            if {[llength $runs] && $low <= [lindex $runs end 1]} {
                lset runs end 1 [expr {max([lindex $runs end 1], $high)}]
            } else {
                lappend runs $span
            }
        }
        set height 0
        foreach run $runs {
            lassign $run low high
            if {$low <= $middle && $middle <= $high} {
                set height [expr {$high - $low}]
            }
        }
        if {$least eq "" || $height < $least} {
            set least $height
        }
    }
    return $least
}

# List the bars of a cell under the rule's width for the supply current
proc narrow_bars {cell ports {measured ""}} {
    set rule [lew::nm [lew::current_width m2 [lew::supply_current]]]
    set narrow {}
    foreach port $ports {
        set width [bar_width $cell $port $measured]
        if {$width < $rule} {
            lappend narrow $port $width
        }
    }
    return $narrow
}

# bars against the current-density rule
foreach {fingers width} {1 4 2 4 7 4 24 4 1 0.42} {
    foreach gate {one_end both_ends} {
        set cell g_bars_${fingers}_[string map {. p} $width]_$gate
        test bars-$fingers-$width-$gate "the bars of $fingers fingers of $width um, gate on $gate, carry the supply current" -body {
            lew::rfmos -kit sky130 -dev nfet_01v8 -w $width -l 0.15 -nf $fingers -gate $gate -name $cell
            narrow_bars $cell {d s}
        } -result {}
    }
}

test bars-rule {the bars are held to 1.79 um, the hand width for 5 mA on metal2} -body {
    list [bar_width g_bars_24_4_one_end d] [bar_width g_bars_24_4_one_end s]
} -result {1790 1790}

# Narrow a bar by one grid step, so that the check shows it can fail
# The drain bar loses a notch of 5 nm on its outer edge between two strips,
# and the source bar 5 nm along its whole outer edge.
test bars-drain-notch {a drain bar with a notch one grid step deep is named} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 7 -name g_bars_notch]
    lassign [lrange [lsearch -inline -index 0 [lew::cell_property $cell lew_ports] d] 2 5] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    load $cell
    lew::set_box [expr {$middle - 100}] [expr {$y2 - 5}] [expr {$middle + 100}] $y2
    erase metal2
    narrow_bars $cell {d s}
} -result {d 1785}

test bars-source-narrowed {a source bar narrowed by one grid step is named} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 7 -name g_bars_narrow]
    lassign [lrange [lsearch -inline -index 0 [lew::cell_property $cell lew_ports] s] 2 5] x1 y1 x2 y2
    load $cell
    lew::set_box $x1 $y1 $x2 [expr {$y1 + 5}]
    erase metal2
    narrow_bars $cell {d s}
} -result {s 1785}

test bars-no-port {a cell without the port is refused by the check} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 2 -name g_bars_no_port]
    load $cell
    property lew_ports [lsearch -all -inline -not -index 0 [lew::cell_property $cell lew_ports] d]
    list [catch {narrow_bars $cell {d s}} message] $message
} -result {1 {g_bars_no_port has no port d}}

test bars-no-metal {a port without metal2 under it reads as no bar} -body {
    set cell [lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 2 -name g_bars_no_metal]
    set ports [lmap entry [lew::cell_property $cell lew_ports] {
        if {[lindex $entry 0] eq "s"} {
            lassign $entry name key x1 y1 x2 y2
            list $name $key $x1 [expr {$y1 - 4000}] $x2 [expr {$y2 - 4000}]
        } else {
            set entry
        }
    }]
    load $cell
    property lew_ports $ports
    narrow_bars $cell {d s}
} -result {s 0}

cleanupTests
