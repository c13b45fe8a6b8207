# lew::rfmos multi-finger RF MOSFET

# Draw a multi-finger MOSFET with strapped source, drain and gate
# The fingers are vertical and the source and drain regions alternate from the
# left, starting with a source. The source strips run down on metal2 to a
# source bar and the drain strips rise on metal2 to a drain bar. Every finger
# ends in a poly strap contacted along its length into a metal1 gate bus above
# the fingers. With -gate both_ends a second strap and bus lie below them, and a
# metal1 link on the left joins the two buses.
proc ::lew::rfmos {args} {
    set command lew::rfmos
    set table {
        -kit  {kit}
        -dev  {{device MOSFET} core}
        -w    {length core}
        -l    {length core}
        -nf   {{count 1}}
        -gate {{choice one_end both_ends} one_end}
        -name {name {}}
    }
    if {[wants_help $args]} {
        return [help $command $table [finger_limits]]
    }
    set options [options $command $table $args]
    dict with options {}

    # check sizes against the device rules and the row limit
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    check_finger $command $device ${-dev} ${-w} ${-l}
    check_row $command "-nf ${-nf}" ${-nf} ${-l}

    # name the cell last
    if {${-name} eq ""} {
        set -name [rfmos_name $options]
    }
    check_name $command -name ${-name}

    draw_rfmos ${-name} $device [nm ${-w}] [nm ${-l}] ${-nf} ${-gate}

    # Record the options, which lew::stack reads back
    magic::property lew_rfmos [list -dev ${-dev} -w ${-w} -l ${-l} -nf ${-nf} -gate ${-gate}]
    return ${-name}
}

# Name an rfmos from its options
proc ::lew::rfmos_name {options} {
    set parts rfmos
    foreach {option prefix} {-dev "" -w w -l l -nf nf -gate ""} {
        lappend parts [string map {. p - m} $prefix[dict get $options $option]]
    }
    return [join $parts _]
}

# Describe the limits of the finger options for the help text
proc ::lew::finger_limits {} {
    set limits {}
    foreach kit $::lew::known_kits {
        set space [load_kit lew::help $kit]
        set core [set ${space}::core_finger]
        set devices [set ${space}::devices]
        set device [dict get $devices [dict get $core -dev]]
        set mosfets [dict keys [dict filter $devices script {name entry} {
            expr {[dict get $entry type] in {nmos pmos}}
        }]]
        set row [plain [lindex [dict get [set ${space}::limits] row_length] 0]]
        dict append limits -dev "$kit: [join $mosfets {, }] "
        foreach {option key} {-w width -l length} {
            set low [plain [lindex [dict get $device ${key}_min] 0]]
            set high [plain [lindex [dict get $device ${key}_max] 0]]
            dict append limits $option "$kit: $low to $high um, core [dict get $core $option] um "
        }
        dict append limits -nf "$kit: 1 to the fingers of a $row um row "
    }
    return $limits
}

