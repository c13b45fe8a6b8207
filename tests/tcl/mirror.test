# Options and geometry of lew::mirror

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set good {-kit sky130 -dev nfet_01v8 -ratio 2:4 -dummies 1 -centroid 0 -w 1 -l 0.15}

# Replace one option's value in a list of words
proc mirror_set {words option value} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at+1 $at+1 $value]
}

# Drop an option and its value from a list of words
proc mirror_drop {words option} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at $at+1]
}

# kits and devices
test mirror-kit-unknown {an unknown kit is refused by name} -body {
    refusal {lew::mirror {*}[mirror_set $good -kit nokit] -name mirror_t_kit}
} -match glob -result {*-kit nokit is not a known kit*sky130*}

test mirror-device-unknown {a device the kit lacks is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -dev sg13_lv_nmos] -name mirror_t_dev}
} -match glob -result {*-dev sg13_lv_nmos is not a device of kit sky130*}

# option words
test mirror-option-unknown {an unknown option is refused} -body {
    refusal {lew::mirror {*}$good -fingers 3 -name mirror_t_option}
} -match glob -result {*unknown option -fingers*}

test mirror-option-unpaired {an option without its value is refused} -body {
    refusal {lew::mirror {*}$good -name}
} -match glob -result {*options come in pairs*}

test mirror-ratio-missing {a missing ratio is refused} -body {
    refusal {lew::mirror {*}[mirror_drop $good -ratio] -name mirror_t_ratio_missing}
} -match glob -result {*-ratio is required*}

test mirror-ratio-twice {a ratio given twice is refused} -body {
    refusal {lew::mirror {*}$good -ratio 2:2 -name mirror_t_ratio_twice}
} -match glob -result {*-ratio is given twice*}

test mirror-dummies-missing {a missing dummy count is refused} -body {
    refusal {lew::mirror {*}[mirror_drop $good -dummies] -name mirror_t_dummies_missing}
} -match glob -result {*-dummies is required*}

test mirror-name-taken {a cell name that exists already is refused} -body {
    lew::mirror {*}$good -name mirror_t_taken
    refusal {lew::mirror {*}$good -name mirror_t_taken}
} -match glob -result {*-name mirror_t_taken names a cell that exists already*}

# garbled ratios
foreach {label ratio} {colon 2: head :4 letters a:b zero 0:4 output_zero 4:0 three 3:4:5
        decimal 2.0:4 negative -2:4 space {2 4} bare 24 empty {}} {
    test mirror-ratio-garbled-$label "the ratio '$ratio' is refused as garbled" -body {
        refusal {lew::mirror {*}[mirror_set $good -ratio $ratio] -name mirror_t_garbled}
    } -match glob -result "*-ratio $ratio is not A:B with whole positive finger counts A and B*"
}

# reference and output counts, any whole numbers in a plain row
test mirror-reference-least {a reference count of 2 is drawn} -body {
    lew::mirror {*}[mirror_set $good -ratio 2:4] -name mirror_t_reference_2
} -result mirror_t_reference_2

test mirror-output-least {an output count of 2 is drawn in a plain row} -body {
    lew::mirror {*}[mirror_set $good -ratio 2:2] -name mirror_t_output_2
} -result mirror_t_output_2

test mirror-output-plain-six {an output count of 6 is drawn in a plain row} -body {
    lew::mirror {*}[mirror_set $good -ratio 2:6] -name mirror_t_output_6
} -result mirror_t_output_6

# output count, even around a central reference
set centred [mirror_set $good -centroid 1]

test mirror-centroid-output-four {an output count of 4 is drawn with the reference at the centre} -body {
    lew::mirror {*}[mirror_set $centred -ratio 2:4] -name mirror_t_centred_4
} -result mirror_t_centred_4

test mirror-centroid-output-eight {an output count of 8 is drawn with the reference at the centre} -body {
    lew::mirror {*}[mirror_set $centred -ratio 2:8] -name mirror_t_centred_8
} -result mirror_t_centred_8

test mirror-centroid-output-odd {an odd output count is refused with the reference at the centre} -body {
    refusal {lew::mirror {*}[mirror_set $centred -ratio 1:21] -name mirror_t_centred_21}
} -match glob -result {*-ratio 1:21 with -centroid 1 has an odd output count 21, which cannot be split into equal halves*}

test mirror-centroid-output-five {an output count of 5 is refused with the reference at the centre} -body {
    refusal {lew::mirror {*}[mirror_set $centred -ratio 2:5] -name mirror_t_centred_5}
} -match glob -result {*-ratio 2:5 with -centroid 1 has an odd output count 5*}

