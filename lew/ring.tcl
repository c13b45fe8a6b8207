# lew::ring tap ring around a cell

# Draw a closed tap ring around a cell, in a new cell that holds it
# A p-tap ring ties the substrate or, with -dnw 1, the p-well isolated by a deep
# n-well. The deep n-well then reaches under an n-well ring that closes the tub
# and has its own port, nw. The ports of the enclosed cell are labelled again in
# the new cell, so that its top level carries every port.
proc ::lew::ring {args} {
    set command lew::ring
    set table {
        -kit    {kit}
        -type   {{choice ptap ntap} ptap}
        -around {cell}
        -dnw    {{choice 0 1} 0}
        -name   {name {}}
    }
    if {[wants_help $args]} {
        return [help $command $table {-around {a cell that Magic has loaded}}]
    }
    set options [options $command $table $args]
    dict with options {}
    if {${-dnw} && ${-type} ne "ptap"} {
        error "$command: -dnw 1 needs -type ptap, since the deep n-well isolates a p-well"
    }

    # keep n-channel devices out of an n-tap ring's well
    if {${-type} eq "ntap"} {
        set found [held_layers ${-around} [set ::lew::kit::${::lew::active}::nmos_layers]]
        if {[llength $found]} {
            error "$command: -type ntap around ${-around} would put its NMOS into n-well (${-around} holds [join $found {, }]); use -type ptap"
        }
    }

    # name the cell last
    if {${-name} eq ""} {
        set -name ${-around}_ring
    }
    check_name $command -name ${-name}

    draw_ring ${-name} ${-around} ${-type} ${-dnw}
    return ${-name}
}

# Lay out the rings around the enclosed cell
proc ::lew::draw_ring {name inner type dnw} {
    lassign [bbox $inner] x1 y1 x2 y2
    set ports [cell_property $inner lew_ports]

    # rule values in nm
    set licon [rule_nm licon_size]
    set tap_over [rule_nm tap_over_licon]
    set width [expr {$licon + 2 * $tap_over}]
    set gap [expr {max([rule_nm tap_to_diff], [rule_nm li_space], [rule_nm m1_space])}]

    start_cell $name
    place $inner 0 0

    # inner tap ring
    set outer [list [expr {$x1 - $gap - $width}] [expr {$y1 - $gap - $width}] \
        [expr {$x2 + $gap + $width}] [expr {$y2 + $gap + $width}]]
    if {$type eq "ptap"} {
        tap_frame ptap ptap_cont {*}$outer
    } else {
        # fill the ring and its hole with n-well for the enclosed p-devices
        rect nwell {*}[grow $outer [rule_nm nwell_over_ntap]]
        tap_frame ntap ntap_cont {*}$outer
    }
    set body_port [tap_port $outer]

    # deep n-well, n-well ring and its n-tap ring
    if {$dnw} {
        set space [expr {max([rule_nm ptap_to_nwell], [rule_nm li_space], [rule_nm m1_space])}]
        set inside [rule_nm nwell_inside_dnwell]
        set past [rule_nm nwell_past_dnwell]
        set tub [grow $outer [expr {$space + $inside}]]
        set well_out [grow $tub $past]
        rect dnwell {*}$tub
        frame nwell {*}$well_out [expr {$inside + $past}]
        set tap_outer [grow $well_out [on_grid [expr {-($inside + $past - $width) / 2}]]]
        tap_frame ntap ntap_cont {*}$tap_outer
        set well_port [tap_port $tap_outer]
    }

    # ports of the enclosed cell, then the rings
    # Magic prints "Adjusting size of label" for some of these labels, whose
    # metal lies in the enclosed cell rather than in the ring cell. It is a
    # note, not an error, and LVS finds each port on its net.
    foreach entry $ports {
        port {*}$entry
    }
    port b m1 {*}$body_port
    if {$dnw} {
        port nw m1 {*}$well_port
    }
}

