# lew::res poly resistor

namespace eval ::lew {
    # Hold each leg to 20 um of length, so that a long resistor folds into
    # legs side by side instead of one strip. The cell then stays under about
    # 25 um tall (a leg and its two 2.16 um heads) whatever the value, and its
    # legs lie close together on one temperature and process gradient.
    variable res_leg_limit 20.0
}

# Draw a poly resistor of a value, in equal legs joined in series
# The legs stand side by side, each a body between two contacted heads. Metal1
# joins the top heads of the first pair of legs, the bottom heads of the next
# pair and so on, so that plus lies on the bottom head of the first leg and
# minus on the free head of the last.
proc ::lew::res {args} {
    set command lew::res
    set table {
        -kit  {kit}
        -dev  {{device resistor}}
        -r    {{value ohm {ohm ohms}}}
        -w    {length 1.41}
        -name {name {}}
    }
    if {[wants_help $args]} {
        return [help $command $table [res_limits]]
    }
    set options [options $command $table $args]
    dict with options {}

    # check the width
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    set width [res_width $command $device ${-dev} ${-w}]

    # split the value into legs and check their length and count
    set grid [lindex [set ::lew::kit::${::lew::active}::grid] 0]
    lassign [limit res_legs] most reason
    set legs [res_legs $device ${-r} $width $grid $most]
    lassign $legs count length exact
    lassign [res_least_length $device] least rule
    if {$exact + 1e-9 < $least} {
        set lowest [expr {ceil([res_leg_ohms $device $width $least] * 10) / 10.0}]
        error "$command: -r ${-r} ohm needs a length of [format %.6f $exact] um, under the least length $least um of ${-dev} ($rule); the least value at -w $width um is $lowest ohm[milli_hint [dict get $args -r]]"
    }
    if {$count > $most} {
        set highest [expr {floor($most * [res_leg_ohms $device $width $::lew::res_leg_limit])}]
        error "$command: -r ${-r} ohm needs $count legs at -w $width um, over $most legs, $reason; the largest value at -w $width um is [plain $highest] ohm"
    }

    # name the cell last
    if {${-name} eq ""} {
        set -name [res_name $options]
    }
    check_name $command -name ${-name}

    draw_res ${-name} $device [nm $width] [nm $length] $count

    # Record the options and the legs
    magic::property lew_res [list -dev ${-dev} -r ${-r} -w $width legs $count length $length]
    return ${-name}
}

# Name a resistor from its options
proc ::lew::res_name {options} {
    set parts res
    foreach {option prefix} {-dev "" -r r -w w} {
        lappend parts [string map {. p - m + ""} $prefix[dict get $options $option]]
    }
    return [join $parts _]
}

# Describe the limits of the resistor options for the help text
proc ::lew::res_limits {} {
    set limits {}
    foreach kit $::lew::known_kits {
        set space [load_kit lew::help $kit]
        set resistors [dict filter [set ${space}::devices] script {name device} {
            expr {[dict get $device type] eq "resistor"}
        }]
        set legs [lindex [dict get [set ${space}::limits] res_legs] 0]
        dict append limits -dev "$kit: [join [dict keys $resistors] {, }] "
        dict append limits -r "$kit: from one leg of the least length to $legs legs of $::lew::res_leg_limit um, in ohm or with a SPICE suffix (10k, 1meg) "
        dict for {name device} $resistors {
            if {[dict exists $device widths]} {
                dict append limits -w "$kit $name: [join [lindex [dict get $device widths] 0] {, }] um "
            } else {
                set least [lindex [dict get $device width_min] 0]
                set most [lindex [dict get $device width_max] 0]
                dict append limits -w "$kit $name: $least to [plain $most] um on the grid "
            }
        }
    }
    return $limits
}

# Check a width against the device and return it
# A device of fixed widths takes one of them, in the kit's spelling. Any
# other device takes a width between its least and largest, which the option
# table has already put on the grid.
proc ::lew::res_width {command device dev value} {
    if {[dict exists $device widths]} {
        lassign [dict get $device widths] widths source
        foreach width $widths {
            if {abs($value - $width) < 1e-6} {
                return $width
            }
        }
        error "$command: -w $value um is not a width of $dev (widths of $source: [join $widths {, }] um)"
    }

    # continuous width
    lassign [dict get $device width_min] least rule
    if {$value + 1e-9 < $least} {
        error "$command: -w $value um is under $least um, the least width of $dev ($rule)"
    }
    lassign [dict get $device width_max] most reason
    if {$value > $most + 1e-9} {
        error "$command: -w $value um is over [format %g $most] um, the largest width of $dev, $reason"
    }
    return $value
}

# Give the least model length of a leg and the rule that sets it
# It is the larger of the kit's least length and Magic's least body plus what
# the extraction adds to the body.
proc ::lew::res_least_length {device} {
    lassign [dict get $device length_min] least rule
    lassign [dict get $device body_min] body body_rule
    set from_body [expr {$body + [lindex [dict get $device length_extracted] 0]}]
    if {$from_body > $least} {
        return [list [format %.3f $from_body] "$body_rule, a body of $body um"]
    }
    return [list $least $rule]
}

# Give the resistance of one leg at tt from the model terms
# The length is the model's length in um. A term that the device's model
# lacks counts as zero.
proc ::lew::res_leg_ohms {device width length} {
    foreach key {sheet length_offset width_offset crowding crowding_width head_ohm_um head_width} {
        set $key 0.0
        if {[dict exists $device $key]} {
            set $key [lindex [dict get $device $key] 0]
        }
    }
    set effective [expr {$width - $width_offset - $crowding * max($crowding_width - $width, 0)}]
    set head [expr {$head_ohm_um / ($effective + $head_width)}]
    if {[dict exists $device contact_ohm]} {
        set head [res_head_ohms $device $width $effective]
    }
    return [expr {2 * $head + $sheet * ($length - $length_offset) / $effective}]
}

