# lew::mirror ratioed current mirror

# Draw a ratioed current mirror in one row of fingers
# The reference and output fingers share one diffusion with the dummies at
# both ends. Source and drain columns alternate within each device, so a drain
# column lies between two fingers of one device, and an odd count ends in a
# drain column of its own. The sources run down on metal1 to a source bar, the
# reference drains rise on metal2 over the metal1 gate bus to their bar, and
# the output drains fall on metal2 across the source bar to theirs. The
# dummies' gates meet a poly strap below the row that is contacted into the
# source bar.
proc ::lew::mirror {args} {
    set command lew::mirror
    set table {
        -kit      {kit}
        -dev      {{device MOSFET} core}
        -ratio    {ratio}
        -dummies  {{count 0}}
        -centroid {{choice 0 1} 1}
        -w        {length core}
        -l        {length core}
        -name     {name {}}
    }
    if {[wants_help $args]} {
        return [help $command $table [mirror_limits]]
    }
    set options [options $command $table $args]
    dict with options {}
    lassign [mirror_ratio $command ${-ratio} ${-centroid}] reference output

    # check sizes against the device rules and the limits
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    check_finger $command $device ${-dev} ${-w} ${-l}
    lassign [limit dummies] most reason
    check_most $command -dummies ${-dummies} $most $reason "dummy fingers at each end"

    # Check the row before the finger list is built, so that a huge ratio
    # stops at once instead of filling memory.
    set label "-ratio $reference:$output with -dummies ${-dummies}"
    check_row $command $label [expr {$reference + $output + 2 * ${-dummies}}] ${-l}
    lassign [mirror_roles $reference $output ${-dummies} ${-centroid}] roles nets
    check_row $command $label [llength $roles] ${-l}

    # name the cell last
    if {${-name} eq ""} {
        set -name [mirror_name $options]
    }
    check_name $command -name ${-name}

    draw_mirror ${-name} $device [nm ${-w}] [nm ${-l}] $roles $nets

    # record the options
    magic::property lew_mirror [list -dev ${-dev} -ratio $reference:$output \
        -dummies ${-dummies} -centroid ${-centroid} -w ${-w} -l ${-l}]
    return ${-name}
}

# Name a mirror from its options
proc ::lew::mirror_name {options} {
    set parts mirror
    foreach {option prefix} {-dev "" -ratio r -dummies d -centroid c -w w -l l} {
        lappend parts [string map {. p - m : _} $prefix[dict get $options $option]]
    }
    return [join $parts _]
}

# Describe the limits of the mirror options for the help text
proc ::lew::mirror_limits {} {
    set limits [finger_limits]
    dict unset limits -nf
    foreach kit $::lew::known_kits {
        set space [load_kit lew::help $kit]
        set row [plain [lindex [dict get [set ${space}::limits] row_length] 0]]
        set dummies [lindex [dict get [set ${space}::limits] dummies] 0]
        dict append limits -ratio "$kit: whole A:B whose fingers fit a $row um row, B even with -centroid 1 "
        dict append limits -dummies "$kit: 0 to $dummies at each end "
    }
    return $limits
}

# Check a ratio A:B and return the reference and output finger counts
# With the reference at the centre, each side holds half of the output
# fingers, so B must be even there.
proc ::lew::mirror_ratio {command ratio centroid} {
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} $ratio -> reference output]} {
        error "$command: -ratio $ratio is not A:B with whole positive finger counts A and B"
    }
    if {$centroid && $output % 2} {
        error "$command: -ratio $ratio with -centroid 1 has an odd output count $output, which cannot be split into equal halves on both sides of the reference"
    }
    return [list $reference $output]
}

# List the fingers of one device and the nets of its columns
# Source and drain columns alternate, starting with a source on the given
# side, so an odd count ends in a drain column on the other side.
proc ::lew::mirror_device {role count drain source_side} {
    set nets {}
    for {set column 0} {$column <= $count} {incr column} {
        lappend nets [expr {$column % 2 ? $drain : "s"}]
    }
    if {$source_side eq "right"} {
        set nets [lreverse $nets]
    }
    return [list [lrepeat $count $role] $nets]
}

# List a group of dummies and the nets of its columns
# Every column of the group is a source except one that it shares with a
# device beside it, which is left open for that device's net.
proc ::lew::mirror_dummies {count device_side} {
    set nets [lrepeat $count s]
    switch -- $device_side {
        left { set nets [linsert $nets 0 open] }
        right { lappend nets open }
        both { set nets [list open open] }
    }
    return [list [lrepeat $count dummy] $nets]
}