# Lay out the fingers, straps, buses and bars
proc ::lew::draw_rfmos {name device width length fingers gate} {
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]

    # rule values in nm
    set row_rules [finger_rules]
    dict with row_rules {}

    # place the contact columns so that the outer diffusion meets poly.7
    set region [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$length + $region}]
    set right [expr {2 * $edge + $fingers * $pitch + $licon}]

    # check the strip and bus spacing that the pitch and straps give
    if {$pitch - $via_metal < max($m1_space, $m2_space)} {
        error "lew::rfmos: a finger pitch of $pitch nm leaves metal strips closer than [rule m1_space] um ([rule_name m1_space])"
    }
    if {$pc_to_diff - $m1_over < $m1_space} {
        error "lew::rfmos: a gate bus over the poly contacts lies closer than [rule m1_space] um ([rule_name m1_space]) to the strips"
    }

    start_cell $name

    # diffusion and fingers
    rect $diffusion 0 0 $right $width
    set top_low [expr {$width + $pc_to_diff}]
    set straps [list [list $top_low [expr {$top_low + $licon}]]]
    if {$gate eq "both_ends"} {
        lappend straps [list [expr {-$pc_to_diff - $licon}] [expr {-$pc_to_diff}]]
        set finger_low [expr {$poly_over - $pc_to_diff}]
    } else {
        set finger_low [expr {-$poly_past}]
    }
    set finger_high [expr {$top_low - $poly_over}]
    set gates {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$edge + $licon + $to_gate + $finger * $pitch}]
        lappend gates $x
        rect poly $x $finger_low [expr {$x + $length}] $finger_high
    }

    # source and drain columns up to metal1
    set overhang [expr {($via_metal - $licon) / 2}]
    lassign [contact_columns $contact $width $pitch [expr {$fingers + 1}]] sources drains

    # gate straps and buses
    # Each strap is poly contacted along its whole length, under local
    # interconnect and a row of mcon, so that every finger reaches the metal1
    # bus through the contacts at its own head. The bus is 1 um wide and
    # grows away from the fingers.
    set first [lindex $gates 0]
    set last [expr {[lindex $gates end] + $length}]
    if {$last - $first < $licon} {
        set first [on_grid [expr {($first + $last - $licon) / 2}]]
        set last [expr {$first + $licon}]
    }
    set bus_width [nm 1.0]
    set link_right [expr {$edge - $overhang - $m1_space}]
    set link_left [expr {$link_right - $bus_width}]
    set bus_left [expr {$gate eq "both_ends" ? $link_left : $first - $mcon_end}]
    set bus_right [expr {$last + $mcon_end}]
    set buses {}
    foreach strap $straps side {above below} {
        if {$strap eq ""} {
            continue
        }
        lassign $strap low high
        rect poly [expr {$first - $poly_end}] [expr {$low - $poly_over}] [expr {$last + $poly_end}] [expr {$high + $poly_over}]
        rect polycont $first $low $last $high
        rect li [expr {$first - $li_end}] $low [expr {$last + $li_end}] $high
        rect mcon $first $low $last $high
        if {$side eq "above"} {
            set bus [list $bus_left [expr {$low - $m1_over}] $bus_right [expr {$low - $m1_over + $bus_width}]]
        } else {
            set bus [list $bus_left [expr {$high + $m1_over - $bus_width}] $bus_right [expr {$high + $m1_over}]]
        }
        rect m1 {*}$bus
        lappend buses $bus
    }
    set top_bus [lindex $buses 0]
    if {$gate eq "both_ends"} {
        rect m1 $link_left [lindex $buses 1 1] $link_right [lindex $top_bus 3]
    }

    # Size the bars for the supply current
    # Each bar is as wide as the kit's current density asks for the core's
    # whole supply current on metal2, so that any rfmos can stand in the
    # supply path.
    set bar_width [nm [current_width m2 [supply_current]]]

    # source strips and bar on metal2
    if {$gate eq "both_ends"} {
        set lowest [lindex $buses 1 1]
    } else {
        set lowest [expr {-$poly_past}]
    }
    set source_top [expr {$lowest - $m2_space}]
    set source_bottom [expr {$source_top - $bar_width}]
    set source_bar [strips_to_bar $sources $via_metal $source_bottom $width $source_bottom $source_top]

    # drain strips and bar on metal2
    # The drain bar stands clear of the gate bus, so that the two overlap only
    # where the strips cross it.
    set drain_bottom [expr {[lindex $top_bus 3] + $m2_space}]
    set drain_top [expr {$drain_bottom + $bar_width}]
    set drain_bar [strips_to_bar $drains $via_metal 0 $drain_top $drain_bottom $drain_top]

    # ports
    port d m2 {*}$drain_bar
    port g m1 {*}$top_bus
    port s m2 {*}$source_bar
}

# Read the rule values of a finger row in nm
# The row's contact columns are placed so that the outer diffusion meets
# poly.7, which sets edge, the room left of the first column.
proc ::lew::finger_rules {} {
    set licon [rule_nm licon_size]
    set to_gate [rule_nm licon_to_gate]
    set outer [expr {max([rule_nm diff_past_gate], $to_gate + $licon + [rule_nm diff_over_licon])}]
    return [dict create \
        licon $licon \
        to_gate $to_gate \
        diff_end [rule_nm diff_over_licon_end] \
        li_end [rule_nm li_over_licon_end] \
        mcon_end [rule_nm m1_over_mcon_end] \
        m1_over [rule_nm m1_over_mcon] \
        m1_space [rule_nm m1_space] \
        m2_space [rule_nm m2_space] \
        via_metal [nm [dict get [set ::lew::kit::${::lew::active}::drawn] via1_size]] \
        via_end [expr {[rule_nm m1_over_via_end] - [rule_nm m1_over_via]}] \
        poly_over [rule_nm poly_over_licon] \
        poly_end [rule_nm poly_over_licon_end] \
        pc_to_diff [rule_nm polycont_to_diff] \
        poly_past [rule_nm poly_past_diff] \
        outer $outer \
        edge [expr {$outer - $to_gate - $licon}]]
}

# Draw metal2 strips from a list of left edges and the bar that joins them
# Returns the bar's box.
proc ::lew::strips_to_bar {lefts width strip_low strip_high bar_low bar_high} {
    foreach x $lefts {
        rect m2 $x $strip_low [expr {$x + $width}] $strip_high
    }
    set bar [list [lindex $lefts 0] $bar_low [expr {[lindex $lefts end] + $width}] $bar_high]
    rect m2 {*}$bar
    return $bar
}

# Draw the contact columns of a finger row up to metal1 and via1
# Columns alternate from a source at the left. Returns the left edges of the
# via1 strips of the sources and of the drains.
proc ::lew::contact_columns {contact width pitch columns} {
    set row_rules [finger_rules]
    dict with row_rules {}
    set overhang [expr {($via_metal - $licon) / 2}]
    set sources {}
    set drains {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$edge + $column * $pitch}]
        rect $contact $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        rect li $x [expr {$diff_end - $li_end}] [expr {$x + $licon}] [expr {$width - $diff_end + $li_end}]
        rect mcon $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        set x1 [expr {$x - $overhang}]
        set x2 [expr {$x + $licon + $overhang}]
        rect m1 $x1 0 $x2 $width
        rect via1 $x1 $via_end $x2 [expr {$width - $via_end}]
        if {$column % 2 == 0} {
            lappend sources $x1
        } else {
            lappend drains $x1
        }
    }
    return [list $sources $drains]
}