# dummies
test mirror-dummies-under {a dummy count of -1 is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -dummies -1] -name mirror_t_dummies_minus}
} -match glob -result {*-dummies -1 is not a whole number of at least 0*}

test mirror-dummies-least {a row without dummies is drawn} -body {
    lew::mirror {*}[mirror_set $good -dummies 0] -name mirror_t_dummies_0
} -result mirror_t_dummies_0

test mirror-dummies-fraction {a fractional dummy count is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -dummies 1.5] -name mirror_t_dummies_fraction}
} -match glob -result {*-dummies 1.5 is not a whole number*}

test mirror-dummies-garbled {a dummy count that is no number is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -dummies two] -name mirror_t_dummies_word}
} -match glob -result {*-dummies two is not a whole number*}

# centroid
test mirror-centroid-two {a centroid of 2 is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -centroid 2] -name mirror_t_centroid_2}
} -match glob -result {*-centroid 2 is not one of 0, 1*}

test mirror-centroid-garbled {a centroid that is no choice is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -centroid yes] -name mirror_t_centroid_word}
} -match glob -result {*-centroid yes is not one of 0, 1*}

# width and length against the device rules
test mirror-width-under {a width just under the minimum is refused with the rule} -body {
    refusal {lew::mirror {*}[mirror_set $good -w 0.415] -name mirror_t_w_under}
} -match glob -result {*-w 0.415 um is under 0.42 um*difftap.2*}

test mirror-width-least {the minimum width is drawn} -body {
    lew::mirror {*}[mirror_set $good -w 0.42] -name mirror_t_w_least
} -result mirror_t_w_least

test mirror-length-under {a length just under the minimum is refused with the rule} -body {
    refusal {lew::mirror {*}[mirror_set $good -l 0.145] -name mirror_t_l_under}
} -match glob -result {*-l 0.145 um is under 0.15 um*poly.1a*}

test mirror-length-least {the minimum length is drawn} -body {
    lew::mirror {*}[mirror_set $good -l 0.15] -name mirror_t_l_least
} -result mirror_t_l_least

test mirror-width-off-grid {a width off the manufacturing grid is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -w 1.002] -name mirror_t_w_grid}
} -match glob -result {*-w 1.002 um is off the manufacturing grid of 0.005 um (x.1b)*}

test mirror-length-garbled {a length that is no number is refused} -body {
    refusal {lew::mirror {*}[mirror_set $good -l 0.15u] -name mirror_t_l_garbled}
} -match glob -result {*-l 0.15u is not a positive length*}

# Tell whether a point lies inside one of a list of rectangles
proc mirror_inside {x y rects} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 < $x && $x < $x2 && $y1 < $y && $y < $y2} {
            return 1
        }
    }
    return 0
}

# Read the role of each finger from left to right in the saved layout
# A dummy's gate meets a poly contact below the row and a real finger's above
# it. A real finger whose drain column carries metal2 up past the row is a
# reference finger (R), and one whose metal2 runs down is an output finger (O).
# A dummy beside such a drain column is a dummy on dref or dout (d), and one
# between two source columns is a plain dummy (D).
proc mirror_finger_order {cell} {
    set gates [lsort -integer -index 0 [saved_rects $cell nmos]]
    set contacts [saved_rects $cell polycont]
    set metal2 [concat [saved_rects $cell metal2] [saved_rects $cell via1]]
    set half_gap [expr {([lindex $gates 1 0] - [lindex $gates 0 2]) / 2}]
    set order ""
    foreach gate $gates {
        lassign $gate x1 y1 x2 y2
        set sides {}
        foreach contact $contacts {
            lassign $contact c1 d1 c2 d2
            if {$c1 <= $x1 && $c2 >= $x2} {
                lappend sides [expr {$d1 >= $y2 ? "above" : "below"}]
            }
        }
        set drains {}
        foreach column [list [expr {$x1 - $half_gap}] [expr {$x2 + $half_gap}]] {
            if {[mirror_inside $column [expr {$y2 + 100}] $metal2]} {
                lappend drains up
            }
            if {[mirror_inside $column [expr {$y1 - 100}] $metal2]} {
                lappend drains down
            }
        }
        switch -- [list $sides $drains] {
            {below {}} { append order D }
            {below up} - {below down} { append order d }
            {above up} { append order R }
            {above down} { append order O }
            default { append order ? }
        }
    }
    return $order
}

