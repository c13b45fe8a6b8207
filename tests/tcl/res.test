# Options and geometry of lew::res

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set good {-kit sky130 -dev res_xhigh_po -r 10000 -w 1.41}

# Replace the value of one option in a list of words
proc with {words option value} {
    set at [lsearch -exact $words $option]
    if {$at < 0} {
        return [concat $words [list $option $value]]
    }
    return [lreplace $words $at+1 $at+1 $value]
}

# Drop an option and its value from a list of words
proc without {words option} {
    set at [lsearch -exact $words $option]
    return [lreplace $words $at $at+1]
}

# Give the model resistance of one leg at tt, written out from the kit model
# This restates the model of sky130_fd_pr__res_xhigh_po, so that the tests do
# not lean on the procs they check.
proc leg_ohms {width length} {
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    return [expr {2 * 188.2 / ($effective + 1.41) + 2000 * ($length - 0.0592) / $effective}]
}

# Give the model length of a leg, on the 5 nm grid, for a value in equal legs
proc leg_length {value width legs} {
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {2 * 188.2 / ($effective + 1.41)}]
    set exact [expr {($value / $legs - $head) * $effective / 2000 + 0.0592}]
    return [expr {5 * round($exact * 1000 / 5)}]
}

# Turn an option value into a part of a test name
proc label {value} {
    if {$value eq ""} {
        return empty
    }
    return [string map {- minus . p} $value]
}

# kits and devices
test kit-unknown {an unknown kit is refused by name} -body {
    refusal {lew::res {*}[with $good -kit nokit] -name res_t_kit}
} -match glob -result {*-kit nokit is not a known kit*sky130*}

test device-unknown {a device the kit lacks is refused} -body {
    refusal {lew::res {*}[with $good -dev rppd] -name res_t_dev}
} -match glob -result {*-dev rppd is not a device of kit sky130*}

test device-not-resistor {a transistor is refused as a resistor} -body {
    refusal {lew::res {*}[with $good -dev nfet_01v8] -name res_t_nfet}
} -match glob -result {*-dev nfet_01v8 is an NMOS, but lew::res draws a resistor (resistors of kit sky130: res_generic_po, res_high_po, res_xhigh_po)*}

test device-missing {a missing device is refused} -body {
    refusal {lew::res {*}[without $good -dev] -name res_t_nodev}
} -match glob -result {*-dev is required*}

# widths the kit lacks
foreach width {0.3 0.34 0.36 0.7 1.4 1.42 2.8 2.9 5.72 5.74 6} {
    test width-not-kit-$width "a width of $width um is refused with the kit's widths" -body {
        refusal {lew::res {*}[with $good -w $width] -name res_t_width}
    } -match glob -result "*-w $width um is not a width of res_xhigh_po*0.35, 0.69, 1.41, 2.85, 5.73 um*"
}

test width-off-grid {a width off the grid is refused} -body {
    refusal {lew::res {*}[with $good -w 1.412] -name res_t_grid}
} -match glob -result {*-w 1.412 um is off the manufacturing grid of 0.005 um (x.1b)*}

foreach width {0 -1.41 wide 1.41u {}} {
    test width-garbled-[label $width] "a width of '$width' is refused" -body {
        refusal {lew::res {*}[with $good -w $width] -name res_t_garbled}
    } -match glob -result "*-w $width is not a positive length in um*"
}

test width-default {the width defaults to 1.41 um} -body {
    lew::res {*}[without $good -w] -name res_t_default
    dict get [lew::cell_property res_t_default lew_res] -w
} -result 1.41

test width-spelled {a width spelled with more digits is the kit's width} -body {
    lew::res {*}[with $good -w 1.410] -name res_t_spelled
    dict get [lew::cell_property res_t_spelled lew_res] -w
} -result 1.41

# values
foreach {value message} {
    0      {is not a positive value}
    -100   {is not a positive value}
    {}     {is not a positive value}
    abc    {is not a decimal in ohm, or with a SPICE suffix}
    10kk   {is not a decimal in ohm, or with a SPICE suffix}
    k10    {is not a decimal in ohm, or with a SPICE suffix}
    10kF   {is not a decimal in ohm, or with a SPICE suffix}
    0x2710 {is not a decimal in ohm, or with a SPICE suffix}
    NaN    {is not a number (NaN)}
    -Inf   {is infinite (Inf)}
} {
    test value-garbled-[label $value] "a value of '$value' is refused" -body {
        refusal {lew::res {*}[with $good -r $value] -name res_t_value}
    } -match glob -result "*-r $value $message*"
}

