# lew current density

# Give the supply current to size for, in mA
proc ::lew::supply_current {} {
    current_kit lew::supply_current
    return [lindex [set ::lew::kit::${::lew::active}::supply_current] 0]
}

# Give the least width in um of a metal for a current in mA
# The width is rounded up to the kit grid. It is not raised to the layer's
# least drawn width, which the drawing rules hold on their own.
proc ::lew::current_width {key current} {
    set command lew::current_width
    current_kit $command
    set amount [check_current $command $current]
    lassign [current_limit $command $key] limit unit
    if {$unit ne "mA/um"} {
        error "$command: layer $key is a via, limited in $unit for each cut, so lew::current_vias gives its count"
    }

    # round up to the grid
    # The small allowance keeps a width that carries the current exactly
    # from rising a step on the rounding error of the division.
    set grid [nm [lindex [set ::lew::kit::${::lew::active}::grid] 0]]
    set steps [expr {entier(ceil($amount / $limit * 1000.0 / $grid - 1e-6))}]
    return [plain [expr {max($steps, 1) * $grid / 1000.0}]]
}

# Give the least number of via cuts for a current in mA
proc ::lew::current_vias {key current} {
    set command lew::current_vias
    current_kit $command
    set amount [check_current $command $current]
    lassign [current_limit $command $key] limit unit
    if {$unit ne "mA"} {
        error "$command: layer $key is a metal, limited in $unit, so lew::current_width gives its width"
    }
    set count [expr {entier(ceil($amount / $limit - 1e-9))}]
    return [expr {max($count, 1)}]
}

# Look up the limit of a layer with its unit and source
proc ::lew::current_limit {command key} {
    set table [set ::lew::kit::${::lew::active}::current_density]
    if {![dict exists $table $key]} {
        error "$command: layer $key has no current-density limit in kit $::lew::active (layers with a limit: [join [dict keys $table] {, }])"
    }
    return [dict get $table $key]
}

# Check that a kit is set
proc ::lew::current_kit {command} {
    if {$::lew::active eq ""} {
        error "$command: no kit is set, so there is no current-density table to read"
    }
}

# Check a current in mA and return it as a decimal
proc ::lew::check_current {command current} {
    check_finite $command current $current "a current in mA"
    set amount [decimal $current]
    if {$amount eq "" || $amount <= 0} {
        error "$command: current $current is not a positive decimal in mA"
    }
    return $amount
}