# Give the resistance of one contacted head that the model leaves out
# The poly from the body to the middle of the head is in series with the
# head's contacts in parallel.
proc ::lew::res_head_ohms {device width effective} {
    foreach key {sheet head_length contact_ohm head_rows cut cut_space cut_border} {
        set $key [lindex [dict get $device $key] 0]
    }
    set columns [expr {int(floor(($width - 2 * $cut_border + $cut_space) / ($cut + $cut_space) + 1e-9))}]
    set cuts [expr {$head_rows * max($columns, 1)}]
    return [expr {$sheet * $head_length / 2.0 / $effective + $contact_ohm / $cuts}]
}


# Split a value into the fewest equal legs within the leg limit
# Returns the leg count, the leg length on the grid and the exact leg length,
# all lengths being the model's in um. Each leg carries its own two heads.
proc ::lew::res_legs {device value width grid most} {
    set ohms_at_zero [res_leg_ohms $device $width 0]
    set per_um [expr {[res_leg_ohms $device $width 1] - $ohms_at_zero}]
    set count 0
    while {1} {
        incr count
        set exact [expr {(double($value) / $count - $ohms_at_zero) / $per_um}]
        if {$exact <= $::lew::res_leg_limit + 1e-9 || $count > $most} {
            break
        }
    }
    set length [expr {$grid * round($exact / $grid)}]
    return [list $count [format %.3f $length] $exact]
}

# Lay out the legs, heads and metal1 joins
proc ::lew::draw_res {name device width length count} {
    set body_key [dict get $device body]
    set head_key [dict get $device head]
    set contact_key ""
    if {[dict exists $device head_contact]} {
        set contact_key [dict get $device head_contact]
    }

    # rule values in nm
    set space [nm [lindex [dict get $device leg_space] 0]]
    set head [nm [lindex [dict get $device head_length] 0]]
    set body [expr {$length - [nm [lindex [dict get $device length_extracted] 0]]}]
    set inset [rule_nm li_over_licon_end]
    set m1_over [rule_nm m1_over_mcon]
    set m1_end [rule_nm m1_over_mcon_end]

    # Widen the cell past the poly with its metal1 pads
    # lew::ring sets its tap tap_to_diff (0.27 um) from the cell's edge, but
    # poly.9 keeps any diffusion 0.48 um from the resistor, so the pads on the
    # cell's edge reach the difference past the poly.
    set margin [expr {[rule_nm res_to_diff] - [rule_nm tap_to_diff]}]

    start_cell $name

    # bodies and heads
    set pitch [expr {$width + $space}]
    set top [expr {2 * $head + $body}]
    for {set leg 0} {$leg < $count} {incr leg} {
        set x [expr {$leg * $pitch}]
        rect $body_key $x $head [expr {$x + $width}] [expr {$head + $body}]
        rect $head_key $x 0 [expr {$x + $width}] $head
        rect $head_key $x [expr {$head + $body}] [expr {$x + $width}] $top
    }

    # metal1 pads over the heads, with mcon
    # The mcon keeps to the border that the contact slots keep inside each
    # head. Each pad covers the mcon of its head, and reaches out by the
    # margin where it lies on the cell's edge. A head of plain poly takes a
    # poly contact under the mcon, inside local interconnect over the whole
    # head, so that both keep the same border to the poly and the li.
    set pads {}
    for {set leg 0} {$leg < $count} {incr leg} {
        set x [expr {$leg * $pitch}]
        set x1 [expr {$x + $inset - $m1_over}]
        set x2 [expr {$x + $width - $inset + $m1_over}]
        if {$leg == 0} {
            set x1 [expr {-$margin}]
        }
        if {$leg == $count - 1} {
            set x2 [expr {$x + $width + $margin}]
        }
        set bottom [list $x1 [expr {-$margin}] $x2 [expr {$head - $inset + $m1_end}]]
        set upper [list $x1 [expr {$top - $head + $inset - $m1_end}] $x2 [expr {$top + $margin}]]
        foreach pad [list $bottom $upper] {
            rect m1 {*}$pad
        }
        set contacts [list \
            [list [expr {$x + $inset}] $inset [expr {$x + $width - $inset}] [expr {$head - $inset}]] \
            [list [expr {$x + $inset}] [expr {$top - $head + $inset}] [expr {$x + $width - $inset}] [expr {$top - $inset}]]]
        if {$contact_key ne ""} {
            rect li $x 0 [expr {$x + $width}] $head
            rect li $x [expr {$head + $body}] [expr {$x + $width}] $top
            foreach contact $contacts {
                rect $contact_key {*}$contact
            }
        }
        foreach contact $contacts {
            rect mcon {*}$contact
        }
        lappend pads [list $bottom $upper]
    }

    # series joins, top and bottom in turn
    for {set leg 0} {$leg < $count - 1} {incr leg} {
        set side [expr {$leg % 2 == 0 ? 1 : 0}]
        lassign [lindex $pads $leg $side] x1 y1
        lassign [lindex $pads $leg+1 $side] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
    }

    # ports
    set last_side [expr {$count % 2 == 1 ? 1 : 0}]
    port plus m1 {*}[lindex $pads 0 0]
    port minus m1 {*}[lindex $pads end $last_side]
}
