# lew::stack CS-CG cascode

# Draw the CS-CG cascode of two rfmos cells
# With -shared_diff 0 both cells are placed, CG above CS, and a metal2 strap
# over the CS drain bar and the CG source bar makes the cascode node x. With
# -shared_diff 1 one diffusion row is drawn anew from the sizes of the two
# cells: each finger is a series pair of a CS and a CG gate on the same
# diffusion, and the cascode node between them carries no contact.
proc ::lew::stack {args} {
    set command lew::stack
    set table {
        -kit         {kit}
        -dev         {{device MOSFET} core}
        -cs          {cell}
        -cg          {cell}
        -shared_diff {{choice 0 1}}
        -name        {name {}}
    }
    if {[wants_help $args]} {
        set limits [dict create -dev [dict get [finger_limits] -dev] -cs {an rfmos cell of -dev} -cg {an rfmos cell of -dev}]
        return [help $command $table $limits]
    }
    set options [options $command $table $args]
    dict with options {}

    # read both devices back
    set cs [stacked_device $command -cs ${-cs} ${-dev}]
    set cg [stacked_device $command -cg ${-cg} ${-dev}]

    # check equal fingers for a shared row
    if {${-shared_diff}} {
        foreach {option what} {-nf {finger count} -w {finger width} -l {length}} {
            set cs_value [dict get $cs $option]
            set cg_value [dict get $cg $option]
            if {$cs_value != $cg_value} {
                error "$command: -shared_diff 1 needs the same $what in both cells, but -cs ${-cs} has $option $cs_value and -cg ${-cg} has $option $cg_value"
            }
        }
    }

    # check the bars that carry the drain current
    if {!${-shared_diff}} {
        check_bars $command -cs ${-cs} $cs
        check_bars $command -cg ${-cg} $cg
    }

    # name the cell last
    if {${-name} eq ""} {
        set -name stack_${-cs}_${-cg}
    }
    check_name $command -name ${-name}

    # draw the row or place the cells
    if {${-shared_diff}} {
        set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
        draw_shared_stack ${-name} $device [nm [dict get $cs -w]] [nm [dict get $cs -l]] [dict get $cs -nf]
    } else {
        draw_split_stack ${-name} ${-cs} ${-cg} $cs $cg
    }

    # Record the options
    magic::property lew_stack [list -dev ${-dev} -cs ${-cs} -cg ${-cg} -shared_diff ${-shared_diff}]
    return ${-name}
}

# Read the options and ports of an rfmos cell
# Returns the cell's rfmos options with its ports added under the key ports,
# a dictionary from port name to its key and box.
proc ::lew::stacked_device {command option cell dev} {
    set recorded [cell_property $cell lew_rfmos]
    if {$recorded eq ""} {
        error "$command: $option $cell is no rfmos cell (it has no lew_rfmos property)"
    }
    if {[catch {dict size $recorded}]} {
        error "$command: $option $cell has a garbled lew_rfmos property: $recorded"
    }
    foreach key {-dev -w -l -nf -gate} {
        if {![dict exists $recorded $key]} {
            error "$command: $option $cell has no $key in its lew_rfmos property"
        }
    }
    foreach key {-w -l} {
        set value [dict get $recorded $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$command: $option $cell has $key $value in its lew_rfmos property, which is no positive length in um"
        }
    }
    set fingers [dict get $recorded -nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$command: $option $cell has -nf $fingers in its lew_rfmos property, which is no finger count"
    }
    if {[dict get $recorded -dev] ne $dev} {
        error "$command: $option $cell holds [dict get $recorded -dev], not the -dev $dev of the stack"
    }

    # ports d, g and s on metal
    set ports {}
    foreach entry [cell_property $cell lew_ports] {
        if {[llength $entry] == 6} {
            dict set ports [lindex $entry 0] [lrange $entry 1 end]
        }
    }
    foreach port {d g s} {
        if {![dict exists $ports $port]} {
            error "$command: $option $cell has no port $port in its lew_ports property"
        }
    }
    dict set recorded ports $ports
    return $recorded
}

