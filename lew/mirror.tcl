# lew::mirror ratioed current mirror

# Draw a ratioed current mirror in one row of fingers
# The reference and output fingers share one diffusion with the dummies at
# both ends. Source and drain columns alternate, so every drain column lies
# between two fingers of one device and each device is drawn in pairs of
# fingers. The sources run down on metal1 to a source bar, the reference drains
# rise on metal2 over the metal1 gate bus to their bar, and the output drains
# fall on metal2 across the source bar to theirs. The dummies' gates meet a
# poly strap below the row that is contacted into the source bar.
proc ::lew::mirror {args} {
    set command lew::mirror
    set table {
        -kit      {kit {}}
        -dev      {device {}}
        -dummies  {{count 0} {}}
        -centroid {{choice 0 1} 1}
        -w        {length {}}
        -l        {length {}}
        -name     {name {}}
    }

    # take the ratio apart from the other options
    # The option kinds of lew::options hold no ratio, so the ratio is checked
    # here, after the kit and every other option.
    if {[llength $args] % 2} {
        error "$command: options come in pairs, but [llength $args] words were given"
    }
    set ratios {}
    set words {}
    foreach {option value} $args {
        if {$option eq "-ratio"} {
            lappend ratios $value
        } else {
            lappend words $option $value
        }
    }
    if {[llength $ratios] > 1} {
        error "$command: option -ratio is given twice"
    }
    if {[lsearch -exact $words -name] < 0} {
        lappend words -name [mirror_name $args]
    }
    set options [options $command $table $words]
    dict with options {}
    if {[llength $ratios] == 0} {
        error "$command: option -ratio is required"
    }
    lassign [mirror_ratio $command [lindex $ratios 0] ${-centroid}] reference output

    # check sizes against the device rules
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    lassign [dict get $device width_min] least rule
    check_least $command -w ${-w} $least $rule ${-dev}
    lassign [dict get $device length_min] least rule
    check_least $command -l ${-l} $least $rule ${-dev}

    set roles [mirror_roles $reference $output ${-dummies} ${-centroid}]
    draw_mirror ${-name} $device [nm ${-w}] [nm ${-l}] $roles ${-dummies}

    # record the options
    magic::property lew_mirror [list -dev ${-dev} -ratio $reference:$output \
        -dummies ${-dummies} -centroid ${-centroid} -w ${-w} -l ${-l}]
    return ${-name}
}

# Name a mirror from its options
proc ::lew::mirror_name {words} {
    set parts mirror
    foreach {option prefix} {-dev "" -ratio r -dummies d -centroid c -w w -l l} {
        set at [lsearch -exact $words $option]
        if {$at >= 0} {
            lappend parts [string map {. p - m : _} $prefix[lindex $words $at+1]]
        }
    }
    return [join $parts _]
}

# Check a ratio A:B and return the reference and output finger counts
# Each device is drawn in pairs of fingers around its drain columns, so both
# counts must be even. With the reference at the centre, each side holds half
# of the output fingers in whole pairs, so B must be a multiple of 4.
proc ::lew::mirror_ratio {command ratio centroid} {
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} $ratio -> reference output]} {
        error "$command: -ratio $ratio is not A:B with whole positive finger counts A and B"
    }
    if {$reference % 2} {
        error "$command: -ratio $ratio has an odd reference count $reference, but A must be even (2 or more), since each drain column is shared by two fingers of one device"
    }
    if {$output % 2} {
        error "$command: -ratio $ratio has an odd output count $output, but B must be even (2 or more), since each drain column is shared by two fingers of one device"
    }
    if {$centroid && $output % 4} {
        error "$command: -ratio $ratio with -centroid 1 has an output count $output that is no multiple of 4 (4 or more), since each side of the reference holds B/2 fingers in pairs"
    }
    return [list $reference $output]
}

# List the role of each finger from left to right
# A role is dummy, reference or output.
proc ::lew::mirror_roles {reference output dummies centroid} {
    set roles [lrepeat $dummies dummy]
    if {$centroid} {
        lappend roles {*}[lrepeat [expr {$output / 2}] output]
        lappend roles {*}[lrepeat $reference reference]
        lappend roles {*}[lrepeat [expr {$output / 2}] output]
    } else {
        lappend roles {*}[lrepeat $reference reference]
        lappend roles {*}[lrepeat $output output]
    }
    lappend roles {*}[lrepeat $dummies dummy]
    return $roles
}

# Name the net of each source and drain column from left to right
# The column left of the first real finger is a source, and every second
# column from there. A drain column takes the net of its two fingers, and
# every column among the dummies is tied to the source.
proc ::lew::mirror_columns {roles dummies} {
    set nets {}
    set fingers [llength $roles]
    for {set column 0} {$column <= $fingers} {incr column} {
        set left [expr {$column > 0 ? [lindex $roles $column-1] : "dummy"}]
        set right [expr {$column < $fingers ? [lindex $roles $column] : "dummy"}]
        if {($column - $dummies) % 2 == 0 || ($left eq "dummy" && $right eq "dummy")} {
            lappend nets s
        } else {
            lappend nets [dict get {reference dref output dout} $left]
        }
    }
    return $nets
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
proc ::lew::draw_mirror {name device width length roles dummies} {
    set diffusion [dict get $device diffusion]
    set contact [dict get $device contact]
    set fingers [llength $roles]
    set nets [mirror_columns $roles $dummies]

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
    set bar_width [nm 1.0]
    set source_top [expr {-$m1_space}]
    set source_bottom [expr {$source_top - $bar_width}]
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

    # gate strap and bus over the real fingers
    # The bus is 1 um wide like the bars and grows away from the row.
    lassign [lindex [mirror_runs $roles {reference output}] 0] first last
    set strap [mirror_strap [lindex $gates $first] [expr {[lindex $gates $last] + $length}] $upper_low]
    set bus [lreplace $strap 3 3 [expr {[lindex $strap 1] + $bar_width}]]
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
