# Options and geometry of lew::decap

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set good {-kit sky130 -dev cap_mim_m3_1}

# kit and device
test decap-kit-unknown {an unknown kit is refused by name} -body {
    refusal {lew::decap -kit nokit -dev cap_mim_m3_1 -c 2 -name decap_kit}
} -match glob -result {*-kit nokit is not a known kit*}

test decap-device-unknown {a device the kit lacks is refused} -body {
    refusal {lew::decap -kit sky130 -dev cap_cmim -c 2 -name decap_dev}
} -match glob -result {*-dev cap_cmim is not a device of kit sky130*}

test decap-device-transistor {a device that is no capacitor is refused} -body {
    refusal {lew::decap -kit sky130 -dev nfet_01v8 -c 2 -name decap_nfet}
} -match glob -result {*-dev nfet_01v8 is an NMOS, but lew::decap draws a capacitor (capacitors of kit sky130: cap_mim_m3_1)*}

# option words
test decap-option-unknown {an option the command does not know is refused} -body {
    refusal {lew::decap {*}$good -c 2 -w 30 -name decap_width}
} -match glob -result {*unknown option -w*}

test decap-value-missing {a missing value is refused} -body {
    refusal {lew::decap {*}$good -name decap_missing}
} -match glob -result {*-c is required*}

# values that are no capacitance
foreach {label value message} {
    garbled  abc     {is not a decimal in pF, or with a SPICE suffix}
    doubled  4pp     {is not a decimal in pF, or with a SPICE suffix}
    leading  k10     {is not a decimal in pF, or with a SPICE suffix}
    spaced   {4 p}   {is not a decimal in pF, or with a SPICE suffix}
    ohm      4pohm   {is not a decimal in pF, or with a SPICE suffix}
    hex      0x18    {is not a decimal in pF, or with a SPICE suffix}
    negative -1      {is not a positive value}
    zero     0       {is not a positive value}
    empty    {}      {is not a positive value}
    nan      NaN     {is not a number (NaN)}
    inf      Inf     {is infinite (Inf)}
} {
    test decap-value-$label "the value '$value' is refused" -body {
        refusal {lew::decap {*}$good -c $value -name decap_$label}
    } -match glob -result "*-c $value $message*"
}

# values with SPICE suffixes and units
# Each spelling must give the same 4 pF array as the plain number. As in
# SPICE, a lone F is femto, so 4000F is 4 pF.
set reference [lew::cell_property [lew::decap {*}$good -c 4 -name decap_spelled_reference] lew_decap]
foreach {label value} {pico 4p farad 4pF upper 4PF femto 4000fF lone_femto 4000F nano 0.004n leading 004p exponent 4e-3n} {
    test decap-value-spelled-$label "the value $value is 4 pF" -body {
        set cell [lew::decap {*}$good -c $value -name decap_spelled_$label]
        set property [lew::cell_property $cell lew_decap]
        list [dict get $property -c] [dict get $property units] [dict get $property side]
    } -result [list 4 [dict get $reference units] [dict get $reference side]]
}

test decap-value-octal {a leading zero is read as a decimal, not octal} -body {
    dict get [lew::cell_property [lew::decap {*}$good -c 010p -name decap_octal] lew_decap] -c
} -result 10

test decap-value-name {the default name holds the value in pF} -body {
    lew::decap {*}$good -c 3.5pF
} -result decap_cap_mim_m3_1_c3p5

# least value
# One unit of 1 um (capm.1) holds 2.0 fF/um2 * (1 + 0.15 um)^2 = 2.645 fF.
test decap-value-under {a value just under one least unit is refused with the rule} -body {
    refusal {lew::decap {*}$good -c 0.002644 -name decap_under}
} -match glob -result {*-c 0.002644 pF is under 0.002645 pF, one cap_mim_m3_1 unit of the least side 1.0 um (capm.1)*}

