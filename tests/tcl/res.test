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
    refusal {lew::res {*}[with $good -dev res_high_po] -name res_t_dev}
} -match glob -result {*-dev res_high_po is not a device of kit sky130*}

test device-not-resistor {a transistor is refused as a resistor} -body {
    refusal {lew::res {*}[with $good -dev nfet_01v8] -name res_t_nfet}
} -match glob -result {*-dev nfet_01v8 is an NMOS, but lew::res draws a resistor (resistors of kit sky130: res_xhigh_po)*}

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
proc extracted_chain {cell} {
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
        if {[regexp {^device rsubckt sky130_fd_pr__res_xhigh_po_\S+ } $line]} {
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

cleanupTests
