# Options and geometry of lew::stack

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Draw the rfmos cells that the stacks use
lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate both_ends -name stack_cs4
lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf 4 -gate one_end -name stack_cg4
lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.15 -nf 3 -gate one_end -name stack_cg3
lew::rfmos -kit sky130 -dev nfet_01v8 -w 1.995 -l 0.15 -nf 4 -gate one_end -name stack_cg4_narrow
lew::rfmos -kit sky130 -dev nfet_01v8 -w 2 -l 0.155 -nf 4 -gate one_end -name stack_cg4_long
lew::rfmos -kit sky130 -dev nfet_01v8 -w 2.0 -l 0.150 -nf 4 -gate one_end -name stack_cg4_same

set good {-kit sky130 -dev nfet_01v8 -cs stack_cs4 -cg stack_cg4 -shared_diff 0}

# Drop an option and its value from a list of words
proc stack_without {words option} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at $at+1]
}

# Replace the value of an option
proc stack_with {words option value} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at+1 $at+1 $value]
}

# Copy an rfmos cell under a new name and change one of its properties
proc stack_altered {source name key value} {
    lew::rfmos -kit sky130 {*}[lew::cell_property $source lew_rfmos] -name $name
    load $name
    property $key $value
    return $name
}

# missing options
foreach option {-kit -cs -cg -shared_diff} {
    test option-missing$option "a missing $option is refused" -body {
        refusal {lew::stack {*}[stack_without $good $option] -name stack_missing}
    } -match glob -result "*$option is required*"
}

test option-default-dev {a missing -dev takes the kit's core device} -body {
    lew::stack {*}[stack_without $good -dev] -name stack_default_dev
    dict get [lew::cell_property stack_default_dev lew_stack] -dev
} -result nfet_01v8

test option-name-default {a missing name is made from the two cells} -body {
    lew::stack {*}$good
} -result stack_stack_cs4_stack_cg4

# option words
test option-unknown {an unknown option is refused} -body {
    refusal {lew::stack {*}$good -x stack_x -name stack_unknown}
} -match glob -result {*unknown option -x*}

test option-unpaired {an option without its value is refused} -body {
    refusal {lew::stack {*}$good -name}
} -match glob -result {*options come in pairs*}

test option-twice {an option given twice is refused} -body {
    refusal {lew::stack {*}$good -shared_diff 1 -name stack_twice}
} -match glob -result {*-shared_diff is given twice*}

# bad values of each kind
test kit-unknown {the kit nokit is refused by name} -body {
    refusal {lew::stack {*}[stack_with $good -kit nokit] -name stack_nokit}
} -match glob -result {*-kit nokit is not a known kit*sky130*}

test device-unknown {a device the kit lacks is refused} -body {
    refusal {lew::stack {*}[stack_with $good -dev sg13_lv_nmos] -name stack_dev}
} -match glob -result {*-dev sg13_lv_nmos is not a device of kit sky130*}

test choice-unknown {a shared_diff other than 0 or 1 is refused} -body {
    refusal {lew::stack {*}[stack_with $good -shared_diff 2] -name stack_choice}
} -match glob -result {*-shared_diff 2 is not one of 0, 1*}

test choice-word {a shared_diff given as a word is refused} -body {
    refusal {lew::stack {*}[stack_with $good -shared_diff yes] -name stack_word}
} -match glob -result {*-shared_diff yes is not one of 0, 1*}

test name-garbled {a name that is no cell name is refused} -body {
    refusal {lew::stack {*}$good -name {stack two}}
} -match glob -result {*-name stack two is not a cell name*}

test name-taken {a cell name in use is refused} -body {
    refusal {lew::stack {*}$good -name stack_cs4}
} -match glob -result {*-name stack_cs4 names a cell that exists already*}

# cells
test cell-missing-cs {a CS cell that does not exist is refused} -body {
    refusal {lew::stack {*}[stack_with $good -cs stack_no_such_cell] -name stack_absent1}
} -match glob -result {*-cs stack_no_such_cell is not a cell that Magic has loaded*}

test cell-missing-cg {a CG cell that does not exist is refused} -body {
    refusal {lew::stack {*}[stack_with $good -cg stack_no_such_cell] -name stack_absent2}
} -match glob -result {*-cg stack_no_such_cell is not a cell that Magic has loaded*}

