# lew::decap MIM capacitor array

namespace eval ::lew {
    # Give each bus a width that takes a row of vias from outside
    variable decap_bus_width 1.0
}

# Draw an array of square MIM units of at least the requested capacitance
# Above one unit of the device's unit side, every unit has that side, so that
# the array matches a schematic of W = L = side with MF equal to the count. At
# or below it, a single unit of the least side that reaches the value is drawn.
# The units stand in rows over one metal3 bottom plate, whose bus runs along
# its upper edge. Each unit is contacted to metal4 by a strip down its middle,
# and the metal4 strip of each column runs down past the plate's lower edge
# into the bus of the top plate.
proc ::lew::decap {args} {
    set command lew::decap
    set table {
        -kit  {kit}
        -dev  {{device capacitor}}
        -c    {{value pF f}}
        -name {name {}}
    }
    if {[wants_help $args]} {
        return [help $command $table [decap_limits]]
    }
    set options [options $command $table $args]
    dict with options {}

    # check the value against the kit and the area budget
    # The kit's rules set no largest MIM plate or array, so the largest value
    # is the most units whose array still fits in the core's area budget.
    set device [dict get [set ::lew::kit::${::lew::active}::devices] ${-dev}]
    set plan [decap_plan $command ${-dev} $device ${-c}]

    # name the cell last
    if {${-name} eq ""} {
        set -name [decap_name $options]
    }
    check_name $command -name ${-name}

    draw_decap ${-name} [dict get $plan units] [dict get $plan columns] [nm [dict get $plan side]]

    # Record the options and the array
    magic::property lew_decap [list -dev ${-dev} -c ${-c} units [dict get $plan units] \
        side [dict get $plan side] pF [dict get $plan pF]]
    return ${-name}
}

# Name a decap from its options
proc ::lew::decap_name {options} {
    set parts decap
    foreach {option prefix} {-dev "" -c c} {
        lappend parts [string map {. p - m + ""} $prefix[dict get $options $option]]
    }
    return [join $parts _]
}

# Describe the limits of the decap options for the help text
proc ::lew::decap_limits {} {
    set limits {}
    foreach kit $::lew::known_kits {
        set space [load_kit lew::help $kit]
        set capacitors [dict keys [dict filter [set ${space}::devices] script {name device} {
            expr {[dict get $device type] eq "capacitor"}
        }]]
        set area [lindex [dict get [set ${space}::limits] decap_area] 0]
        dict append limits -dev "$kit: [join $capacitors {, }] "
        dict append limits -c "$kit: one unit of the least side up to an array of [plain $area] um2, in pF or with a SPICE suffix (4p, 4pF) "
    }
    return $limits
}

# Give the capacitance of one square unit of a side in um, in pF
proc ::lew::decap_unit_pf {device side} {
    set density [lindex [dict get $device area_density] 0]
    set offset [lindex [dict get $device width_offset] 0]
    return [expr {$density * ($side + $offset) ** 2}]
}

# Give the columns, width and height in um of an array of units
proc ::lew::decap_array {units side} {
    set columns [expr {int(ceil(sqrt($units) - 1e-9))}]
    set rows [expr {($units + $columns - 1) / $columns}]
    set margin [rule m3_over_capm]
    set space [rule capm_space]
    set width [expr {2 * $margin + $columns * $side + ($columns - 1) * $space}]
    set height [expr {2 * $::lew::decap_bus_width + 2 * $margin + $rows * $side + ($rows - 1) * $space}]
    return [list $columns $width $height]
}

# Give the most units of the unit side that fit in the area budget
proc ::lew::decap_most_units {side} {
    set decap_area_budget [lindex [limit decap_area] 0]
    set units 1
    while 1 {
        lassign [decap_array [expr {$units + 1}] $side] columns width height
        if {$width * $height > $decap_area_budget} {
            return $units
        }
        incr units
    }
}