# values with SPICE suffixes and units
foreach {value ohms} {10000 10000 10k 10000 10K 10000 10kohm 10000 10kOhms 10000 0.01meg 10000 010k 10000 1e4 10000 1meg 1000000} {
    test value-spelled-[label $value] "a value of $value is $ohms ohm" -body {
        dict get [lew::cell_property [lew::res {*}[with $good -r $value] -name res_t_spelled_[label $value]] lew_res] -r
    } -result $ohms
}

test value-milli {1M is a milliohm as in SPICE, refused with a hint to write 1meg} -body {
    refusal {lew::res {*}[with $good -r 1M] -name res_t_milli}
} -match glob -result {*-r 0.001 ohm needs a length*under the least length*; M is milli as in SPICE, so write 1meg for mega*}

test value-huge {a value far past the largest stops at the leg limit} -body {
    refusal {lew::res {*}[with $good -r 1e13] -name res_t_huge}
} -match glob -result {*-r 1e+13 ohm needs 51 legs at -w 1.41 um, over 50 legs*}

test value-missing {a missing value is refused} -body {
    refusal {lew::res {*}[without $good -r] -name res_t_novalue}
} -match glob -result {*-r is required*}

# least length at each end of the width range
# The least model length is 0.51 um, a body of 0.35 um (poly.1a) and the
# 0.16 um that the extraction adds.
foreach width {0.35 5.73} {
    set least [leg_ohms $width 0.51]
    set under [format %.2f [expr {$least - 0.05}]]
    set over [format %.2f [expr {$least + 0.05}]]
    test value-under-least-$width "a value just under the least at $width um is refused" -body {
        refusal {lew::res {*}[with [with $good -w $width] -r $under] -name res_t_under}
    } -match glob -result "*-r $under ohm needs a length of 0.509* um, under the least length 0.510 um of res_xhigh_po (poly.1a*); the least value at -w $width um is*"

    test value-over-least-$width "a value just over the least at $width um is drawn at the least length" -body {
        set cell [lew::res {*}[with [with $good -w $width] -r $over] -name res_t_over_[string map {. p} $width]]
        set property [lew::cell_property $cell lew_res]
        list [dict get $property legs] [dict get $property length]
    } -result {1 0.510}
}

# leg count
test legs-too-many {a value that needs more than 50 legs is refused} -body {
    set value [format %.0f [expr {50 * [leg_ohms 1.41 20.0] + 50}]]
    refusal {lew::res {*}[with $good -r $value] -name res_t_legs51}
} -match glob -result {*needs 51 legs at -w 1.41 um, over 50 legs, the project's most legs*; the largest value at -w 1.41 um is * ohm}

test legs-most {a value that needs 50 legs is drawn} -body {
    set value [format %.0f [expr {50 * [leg_ohms 1.41 20.0] - 50}]]
    dict get [lew::cell_property [lew::res {*}[with $good -r $value] -name res_t_legs50] lew_res] legs
} -result 50

# option words and names
test option-unknown {an unknown option is refused} -body {
    refusal {lew::res {*}$good -l 2 -name res_t_option}
} -match glob -result {*unknown option -l*}

test name-bad {a name that is no cell name is refused} -body {
    refusal {lew::res {*}$good -name 10k}
} -match glob -result {*-name 10k is not a cell name*}

test name-taken {a name of an existing cell is refused} -body {
    lew::res {*}$good -name res_t_taken
    refusal {lew::res {*}$good -name res_t_taken}
} -match glob -result {*-name res_t_taken names a cell that exists already*}

test name-default {a resistor without a name is named from its options} -body {
    lew::res -kit sky130 -dev res_xhigh_po -r 4700 -w 0.69
} -result res_res_xhigh_po_r4700_w0p69

# Read the rectangles of one layer from a saved cell, in nm
# Magic leaves out the magscale line where every edge lies on the 10 nm
# lambda grid, which saved_rects of the helpers cannot read, so this reader
# takes 10 nm a unit then.
proc drawn_rects {cell layer} {
    set folder [file join [tcltest::configure -tmpdir] saved_res]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    save $cell
    cd $here
    set file [open [file join $folder $cell.mag]]
    set text [read $file]
    close $file
    set scale 10.0
    if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {10.0 * $numerator / $denominator}]
    }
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

