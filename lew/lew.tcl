# lew layout primitives

package require Tcl 8.6
package provide lew 0.1

namespace eval ::lew {
    variable root [file dirname [file normalize [info script]]]
    variable known_kits {sky130}
    variable active ""
}

# Kit tables

namespace eval ::lew {
    # Name the kits that are known but not drawn yet
    # Each command of such a kit names the row of signoff/pending that holds
    # it open, so that a user's line stops with the reason.
    variable planned_kits {
        ihp {
            title SG13G2
            rows {
                lew::rfmos lewrfcells:gallery:ihp
                lew::ring lewrfcells:gallery:ihp
                lew::stack lewrfcells:primitive:stack
                lew::mirror lewrfcells:primitive:mirror
                lew::decap lewrfcells:primitive:decap
                lew::res lewrfcells:primitive:res
                lew::block lewrfcells:layout:lna_core_ihp
            }
        }
    }
}

# Load a kit table and return its namespace
proc ::lew::load_kit {command kit} {
    variable root
    variable known_kits
    variable planned_kits
    if {[dict exists $planned_kits $kit]} {
        set planned [dict get $planned_kits $kit]
        set row [dict get $planned rows $command]
        error "$command: -kit $kit ([dict get $planned title]) is not drawn yet; signoff/pending holds it open as $row"
    }
    if {$kit ni $known_kits} {
        set known [concat $known_kits [dict keys $planned_kits]]
        error "$command: -kit $kit is not a known kit (known kits: [join $known {, }])"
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

# Look up an upper limit and its reason
proc ::lew::limit {name} {
    variable active
    return [dict get [set ::lew::kit::${active}::limits] $name]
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
# Each table entry is an option with its kind and default. An entry without a
# default makes the option required, and the default core takes the kit's
# core device or finger. Every value is checked before anything is drawn, and
# numbers come back as plain decimals. A new cell name is checked last, by the
# command itself.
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

    # check the kit first, since other kinds need its rules
    if {![dict exists $given -kit]} {
        error "$command: option -kit is required"
    }
    set_kit $command [dict get $given -kit]

    # fill defaults
    set values {}
    set missing {}
    dict for {option entry} $table {
        if {[dict exists $given $option]} {
            dict set values $option [dict get $given $option]
        } elseif {[llength $entry] > 1 && [lindex $entry 1] eq "core"} {
            dict set values $option [core_default $option]
        } elseif {[llength $entry] > 1} {
            dict set values $option [lindex $entry 1]
        } else {
            lappend missing $option
        }
    }

    # check each value by its kind, then name a missing option
    dict for {option entry} $table {
        if {$option in $missing} {
            continue
        }
        set kind [lindex $entry 0]
        set value [dict get $values $option]
        switch -- [lindex $kind 0] {
            kit - name {}
            device { check_device $command $option $value [lindex $kind 1] }
            length { dict set values $option [check_length $command $option $value] }
            count { dict set values $option [check_count $command $option $value [lindex $kind 1]] }
            value { dict set values $option [check_value $command $option $value {*}[lrange $kind 1 end]] }
            choice { check_choice $command $option $value [lrange $kind 1 end] }
            ratio { dict set values $option [check_ratio $command $option $value] }
            cell { check_cell $command $option $value }
            file { check_file $command $option $value }
            default { error "$command: option $option has no known kind $kind" }
        }
    }
    if {[llength $missing]} {
        error "$command: option [lindex $missing 0] is required"
    }
    return $values
}

# Give the kit's core device or finger for an option
proc ::lew::core_default {option} {
    variable active
    return [dict get [set ::lew::kit::${active}::core_finger] $option]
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

# Read a number as a decimal, whatever its leading zeros
# Tcl's expr reads 010 as octal 8 and 0x10 as 16, so the text is matched
# against a decimal form and its leading zeros are dropped before expr sees it.
# Returns the number, or an empty string for text that is no decimal.
proc ::lew::decimal {text} {
    if {![regexp {^([+-]?)([0-9]*)(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $text -> sign whole fraction exponent]} {
        return ""
    }
    if {![regexp {[0-9]} $whole$fraction]} {
        return ""
    }
    set whole [string trimleft $whole 0]
    if {$whole eq ""} {
        set whole 0
    }
    if {$fraction eq "."} {
        set fraction ""
    }
    return [expr {double("$sign$whole$fraction$exponent")}]
}

# Name NaN and Inf, which pass Tcl's number checks
proc ::lew::check_finite {command option value what} {
    if {[regexp -nocase {^[+-]?nan} $value]} {
        error "$command: $option $value is not a number (NaN), but $what"
    }
    if {[regexp -nocase {^[+-]?inf} $value]} {
        error "$command: $option $value is infinite (Inf), but $what"
    }
}

# Write a number as a short decimal
proc ::lew::plain {number} {
    return [format %.12g $number]
}

# Check that a file exists
proc ::lew::check_file {command option value} {
    if {![file isfile $value]} {
        error "$command: $option $value is not a file"
    }
}

# Check a device name and its kind
proc ::lew::check_device {command option value kind} {
    variable active
    set devices [set ::lew::kit::${active}::devices]
    set wanted [lsort [dict keys [dict filter $devices script {name device} {
        expr {[device_kind [dict get $device type]] eq $kind}
    }]]]
    if {![dict exists $devices $value]} {
        error "$command: $option $value is not a device of kit $active (${kind}s: [join $wanted {, }])"
    }
    set type [dict get $devices $value type]
    if {[device_kind $type] ne $kind} {
        set article [dict get {nmos {an NMOS} pmos {a PMOS} capacitor {a capacitor} resistor {a resistor}} $type]
        error "$command: $option $value is $article, but $command draws a $kind (${kind}s of kit $active: [join $wanted {, }])"
    }
}

# Tell the kind of a device type
proc ::lew::device_kind {type} {
    if {$type in {nmos pmos}} {
        return MOSFET
    }
    return $type
}

# Check a length in um against the grid and return it as a decimal
proc ::lew::check_length {command option value} {
    variable active
    check_finite $command $option $value "a length in um"
    set number [decimal $value]
    if {$number eq "" || $number <= 0} {
        error "$command: $option $value is not a positive length in um"
    }
    lassign [set ::lew::kit::${active}::grid] grid grid_rule
    set steps [expr {$number / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$command: $option $value um is off the manufacturing grid of $grid um ($grid_rule)"
    }
    return [plain $number]
}

# Check a whole count against its least value and return it as a decimal
proc ::lew::check_count {command option value least} {
    check_finite $command $option $value "a whole number"
    if {![regexp {^\+?([0-9]+)$} $value -> digits]} {
        error "$command: $option $value is not a whole number of at least $least"
    }
    set digits [string trimleft $digits 0]
    if {$digits eq ""} {
        set digits 0
    }
    if {$digits < $least} {
        error "$command: $option $value is not a whole number of at least $least"
    }
    return $digits
}

# Check a capacitance or resistance and return it in its plain unit
# The value takes the SPICE scale suffixes in either case, m being milli and
# meg mega, and may end in the unit's name, so 4p, 4pF and 4 all give 4 pF.
# As in SPICE, a lone f is femto.
proc ::lew::check_value {command option value unit names} {
    check_finite $command $option $value "a value in $unit"
    set form "a decimal in $unit, or with a SPICE suffix f, p, n, u, m, k, meg or g and the unit [lindex $names 0]"
    if {![regexp {^([+-]?[0-9]*\.?[0-9]*(?:[eE][+-]?[0-9]+)?)(.*)$} $value -> digits tail]} {
        error "$command: $option $value is not $form"
    }
    set tail [string tolower $tail]
    set scale ""
    if {[string match meg* $tail]} {
        set scale 1e6
        set tail [string range $tail 3 end]
    } elseif {$tail ne "" && [string first [string index $tail 0] fpnumkg] >= 0} {
        set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9} [string index $tail 0]]
        set tail [string range $tail 1 end]
    }
    if {$tail ne "" && $tail ni $names} {
        error "$command: $option $value is not $form"
    }
    set number [decimal $digits]
    if {$number eq "" || $number <= 0} {
        error "$command: $option $value is not a positive value, but $form"
    }
    if {$scale ne ""} {
        set base [dict get {pF 1e-12 ohm 1.0} $unit]
        set number [expr {$number * $scale / $base}]
    }
    return [plain $number]
}

# Add a hint for the SPICE milli suffix to a value's refusal
proc ::lew::milli_hint {value} {
    if {[regexp {^[0-9.eE+-]+M[a-zA-Z]*$} $value] && ![regexp -nocase {meg} $value]} {
        return "; M is milli as in SPICE, so write [regsub {M.*$} $value {}]meg for mega"
    }
    return ""
}

# Check a value against its choices
proc ::lew::check_choice {command option value choices} {
    if {$value ni $choices} {
        error "$command: $option $value is not one of [join $choices {, }]"
    }
}

# Check the form of a ratio A:B and return it in decimals
proc ::lew::check_ratio {command option value} {
    if {![regexp {^0*([1-9][0-9]*):0*([1-9][0-9]*)$} $value -> first second]} {
        error "$command: $option $value is not A:B with whole positive finger counts A and B"
    }
    return $first:$second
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

# Check a value against a largest value
proc ::lew::check_most {command option value most source what} {
    if {$value > $most + 1e-9} {
        error "$command: $option $value is over [plain $most], the largest value for $what ($source)"
    }
}

# Check the width and length of a MOSFET finger against the device
proc ::lew::check_finger {command device dev width length} {
    lassign [dict get $device width_min] least rule
    check_least $command -w $width $least $rule $dev
    lassign [dict get $device width_max] most rule
    check_most $command -w $width $most $rule "the finger width of $dev in um"
    lassign [dict get $device length_min] least rule
    check_least $command -l $length $least $rule $dev
    lassign [dict get $device length_max] most rule
    check_most $command -l $length $most $rule "the length of $dev in um"
}

# Give the length in nm of a finger row
proc ::lew::row_length {fingers length} {
    set row_rules [finger_rules]
    dict with row_rules {}
    return [expr {2 * $edge + $fingers * ($length + $licon + 2 * $to_gate) + $licon}]
}

# Check that a row of fingers fits the row limit
# The error names the finger count that fits at this length.
proc ::lew::check_row {command label fingers length} {
    lassign [limit row_length] most reason
    set row [row_length $fingers [nm $length]]
    if {$row > [nm $most]} {
        set fit [expr {([nm $most] - [row_length 0 [nm $length]]) / ([row_length 1 [nm $length]] - [row_length 0 [nm $length]])}]
        error "$command: $label gives a row of $fingers fingers, [plain [expr {$row / 1000.0}]] um long, over [plain $most] um, $reason (at most $fit fingers at -l $length um)"
    }
}

# Print the options of a command
# A call with -help or without options prints the table with each option's
# default and limits, and draws nothing.
proc ::lew::help {command table limits} {
    set lines [list "$command options:"]
    dict for {option entry} $table {
        if {[llength $entry] == 1} {
            set default required
        } elseif {[lindex $entry 1] eq "core"} {
            set default "default: the kit's core [expr {$option eq {-dev} ? {device} : {finger}}]"
        } elseif {[lindex $entry 1] eq ""} {
            set default "default: made from the options"
        } else {
            set default "default: [lindex $entry 1]"
        }
        set limit ""
        if {[dict exists $limits $option]} {
            set limit [string trim [dict get $limits $option]]
        } elseif {[lindex $entry 0 0] eq "choice"} {
            set limit "one of [join [lrange [lindex $entry 0] 1 end] {, }]"
        } elseif {[lindex $entry 0] eq "kit"} {
            set limit "[join $::lew::known_kits {, }] ([join [dict keys $::lew::planned_kits] {, }] not drawn yet)"
        }
        lappend lines [format "  %-12s %-38s %s" $option $default $limit]
    }
    puts [join $lines \n]
    return ""
}

# Tell whether a call asks for help
proc ::lew::wants_help {words} {
    return [expr {[llength $words] == 0 || $words eq "-help"}]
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
    # Create the cell in memory first, so that load reads no file
    magic::cellname create $name
    magic::load $name -quiet
    magic::units microns
    magic::box values 0 0 0 0
}

# Set the box to a rectangle given in nm
proc ::lew::set_box {x1 y1 x2 y2} {
    magic::box values {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 1000.0}}]
}

# Move a box given in nm by an offset, flipped top to bottom where asked
proc ::lew::moved_box {box x y {flip 0}} {
    lassign $box x1 y1 x2 y2
    if {$flip} {
        return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Place a cell in the edit cell at an offset in nm, flipped where asked
# Returns the placed cell's box in nm. Magic selects the new instance, and
# while it is selected cellname names that instance's cell instead of the
# edit cell, so the selection is cleared at once.
proc ::lew::place {cell x y {flip 0}} {
    set box [bbox $cell]
    set orientation [expr {$flip ? "v" : ""}]
    magic::getcell $cell {*}$orientation child 0 0 parent [expr {$x / 1000.0}] [expr {$y / 1000.0}]
    magic::select clear
    return [moved_box $box $x $y $flip]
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
    if {$name in {b vss}} {
        set use ground
    } elseif {$name in {nw vdd}} {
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
source [file join $::lew::root current.tcl]
source [file join $::lew::root ring.tcl]
source [file join $::lew::root stack.tcl]
source [file join $::lew::root mirror.tcl]
source [file join $::lew::root decap.tcl]
source [file join $::lew::root res.tcl]
source [file join $::lew::root sizing.tcl]
source [file join $::lew::root block.tcl]