# Check that the drain and source bars of a cell carry the supply current
# The bars are read from the port boxes, which lew::rfmos draws as the bars.
proc ::lew::check_bars {command option cell device} {
    set least [current_width m2 [supply_current]]
    foreach {port what} {d drain s source} {
        lassign [dict get $device ports $port] key x1 y1 x2 y2
        if {$y2 - $y1 < [nm $least]} {
            error "$command: $option $cell has a $what bar [plain [expr {($y2 - $y1) / 1000.0}]] um wide, under the $least um of metal2 that the supply current of [plain [supply_current]] mA needs (draw the cell again with lew::rfmos)"
        }
    }
}

# Place the two cells and strap the cascode node
# The CG cell sits with its source bar over the CS drain bar, the two bars
# centred on each other, and the strap spans the longer of them. The bars
# overlap rather than abut, because two bars side by side make metal2 wider
# than 3 um, which m2.3b holds 0.28 um from other metal2, more than the
# 0.27 um between the source bar and the drain strips of a CG cell strapped
# on one end.
proc ::lew::draw_split_stack {name cs_cell cg_cell cs cg} {
    lassign [dict get $cs ports d] key drain_x1 drain_y1 drain_x2 drain_y2
    lassign [dict get $cg ports s] key source_x1 source_y1 source_x2 source_y2

    # offset of the CG cell
    set shift_x [on_grid [expr {($drain_x1 + $drain_x2 - $source_x1 - $source_x2) / 2}]]
    set shift_y [expr {$drain_y1 - $source_y1}]

    start_cell $name
    place $cs_cell 0 0
    place $cg_cell $shift_x $shift_y

    # cascode strap on metal2
    set strap [list [expr {min($drain_x1, $source_x1 + $shift_x)}] $drain_y1 \
        [expr {max($drain_x2, $source_x2 + $shift_x)}] [expr {max($drain_y2, $source_y2 + $shift_y)}]]
    rect m2 {*}$strap

    # Label the ports on metal of this cell
    # Each port box is painted again here over the cell's own bar or bus,
    # because Magic joins a label only to paint of the cell that holds it.
    set ports {}
    foreach {port cell_ports inner dx dy} [list d $cg d $shift_x $shift_y g2 $cg g $shift_x $shift_y \
            g1 $cs g 0 0 s $cs s 0 0] {
        lassign [dict get $cell_ports ports $inner] key x1 y1 x2 y2
        dict set ports $port [list $key [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        rect {*}[dict get $ports $port]
    }
    dict set ports x [list m2 {*}$strap]

    # Widen the CS source bar into a source strap
    # The bar alone, fed at its middle, cost the 40-finger CS about 0.4% of
    # its drain current after extraction. The strap stops at the widest
    # metal2 that keeps the ordinary spacing.
    lassign [dict get $ports s] key x1 y1 x2 y2
    set y1 [expr {$y2 - [rule_nm m2_wide]}]
    rect m2 $x1 $y1 $x2 $y2
    dict set ports s [list m2 $x1 $y1 $x2 $y2]

    # ports in order
    foreach port {d g2 x g1 s} {
        port $port {*}[dict get $ports $port]
    }
}

# Lay out one diffusion row of series pairs
# Contact columns alternate source and drain from the left, starting with a
# source. Between two columns lie two gates with the uncontacted cascode node
# between them, spaced by poly.2: the CS gate next to the source and the CG
# gate next to the drain (S g1 x g2 D g2 x g1 S). The CG gates rise to a poly
# strap above the row and the CS gates fall to one below it. Each strap clears
# the ends of the other gates by poly.2, is contacted along its length and
# runs under a metal1 bus; the drain strips rise on metal2 past the upper bus
# to the drain bar, and the source strips fall past the lower bus to the
# source bar.
proc ::lew::draw_shared_stack {name device width length fingers} {
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]

    # rule values in nm
    set row_rules [finger_rules]
    dict with row_rules {}
    set poly_space [rule_nm poly_space]

    # place the columns so that the outer diffusion meets poly.7
    set pitch [expr {$licon + 2 * $to_gate + 2 * $length + $poly_space}]
    set right [expr {2 * $edge + $fingers * $pitch + $licon}]

    # Place the straps past the other gates' ends
    # A strap's poly must clear the ends of the gates that do not reach it by
    # poly.2, which puts its contacts further out than licon.14 alone would.
    set strap_gap [expr {max($pc_to_diff, $poly_past + $poly_space + $poly_over)}]
    if {$pitch - $via_metal < max($m1_space, $m2_space)} {
        error "lew::stack: a pair pitch of $pitch nm leaves metal strips closer than [rule m1_space] um ([rule_name m1_space])"
    }
    if {$strap_gap - $m1_over < $m1_space} {
        error "lew::stack: a gate bus over the poly contacts lies closer than [rule m1_space] um ([rule_name m1_space]) to the strips"
    }

    start_cell $name

    # diffusion and gates
    rect $diffusion 0 0 $right $width
    set top_low [expr {$width + $strap_gap}]
    set bottom_high [expr {-$strap_gap}]
    set cs_gates {}
    set cg_gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set near [expr {$edge + $licon + $to_gate + $finger * $pitch}]
        set far [expr {$near + $length + $poly_space}]
        if {$finger % 2 == 0} {
            lappend cs_gates $near
            lappend cg_gates $far
        } else {
            lappend cg_gates $near
            lappend cs_gates $far
        }
    }
    foreach x $cs_gates {
        rect poly $x [expr {$bottom_high + $poly_over}] [expr {$x + $length}] [expr {$width + $poly_past}]
    }
    foreach x $cg_gates {
        rect poly $x [expr {-$poly_past}] [expr {$x + $length}] [expr {$top_low - $poly_over}]
    }

    # source and drain columns up to metal1
    lassign [contact_columns $contact $width $pitch [expr {$fingers + 1}]] sources drains

    # gate straps and buses
    # The CG strap lies above the row and the CS strap below it, each under a
    # metal1 bus 1 um wide that grows away from the fingers.
    set bus_width [nm 1.0]
    set buses {}
    foreach gates [list $cg_gates $cs_gates] side {above below} {
        set first [lindex $gates 0]
        set last [expr {[lindex $gates end] + $length}]
        if {$last - $first < $licon} {
            set first [on_grid [expr {($first + $last - $licon) / 2}]]
            set last [expr {$first + $licon}]
        }
        if {$side eq "above"} {
            set low $top_low
            set high [expr {$top_low + $licon}]
        } else {
            set low [expr {$bottom_high - $licon}]
            set high $bottom_high
        }
        rect poly [expr {$first - $poly_end}] [expr {$low - $poly_over}] [expr {$last + $poly_end}] [expr {$high + $poly_over}]
        rect polycont $first $low $last $high
        rect li [expr {$first - $li_end}] $low [expr {$last + $li_end}] $high
        rect mcon $first $low $last $high
        if {$side eq "above"} {
            set bus [list [expr {$first - $mcon_end}] [expr {$low - $m1_over}] [expr {$last + $mcon_end}] [expr {$low - $m1_over + $bus_width}]]
        } else {
            set bus [list [expr {$first - $mcon_end}] [expr {$high + $m1_over - $bus_width}] [expr {$last + $mcon_end}] [expr {$high + $m1_over}]]
        }
        rect m1 {*}$bus
        lappend buses $bus
    }
    lassign $buses cg_bus cs_bus

    # Size the drain bar for the supply current
    # The source bar is as wide as the source strap of a stack of two cells,
    # which holds more than the supply current needs.
    set bar_width [nm [current_width m2 [supply_current]]]

    # source strips and strap on metal2
    set source_top [expr {[lindex $cs_bus 1] - $m2_space}]
    set source_bottom [expr {$source_top - [rule_nm m2_wide]}]
    set source_bar [strips_to_bar $sources $via_metal $source_bottom $width $source_bottom $source_top]

    # drain strips and bar on metal2
    set drain_bottom [expr {[lindex $cg_bus 3] + $m2_space}]
    set drain_top [expr {$drain_bottom + $bar_width}]
    set drain_bar [strips_to_bar $drains $via_metal 0 $drain_top $drain_bottom $drain_top]

    # ports
    port d m2 {*}$drain_bar
    port g2 m1 {*}$cg_bus
    port g1 m1 {*}$cs_bus
    port s m2 {*}$source_bar
}