# Sort a cell's resistor bodies from left to right, as rectangles in nm
proc bodies {cell} {
    return [lsort -integer -index 0 [drawn_rects $cell xpolyres]]
}

# List the legs whose ends lack a contacted head
# A head is xpolycontact as wide as the body and at least 2.16 um long that
# meets the body's end, with mcon and metal1 over most of it.
proc bare_ends {cell} {
    set heads [drawn_rects $cell xpolycontact]
    set mcons [drawn_rects $cell viali]
    set metal [concat [drawn_rects $cell metal1] $mcons]
    set bare {}
    set leg 0
    foreach body [bodies $cell] {
        lassign $body x1 y1 x2 y2
        foreach end {bottom top} {
            set found 0
            foreach head $heads {
                lassign $head a1 b1 a2 b2
                if {$a1 != $x1 || $a2 != $x2 || $b2 - $b1 < 2160} {
                    continue
                }
                if {($end eq "bottom" && $b2 == $y1) || ($end eq "top" && $b1 == $y2)} {
                    set inner [list [expr {$a1 + 80}] [expr {$b1 + 80}] [expr {$a2 - 80}] [expr {$b2 - 80}]]
                    if {[covered $mcons $inner] && [covered $metal $inner]} {
                        set found 1
                    }
                }
            }
            if {!$found} {
                lappend bare $leg $end
            }
        }
        incr leg
    }
    return $bare
}

# Tell whether disjoint rectangles cover a rectangle wholly
proc covered {rects rect} {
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
    expr {$area == ($x2 - $x1) * ($y2 - $y1)}
}

# Give the leg count and the distinct body lengths in nm
proc legs_and_lengths {cell} {
    set lengths [lsort -unique [lmap body [bodies $cell] {expr {[lindex $body 3] - [lindex $body 1]}}]]
    return [list [llength [bodies $cell]] $lengths]
}

# legs at the leg limit of 20 um
# The model length of a leg is its body plus 0.16 um.
set limit [leg_ohms 1.41 20.0]
test legs-under-limit {a value just under the leg limit is one leg of 20 um} -body {
    set cell [lew::res {*}[with $good -r [format %.0f [expr {floor($limit)}]]] -name res_t_limit_under]
    legs_and_lengths $cell
} -result {1 19840}

test legs-over-limit {a value just over the leg limit is two equal legs} -body {
    set value [format %.0f [expr {ceil($limit)}]]
    set cell [lew::res {*}[with $good -r $value] -name res_t_limit_over]
    list [legs_and_lengths $cell] [expr {[leg_length $value 1.41 2] - 160}]
} -result {{2 9825} 9825}

test legs-three {a value of about 2.5 leg limits is three equal legs} -body {
    set value [format %.0f [expr {2.5 * $limit}]]
    set cell [lew::res {*}[with $good -r $value] -name res_t_three]
    lindex [legs_and_lengths $cell] 0
} -result 3

# contacts at both ends of every leg, at every width
foreach {width value} {0.35 3549 0.35 400000 0.69 150000 1.41 10000 1.41 90000 2.85 25000 5.73 600 5.73 15000} {
    set cell res_t_heads_[string map {. p} $width]_$value
    test heads-$width-$value "every leg of $value ohm at $width um has contacted heads at both ends" -body {
        lew::res {*}[with [with $good -w $width] -r $value] -name $cell
        list [expr {[llength [bodies $cell]] > 0}] [bare_ends $cell]
    } -result {1 {}}

    test value-$width-$value "the legs of $value ohm at $width um give the value within half a grid step a leg" -body {
        set property [lew::cell_property $cell lew_res]
        set legs [dict get $property legs]
        set total 0
        foreach body [bodies $cell] {
            set length [expr {([lindex $body 3] - [lindex $body 1] + 160) / 1000.0}]
            set total [expr {$total + [leg_ohms $width $length]}]
        }
        set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
        set step [expr {$legs * 2000 * 0.0025 / $effective}]
        list [expr {$legs == [llength [bodies $cell]]}] [expr {abs($total - $value) <= $step}]
    } -result {1 1}
}