# List the layers of a set that a cell or any cell below it holds
proc ::lew::held_layers {cell layers} {
    set current [magic::cellname list self]
    set found {}
    set cells [list $cell]
    set seen {}
    while {[llength $cells]} {
        set cells [lassign $cells name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        magic::load $name -quiet
        magic::select top cell
        set box [magic::box values]
        magic::select clear
        magic::box values {*}$box
        magic::select area [join $layers ,]
        foreach type [lindex [magic::what -list] 0] {
            if {$type ni $found} {
                lappend found $type
            }
        }
        magic::select clear
        lappend cells {*}[magic::cellname list children $name]
    }
    if {$current ne ""} {
        magic::load $current -quiet
    }
    return [lsort $found]
}

# Grow a box given in nm on every side
proc ::lew::grow {box distance} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
        [expr {$x2 + $distance}] [expr {$y2 + $distance}]]
}

# Draw a contacted tap frame with local interconnect and metal1
# The contact strips stop short of the corners, so that the local interconnect
# runs past each strip end (li.5) and no two strips meet in an L.
proc ::lew::tap_frame {tap contact x1 y1 x2 y2} {
    set licon [rule_nm licon_size]
    set tap_over [rule_nm tap_over_licon]
    set width [expr {$licon + 2 * $tap_over}]
    set licon_space [rule_nm licon_space]
    set mcon_space [rule_nm mcon_space]
    set m1_over [rule_nm m1_over_mcon]

    frame $tap $x1 $y1 $x2 $y2 $width
    set in $tap_over
    set out [expr {$tap_over + $licon}]
    set end [expr {$in + [rule_nm li_over_licon_end]}]

    # contacts along the sides
    rect $contact [expr {$x1 + $end}] [expr {$y1 + $in}] [expr {$x2 - $end}] [expr {$y1 + $out}]
    rect $contact [expr {$x1 + $end}] [expr {$y2 - $out}] [expr {$x2 - $end}] [expr {$y2 - $in}]
    rect $contact [expr {$x1 + $in}] [expr {$y1 + $out + $licon_space}] [expr {$x1 + $out}] [expr {$y2 - $out - $licon_space}]
    rect $contact [expr {$x2 - $out}] [expr {$y1 + $out + $licon_space}] [expr {$x2 - $in}] [expr {$y2 - $out - $licon_space}]

    # local interconnect and metal1
    frame li [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}] $licon
    rect mcon [expr {$x1 + $end}] [expr {$y1 + $in}] [expr {$x2 - $end}] [expr {$y1 + $out}]
    rect mcon [expr {$x1 + $end}] [expr {$y2 - $out}] [expr {$x2 - $end}] [expr {$y2 - $in}]
    rect mcon [expr {$x1 + $in}] [expr {$y1 + $out + $mcon_space}] [expr {$x1 + $out}] [expr {$y2 - $out - $mcon_space}]
    rect mcon [expr {$x2 - $out}] [expr {$y1 + $out + $mcon_space}] [expr {$x2 - $in}] [expr {$y2 - $out - $mcon_space}]
    frame m1 [expr {$x1 + $in - $m1_over}] [expr {$y1 + $in - $m1_over}] \
        [expr {$x2 - $in + $m1_over}] [expr {$y2 - $in + $m1_over}] [expr {$licon + 2 * $m1_over}]
}

# Pick the port box on the bottom side of a tap frame
proc ::lew::tap_port {box} {
    lassign $box x1 y1 x2 y2
    set licon [rule_nm licon_size]
    set in [expr {[rule_nm tap_over_licon] - [rule_nm m1_over_mcon]}]
    set middle [on_grid [expr {($x1 + $x2) / 2}]]
    return [list [expr {$middle - $licon}] [expr {$y1 + $in}] \
        [expr {$middle + $licon}] [expr {$y1 + $in + $licon + 2 * [rule_nm m1_over_mcon]}]]
}
