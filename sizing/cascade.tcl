# Cascade of two Touchstone stages

set folder [file dirname [file normalize [info script]]]

# Check the arguments
if {[llength $argv] != 3} {
    puts stderr "cascade: usage: tclsh sizing/cascade.tcl FIRST.s2p SECOND.s2p FREQUENCY_HZ"
    exit 1
}
lassign $argv first_file second_file frequency

# Cascade the two matrices at the frequency
if {[catch {
    source [file join $folder touchstone.tcl]
    source [file join $folder method.tcl]
    set first [touchstone::read $first_file]
    set second [touchstone::read $second_file]

    # Refuse unequal references, which the cascade equations do not cover
    if {[dict get $first z0] != [dict get $second z0]} {
        error "$first_file is referred to [dict get $first z0] ohm and $second_file to [dict get $second z0] ohm"
    }

    set cascode [method::cascade [touchstone::at $first $frequency] [touchstone::at $second $frequency]]

    # Check the shape of the result
    if {[llength $cascode] != 4} {
        error "method::cascade returned [llength $cascode] entries instead of 4"
    }
    set lines {}
    foreach name {s11 s12 s21 s22} entry $cascode {
        if {[llength $entry] != 2 || ![string is double -strict [lindex $entry 0]]
                || ![string is double -strict [lindex $entry 1]]} {
            error "method::cascade returned \"$entry\" for $name, not a complex number {re im}"
        }
        lappend lines [format "%s %.12g %.12g" $name {*}$entry]
    }
} message]} {
    puts stderr "cascade: $message"
    exit 1
}

# Print the cascode matrix
puts [join $lines \n]
