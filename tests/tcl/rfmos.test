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
} -result {{d m2} {g m1} {s m1}}

cleanupTests