# Read the plates of a saved cell, ordered by rows from the lower left
# A plate is the union of the capm and its contact, which Magic saves apart,
# and must be one whole rectangle.
proc decap_plates {cell} {
    set plates {}
    foreach group [decap_groups [concat [saved_rects $cell mimcap] [saved_rects $cell mimcapcontact]]] {
        set x1 [tcl::mathfunc::min {*}[lmap rect $group {lindex $rect 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap rect $group {lindex $rect 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap rect $group {lindex $rect 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap rect $group {lindex $rect 3}]]
        set area 0
        foreach rect $group {
            lassign $rect a1 b1 a2 b2
            set area [expr {$area + ($a2 - $a1) * ($b2 - $b1)}]
        }
        if {$area != ($x2 - $x1) * ($y2 - $y1)} {
            error "the plate at $x1 $y1 of $cell is no rectangle"
        }
        lappend plates [list $x1 $y1 $x2 $y2]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $plates]]
}

# Tell whether two rectangles overlap or share part of an edge
proc decap_touch {a b} {
    lassign $a x1 y1 x2 y2
    lassign $b u1 v1 u2 v2
    expr {($x1 < $u2 && $u1 < $x2 && $y1 <= $v2 && $v1 <= $y2)
        || ($x1 <= $u2 && $u1 <= $x2 && $y1 < $v2 && $v1 < $y2)}
}

# Gather rectangles into groups that touch
proc decap_groups {rects} {
    set groups {}
    while {[llength $rects]} {
        set group [list [lindex $rects 0]]
        set rects [lrange $rects 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach rect $rects {
                set joined 0
                foreach member $group {
                    if {[decap_touch $rect $member]} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend group $rect
                    set grown 1
                } else {
                    lappend rest $rect
                }
            }
            set rects $rest
        }
        lappend groups $group
    }
    return $groups
}

# Tell whether disjoint rectangles cover a rectangle wholly
proc decap_covers {rects rect} {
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

# Grow a rectangle on every side
proc decap_grow {rect by} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

# Count the plates of a cell and list their sizes
proc decap_units {cell} {
    set plates [decap_plates $cell]
    set sizes [lsort -unique [lmap plate $plates {
        lassign $plate x1 y1 x2 y2
        list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }]]
    list [llength $plates] $sizes
}

# List the plates that lack metal3 under them or a contact to the top port
# Each plate must lie over metal3 by 140 nm (capm.3) and hold a contact
# 80 nm inside it (capm.4 less the via3.4 border of Magic's contact), under
# metal4 by 5 nm (met4.3 less via3.4), in the metal4 net of the top port.
proc decap_faults {cell} {
    set metal3 [saved_rects $cell metal3]
    set contacts [saved_rects $cell mimcapcontact]
    set metal4 [concat [saved_rects $cell metal4] $contacts]
    set port {}
    foreach entry [lew::cell_property $cell lew_ports] {
        if {[lindex $entry 0] eq "top"} {
            set port [lrange $entry 2 5]
        }
    }
    set net {}
    foreach group [decap_groups $metal4] {
        if {$port ne "" && [decap_covers $group $port]} {
            set net $group
        }
    }
    set faults {}
    set index 0
    foreach plate [decap_plates $cell] {
        lassign $plate x1 y1 x2 y2
        if {![decap_covers $metal3 [decap_grow $plate 140]]} {
            lappend faults $index metal3
        }
        set reached 0
        foreach contact $contacts {
            lassign $contact c1 d1 c2 d2
            if {$c1 >= $x1 + 80 && $d1 >= $y1 + 80 && $c2 <= $x2 - 80 && $d2 <= $y2 - 80
                && $contact in $net && [decap_covers $metal4 [decap_grow $contact 5]]} {
                set reached 1
            }
        }
        if {!$reached} {
            lappend faults $index via
        }
        incr index
    }
    return $faults
}

test decap-value-least {one least unit is drawn at the least value} -body {
    lew::decap {*}$good -c 0.002645 -name decap_least
    decap_units decap_least
} -result {1 {{1000 1000}}}

# largest value
# The core's area budget of 40000 um2 holds 36 units of 30 um (1.818045 pF
# each) in a 6 x 6 array, 65.44962 pF; 37 units take a seventh column.
test decap-value-past {a value just past the largest is refused with the budget} -body {
    refusal {lew::decap {*}$good -c 65.450 -name decap_past}
} -match glob -result {*-c 65.45 pF needs 37 units of 30 um*past 40000 um2, the core's area budget of 0.04 mm2 (largest value 65.4496 pF, 36 units)*}

test decap-value-largest {a value just under the largest is drawn in 36 units} -body {
    lew::decap {*}$good -c 65.449 -name decap_largest
    lassign [lew::bbox decap_largest] x1 y1 x2 y2
    list [decap_units decap_largest] [expr {($x2 - $x1) * ($y2 - $y1) <= 40000e6}]
} -result {{36 {{30000 30000}}} 1}

# names
test decap-name-default {a missing name is made from the options} -body {
    lew::decap {*}$good -c 2.5
} -result decap_cap_mim_m3_1_c2p5

test decap-name-taken {a name in use is refused} -body {
    refusal {lew::decap {*}$good -c 2 -name decap_least}
} -match glob -result {*-name decap_least names a cell that exists already*}

# unit count around one unit and around eleven
# One unit of 30 um holds 1.818045 pF, and eleven hold 19.998495 pF. Past a
# whole unit the count grows by one and every unit shrinks to the least grid
# side that still reaches the value.
foreach {label value expected} {
    one_under    1.818  {1 {{30000 30000}}}
    one_over     1.8181 {2 {{21170 21170}}}
    eleven_under 19.998 {11 {{30000 30000}}}
    eleven_over  19.999 {12 {{28720 28720}}}
    cf           20     {12 {{28720 28720}}}
} {
    test decap-units-$label "$value pF is drawn as [lindex $expected 0] units" -body {
        lew::decap {*}$good -c $value -name decap_units_$label
        decap_units decap_units_$label
    } -result $expected
}

# single unit sized to the value
test decap-single-least {a single unit takes the least side on the grid that reaches the value} -body {
    lew::decap {*}$good -c 0.5 -name decap_single
    lassign [decap_units decap_single] count sizes
    set side [expr {[lindex $sizes 0 0] / 1000.0}]
    set reached [expr {0.002 * ($side + 0.15) ** 2}]
    set smaller [expr {0.002 * ($side - 0.005 + 0.15) ** 2}]
    list $count [expr {$reached >= 0.5}] [expr {$smaller < 0.5}]
} -result {1 1 1}

# plates over metal3 and contacted to the top port
foreach {label value} {least 0.002645 single 0.5 pair 2 gap 9 eleven 19.998 cf 20} {
    test decap-plates-$label "every plate of the $value pF array is over metal3 and contacted to metal4" -body {
        lew::decap {*}$good -c $value -name decap_plates_$label
        decap_faults decap_plates_$label
    } -result {}
}

# Spoil one array three ways, so that the check shows it can fail
# Eleven units stand in four columns; plate 5 is the second of the middle row.
# The metal4 over the erased contact is painted back, so that only plate 5
# loses its way to the top port.
test decap-plates-lost-contact {a plate whose contact is erased is named} -body {
    lew::decap {*}$good -c 19.998 -name decap_lost_contact
    lassign [lindex [decap_plates decap_lost_contact] 5] x1 y1 x2 y2
    foreach contact [saved_rects decap_lost_contact mimcapcontact] {
        lassign $contact c1 d1 c2 d2
        if {$c1 > $x1 && $d1 > $y1 && $c2 < $x2 && $d2 < $y2} {
            load decap_lost_contact
            lew::set_box {*}$contact
            erase mimcc
            paint mimcap
            paint metal4
        }
    }
    decap_faults decap_lost_contact
} -result {5 via}

test decap-plates-lost-strip {plates above a cut metal4 strip are named} -body {
    lew::decap {*}$good -c 19.998 -name decap_lost_strip
    lassign [lindex [decap_plates decap_lost_strip] 0] x1 y1 x2 y2
    load decap_lost_strip
    lew::set_box $x1 $y2 $x2 [expr {$y2 + 840}]
    erase metal4
    decap_faults decap_lost_strip
} -result {4 via 8 via}

test decap-plates-lost-metal3 {a plate whose metal3 is cut short is named} -body {
    lew::decap {*}$good -c 19.998 -name decap_lost_metal3
    lassign [lindex [decap_plates decap_lost_metal3] 10] x1 y1 x2 y2
    load decap_lost_metal3
    lew::set_box [expr {$x2 - 1000}] $y1 [expr {$x2 + 140}] $y2
    erase metal3
    decap_faults decap_lost_metal3
} -result {10 metal3}

# List the extracted MIM devices as their nets and sizes in um, with counts
proc decap_extracted {cell} {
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
    if {![regexp -line {^scale \S+ \S+ (\S+)} $text -> scale]} {
        error "the extraction of $cell has no scale line"
    }
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^device csubckt sky130_fd_pr__cap_mim_m3_1 \S+ \S+ \S+ \S+ w=(\d+) l=(\d+) "[^"]*" "([^"]*)" \S+ \S+ "([^"]*)"} \
                $line -> width length first second]} {
            set width [format %g [expr {$width * $scale * 1e-8}]]
            set length [format %g [expr {$length * $scale * 1e-8}]]
            dict incr devices [list $first $second $width $length]
        }
    }
    return $devices
}

# extracted devices
test decap-extract-cf {the 20 pF array extracts as twelve 28.72 um units, top plate first} -body {
    lew::decap {*}$good -c 20 -name decap_extract_cf
    decap_extracted decap_extract_cf
} -result {{top bottom 28.72 28.72} 12}

# array within a grid step of the value
foreach value {2 9 20} {
    test decap-least-side-$value "the $value pF array reaches the value, and one grid step less would not" -body {
        lew::decap {*}$good -c $value -name decap_side_[string map {. p} $value]
        lassign [decap_units decap_side_[string map {. p} $value]] count sizes
        set side [expr {[lindex $sizes 0 0] / 1000.0}]
        set reached [expr {$count * 0.002 * ($side + 0.15) ** 2}]
        set smaller [expr {$count * 0.002 * ($side - 0.005 + 0.15) ** 2}]
        list [expr {$reached >= $value}] [expr {$smaller < $value}] [expr {$reached <= 1.1 * $value}]
    } -result {1 1 1}
}

test decap-extract-single {the 0.5 pF unit extracts at its drawn side} -body {
    lew::decap {*}$good -c 0.5 -name decap_extract_single
    decap_extracted decap_extract_single
} -result {{top bottom 15.665 15.665} 1}

# ports
test decap-ports {the ports are top on metal4, then bottom on metal3} -body {
    lew::decap {*}$good -c 2 -name decap_ports
    lmap entry [lew::cell_property decap_ports lew_ports] {lrange $entry 0 1}
} -result {{top m4} {bottom m3}}

# Write the gallery schematic of one decap and read its side and unit count
# The schematic works out its units apart from lew::decap, so that LVS holds
# the two reckonings together; these tests hold them together too.
proc decap_schematic {cell options} {
    set folder [file join [tcltest::configure -tmpdir] schematic_$cell]
    file delete -force $folder
    file mkdir $folder
    set gallery [file join $folder gallery.tcl]
    set file [open $gallery w]
    puts $file "set gallery_kit sky130"
    puts $file [list set gallery [list $cell [concat decap $options] {}]]
    close $file
    if {[catch {exec tclsh xschem/gallery/make_schematics.tcl $gallery $folder 2>@1} message]} {
        return "refused: [lindex [split $message \n] 0]"
    }
    set file [open [file join $folder $cell.sch]]
    set text [read $file]
    close $file
    regexp -line {^W=(\S+)$} $text -> width
    regexp -line {^L=(\S+)$} $text -> length
    regexp -line {^MF=(\S+)$} $text -> units
    list $units [list [expr {round($width * 1000)}] [expr {round($length * 1000)}]]
}

# schematic against layout
foreach {label value} {least 0.002645 single 0.5 one_under 1.818 one_over 1.8181 eleven_under 19.998 eleven_over 19.999} {
    test decap-schematic-$label "the schematic of $value pF has the layout's units" -body {
        set layout [decap_units [lew::decap {*}$good -c $value -name decap_schematic_$label]]
        set schematic [decap_schematic decap_schematic_$label [list -dev cap_mim_m3_1 -c $value]]
        list [expr {$layout eq [list [lindex $schematic 0] [list [lindex $schematic 1]]]}] $schematic
    } -match glob -result {1 *}
}

# schematic refusals
foreach {label options message} {
    under   {-dev cap_mim_m3_1 -c 0.002644} {*-c 0.002644 pF is under one unit of the least side 1.0 um*}
    garbled {-dev cap_mim_m3_1 -c abc}      {*-c abc is not a positive number of pF*}
    missing {-dev cap_mim_m3_1}             {*the decap has no -c*}
    device  {-dev nfet_01v8 -c 2}           {*device nfet_01v8 has no schematic here (only cap_mim_m3_1)*}
    unknown {-dev cap_mim_m3_1 -c 2 -w 30}  {*unknown decap option -w*}
} {
    test decap-schematic-refused-$label "a schematic with options $options is refused" -body {
        decap_schematic decap_refused_$label $options
    } -match glob -result "refused: $message"
}

cleanupTests