# Erase one head's mcon, so that the check shows it can fail
test heads-lost-mcon {a leg whose top head lost its mcon is named} -body {
    set cell [lew::res {*}[with $good -r 90000] -name res_t_lost]
    set body [lindex [bodies $cell] 2]
    load $cell
    lew::set_box [lindex $body 0] [lindex $body 3] [lindex $body 2] [expr {[lindex $body 3] + 2160}]
    erase viali
    bare_ends $cell
} -result {2 top}

# Follow the extracted legs from plus and return the nodes passed
proc extracted_chain {cell {model {sky130_fd_pr__res_xhigh_po_\S+}}} {
    set folder [file join [tcltest::configure -tmpdir] extract_$cell]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    extract do local
    extract all
    cd $here
    set file [open [file join $folder $cell.ext]]
    set edges {}
    foreach line [split [read $file] \n] {
        if {[regexp "^device rsubckt $model " $line]} {
            set names [regexp -all -inline {"[^"]*"} $line]
            lappend edges [string trim [lindex $names 2] \"] [string trim [lindex $names 3] \"]
        }
    }
    close $file
    set node plus
    set chain [list $node]
    while {[set at [lsearch -exact $edges $node]] >= 0} {
        set other [lindex $edges [expr {$at % 2 ? $at - 1 : $at + 1}]]
        set edges [lreplace $edges [expr {$at - $at % 2}] [expr {$at - $at % 2 + 1}]]
        set node $other
        lappend chain $node
    }
    return [list [expr {[llength $chain] - 1}] [lindex $chain end] [llength $edges]]
}

# series joins after extraction
foreach {legs value width} {1 10000 1.41 2 34857 1.41 3 150000 0.69 4 500000 0.35} {
    test extract-series-$legs "$legs legs extract as one chain from plus to minus" -body {
        set cell [lew::res {*}[with [with $good -w $width] -r $value] -name res_t_chain_$legs]
        extracted_chain $cell
    } -result [list $legs minus 0]
}

# ports
test ports-order {the ports are plus then minus} -body {
    lmap entry [lew::cell_property res_t_chain_2 lew_ports] {lindex $entry 0}
} -result {plus minus}

test ports-ring {a p-tap ring adds the body port} -body {
    lew::ring -kit sky130 -type ptap -around res_t_chain_3 -name res_t_ring
    lmap entry [lew::cell_property res_t_ring lew_ports] {lindex $entry 0}
} -result {plus minus b}

# Count Magic's DRC errors in a cell
proc drc_errors {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

# Magic's rules inside a ring, at every width
foreach {width value} {0.35 3549 0.35 400000 0.69 150000 1.41 90000 2.85 25000 5.73 15000} {
    test drc-ring-$width-$value "$value ohm at $width um in a p-tap ring has no Magic DRC error" -body {
        set cell res_t_drc_[string map {. p} $width]_$value
        lew::res {*}[with [with $good -w $width] -r $value] -name ${cell}_device
        lew::ring -kit sky130 -type ptap -around ${cell}_device -name $cell
        drc_errors $cell
    } -result 0
}

# res_generic_po
set generic {-kit sky130 -dev res_generic_po -r 99.978 -w 5}

# Give the model resistance of a res_generic_po body at tt
# This restates the model of sky130_fd_pr__res_generic_po, 48.2 ohm a square
# over the width less 0.056 um, which has no head term.
proc generic_ohms {width length} {
    return [expr {48.2 * $length / ($width - 0.056)}]
}

# Give the resistance of one contacted head of a res_generic_po
# Half of the 1.01 um head lies before the middle of its contacts, which are
# three rows of as many columns of 0.17 um cuts at a 0.34 um pitch as fit
# inside the 0.05 um border, each of 152 ohm. The columns are counted in
# whole nm, so that a width on a column step does not fall one short.
proc generic_head {width} {
    set columns [expr {(round($width * 1000) - 2 * 50 + 170) / 340}]
    return [expr {48.2 * 1.01 / 2 / ($width - 0.056) + 152.0 / (3 * $columns)}]
}

# Give the resistance of a res_generic_po leg, its body and two heads
proc generic_leg_ohms {width body} {
    return [expr {[generic_ohms $width $body] + 2 * [generic_head $width]}]
}

# Give the fewest legs of at most 20 um of body for a value
proc generic_count {value width} {
    set count 1
    while {(double($value) / $count - 2 * [generic_head $width]) * ($width - 0.056) / 48.2 > 20.0 + 1e-9} {
        incr count
    }
    return $count
}

# Give the body of each leg in nm, on the 5 nm grid
proc generic_body {value width legs} {
    set exact [expr {(double($value) / $legs - 2 * [generic_head $width]) * ($width - 0.056) / 48.2}]
    return [expr {5 * round($exact * 1000 / 5)}]
}

# Give the body length of each leg that the schematic writes, in um
# LVS compares the length of a res_generic_po, so the schematic writes the
# drawn body, whose model value leaves the heads out.
proc generic_model_length {value width legs} {
    return [format %.3f [expr {[generic_body $value $width $legs] / 1000.0}]]
}

# Give the leg count and the distinct body lengths in nm of a res_generic_po
proc generic_legs {cell} {
    set bodies [drawn_rects $cell npolyres]
    set lengths [lsort -unique [lmap body $bodies {expr {[lindex $body 3] - [lindex $body 1]}}]]
    return [list [llength $bodies] $lengths]
}

# head resistance against the hand figure
# The widths 0.605 and 0.61 um lie either side of the step from one column
# of contacts to two.
foreach width {0.33 0.605 0.61 5} {
    set hand [format %.3f [generic_head $width]]
    test generic-head-$width "one head at $width um is $hand ohm, the hand figure" -body {
        set device [dict get $::lew::kit::sky130::devices res_generic_po]
        set ohms [lew::res_head_ohms $device $width [expr {$width - 0.056}]]
        list [format %.3f $ohms] [expr {abs($ohms - [generic_head $width]) < 1e-9}]
    } -result [list $hand 1]
}

test generic-head-missing {a device without the contact resistance is refused} -body {
    set device [dict remove [dict get $::lew::kit::sky130::devices res_generic_po] contact_ohm]
    lew::res_head_ohms $device 5 4.944
} -returnCodes error -match glob -result {*contact_ohm*}

test generic-head-garbled {a garbled contact resistance is refused} -body {
    set device [dict get $::lew::kit::sky130::devices res_generic_po]
    dict set device contact_ohm {abc {garbled}}
    lew::res_head_ohms $device 5 4.944
} -returnCodes error -match glob -result {*non-numeric*}

test generic-core {the core's RF, 99.978 ohm at 5 um, is one leg with a body of 8.505 um} -body {
    set property [lew::cell_property [lew::res {*}$generic -name res_g_core] lew_res]
    list [dict get $property legs] [dict get $property length] [dict get $property -w]
} -result [list [generic_count 99.978 5] [format %.3f [expr {[generic_body 99.978 5 1] / 1000.0}]] 5]

test generic-name {a res_generic_po without a name is named from its options} -body {
    lew::res -kit sky130 -dev res_generic_po -r 250 -w 2.5
} -result res_res_generic_po_r250_w2p5

# widths at both ends of the range
foreach {label width value} {least 0.33 1000 inside_least 0.335 1000 inside_most 19.995 40 most 20 40} {
    test generic-width-$label "a width of $width um is drawn" -body {
        set cell [lew::res {*}[with [with $generic -w $width] -r $value] -name res_g_width_$label]
        list [dict get [lew::cell_property $cell lew_res] -w] [lsort -unique [lmap body [drawn_rects $cell npolyres] {
            expr {[lindex $body 2] - [lindex $body 0]}
        }]]
    } -result [list $width [expr {round($width * 1000)}]]
}

test generic-width-under {a width one grid step under 0.33 um is refused} -body {
    refusal {lew::res {*}[with [with $generic -w 0.325] -r 1000] -name res_g_under}
} -match glob -result {*-w 0.325 um is under 0.33 um, the least width of res_generic_po (poly.3)}

test generic-width-over {a width one grid step over 20 um is refused with its reason} -body {
    refusal {lew::res {*}[with [with $generic -w 20.005] -r 40] -name res_g_over}
} -match glob -result {*-w 20.005 um is over 20 um, the largest width of res_generic_po, the project's leg limit of 20 um*}

test generic-width-far {a width far past the largest is refused} -body {
    refusal {lew::res {*}[with $generic -w 1e6] -name res_g_far}
} -match glob -result {*-w 1000000 um is over 20 um*}

test generic-width-off-grid {a width off the grid is refused} -body {
    refusal {lew::res {*}[with $generic -w 5.001] -name res_g_grid}
} -match glob -result {*-w 5.001 um is off the manufacturing grid of 0.005 um (x.1b)*}

test generic-width-garbled {a garbled width is refused} -body {
    refusal {lew::res {*}[with $generic -w 5um] -name res_g_garbled}
} -match glob -result {*-w 5um is not a positive length in um*}

# least length at each end of the width range and between
# The least body is the kit's 1.65 um, extracted at its drawn length, and the
# least value adds the two heads to it.
foreach width {0.33 5 20} {
    set under [format %.4f [generic_leg_ohms $width 1.649]]
    set over [format %.4f [generic_leg_ohms $width 1.651]]
    set lowest [expr {ceil([generic_leg_ohms $width 1.65] * 10) / 10.0}]
    test generic-under-least-$width "a value just under the least at $width um is refused" -body {
        refusal {lew::res {*}[with [with $generic -w $width] -r $under] -name res_g_short}
    } -match glob -result "*-r $under ohm needs a length of 1.64* um, under the least length 1.65 um of res_generic_po (lmin); the least value at -w $width um is $lowest ohm"

    test generic-over-least-$width "a value just over the least at $width um is drawn at the least length" -body {
        set cell [lew::res {*}[with [with $generic -w $width] -r $over] -name res_g_least_[string map {. p} $width]]
        list [dict get [lew::cell_property $cell lew_res] length] [generic_legs $cell]
    } -result {1.650 {1 1650}}
}

# the larger of the two least lengths, in both orders
test generic-least-kit {the kit's least length wins over a shorter least body} -body {
    lew::res_least_length {length_min {1.65 lmin} body_min {0.33 poly.3} length_extracted {0.0 l=l}}
} -result {1.65 lmin}

test generic-least-body {a least body longer than the kit's least length wins} -body {
    lew::res_least_length {length_min {0.2 lmin} body_min {0.33 poly.3} length_extracted {0.0 l=l}}
} -result {0.330 {poly.3, a body of 0.33 um}}

# legs at the leg limit of 20 um of body
set generic_limit [generic_leg_ohms 5 20.0]
set generic_under [format %.0f [expr {floor($generic_limit)}]]
test generic-legs-under-limit {a value just under the leg limit at 5 um is one leg} -body {
    generic_legs [lew::res {*}[with $generic -r $generic_under] -name res_g_limit_under]
} -result [list 1 [generic_body $generic_under 5 1]]

set generic_over [format %.0f [expr {ceil($generic_limit)}]]
test generic-legs-over-limit {a value just over the leg limit at 5 um is two equal legs} -body {
    generic_legs [lew::res {*}[with $generic -r $generic_over] -name res_g_limit_over]
} -result [list 2 [generic_body $generic_over 5 2]]

test generic-legs-three {a value of about 2.5 leg limits is three equal legs} -body {
    lindex [generic_legs [lew::res {*}[with $generic -r [format %.0f [expr {2.5 * $generic_limit}]]] -name res_g_three]] 0
} -result 3

test generic-legs-too-many {a value that needs more than 50 legs is refused} -body {
    refusal {lew::res {*}[with $generic -r [format %.0f [expr {50 * $generic_limit + 5}]]] -name res_g_legs51}
} -match glob -result "*needs 51 legs at -w 5 um, over 50 legs*; the largest value at -w 5 um is [format %.0f [expr {floor(50 * $generic_limit)}]] ohm"

test generic-legs-most {a value that needs 50 legs is drawn} -body {
    set value [format %.0f [expr {50 * $generic_limit - 5}]]
    dict get [lew::cell_property [lew::res {*}[with $generic -r $value] -name res_g_legs50] lew_res] legs
} -result 50

# the value of the drawn legs and their heads
foreach {width value} {0.33 1000 0.33 20000 5 99.978 5 400 20 40 20 150} {
    test generic-value-$width-$value "the legs of $value ohm at $width um give the value within half a grid step a leg" -body {
        set cell [lew::res {*}[with [with $generic -w $width] -r $value] -name res_g_value_[string map {. p} $width]_[string map {. p} $value]]
        set bodies [drawn_rects $cell npolyres]
        set total 0
        foreach body $bodies {
            set total [expr {$total + [generic_leg_ohms $width [expr {([lindex $body 3] - [lindex $body 1]) / 1000.0}]]}]
        }
        set step [expr {[llength $bodies] * 48.2 * 0.0025 / ($width - 0.056)}]
        list [llength $bodies] [dict get [lew::cell_property $cell lew_res] legs] [expr {abs($total - $value) <= $step}]
    } -result [list [generic_count $value $width] [generic_count $value $width] 1]
}

# Read the model, length and width of each extracted device, in um
proc extracted_resistors {cell} {
    set folder [file join [tcltest::configure -tmpdir] extract_$cell]
    file mkdir $folder
    set here [pwd]
    cd $folder
    load $cell
    extract do local
    extract all
    cd $here
    set file [open [file join $folder $cell.ext]]
    set text [read $file]
    close $file
    regexp -line {^scale \S+ \S+ (\S+)} $text -> scale
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^device \S+ (\S+) .* l=(\d+) w=(\d+) } $line -> model length width]} {
            lappend devices [list $model [format %.3f [expr {$length * $scale * 1e-8}]] [format %.3f [expr {$width * $scale * 1e-8}]]]
        }
    }
    return $devices
}