test cell-no-rfmos {a ring cell is no rfmos} -body {
    lew::ring -kit sky130 -type ptap -around stack_cg3 -name stack_ring
    refusal {lew::stack {*}[stack_with $good -cg stack_ring] -name stack_ring_cg}
} -match glob -result {*-cg stack_ring is no rfmos cell (it has no lew_rfmos property)*}

test cell-garbled {a garbled rfmos property is refused} -body {
    stack_altered stack_cg4 stack_garbled lew_rfmos {-dev nfet_01v8 -w}
    refusal {lew::stack {*}[stack_with $good -cg stack_garbled] -name stack_garbled_cg}
} -match glob -result {*-cg stack_garbled has a garbled lew_rfmos property*}

test cell-no-width {an rfmos property without its width is refused} -body {
    stack_altered stack_cg4 stack_no_width lew_rfmos {-dev nfet_01v8 -l 0.15 -nf 4 -gate one_end}
    refusal {lew::stack {*}[stack_with $good -cg stack_no_width] -name stack_no_width_cg}
} -match glob -result {*-cg stack_no_width has no -w in its lew_rfmos property*}

test cell-bad-width {an rfmos property with a width that is no number is refused} -body {
    stack_altered stack_cg4 stack_bad_width lew_rfmos {-dev nfet_01v8 -w 2u -l 0.15 -nf 4 -gate one_end}
    refusal {lew::stack {*}[stack_with $good -cg stack_bad_width] -name stack_bad_width_cg}
} -match glob -result {*-cg stack_bad_width has -w 2u in its lew_rfmos property, which is no positive length*}

test cell-bad-fingers {an rfmos property with no finger count is refused} -body {
    stack_altered stack_cs4 stack_bad_fingers lew_rfmos {-dev nfet_01v8 -w 2 -l 0.15 -nf 0 -gate one_end}
    refusal {lew::stack {*}[stack_with $good -cs stack_bad_fingers] -name stack_bad_fingers_cs}
} -match glob -result {*-cs stack_bad_fingers has -nf 0 in its lew_rfmos property, which is no finger count*}

test cell-other-device {an rfmos of another device is refused} -body {
    stack_altered stack_cs4 stack_other_device lew_rfmos {-dev pfet_01v8 -w 2 -l 0.15 -nf 4 -gate one_end}
    refusal {lew::stack {*}[stack_with $good -cs stack_other_device] -name stack_other_cs}
} -match glob -result {*-cs stack_other_device holds pfet_01v8, not the -dev nfet_01v8 of the stack*}

test cell-no-port {an rfmos without its gate port is refused} -body {
    set ports [lsearch -all -inline -not -index 0 [lew::cell_property stack_cg4 lew_ports] g]
    stack_altered stack_cg4 stack_no_gate lew_ports $ports
    refusal {lew::stack {*}[stack_with $good -cg stack_no_gate] -name stack_no_gate_cg}
} -match glob -result {*-cg stack_no_gate has no port g in its lew_ports property*}

# unequal fingers on shared diffusion, in both orders
set shared [stack_with $good -shared_diff 1]
foreach {other option cs_value cg_value} {
    stack_cg3        -nf 4 3
    stack_cg4_narrow -w  2 1.995
    stack_cg4_long   -l  0.15 0.155
} {
    test shared-unequal$option "unequal $option with the CG cell second is refused" -body {
        refusal {lew::stack {*}[stack_with $shared -cg $other] -name stack_unequal_a}
    } -match glob -result "*-shared_diff 1 needs the same * in both cells, but -cs stack_cs4 has $option $cs_value and -cg $other has $option $cg_value"

    test shared-unequal-swapped$option "unequal $option with the CG cell first is refused" -body {
        refusal {lew::stack {*}[stack_with [stack_with $shared -cs $other] -cg stack_cs4] -name stack_unequal_b}
    } -match glob -result "*-shared_diff 1 needs the same * in both cells, but -cs $other has $option $cg_value and -cg stack_cs4 has $option $cs_value"

    test split-unequal$option "unequal $option is drawn with -shared_diff 0" -body {
        lew::stack {*}[stack_with $good -cg $other] -name stack_split_[string range $option 1 end]
    } -result stack_split_[string range $option 1 end]
}