# Choose the unit count and side for a value in pF
proc ::lew::decap_plan {command name device value} {
    lassign [limit decap_area] decap_area_budget reason
    set grid [lindex [set ::lew::kit::${::lew::active}::grid] 0]
    lassign [dict get $device width_min] least rule
    set unit_side [dict get $device unit_side]
    set least_pf [decap_unit_pf $device $least]
    set unit_pf [decap_unit_pf $device $unit_side]

    # refuse a value under one unit of the least side
    if {$value < $least_pf * (1 - 1e-9)} {
        error "$command: -c $value pF is under [format %.6g $least_pf] pF, one $name unit of the least side $least um ($rule)"
    }

    # Size a single unit to the value
    # The side is rounded up to the grid, since the model adds its width
    # offset to each side before it takes the area.
    if {$value <= $unit_pf * (1 + 1e-9)} {
        set offset [lindex [dict get $device width_offset] 0]
        set exact [expr {sqrt($value / [lindex [dict get $device area_density] 0]) - $offset}]
        set steps [expr {int(ceil($exact / $grid - 1e-6))}]
        set side [expr {max($least, $steps * $grid)}]
        set side [format %g $side]
        return [dict create units 1 columns 1 side $side pF [format %.6g [decap_unit_pf $device $side]]]
    }

    # count the units of the full side, and hold the array to the budget
    set units [expr {int(ceil($value / $unit_pf - 1e-9))}]
    set most [decap_most_units $unit_side]
    if {$units > $most} {
        lassign [decap_array $units $unit_side] columns width height
        error "$command: -c $value pF needs $units units of [format %g $unit_side] um, an array of [format %.0f [expr {$width * $height}]] um2, past [format %.0f $decap_area_budget] um2, $reason (largest value [format %.6g [expr {$most * $unit_pf}]] pF, $most units)"
    }
    # Shrink the units to the least grid side that still reaches the value
    # Whole units of the full side overshoot by up to one unit, 82% for a
    # 2 pF request, so the side is cut back to keep the array within a grid
    # step of the value.
    set offset [lindex [dict get $device width_offset] 0]
    set density [lindex [dict get $device area_density] 0]
    set exact [expr {sqrt(double($value) / $units / $density) - $offset}]
    set side [format %g [expr {min($unit_side, int(ceil($exact / $grid - 1e-6)) * $grid)}]]
    set columns [lindex [decap_array $units $side] 0]
    return [dict create units $units columns $columns side $side pF [format %.6g [expr {$units * [decap_unit_pf $device $side]}]]]
}

# Place the contact strip across the inner width of a plate, in nm
# Returns the strip's left edge and width. The strip is wide enough to hold
# one column of Magic's via3 cuts wherever it falls on their grid, and runs
# the plate's length down its middle. One strip rather than a contact over
# the whole plate keeps metal4 off most of the plate: Magic's extraction
# counts metal4 over metal3 (84 aF/um2, and 70.5 aF/um of each edge) even
# where the capm plate, tied to metal4, screens the two. Over a whole plate
# that adds 4% to the capacitance, and a 20 pF array of 30 um units already
# stands 9% over its value. A plate too narrow for three strip widths is
# contacted whole.
proc ::lew::decap_strip {inner} {
    set border [rule_nm m3_over_via3]
    set cut [rule_nm via3_size]
    set width [expr {2 * $border + 2 * $cut + [rule_nm via3_space]}]
    if {$inner <= 3 * $width} {
        return [list 0 $inner]
    }
    return [list [on_grid [expr {($inner - $width) / 2}]] $width]
}

# Lay out the top bus, the bottom plate, the units and their contact strips
proc ::lew::draw_decap {name units columns side} {
    set margin [rule_nm m3_over_capm]
    set space [rule_nm capm_space]
    set bus [nm $::lew::decap_bus_width]
    set pitch [expr {$side + $space}]
    set rows [expr {($units + $columns - 1) / $columns}]

    # Inset the contact by the capm enclosure less its drawn border
    # Magic's mimcc carries the via3.4 border around its cuts, so the drawn
    # contact stands that much closer to the capm edge than the cuts do.
    set inset [expr {[rule_nm capm_over_via3] - [rule_nm m3_over_via3]}]
    set cover [expr {[rule_nm m4_over_via3] - [rule_nm m3_over_via3]}]
    lassign [decap_strip [expr {$side - 2 * $inset}]] left strip

    start_cell $name

    # bottom plate with its bus along the upper edge
    set width [expr {2 * $margin + $columns * $side + ($columns - 1) * $space}]
    set plate_top [expr {$bus + 2 * $margin + $rows * $side + ($rows - 1) * $space + $bus}]
    rect m3 0 $bus $width $plate_top

    # units and their contact strips
    for {set unit 0} {$unit < $units} {incr unit} {
        set column [expr {$unit % $columns}]
        set row [expr {$unit / $columns}]
        set x [expr {$margin + $column * $pitch}]
        set y [expr {$bus + $margin + $row * $pitch}]
        rect capm $x $y [expr {$x + $side}] [expr {$y + $side}]
        set x1 [expr {$x + $inset + $left}]
        rect capm_cont $x1 [expr {$y + $inset}] [expr {$x1 + $strip}] [expr {$y + $side - $inset}]
    }

    # metal4 strip of each column down into the top bus
    for {set column 0} {$column < $columns} {incr column} {
        set row [expr {($units - 1 - $column) / $columns}]
        set x [expr {$margin + $column * $pitch + $inset + $left}]
        set high [expr {$bus + $margin + $row * $pitch + $side - $inset + $cover}]
        rect m4 [expr {$x - $cover}] 0 [expr {$x + $strip + $cover}] $high
    }
    set first [expr {$margin + $inset + $left - $cover}]
    set last [expr {$margin + ($columns - 1) * $pitch + $inset + $left + $strip + $cover}]
    rect m4 $first 0 $last $bus

    # ports: the top bus, then the bottom plate's bus
    port top m4 $first 0 $last $bus
    port bottom m3 0 [expr {$plate_top - $bus}] $width $plate_top
}