# extraction: device count, model name, size and series chain
# The extracted length is the drawn body, without the heads.
foreach {legs value width} {1 99.978 5 2 300 5 3 600 5 4 200 20} {
    test generic-extract-$legs "$legs legs of $value ohm at $width um extract as $legs res_generic_po devices of the drawn body" -body {
        set cell [lew::res {*}[with [with $generic -w $width] -r $value] -name res_g_extract_$legs]
        set devices [extracted_resistors $cell]
        list [generic_count $value $width] [llength $devices] [lsort -unique $devices] \
            [extracted_chain $cell sky130_fd_pr__res_generic_po]
    } -result [list $legs $legs [list [list sky130_fd_pr__res_generic_po \
        [format %.3f [expr {[generic_body $value $width $legs] / 1000.0}]] [format %.3f $width]]] [list $legs minus 0]]
}

test generic-extract-size {the extracted device of the core's RF has its body of 8.505 um and width} -body {
    extracted_resistors res_g_extract_1
} -result [list [list sky130_fd_pr__res_generic_po [format %.3f [expr {[generic_body 99.978 5 1] / 1000.0}]] 5.000]]

# Magic's rules inside a ring
foreach {width value} {0.33 1000 0.33 20000 5 99.978 5 400 20 40 20 150} {
    test generic-drc-ring-$width-$value "$value ohm of res_generic_po at $width um in a p-tap ring has no Magic DRC error" -body {
        set cell res_g_drc_[string map {. p} $width]_[string map {. p} $value]
        lew::res {*}[with [with $generic -w $width] -r $value] -name ${cell}_device
        lew::ring -kit sky130 -type ptap -around ${cell}_device -name $cell
        drc_errors $cell
    } -result 0
}