test shared-equal {equal sizes written apart (2 and 2.0) are drawn on shared diffusion} -body {
    lew::stack {*}[stack_with $shared -cg stack_cg4_same] -name stack_shared_same
} -result stack_shared_same

# Write a gallery of one stack and run the schematic script on it
proc stack_schematic {name device} {
    set folder [file join [tcltest::configure -tmpdir] schematic_$name]
    file mkdir $folder
    set gallery [file join $folder gallery.tcl]
    set file [open $gallery w]
    puts $file "set gallery_kit sky130"
    puts $file [list set gallery [list $name $device {-type ptap -dnw 0}]]
    close $file
    set status [catch {exec tclsh xschem/gallery/make_schematics.tcl $gallery $folder 2>@1} output]
    set first [lindex [split [string trim $output] \n] 0]
    return "[expr {$status ? {refused} : {written}}]: $first"
}

# schematic script
set cs_words {-w 4 -l 0.15 -nf 8 -gate both_ends}
test schematic-shared {the script types out a shared stack} -body {
    stack_schematic stack_sch_shared [list stack -dev nfet_01v8 -shared_diff 1 -cs $cs_words -cg $cs_words]
} -match glob -result {written: *stack_sch_shared.sch (d g2 g1 s b)}

test schematic-split {the script types out a split stack with x} -body {
    stack_schematic stack_sch_split [list stack -dev nfet_01v8 -shared_diff 0 -cs $cs_words -cg {-w 2 -l 0.15 -nf 3}]
} -match glob -result {written: *stack_sch_split.sch (d g2 x g1 s b)}

foreach {option cs_value cg_value} {-nf 8 7 -w 4 3.995 -l 0.15 0.155} {
    set cg_words [dict replace $cs_words $option $cg_value]
    test schematic-unequal$option "the script refuses unequal $option on shared diffusion" -body {
        stack_schematic stack_sch_a [list stack -dev nfet_01v8 -shared_diff 1 -cs $cs_words -cg $cg_words]
    } -match glob -result "refused: *stack_sch_a: -shared_diff 1 needs the same * in -cs and -cg, but -cs has $cs_value and -cg has $cg_value"

    test schematic-unequal-swapped$option "the script refuses unequal $option in the other order" -body {
        stack_schematic stack_sch_b [list stack -dev nfet_01v8 -shared_diff 1 -cs $cg_words -cg $cs_words]
    } -match glob -result "refused: *stack_sch_b: -shared_diff 1 needs the same * in -cs and -cg, but -cs has $cg_value and -cg has $cs_value"
}

test schematic-missing {the script refuses a stack without -cg} -body {
    stack_schematic stack_sch_c [list stack -dev nfet_01v8 -shared_diff 0 -cs $cs_words]
} -match glob -result {refused: *stack_sch_c: the stack has no -cg}

test schematic-garbled {the script refuses -cs options that are not pairs} -body {
    stack_schematic stack_sch_d [list stack -dev nfet_01v8 -shared_diff 0 -cs {-w 4 -l} -cg $cs_words]
} -match glob -result {refused: *stack_sch_d -cs: the rfmos options are not pairs*}

test schematic-choice {the script refuses a shared_diff of 2} -body {
    stack_schematic stack_sch_e [list stack -dev nfet_01v8 -shared_diff 2 -cs $cs_words -cg $cs_words]
} -match glob -result {refused: *stack_sch_e: -shared_diff 2 is neither 0 nor 1}

# Check that each port lies on metal of its layer in the cell
# Magic saves the contacts to and from a metal as layers of their own.
proc stack_ports_on_metal {cell} {
    set report {}
    foreach entry [lew::cell_property $cell lew_ports] {
        lassign $entry name key x1 y1 x2 y2
        set rects {}
        foreach layer [dict get {m1 {metal1 viali via1} m2 {metal2 via1}} $key] {
            lappend rects {*}[saved_rects $cell $layer]
        }
        set covered 0
        foreach rect $rects {
            lassign $rect a1 b1 a2 b2
            set width [expr {min($x2, $a2) - max($x1, $a1)}]
            set height [expr {min($y2, $b2) - max($y1, $b1)}]
            if {$width > 0 && $height > 0} {
                incr covered [expr {$width * $height}]
            }
        }
        lappend report $name [expr {$covered == ($x2 - $x1) * ($y2 - $y1) ? $key : "off"}]
    }
    return $report
}