# Read the role of each extracted finger from left to right by its nets
# The letters are those of the layout reader.
proc mirror_extracted_order {cell} {
    extracted_devices $cell
    set file [open [file join [tcltest::configure -tmpdir] extract_$cell $cell.ext]]
    set fingers {}
    foreach line [split [read $file] \n] {
        if {[regexp {^device msubckt sky130_fd_pr__nfet_01v8 (-?\d+) } $line -> x]} {
            set nets [regexp -all -inline {"[^"]*"} $line]
            set gate [string trim [lindex $nets 1] \"]
            set terminals [lsort -unique [lmap net [lrange $nets 2 end] {string trim $net \"}]]
            lappend fingers [list $x $gate $terminals]
        }
    }
    close $file
    set order ""
    foreach finger [lsort -integer -index 0 $fingers] {
        switch -- [lrange $finger 1 2] {
            {s s} { append order D }
            {s {dref s}} - {s {dout s}} { append order d }
            {g {dref s}} { append order R }
            {g {dout s}} { append order O }
            default { append order ? }
        }
    }
    return $order
}

# defaults
test mirror-default-name {a mirror without a name is named from its options} -body {
    lew::mirror {*}$good
} -result mirror_nfet_01v8_r2_4_d1_c0_w1_l0p15

test mirror-default-centroid {a mirror without -centroid has its reference at the centre} -body {
    lew::mirror {*}[mirror_drop $good -centroid] -name mirror_t_default_centroid
    mirror_finger_order mirror_t_default_centroid
} -result DOORROOD

# finger order, read from the layout and from the extracted nets
set core_order DD[string repeat O 20]RR[string repeat O 20]DD
foreach {label ratio dummies centroid width expected} [list \
        core 2:40 2 1 4 $core_order \
        plain 2:4 1 0 0.42 DRROOOOD \
        centred 2:4 1 1 0.42 DOORROOD \
        centred_wide 4:8 3 1 1 DDDOOOORRRROOOODDD \
        bare 2:2 0 0 0.42 RROO \
        reference_one 1:4 1 0 1 dROOOOD \
        reference_odd 3:4 1 0 1 dRRROOOOD \
        output_one 2:1 1 0 1 DRROd \
        output_odd 2:5 1 0 1 DRROOOOOd \
        plain_least 1:1 0 0 0.42 RO \
        plain_one_two 1:2 0 0 0.42 ROO \
        centred_two 2:2 1 1 1 dORROd \
        centred_six 2:6 1 1 1 dOOORROOOd \
        centred_odd 3:6 1 1 1 dOOODRRRdOOOd \
        centred_least 1:2 0 1 0.42 ODRdO \
        centred_one_twenty 1:20 2 1 4 DD[string repeat O 10]DRd[string repeat O 10]DD] {
    set cell mirror_order_$label
    test mirror-order-$label "the fingers of $ratio with $dummies dummies and centroid $centroid stand in order" -body {
        lew::mirror -kit sky130 -dev nfet_01v8 -ratio $ratio -dummies $dummies -centroid $centroid \
            -w $width -l 0.15 -name $cell
        mirror_finger_order $cell
    } -result $expected

    test mirror-extracted-$label "the extracted fingers of $ratio sit on their nets in the same order" -body {
        mirror_extracted_order $cell
    } -result $expected
}

test mirror-extracted-count {the core mirror extracts as 46 devices} -body {
    extracted_devices mirror_order_core
} -result 46

test mirror-extracted-count-odd {the 1:20 mirror extracts as 27 devices with its two inner dummies} -body {
    extracted_devices mirror_order_centred_one_twenty
} -result 27

# Break a finger's drain, so that both readers show they can fail
test mirror-order-lost-drain {a reference drain strip that is cut is named} -body {
    set cell [lew::mirror -kit sky130 -dev nfet_01v8 -ratio 2:4 -dummies 1 -centroid 0 -w 1 -l 0.15 -name mirror_order_cut]
    set gates [lsort -integer -index 0 [saved_rects $cell nmos]]
    load $cell
    lew::set_box [lindex $gates 1 2] 1000 [lindex $gates 2 0] 1300
    erase metal2
    list [mirror_finger_order $cell] [mirror_extracted_order $cell]
} -result {D??OOOOD D??OOOOD}

test mirror-order-lost-odd-drain {a cut drain column between an odd reference and its dummy is named} -body {
    set cell [lew::mirror -kit sky130 -dev nfet_01v8 -ratio 1:4 -dummies 1 -centroid 1 -w 1 -l 0.15 -name mirror_order_cut_odd]
    set before [list [mirror_finger_order $cell] [mirror_extracted_order $cell]]
    set gates [lsort -integer -index 0 [saved_rects $cell nmos]]
    load $cell
    lew::set_box [lindex $gates 4 2] 1000 [lindex $gates 5 0] 1300
    erase metal2
    list {*}$before [mirror_finger_order $cell] [mirror_extracted_order $cell]
} -result {DOODRdOOD DOODRdOOD DOOD?DOOD DOOD??OOD}

# ports
test mirror-ports {the ports are the two drains, the gate and the source, in order} -body {
    lmap entry [lew::cell_property mirror_order_plain lew_ports] {lrange $entry 0 1}
} -result {{dref m2} {dout m2} {g m1} {s m1}}

test mirror-ports-ring {a p-tap ring adds the body port last} -body {
    lew::ring -kit sky130 -type ptap -around mirror_order_centred -name mirror_ring_centred
    lmap entry [lew::cell_property mirror_ring_centred lew_ports] {lindex $entry 0}
} -result {dref dout g s b}

# Count the design rule errors of a cell and its children in Magic
proc mirror_drc_errors {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    select clear
    return [drc listall count total]
}

# design rules inside a ring
foreach label {core bare centred_wide reference_odd output_odd centred_odd centred_one_twenty} {
    test mirror-drc-$label "the $label mirror in a p-tap ring has no design rule error" -body {
        lew::ring -kit sky130 -type ptap -around mirror_order_$label -name mirror_drc_$label
        mirror_drc_errors mirror_drc_$label
    } -result 0
}

test mirror-drc-fault {a metal1 sliver in a mirror is counted} -body {
    lew::mirror -kit sky130 -dev nfet_01v8 -ratio 2:2 -dummies 0 -centroid 0 -w 0.42 -l 0.15 -name mirror_drc_sliver
    load mirror_drc_sliver
    lew::set_box -20000 -20000 -19900 -19900
    paint metal1
    expr {[mirror_drc_errors mirror_drc_sliver] > 0}
} -result 1

# grid
test mirror-grid-odd-sizes {odd sizes leave no vertex off the 5 nm grid} -body {
    lew::mirror -kit sky130 -dev nfet_01v8 -ratio 2:4 -dummies 1 -centroid 1 -w 0.425 -l 0.155 -name mirror_grid_1
    lew::mirror -kit sky130 -dev nfet_01v8 -ratio 4:4 -dummies 2 -centroid 0 -w 2.005 -l 0.185 -name mirror_grid_2
    list [off_grid_vertices mirror_grid_1 5] [off_grid_vertices mirror_grid_2 5]
} -result {0 0}

# source bar against the current-density rule
# The source bar carries every finger's current to the s port, so it takes
# the width that the kit's metal1 limit asks for the specification's supply
# current, 1.79 um for 5 mA at 2.8 mA/um.
proc mirror_source_narrow {cell {shrink 0}} {
    set entry [lsearch -inline -index 0 [lew::cell_property $cell lew_ports] s]
    if {![llength $entry]} {
        error "$cell has no port s"
    }
    lassign [lrange $entry 1 5] key x1 y1 x2 y2
    set height [expr {$y2 - $y1 - $shrink}]
    set rule [lew::nm [lew::current_width m1 [lew::supply_current]]]
    return [expr {$key eq "m1" && $height >= $rule ? {} : [list $key $height]}]
}

foreach {ratio centroid} {1:20 1 4:104 1 2:2 0} {
    set cell mirror_t_bar_[string map {: _} $ratio]
    test mirror-source-bar-$ratio "the source bar of a $ratio mirror carries the supply current" -body {
        lew::mirror -kit sky130 -ratio $ratio -dummies 2 -centroid $centroid -name $cell
        mirror_source_narrow $cell
    } -result {}
}

test mirror-source-bar-rule {the rule asks 1.79 um of metal1 for 5 mA} -body {
    lew::nm [lew::current_width m1 [lew::supply_current]]
} -result 1790

test mirror-source-bar-narrowed {a source bar one grid step narrower is named} -body {
    mirror_source_narrow mirror_t_bar_1_20 5
} -result {m1 1785}

test mirror-source-bar-no-port {a cell without its s port is refused by the check} -body {
    load mirror_t_bar_2_2
    property lew_ports [lsearch -all -inline -not -index 0 [lew::cell_property mirror_t_bar_2_2 lew_ports] s]
    list [catch {mirror_source_narrow mirror_t_bar_2_2} message] $message
} -result {1 {mirror_t_bar_2_2 has no port s}}

cleanupTests