# Write a gallery of one resistor and read its schematic
# Returns the leg count, the widths and the lengths of the legs, and whether
# any leg has a body pin, or the first line of a refusal.
proc res_schematic {cell options} {
    set folder [file join [tcltest::configure -tmpdir] schematic_$cell]
    file delete -force $folder
    file mkdir $folder
    set gallery [file join $folder gallery.tcl]
    set file [open $gallery w]
    puts $file "set gallery_kit sky130"
    puts $file [list set gallery [list $cell [concat res $options] {-type ptap -dnw 0}]]
    close $file
    if {[catch {exec tclsh xschem/gallery/make_schematics.tcl $gallery $folder 2>@1} message]} {
        return "refused: [lindex [split $message \n] 0]"
    }
    set file [open [file join $folder $cell.sch]]
    set text [read $file]
    close $file
    set legs [regexp -all -line {^C \{sky130_fd_pr/res_\S+\.sym\}} $text]
    set widths [lsort -unique [regexp -all -inline -line {^W=\S+$} $text]]
    set lengths [lsort -unique [regexp -all -inline -line {^L=\S+$} $text]]
    set body [regexp -line {^N \d+ 0 \d+ 0 \{lab=b\}$} $text]
    list $legs $widths $lengths $body
}

# schematic against layout, for both devices
# A res_xhigh_po leg writes the layout's model length, and a res_generic_po
# leg the drawn body.
foreach {label dev value width} {
    generic_core   res_generic_po 99.978 5
    generic_two    res_generic_po 300    5
    generic_least  res_generic_po 1000   0.33
    generic_most   res_generic_po 40     20
    xhigh_10k      res_xhigh_po   10000  1.41
    xhigh_35k      res_xhigh_po   34857  1.41
} {
    test schematic-$label "the schematic of $value ohm of $dev at $width um has the layout's legs" -body {
        set options [list -dev $dev -r $value -w $width]
        set property [lew::cell_property [lew::res -kit sky130 {*}$options -name res_s_$label] lew_res]
        set legs [dict get $property legs]
        set expected [list $legs {} [list L=[dict get $property length]] 1]
        if {$dev eq "res_generic_po"} {
            set expected [list $legs [list W=$width] [list L=[generic_model_length $value $width $legs]] 0]
        }
        set schematic [res_schematic res_s_$label $options]
        list [expr {$schematic eq $expected}] $schematic
    } -match glob -result {1 *}
}