# ports
test ports-split {the split stack has d, g2, x, g1 and s on metal} -body {
    lew::stack {*}$good -name stack_ports_split
    stack_ports_on_metal stack_ports_split
} -result {d m2 g2 m1 x m2 g1 m1 s m2}

test ports-shared {the shared stack has d, g2, g1 and s on metal} -body {
    lew::stack {*}$shared -name stack_ports_shared
    stack_ports_on_metal stack_ports_shared
} -result {d m2 g2 m1 g1 m1 s m2}

test ports-ring {a ring around the split stack carries its ports and the body} -body {
    lew::ring -kit sky130 -type ptap -around stack_ports_split -name stack_ports_ring
    lmap entry [lew::cell_property stack_ports_ring lew_ports] {lindex $entry 0}
} -result {d g2 x g1 s b}

# Extract a cell and return the device and instance lines of its subcircuit
proc stack_netlist {cell} {
    set folder [file join [tcltest::configure -tmpdir] netlist_$cell]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    set file [open [file join $folder $cell.spice]]
    set text [read $file]
    close $file
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".subckt $cell *" $line]} {
            set inside 1
        } elseif {$inside && [string match ".ends*" $line]} {
            break
        } elseif {$inside && [string match X* $line]} {
            lappend lines [lrange $line 1 4]
        }
    }
    return $lines
}

# cascode node of the split stack
test split-joined {the CS drain and the CG source meet at x, and the ports reach both cells} -body {
    lsort [stack_netlist stack_ports_split]
} -result {{d g2 x VSUBS} {x g1 s VSUBS}}

# Tell whether a box lies inside one of a list of boxes
proc stack_inside {box rects} {
    lassign $box x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        if {$x1 >= $a1 && $y1 >= $b1 && $x2 <= $a2 && $y2 <= $b2} {
            return 1
        }
    }
    return 0
}

# Tell whether a box overlaps any of a list of boxes
proc stack_overlaps {box rects} {
    lassign $box x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        if {min($x2, $a2) > max($x1, $a1) && min($y2, $b2) > max($y1, $b1)} {
            return 1
        }
    }
    return 0
}

test split-x-on-strap {the x port covers the CS drain bar and the placed CG source bar} -body {
    set stack_ports [lew::cell_property stack_ports_split lew_ports]
    set cs_ports [lew::cell_property stack_cs4 lew_ports]
    set cg_ports [lew::cell_property stack_cg4 lew_ports]
    set x [lrange [lsearch -inline -index 0 $stack_ports x] 2 5]
    set cs_drain [lrange [lsearch -inline -index 0 $cs_ports d] 2 5]

    # find the CG offset from its drain port
    set dx [expr {[lindex [lsearch -inline -index 0 $stack_ports d] 2] - [lindex [lsearch -inline -index 0 $cg_ports d] 2]}]
    set dy [expr {[lindex [lsearch -inline -index 0 $stack_ports d] 3] - [lindex [lsearch -inline -index 0 $cg_ports d] 3]}]
    lassign [lrange [lsearch -inline -index 0 $cg_ports s] 2 5] a1 b1 a2 b2
    set cg_source [list [expr {$a1 + $dx}] [expr {$b1 + $dy}] [expr {$a2 + $dx}] [expr {$b2 + $dy}]]
    list [stack_inside $cs_drain [list $x]] [stack_inside $cg_source [list $x]] [stack_inside $x [saved_rects stack_ports_split metal2]]
} -result {1 1 1}

# shared diffusion
foreach fingers {1 2 5} {
    test shared-devices-$fingers "$fingers series pairs extract as [expr {2 * $fingers}] devices" -body {
        lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf $fingers -name stack_pair_cs$fingers
        lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf $fingers -name stack_pair_cg$fingers
        lew::stack -kit sky130 -dev nfet_01v8 -cs stack_pair_cs$fingers -cg stack_pair_cg$fingers \
            -shared_diff 1 -name stack_pairs$fingers
        extracted_devices stack_pairs$fingers
    } -result [expr {2 * $fingers}]
}

