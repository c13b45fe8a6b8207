# lew layout primitives

package require Tcl 8.6
package provide lew 0.1

namespace eval ::lew {
    variable root [file dirname [file normalize [info script]]]
    variable known_kits {sky130}
    variable active ""
}

# Kit tables

# Load a kit table and return its namespace
proc ::lew::load_kit {command kit} {
    variable root
    variable known_kits
    if {$kit ni $known_kits} {
        error "$command: -kit $kit is not a known kit (known kits: [join $known_kits {, }])"
    }
    if {![namespace exists ::lew::kit::$kit]} {
        source [file join $root kit $kit.tcl]
    }
    return ::lew::kit::$kit
}

# Look up a rule value in um
proc ::lew::rule {name} {
    variable active
    return [lindex [dict get [set ::lew::kit::${active}::rules] $name] 0]
}

# Look up a rule value in nm
proc ::lew::rule_nm {name} {
    return [nm [rule $name]]
}

# Look up the kit rule name
proc ::lew::rule_name {name} {
    variable active
    return [lindex [dict get [set ::lew::kit::${active}::rules] $name] 1]
}

# Look up a Magic layer name
proc ::lew::layer {key} {
    variable active
    return [dict get [set ::lew::kit::${active}::layers] $key]
}

# Option handling

# Convert um to whole nm
proc ::lew::nm {um} {
    return [expr {entier(round($um * 1000.0))}]
}

# Round a distance in nm down to the kit grid
proc ::lew::on_grid {nm} {
    variable active
    set grid [nm [lindex [set ::lew::kit::${active}::grid] 0]]
    return [expr {$nm - $nm % $grid}]
}

# Parse the option words of a command against its table
# Each table entry is an option with its kind and default; an empty default
# makes the option required. Every value is checked before anything is drawn.
proc ::lew::options {command table words} {
    if {[llength $words] % 2} {
        error "$command: options come in pairs, but [llength $words] words were given"
    }
    set given {}
    foreach {option value} $words {
        if {![dict exists $table $option]} {
            error "$command: unknown option $option (known options: [join [dict keys $table] {, }])"
        }
        if {[dict exists $given $option]} {
            error "$command: option $option is given twice"
        }
        dict set given $option $value
    }

    # fill defaults and check required options
    set values {}
    dict for {option entry} $table {
        lassign $entry kind default
        if {[dict exists $given $option]} {
            dict set values $option [dict get $given $option]
        } elseif {$default ne ""} {
            dict set values $option $default
        } else {
            error "$command: option $option is required"
        }
    }

    # check the kit first, since other kinds need its rules
    set_kit $command [dict get $values -kit]

    # check each value by its kind
    dict for {option entry} $table {
        set kind [lindex $entry 0]
        set value [dict get $values $option]
        switch -- [lindex $kind 0] {
            kit {}
            device { check_device $command $option $value }
            length { check_length $command $option $value }
            count { check_count $command $option $value [lindex $kind 1] }
            positive { check_positive $command $option $value [lindex $kind 1] }
            choice { check_choice $command $option $value [lrange $kind 1 end] }
            cell { check_cell $command $option $value }
            name { check_name $command $option $value }
            file { check_file $command $option $value }
            default { error "$command: option $option has no known kind $kind" }
        }
    }
    return $values
}

# Check the kit against the loaded technology
proc ::lew::set_kit {command kit} {
    set space [load_kit $command $kit]
    set wanted [set ${space}::technology]
    if {[namespace which -command magic::tech] eq ""} {
        error "$command: -kit $kit needs Magic with the technology $wanted, but no Magic is running"
    }
    set loaded [magic::tech name]
    if {$loaded ne $wanted} {
        error "$command: -kit $kit needs the technology $wanted, but Magic has loaded $loaded"
    }
    set ::lew::active $kit
}

# Check that a file exists
proc ::lew::check_file {command option value} {
    if {![file isfile $value]} {
        error "$command: $option $value is not a file"
    }
}

# Check a device name
proc ::lew::check_device {command option value} {
    variable active
    set devices [set ::lew::kit::${active}::devices]
    if {![dict exists $devices $value]} {
        error "$command: $option $value is not a device of kit $active (devices: [join [dict keys $devices] {, }])"
    }
}

