# Touchstone 2-port reader

namespace eval touchstone {
    # Frequency units in Hz
    variable units {HZ 1.0 KHZ 1e3 MHZ 1e6 GHZ 1e9}

    # Decimal number, as Touchstone writes it
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a 2-port Touchstone v1 file of S-parameters
# Returns a dict of z0, frequencies in Hz, and matrices, each a flat list
# {s11 s12 s21 s22} of complex numbers {re im}.
proc touchstone::read {file} {
    # Read the whole file
    if {[catch {open $file r} channel]} {
        error "touchstone: $file: cannot open: $channel"
    }
    set text [string trimright [::read $channel]]
    close $channel

    # Refuse an empty file
    if {$text eq ""} {
        error "touchstone: $file: the file is empty"
    }

    set option ""
    set frequencies {}
    set matrices {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # Drop comments and blank lines
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }

        # Read the option line
        if {[string index $line 0] eq "#"} {
            if {$option ne ""} {
                error "touchstone: $file line $number: a second option line"
            }
            set option [options $file $number [string range $line 1 end]]
            continue
        }

        # Read a data row
        if {$option eq ""} {
            error "touchstone: $file line $number: data before the option line"
        }
        set values [row $file $number $line]
        set frequency [expr {[lindex $values 0] * [dict get $option scale]}]
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "touchstone: $file line $number: frequency $frequency Hz does not increase"
        }
        lappend frequencies $frequency

        # Reorder from the file's S11 S21 S12 S22 to s11 s12 s21 s22
        set entries {}
        foreach index {1 5 3 7} {
            lappend entries [complex [dict get $option format] \
                [lindex $values $index] [lindex $values [expr {$index + 1}]]]
        }
        lappend matrices $entries
    }

    # Refuse a file without an option line or data
    if {$option eq ""} {
        error "touchstone: $file line $number: no option line in the file"
    }
    if {[llength $frequencies] == 0} {
        error "touchstone: $file line $number: no data rows in the file"
    }
    return [dict create z0 [dict get $option z0] frequencies $frequencies matrices $matrices]
}

# Parse the option line
# Fields may come in any order; an omitted field takes the Touchstone default
# (GHZ, S, MA, R 50).
proc touchstone::options {file number text} {
    variable units
    set option [dict create scale 1e9 format MA z0 50.0]
    set fields [regexp -all -inline {\S+} [string toupper $text]]
    for {set index 0} {$index < [llength $fields]} {incr index} {
        set field [lindex $fields $index]
        if {[dict exists $units $field]} {
            dict set option scale [dict get $units $field]
        } elseif {$field in {RI MA DB}} {
            dict set option format $field
        } elseif {$field eq "S"} {
            continue
        } elseif {$field in {Y Z H G}} {
            error "touchstone: $file line $number: $field parameters are not read, only S"
        } elseif {$field eq "R"} {
            incr index
            set z0 [value $file $number [lindex $fields $index]]
            if {$z0 <= 0} {
                error "touchstone: $file line $number: reference resistance $z0 is not positive"
            }
            dict set option z0 $z0
        } else {
            error "touchstone: $file line $number: unknown option \"$field\""
        }
    }
    return $option
}

# Split a data row into nine numbers
proc touchstone::row {file number line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 9} {
        error "touchstone: $file line $number: [llength $fields] values where a 2-port row has 9"
    }
    return [lmap field $fields {value $file $number $field}]
}

# Read one decimal number
# Tcl's own number parsing reads 010 as octal 8, so the field is matched
# first and then scanned as decimal.
proc touchstone::value {file number field} {
    variable decimal
    if {![regexp $decimal $field] || [catch {scan $field %g} value]
            || $value != $value || abs($value) > 1e300} {
        error "touchstone: $file line $number: \"$field\" is not a number"
    }
    return $value
}

# Convert one pair of values to {re im}
proc touchstone::complex {format first second} {
    set radians [expr {$second * acos(-1) / 180.0}]
    switch -- $format {
        RI {return [list $first $second]}
        MA {set magnitude $first}
        DB {set magnitude [expr {10.0 ** ($first / 20.0)}]}
    }
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# Return the matrix at one frequency of the file
proc touchstone::at {data frequency} {
    if {![string is double -strict $frequency]} {
        error "touchstone: frequency \"$frequency\" is not a number"
    }
    foreach point [dict get $data frequencies] matrix [dict get $data matrices] {
        if {abs($point - $frequency) <= 1e-9 * abs($frequency)} {
            return $matrix
        }
    }
    error "touchstone: no point at $frequency Hz; the file has [join [dict get $data frequencies] {, }] Hz"
}