# Sort the extracted devices of a shared row into series pairs
# Each inner net must join one CS device to one CG device, the CS device
# reaching s and the CG device reaching d.
proc stack_pairs {cell} {
    set inner {}
    foreach device [stack_netlist $cell] {
        lassign $device one gate other
        if {$gate ni {g1 g2}} {
            return "gate $gate"
        }
        set outer [expr {$gate eq "g1" ? "s" : "d"}]
        if {$one eq $outer} {
            dict lappend inner $other $gate
        } elseif {$other eq $outer} {
            dict lappend inner $one $gate
        } else {
            return "device $device misses $outer"
        }
    }
    return [lsort -unique [lmap gates [dict values $inner] {lsort $gates}]]
}

test shared-series-pairs {each inner net of five pairs joins one CS and one CG gate} -body {
    stack_pairs stack_pairs5
} -result {{g1 g2}}

test shared-series-pairs-one {the single pair joins one CS and one CG gate} -body {
    stack_pairs stack_pairs1
} -result {{g1 g2}}

# List the gaps between the gates of each pair that hold a contact
proc stack_contacted_gaps {cell} {
    set gates [lsort -integer -index 0 [saved_rects $cell nmos]]
    set contacts [saved_rects $cell ndiffc]
    set diffusion [saved_rects $cell ndiff]
    set report {}
    for {set index 0} {$index + 1 < [llength $gates]} {incr index} {
        lassign [lindex $gates $index] x1 y1 x2 y2
        set next [lindex $gates $index+1 0]
        set gap [list $x2 $y1 $next $y2]
        set kind [expr {$index % 2 ? "between" : "inside"}]
        lappend report $kind [stack_overlaps $gap $contacts] [stack_overlaps $gap $diffusion]
    }
    return [lsort -unique [lmap {kind contact diffusion} $report {list $kind $contact $diffusion}]]
}

test shared-no-contact {the diffusion inside each pair has no contact, and each pair has contacts beside it} -body {
    stack_contacted_gaps stack_pairs5
} -result {{between 1 1} {inside 0 1}}

# Paint a contact inside a pair, so that the check shows it can fail
test shared-contact-added {a contact placed inside a pair is found} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -name stack_cut_cs
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -name stack_cut_cg
    lew::stack -kit sky130 -dev nfet_01v8 -cs stack_cut_cs -cg stack_cut_cg -shared_diff 1 -name stack_cut
    lassign [lsort -integer -index 0 [saved_rects stack_cut nmos]] first second
    load stack_cut
    lew::set_box [lindex $first 2] 200 [lindex $second 0] 800
    paint ndiffc
    stack_contacted_gaps stack_cut
} -result {{between 1 1} {inside 0 1} {inside 1 1}}

# Run Magic's DRC on a cell inside a p-tap ring
proc stack_drc {cell} {
    lew::ring -kit sky130 -type ptap -around $cell -name ${cell}_ring
    load ${cell}_ring
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

# design rules
test drc-split {the split stack of unequal cells is free of DRC errors in a ring} -body {
    stack_drc stack_split_nf
} -result 0

test drc-shared {the shared stack is free of DRC errors in a ring} -body {
    stack_drc stack_pairs5
} -result 0

test drc-odd-sizes {a shared stack of odd sizes is free of DRC errors and on grid} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 0.425 -l 0.155 -nf 3 -name stack_odd_cs
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 0.425 -l 0.155 -nf 3 -name stack_odd_cg
    lew::stack -kit sky130 -dev nfet_01v8 -cs stack_odd_cs -cg stack_odd_cg -shared_diff 1 -name stack_odd
    lew::stack -kit sky130 -dev nfet_01v8 -cs stack_odd_cs -cg stack_cg4 -shared_diff 0 -name stack_odd_split
    list [stack_drc stack_odd] [off_grid_vertices stack_odd 5] [stack_drc stack_odd_split] [off_grid_vertices stack_odd_split 5]
} -result {0 0 0 0}