# Join groups of fingers into one row
# Neighbouring groups share the column between them. An open column takes
# the net of the group beside it, and one still open at a row end is a source.
proc ::lew::mirror_join {groups} {
    set roles {}
    set nets {}
    foreach group $groups {
        lassign $group group_roles group_nets
        if {[llength $group_roles] == 0} {
            continue
        }
        if {[llength $nets] == 0} {
            set nets $group_nets
        } else {
            if {[lindex $nets end] eq "open"} {
                set nets [lreplace $nets end end [lindex $group_nets 0]]
            }
            lappend nets {*}[lrange $group_nets 1 end]
        }
        lappend roles {*}$group_roles
    }
    return [list $roles [lmap net $nets {expr {$net eq "open" ? "s" : $net}}]]
}

# List the role of each finger and the net of each column from left to right
# A role is dummy, reference or output, and a net is s, dref or dout. An odd
# reference stands between two more dummies at the centre, since its own drain
# column would otherwise touch the first output column of the right half. In
# a plain row an odd reference puts its drain column on the outer side, so
# that it meets the output on a source column.
proc ::lew::mirror_roles {reference output dummies centroid} {
    set groups [list [mirror_dummies $dummies right]]
    if {$centroid} {
        set half [expr {$output / 2}]
        lappend groups [mirror_device output $half dout right]
        if {$reference % 2} {
            lappend groups [mirror_dummies 1 both]
        }
        lappend groups [mirror_device reference $reference dref left]
        if {$reference % 2} {
            lappend groups [mirror_dummies 1 both]
        }
        lappend groups [mirror_device output $half dout left]
    } else {
        lappend groups [mirror_device reference $reference dref right]
        lappend groups [mirror_device output $output dout left]
    }
    lappend groups [mirror_dummies $dummies left]
    return [mirror_join $groups]
}

# Group neighbouring fingers of one role into runs of first and last finger
proc ::lew::mirror_runs {roles wanted} {
    set runs {}
    set start -1
    set count [llength $roles]
    for {set finger 0} {$finger <= $count} {incr finger} {
        set inside [expr {$finger < $count && [lindex $roles $finger] in $wanted}]
        if {$inside && $start < 0} {
            set start $finger
        } elseif {!$inside && $start >= 0} {
            lappend runs [list $start [expr {$finger - 1}]]
            set start -1
        }
    }
    return $runs
}

# Draw a poly strap contacted into metal1 across a run of gates
# The poly passes the contact by the longer overlap (licon.8a) above and
# below, and by the shorter one (licon.8) at the ends, which keeps the strap
# clear of the next finger's poly. Returns the metal1 box.
proc ::lew::mirror_strap {first last low} {
    set licon [rule_nm licon_size]
    if {$last - $first < $licon} {
        set first [on_grid [expr {($first + $last - $licon) / 2}]]
        set last [expr {$first + $licon}]
    }
    set high [expr {$low + $licon}]
    set poly_over [rule_nm poly_over_licon]
    set poly_end [rule_nm poly_over_licon_end]
    set li_end [rule_nm li_over_licon_end]
    set mcon_end [rule_nm m1_over_mcon_end]
    set m1_over [rule_nm m1_over_mcon]
    rect poly [expr {$first - $poly_over}] [expr {$low - $poly_end}] [expr {$last + $poly_over}] [expr {$high + $poly_end}]
    rect polycont $first $low $last $high
    rect li [expr {$first - $li_end}] $low [expr {$last + $li_end}] $high
    rect mcon $first $low $last $high
    set box [list [expr {$first - $mcon_end}] [expr {$low - $m1_over}] [expr {$last + $mcon_end}] [expr {$high + $m1_over}]]
    rect m1 {*}$box
    return $box
}

