# lew::rfmos multi-finger RF MOSFET

# Draw a multi-finger MOSFET with strapped source, drain and gate
# The fingers are vertical and the source and drain regions alternate from the
# left, starting with a source. The source strips run down on metal1 to a
# source bar, the drain strips rise on metal2 to a drain bar, and the gate is
# strapped in poly and local interconnect above the fingers (and below them with
# -gate both_ends), ending in a metal1 pad on the left.
proc ::lew::rfmos {args} {
    set command lew::rfmos
    set table {
        -kit  {kit {}}
        -dev  {device {}}
        -w    {length {}}
        -l    {length {}}
        -nf   {{count 1} {}}
        -gate {{choice one_end both_ends} one_end}
        -name {name {}}
    }
    if {[lsearch -exact $args -name] < 0} {
        lappend args -name [rfmos_name $args]
    }
    set options [options $command $table $args]
    dict with options {}

    # check sizes against the device rules
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    lassign [dict get $device width_min] least rule
    check_least $command -w ${-w} $least $rule ${-dev}
    lassign [dict get $device length_min] least rule
    check_least $command -l ${-l} $least $rule ${-dev}

    draw_rfmos ${-name} $device [nm ${-w}] [nm ${-l}] ${-nf} ${-gate}
    return ${-name}
}

# Name an rfmos from its options
proc ::lew::rfmos_name {words} {
    set parts rfmos
    foreach {option prefix} {-dev "" -w w -l l -nf nf -gate ""} {
        set at [lsearch -exact $words $option]
        if {$at >= 0} {
            lappend parts [string map {. p - m} $prefix[lindex $words $at+1]]
        }
    }
    return [join $parts _]
}

# Lay out the fingers, straps and bars
proc ::lew::draw_rfmos {name device width length fingers gate} {
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]

    # rule values in nm
    set licon [rule_nm licon_size]
    set to_gate [rule_nm licon_to_gate]
    set diff_end [rule_nm diff_over_licon_end]
    set li_end [rule_nm li_over_licon_end]
    set li_space [rule_nm li_space]
    set mcon_end [rule_nm m1_over_mcon_end]
    set m1_over [rule_nm m1_over_mcon]
    set m1_space [rule_nm m1_space]
    set via_metal [nm [dict get [set ::lew::kit::${::lew::active}::drawn] via1_size]]
    set via_end [expr {[rule_nm m1_over_via_end] - [rule_nm m1_over_via]}]
    set poly_over [rule_nm poly_over_licon]
    set poly_end [rule_nm poly_over_licon_end]
    set pc_to_diff [rule_nm polycont_to_diff]
    set poly_past [rule_nm poly_past_diff]

    # place the contact columns so that the outer diffusion meets poly.7
    set outer [expr {max([rule_nm diff_past_gate], $to_gate + $licon + [rule_nm diff_over_licon])}]
    set edge [expr {$outer - $to_gate - $licon}]
    set region [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$length + $region}]
    set right [expr {2 * $edge + $fingers * $pitch + $licon}]

    # check the strip spacing that the pitch gives
    set source_metal [expr {$licon + 2 * $m1_over}]
    if {$pitch - ($source_metal + $via_metal) / 2 < $m1_space} {
        error "lew::rfmos: a finger pitch of $pitch nm leaves metal1 strips closer than [rule m1_space] um ([rule_name m1_space])"
    }

    start_cell $name

    # diffusion and fingers
    rect $diffusion 0 0 $right $width
    set straps [list [list [expr {$width + $pc_to_diff}] [expr {$width + $pc_to_diff + $licon}]]]
    if {$gate eq "both_ends"} {
        lappend straps [list [expr {-$pc_to_diff - $licon}] [expr {-$pc_to_diff}]]
        set finger_low [expr {$poly_over - $pc_to_diff}]
    } else {
        set finger_low [expr {-$poly_past}]
    }
    set finger_high [expr {$width + $pc_to_diff - $poly_over}]
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$edge + $licon + $to_gate + $finger * $pitch}]
        lappend gates $x
        rect poly $x $finger_low [expr {$x + $length}] $finger_high
    }

    # source and drain columns
    set sources {}
    set drains {}
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$edge + $column * $pitch}]
        rect $contact $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        rect li $x [expr {$diff_end - $li_end}] [expr {$x + $licon}] [expr {$width - $diff_end + $li_end}]
        rect mcon $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        if {$column % 2 == 0} {
            lappend sources $x
        } else {
            lappend drains $x
        }
    }

    # gate straps
    set first [lindex $gates 0]
    set last [expr {[lindex $gates end] + $length}]
    if {$last - $first < $licon} {
        set first [on_grid [expr {($first + $last - $licon) / 2}]]
        set last [expr {$first + $licon}]
    }
    set pad_mcon [expr {min($edge - $m1_over - $m1_space - $mcon_end, $edge - $li_space) - $licon}]
    foreach strap $straps {
        lassign $strap low high
        rect poly [expr {$first - $poly_end}] [expr {$low - $poly_over}] [expr {$last + $poly_end}] [expr {$high + $poly_over}]
        rect polycont $first $low $last $high
        rect li $pad_mcon $low [expr {$last + $li_end}] $high
    }
    lassign [lindex $straps 0] pad_low pad_high
    if {$gate eq "both_ends"} {
        rect li $pad_mcon [lindex $straps end 0] [expr {$pad_mcon + $licon}] $pad_high
    }

    # gate pad on metal1
    rect mcon $pad_mcon $pad_low [expr {$pad_mcon + $licon}] $pad_high
    set pad [list [expr {$pad_mcon - $mcon_end}] [expr {$pad_low - $mcon_end}] \
        [expr {$pad_mcon + $licon + $mcon_end}] [expr {$pad_high + $mcon_end}]]
    rect m1 {*}$pad
    set strap_top [expr {$pad_high + $poly_over}]

    # source strips and bar on metal1
    # The bars are 1 um wide for the current of 24 fingers, and stand one
    # metal space clear of the poly below and above the fingers.
    set bar_width [nm 1.0]
    set lowest [expr {$gate eq "both_ends" ? -$pc_to_diff - $licon - $poly_over : -$poly_past}]
    set source_top [expr {$lowest - $m1_space}]
    set source_bottom [expr {$source_top - $bar_width}]
    foreach x $sources {
        rect m1 [expr {$x - $m1_over}] $source_bottom [expr {$x + $licon + $m1_over}] $width
    }
    set source_bar [list [expr {[lindex $sources 0] - $m1_over}] $source_bottom \
        [expr {[lindex $sources end] + $licon + $m1_over}] $source_top]
    rect m1 {*}$source_bar

    # drain strips on metal1 and metal2, bar on metal2
    set drain_bottom [expr {$strap_top + [rule_nm m2_space]}]
    set drain_top [expr {$drain_bottom + $bar_width}]
    set overhang [expr {($via_metal - $licon) / 2}]
    foreach x $drains {
        set x1 [expr {$x - $overhang}]
        set x2 [expr {$x + $licon + $overhang}]
        rect m1 $x1 0 $x2 $width
        rect via1 $x1 $via_end $x2 [expr {$width - $via_end}]
        rect m2 $x1 0 $x2 $drain_top
    }
    set drain_bar [list [expr {[lindex $drains 0] - $overhang}] $drain_bottom \
        [expr {[lindex $drains end] + $licon + $overhang}] $drain_top]
    rect m2 {*}$drain_bar

    # ports
    port d m2 {*}$drain_bar
    port g m1 {*}$pad
    port s m1 {*}$source_bar
}