# drawn body in the schematic and in the layout
foreach {value width} {99.978 5 300 5} {
    set legs [generic_count $value $width]
    set model [generic_model_length $value $width $legs]
    set body [generic_body $value $width $legs]
    test schematic-generic-length-$value "the schematic of $value ohm at $width um writes L=$model and the layout draws $legs of $body nm" -body {
        set options [list -dev res_generic_po -r $value -w $width]
        set cell [lew::res -kit sky130 {*}$options -name res_s_length_[string map {. p} $value]]
        list [lindex [res_schematic res_s_length_[string map {. p} $value] $options] 2] [generic_legs $cell]
    } -result [list [list L=$model] [list $legs [list $body]]]
}

# least value in the schematic, just under and just over
set generic_short [format %.4f [generic_leg_ohms 5 1.649]]
test schematic-refused-generic_short "a schematic of $generic_short ohm at 5 um, just under the least value, is refused" -body {
    res_schematic res_refused_generic_short [list -dev res_generic_po -r $generic_short -w 5]
} -match glob -result "refused: *-r $generic_short ohm needs a length of 1.64* um, under the least length 1.65 um (lmin)"

set generic_least [format %.4f [generic_leg_ohms 5 1.651]]
test schematic-generic_least_value "a schematic of $generic_least ohm at 5 um, just over the least value, is one leg" -body {
    res_schematic res_s_least_value [list -dev res_generic_po -r $generic_least -w 5]
} -result [list 1 {W=5} [list L=[generic_model_length $generic_least 5 1]] 0]

