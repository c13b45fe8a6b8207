# Gallery schematic of lew::decap

namespace eval kinds::decap {
    # find the kit table from this file's place
    variable kit_table [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] lew kit sky130.tcl]
}

# Read the device's model terms from the kit table
# The count and side are worked out here again from the model terms, apart
# from lew::decap, so that LVS compares two separate reckonings.
proc kinds::decap::device {cell name} {
    variable kit_table
    if {![namespace exists ::lew::kit::sky130]} {
        if {![file readable $kit_table]} {
            fail "$cell: cannot read the kit table $kit_table"
        }
        if {[catch {uplevel #0 [list source $kit_table]} message]} {
            fail "$cell: the kit table $kit_table does not load: $message"
        }
    }
    set devices [set ::lew::kit::sky130::devices]
    if {![dict exists $devices $name] || [dict get $devices $name type] ne "capacitor"} {
        fail "$cell: device $name has no schematic here (only cap_mim_m3_1)"
    }
    return [dict get $devices $name]
}

# Check the options and return the entry
proc kinds::decap::check {cell words} {
    set options [option_dict $cell decap $words {-dev -c}]
    foreach option {-dev -c} {
        if {![dict exists $options $option]} {
            fail "$cell: the decap has no $option"
        }
    }
    set name [dict get $options -dev]
    if {$name ne "cap_mim_m3_1"} {
        fail "$cell: device $name has no schematic here (only cap_mim_m3_1)"
    }
    set device [device $cell $name]
    set value [dict get $options -c]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$cell: -c $value is not a positive number of pF"
    }

    # model terms
    set density [lindex [dict get $device area_density] 0]
    set offset [lindex [dict get $device width_offset] 0]
    set least [lindex [dict get $device width_min] 0]
    set full [dict get $device unit_side]
    set grid [lindex [set ::lew::kit::sky130::grid] 0]
    set full_pf [expr {$density * ($full + $offset) ** 2}]
    if {$value < $density * ($least + $offset) ** 2 * (1 - 1e-9)} {
        fail "$cell: -c $value pF is under one unit of the least side $least um"
    }

    # one unit sized to the value, or the fewest full units cut back to the value
    if {$value <= $full_pf * (1 + 1e-9)} {
        set steps [expr {int(ceil((sqrt($value / $density) - $offset) / $grid - 1e-6))}]
        set side [format %g [expr {max($least, $steps * $grid)}]]
        set units 1
    } else {
        set units [expr {int(ceil($value / $full_pf - 1e-9))}]
        set steps [expr {int(ceil((sqrt(double($value) / $units / $density) - $offset) / $grid - 1e-6))}]
        set side [format %g [expr {min($full, $steps * $grid)}]]
    }
    set farads [expr {$units * $density * ($side + $offset) ** 2}]
    return [dict create device $name value $value side $side units $units pF $farads ports {top bottom}]
}

# Describe the device in one line
proc kinds::decap::describe {entry} {
    dict with entry {}
    set count [expr {$units == 1 ? "1 unit" : "$units units"}]
    return "$device, $count of $side um x $side um, [format %.4g $pF] pF for $value pF"
}

# Write the device lines
# The extracted MIM puts its top plate on c0 and the metal3 bottom plate on c1.
proc kinds::decap::devices {entry body} {
    dict with entry {}
    set lines {}
    lappend lines "C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1"
    lappend lines "model=cap_mim_m3_1"
    lappend lines "W=$side"
    lappend lines "L=$side"
    lappend lines "MF=$units"
    lappend lines "spiceprefix=X"
    lappend lines "}"
    lappend lines {*}[pin_label 400 -30 top 1]
    lappend lines {*}[pin_label 400 30 bottom 1]
    return $lines
}