# Measure the narrowest cross-section of a bar along its length, in nm
# The bar is found by its port box in the stack, and measured on the metal2
# of a flattened copy, so that the bars and strips of both placed cells
# count. At each stretch between metal edges the cross-section is the height
# of the run of metal2 that holds the box's middle line.
proc stack_bar_width {cell port measured} {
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

# Flatten a stack into a new cell
proc stack_flat {cell {name ""}} {
    if {$name eq ""} {
        set name ${cell}_flat
    }
    load $cell
    select top cell
    flatten $name
    select clear
    return $name
}

# List the conductors of a stack under the rule's width for the supply current
proc stack_narrow {cell ports measured} {
    set rule [lew::nm [lew::current_width m2 [lew::supply_current]]]
    set narrow {}
    foreach port $ports {
        set width [stack_bar_width $cell $port $measured]
        if {$width < $rule} {
            lappend narrow $port $width
        }
    }
    return $narrow
}

# conductors of the drain current against the current-density rule
lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate both_ends -name stack_long_cs
lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 8 -gate one_end -name stack_long_cg
lew::stack -kit sky130 -dev nfet_01v8 -cs stack_long_cs -cg stack_long_cg -shared_diff 0 -name stack_long

test current-split {the drain bar, cascode strap and source strap of a split stack carry the supply current} -body {
    stack_narrow stack_ports_split {d x s} [stack_flat stack_ports_split]
} -result {}

test current-split-long {the conductors of a long split stack carry the supply current} -body {
    stack_narrow stack_long {d x s} [stack_flat stack_long]
} -result {}

test current-shared {the drain bar and source strap of a shared stack carry the supply current} -body {
    stack_narrow stack_pairs5 {d s} stack_pairs5
} -result {}

test current-widths {the split stack holds 1.79 um on d and x and 3 um on s} -body {
    set flat [stack_flat stack_long stack_long_widths]
    lmap port {d x s} {stack_bar_width stack_long $port $flat}
} -result {1790 1790 3000}

# Narrow the cascode strap by one grid step, so that the check shows it can fail
test current-strap-narrowed {a cascode strap narrowed by one grid step is named} -body {
    set flat [stack_flat stack_long stack_long_strap]
    lassign [lrange [lsearch -inline -index 0 [lew::cell_property stack_long lew_ports] x] 2 5] x1 y1 x2 y2
    load $flat
    lew::set_box $x1 $y1 $x2 [expr {$y1 + 5}]
    erase metal2
    stack_narrow stack_long {d x s} $flat
} -result {x 1785}

test current-drain-narrowed {a CG drain bar narrowed by one grid step is named} -body {
    set flat [stack_flat stack_long stack_long_drain]
    lassign [lrange [lsearch -inline -index 0 [lew::cell_property stack_long lew_ports] d] 2 5] x1 y1 x2 y2
    load $flat
    lew::set_box $x1 [expr {$y2 - 5}] $x2 $y2
    erase metal2
    stack_narrow stack_long {d x s} $flat
} -result {d 1785}

# Narrow a cell's bar port by one grid step, in both cells
foreach {option port what} {-cs d drain -cg s source} {
    test current-cell$option "a $what bar of the $option cell under the rule is refused" -body {
        set cell [expr {$option eq "-cs" ? "stack_cs4" : "stack_cg4"}]
        set ports [lmap entry [lew::cell_property $cell lew_ports] {
            if {[lindex $entry 0] eq $port} {
                lset entry 5 [expr {[lindex $entry 5] - 5}]
            }
            set entry
        }]
        stack_altered $cell stack_bar_$port lew_ports $ports
        refusal {lew::stack {*}[stack_with $good $option stack_bar_$port] -name stack_bar_${port}_narrow}
    } -result "lew::stack: $option stack_bar_$port has a $what bar 1.785 um wide, under the 1.79 um of metal2 that the supply current of 5 mA needs (draw the cell again with lew::rfmos)"
}

test current-cell-shared {a shared stack draws its own bars and takes cells with narrow bar ports} -body {
    lew::stack {*}[stack_with [stack_with $shared -cs stack_bar_d] -cg stack_bar_s] -name stack_bar_shared
} -result stack_bar_shared

test drc-split-long {a long split stack is free of DRC errors in a ring} -body {
    stack_drc stack_long
} -result 0

cleanupTests
