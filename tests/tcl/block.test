# Core command and its sizing file

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set trial [file normalize tests/cases/sizing/lna_sky130_trial.tcl]
set sizing [file normalize sizing/lna_sky130.tcl]

# Write a copy of the sizing file with one line replaced
proc block_sizing_with {name pattern replacement} {
    global sizing
    set channel [open $sizing]
    set text [read $channel]
    close $channel
    regsub -line $pattern $text $replacement text
    set file [file join [tcltest::configure -tmpdir] $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# refusals, each leaving Magic's cells as they were
test block-garbled {a garbled sizing file stops the command with the reader's message} -body {
    set file [file join [tcltest::configure -tmpdir] garbled_sizing.tcl]
    set channel [open $file w]
    # Write the open brace as an escape, so that this test's own braces balance
    puts $channel "kit sky130\nm1 \x7bmodel sky130_fd_pr__nfet_01v8 fingers 48"
    close $channel
    refusal {lew::block t_garbled -kit sky130 -from $file}
} -match glob -result {lew::read_sizing: *garbled_sizing.tcl: the entries do not form a list*}

test block-missing {a missing sizing file is refused} -body {
    refusal {lew::block t_missing -kit sky130 -from no_such_sizing.tcl}
} -match glob -result {*-from no_such_sizing.tcl is not a file}

test block-other-kit {a sizing file of the other kit is refused} -body {
    refusal {lew::block t_other -kit sky130 -from sizing/lna_ihp.tcl}
} -match glob -result {lew::read_sizing: *lna_ihp.tcl*}

test block-nokit {an unknown kit is refused by name} -body {
    refusal {lew::block t_nokit -kit nokit -from $trial}
} -match glob -result {*-kit nokit is not a known kit*}

test block-from-required {the sizing file is required} -body {
    refusal {lew::block t_from -kit sky130}
} -match glob -result {*-from is required*}

test block-finger-differs {an M2 finger other than M1's is refused before anything is drawn} -body {
    set file [block_sizing_with m2_wide {^m2 .*$} {m2 {model sky130_fd_pr__nfet_01v8 finger_width 5e-06 length 1.5e-07 fingers 16}}]
    refusal {lew::block t_m2 -kit sky130 -from $file}
} -match glob -result {*M2 and M3 must have M1's finger of 2 um x 0.15 um*}

test block-late-refusal {a resistor refused after the transistors are drawn leaves no cell behind} -body {
    set file [block_sizing_with r1_low {^r1 .*$} {r1 {model sky130_fd_pr__res_xhigh_po width 1.41e-06 length 2.585e-06 ohms 1}}]
    refusal {lew::block t_late -kit sky130 -from $file}
} -match glob -result {*-r 1 ohm needs a length*}

# the core as drawn from the committed sizing file
set core [lew::block lna_core_t -kit sky130 -from $sizing]
set read [lew::read_sizing $sizing sky130]
lassign [lew::bbox $core] core_x1 core_y1 core_x2 core_y2

test block-drawn {the committed sizing file draws the core} -body {
    set core
} -result lna_core_t

test block-name-taken {a core name in use is refused} -body {
    refusal {lew::block lna_core_t -kit sky130 -from $sizing}
} -match glob -result {*NAME lna_core_t names a cell that exists already*}

# ports on metal3 at the core's edge, at least 2 um wide
foreach {port side} {rfin left src left rfout right vload right vdd top vss left} {
    test block-port-$port "port $port lies on metal3 at the $side edge, at least 2 um wide" -body {
        set entry [lsearch -inline -index 0 [lew::cell_property $core lew_ports] $port]
        lassign $entry name key x1 y1 x2 y2
        set edge [dict get [list left [expr {$x1 == $core_x1}] right [expr {$x2 == $core_x2}] \
            top [expr {$y2 == $core_y2}] bottom [expr {$y1 == $core_y1}]] $side]
        list $key $edge [expr {$x2 - $x1 >= 2000 && $y2 - $y1 >= 2000}]
    } -result {m3 1 1}
}

test block-port-sides {rfin and src share one side with vss, and rfout and vload the opposite one} -body {
    set left [lmap entry [lew::cell_property $core lew_ports] {
        expr {[lindex $entry 2] == $core_x1 ? [lindex $entry 0] : [continue]}
    }]
    set right [lmap entry [lew::cell_property $core lew_ports] {
        expr {[lindex $entry 4] == $core_x2 ? [lindex $entry 0] : [continue]}
    }]
    list [lsort $left] [lsort $right]
} -result {{rfin src vss} {rfout vload}}

# Tell whether two boxes overlap
proc block_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# Give the box of a part as placed in the core
proc block_part_box {part} {
    set x1 {}
    foreach use [lew::cell_property lna_core_t lew_parts] {
        if {[lindex $use 0] eq $part} {
            return [lrange $use 1 end]
        }
    }
    return "no part $part"
}

test block-regions {the island, the resistors and the capacitors do not overlap} -body {
    set parts {island_ring R1 R2 RB1 RB2 RD RF CF CG}
    set overlaps {}
    foreach first $parts {
        foreach second $parts {
            if {$first < $second && [block_overlap [block_part_box $first] [block_part_box $second]]} {
                lappend overlaps $first/$second
            }
        }
    }
    set overlaps
} -result {}

test block-regions-fail {the overlap reader finds two boxes that share area, in both orders} -body {
    list [block_overlap {0 0 10 10} {5 5 15 15}] [block_overlap {5 5 15 15} {0 0 10 10}] \
        [block_overlap {0 0 10 10} {10 0 20 10}]
} -result {1 1 0}

# sizes of the drawn devices against the sizing file
test block-m3-finger {M3 has M1's finger width, length and orientation} -body {
    set m1 [lew::cell_property lna_core_t_M1 lew_rfmos]
    set m3 [lew::cell_property lna_core_t_M3 lew_rfmos]
    list [expr {[dict get $m1 -w] == [dict get $m3 -w]}] [expr {[dict get $m1 -l] == [dict get $m3 -l]}] \
        [expr {[dict get $m3 -nf] == [dict get $read m3 fingers]}]
} -result {1 1 1}

foreach {part key} {M1 m1 M2 m2 M3 m3} {
    test block-size-$part "$part is drawn with the sizing file's fingers" -body {
        set drawn [lew::cell_property lna_core_t_$part lew_rfmos]
        set entry [dict get $read $key]
        list [expr {abs([dict get $drawn -w] - [dict get $entry finger_width] * 1e6) < 1e-6}] \
            [expr {abs([dict get $drawn -l] - [dict get $entry length] * 1e6) < 1e-6}] \
            [expr {[dict get $drawn -nf] == [dict get $entry fingers]}]
    } -result {1 1 1}
}

foreach {part key} {R1 r1 R2 r2 RB1 rb1 RB2 rb2 RD rd RF rf} {
    test block-size-$part "$part is drawn at the sizing file's value and width" -body {
        set drawn [lew::cell_property lna_core_t_$part lew_res]
        set entry [dict get $read $key]
        list [expr {abs([dict get $drawn -r] - [dict get $entry ohms]) < 1e-6}] \
            [expr {abs([dict get $drawn -w] - [dict get $entry width] * 1e6) < 1e-6}]
    } -result {1 1}
}

foreach {part key} {CF cf CG cg} {
    test block-size-$part "$part reaches the sizing file's value within 10%" -body {
        set drawn [lew::cell_property lna_core_t_$part lew_decap]
        set asked [expr {[dict get $read $key farads] * 1e12}]
        set pf [dict get $drawn pF]
        list [expr {$pf >= $asked * (1 - 1e-9)}] [expr {$pf <= $asked * 1.1}]
    } -result {1 1}
}

# Count the transistor fingers that Magic extracts from the core's cells
# Each part is used once, so the fingers of all the .ext files add up.
proc block_extracted_fingers {cell} {
    extracted_devices $cell
    set count 0
    foreach file [glob -directory [file join [tcltest::configure -tmpdir] extract_$cell] *.ext] {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            if {[regexp {^device msubckt sky130_fd_pr__nfet_01v8 } $line]} {
                incr count
            }
        }
        close $channel
    }
    return $count
}

test block-extracted-devices {the core extracts as the fingers of M1, M2, M3 and the dummy} -body {
    expr {[block_extracted_fingers $core] - [dict get $read m1 fingers] - [dict get $read m2 fingers] \
        - [dict get $read m3 fingers]}
} -result 1

# route width against the current-density rule
# The rule asks for 0.74 um of metal3 or metal4 for 5 mA at 6.8 mA/um.
foreach {width expected} {0.735 {refused} 0.74 {checked} 2.0 {checked}} {
    test block-route-width-$width "routes of $width um are $expected against the current-density rule" -body {
        set saved $::lew::block_route
        set ::lew::block_route $width
        set status [catch {lew::block_check_routes} message]
        set ::lew::block_route $saved
        expr {$status ? $message : "checked"}
    } -match glob -result [expr {$expected eq "refused" ? "*routes of $width um on m3 carry less than 5.0 mA; the current-density rule asks for 0.74 um*" : "checked"}]
}

# design rules in Magic
test block-drc {the core has no design rule error in Magic} -body {
    load $core
    select top cell
    drc check
    drc catchup
    select clear
    drc listall count total
} -result 0

cleanupTests