# schematic refusals
foreach {label options message} {
    generic_under  {-dev res_generic_po -r 1000 -w 0.325}   {*-w 0.325 um is under 0.33 um, the least width of res_generic_po (poly.3)}
    generic_over   {-dev res_generic_po -r 40 -w 20.005}    {*-w 20.005 um is over 20 um, the largest width of res_generic_po*}
    generic_grid   {-dev res_generic_po -r 100 -w 5.001}    {*-w 5.001 um is off the manufacturing grid of 0.005 um (x.1b)}
    generic_width  {-dev res_generic_po -r 100 -w wide}     {*-w wide is not a width in um}
    generic_value  {-dev res_generic_po -r abc -w 5}        {*-r abc is not a positive number of ohm}
    generic_nodev  {-r 100 -w 5}                            {*the res has no -dev}
    xhigh_width    {-dev res_xhigh_po -r 10000 -w 1.4}      {*-w 1.4 um is not a width of res_xhigh_po*}
    other_device   {-dev nfet_01v8 -r 1000 -w 1.41}         {*device nfet_01v8 has no schematic here (only res_xhigh_po, res_high_po, res_generic_po)}
} {
    test schematic-refused-$label "a schematic with options $options is refused" -body {
        res_schematic res_refused_$label $options
    } -match glob -result "refused: $message"
}

cleanupTests