# Lay out the finger row, straps, buses and bars
proc ::lew::draw_mirror {name device width length roles nets} {
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]
    set fingers [llength $roles]

    # rule values in nm
    set row_rules [finger_rules]
    dict with row_rules {}

    # place the contact columns
    set region [expr {$licon + 2 * $to_gate}]
    set pitch [expr {$length + $region}]
    set right [expr {2 * $edge + $fingers * $pitch + $licon}]

    # check the spacing that the pitch and straps give
    if {$pitch - $via_metal < max($m1_space, $m2_space)} {
        error "lew::mirror: a finger pitch of $pitch nm leaves metal strips closer than [rule m1_space] um ([rule_name m1_space])"
    }
    if {$region - $poly_over < [rule_nm poly_space]} {
        error "lew::mirror: a gate strap ends closer than [rule poly_space] um ([rule_name poly_space]) to the next finger"
    }

    start_cell $name

    # diffusion and fingers
    # Real fingers rise into the gate strap above the row, and dummies fall
    # into their own strap below it.
    rect $diffusion 0 0 $right $width
    set upper_low [expr {$width + $pc_to_diff}]
    set lower_low [expr {-$pc_to_diff - $licon}]
    set gates {}
    foreach role $roles finger [lsearch -all $roles *] {
        set x [expr {$edge + $licon + $to_gate + $finger * $pitch}]
        lappend gates $x
        if {$role eq "dummy"} {
            rect poly $x [expr {-$pc_to_diff + $poly_end}] [expr {$x + $length}] [expr {$width + $poly_past}]
        } else {
            rect poly $x [expr {-$poly_past}] [expr {$x + $length}] [expr {$upper_low - $poly_end}]
        }
    }

    # source bar on metal1 below the row
    # The source bar is as wide as the kit's current density asks for the
    # core's supply current on metal1, which also keeps the drop along it
    # from starving the output fingers far from the source port.
    set bar_width [nm 1.0]
    set source_width [nm [current_width m1 [supply_current]]]
    set source_top [expr {-$m1_space}]
    set source_bottom [expr {$source_top - $source_width}]
    set overhang [expr {($via_metal - $licon) / 2}]
    set source_bar [list [expr {$edge - $overhang}] $source_bottom \
        [expr {$edge + $fingers * $pitch + $licon + $overhang}] $source_top]

    # source and drain columns
    # Source columns reach the source bar on metal1, and drain columns go up
    # to metal2 through via1.
    set strips {}
    foreach net $nets column [lsearch -all $nets *] {
        set x [expr {$edge + $column * $pitch}]
        rect $contact $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        rect li $x [expr {$diff_end - $li_end}] [expr {$x + $licon}] [expr {$width - $diff_end + $li_end}]
        rect mcon $x $diff_end [expr {$x + $licon}] [expr {$width - $diff_end}]
        set x1 [expr {$x - $overhang}]
        set x2 [expr {$x + $licon + $overhang}]
        if {$net eq "s"} {
            rect m1 $x1 $source_top $x2 $width
        } else {
            rect m1 $x1 0 $x2 $width
            rect via1 $x1 $via_end $x2 [expr {$width - $via_end}]
            dict lappend strips $net $x1
        }
    }
    rect m1 {*}$source_bar

    # dummy straps into the source bar
    foreach run [mirror_runs $roles dummy] {
        lassign $run first last
        mirror_strap [lindex $gates $first] [expr {[lindex $gates $last] + $length}] $lower_low
    }

    # gate straps and bus over the real fingers
    # Dummies at the centre split the real fingers into runs, and each run
    # takes a strap of its own that ends clear of the dummy poly. The bus is
    # 1 um wide like the bars, spans every strap and grows away from the row.
    set straps {}
    foreach run [mirror_runs $roles {reference output}] {
        lassign $run first last
        lappend straps [mirror_strap [lindex $gates $first] [expr {[lindex $gates $last] + $length}] $upper_low]
    }
    lassign [lindex $straps 0] bus_left bus_bottom
    set bus [list $bus_left $bus_bottom [lindex $straps end 2] [expr {$bus_bottom + $bar_width}]]
    rect m1 {*}$bus

    # reference drains up to their bar over the gate bus
    set reference_bottom [expr {[lindex $bus 3] + $m2_space}]
    set reference_top [expr {$reference_bottom + $bar_width}]
    foreach x [dict get $strips dref] {
        rect m2 $x 0 [expr {$x + $via_metal}] $reference_top
    }
    set reference_bar [list [lindex [dict get $strips dref] 0] $reference_bottom \
        [expr {[lindex [dict get $strips dref] end] + $via_metal}] $reference_top]
    rect m2 {*}$reference_bar

    # output drains down across the source bar to their bar
    set output_top $source_bottom
    set output_bottom [expr {$output_top - $bar_width}]
    foreach x [dict get $strips dout] {
        rect m2 $x $output_bottom [expr {$x + $via_metal}] $width
    }
    set output_bar [list [lindex [dict get $strips dout] 0] $output_bottom \
        [expr {[lindex [dict get $strips dout] end] + $via_metal}] $output_top]
    rect m2 {*}$output_bar

    # ports
    port dref m2 {*}$reference_bar
    port dout m2 {*}$output_bar
    port g m1 {*}$bus
    port s m1 {*}$source_bar
}