# Check a length in um against the grid
proc ::lew::check_length {command option value} {
    variable active
    if {![string is double -strict $value] || $value <= 0} {
        error "$command: $option $value is not a positive length in um"
    }
    lassign [set ::lew::kit::${active}::grid] grid grid_rule
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$command: $option $value um is off the manufacturing grid of $grid um ($grid_rule)"
    }
}

# Check a whole count against its least value
proc ::lew::check_count {command option value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$command: $option $value is not a whole number of at least $least"
    }
}

# Check a positive number, given in a unit
proc ::lew::check_positive {command option value unit} {
    if {![string is double -strict $value] || $value <= 0 || $value != $value || $value > 1e12} {
        error "$command: $option $value is not a positive number of $unit"
    }
}

# Check a value against its choices
proc ::lew::check_choice {command option value choices} {
    if {$value ni $choices} {
        error "$command: $option $value is not one of [join $choices {, }]"
    }
}

# Check that a cell exists in Magic
proc ::lew::check_cell {command option value} {
    if {![cell_exists $value]} {
        error "$command: $option $value is not a cell that Magic has loaded"
    }
}

# Check a new cell name
proc ::lew::check_name {command option value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$command: $option $value is not a cell name (a letter, then letters, digits or _)"
    }
    if {[cell_exists $value]} {
        error "$command: $option $value names a cell that exists already"
    }
}

# Check a value against a least rule value
proc ::lew::check_least {command option value least rule device} {
    if {$value + 1e-9 < $least} {
        error "$command: $option $value um is under $least um, the least value for $device ($rule)"
    }
}

# Tell whether Magic holds a cell
proc ::lew::cell_exists {name} {
    return [expr {$name in [magic::cellname list allcells]}]
}

# Read a property of the edit cell, empty where it has none
proc ::lew::property_value {key} {
    foreach pair [magic::property] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    return ""
}

# Read a property of a cell, empty where it has none
proc ::lew::cell_property {name key} {
    set current [magic::cellname list self]
    magic::load $name -quiet
    set value [property_value $key]
    if {$current ne "" && $current ne $name} {
        magic::load $current -quiet
    }
    return $value
}

# Drawing

# Start a new cell and make it the edit cell
proc ::lew::start_cell {name} {
    magic::load $name -quiet
    magic::units microns
    magic::box values 0 0 0 0
}

# Set the box to a rectangle given in nm
proc ::lew::set_box {x1 y1 x2 y2} {
    magic::box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 1000.0}}]
}

# Paint one rectangle given in nm
proc ::lew::rect {key x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "lew: empty rectangle on $key ($x1 $y1 $x2 $y2)"
    }
    set_box $x1 $y1 $x2 $y2
    magic::paint [layer $key]
}

# Paint a ring of width w whose outer edge is the box given in nm
proc ::lew::frame {key x1 y1 x2 y2 w} {
    rect $key $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $key $x1 [expr {$y2 - $w}] $x2 $y2
    rect $key $x1 $y1 [expr {$x1 + $w}] $y2
    rect $key [expr {$x2 - $w}] $y1 $x2 $y2
}

# Label a port on metal and record it in the cell
proc ::lew::port {name key x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    magic::label $name c [layer $key]
    magic::port make
    set use signal
    if {$name eq "b"} {
        set use ground
    } elseif {$name eq "nw"} {
        set use power
    }
    magic::port $name use $use
    set ports [property_value lew_ports]
    lappend ports [list $name $key $x1 $y1 $x2 $y2]
    magic::property lew_ports $ports
}

# Read the bounding box of a cell in nm
proc ::lew::bbox {name} {
    set current [magic::cellname list self]
    magic::load $name -quiet
    magic::select top cell
    magic::units microns
    set values [magic::box values]
    magic::select clear
    if {$current ne "" && $current ne $name} {
        magic::load $current -quiet
    }
    return [lmap value $values {nm $value}]
}

# Source the drawing commands
source [file join $::lew::root rfmos.tcl]
source [file join $::lew::root ring.tcl]
source [file join $::lew::root stack.tcl]
source [file join $::lew::root mirror.tcl]
source [file join $::lew::root decap.tcl]
source [file join $::lew::root res.tcl]
source [file join $::lew::root sizing.tcl]
source [file join $::lew::root block.tcl]
