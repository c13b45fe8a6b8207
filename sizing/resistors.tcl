# Resistor kinds from the resistor tables

namespace eval resistors {
    # Kinds that the core needs on each kit
    # On SG13G2 bias serves R1, R2, RB1 and RB2. On SKY130 it serves RB1 and
    # RB2, reference serves R1 and gate serves R2. supply serves RF and load
    # serves RD on both, as the resistor_roles of sizing/settings.tcl name them.
    variable kinds {sky130 {bias reference gate supply load} ihp {bias supply load}}

    # Width rules of each kit
    variable widths
    dict set widths sky130 {
        "sky130_fd_pr__res_xhigh_po comes only in the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 um."
        "sky130_fd_pr__res_high_po comes in the same widths."
        "Both take a model length of at least 0.51 um, Magic's least body of 0.35 um (poly.1a) and the 0.16 um that its extraction adds."
    }
    dict set widths ihp {
        "rppd takes any width of at least 0.5 um (Rppd.a) and a body of at least 0.5 um (Rppd.e)."
    }

    # Least body length of each kit, where its rules set one
    variable least_lengths {sky130 0.51e-6 ihp 0.5e-6}

    # Largest departure of a row from the straight line
    variable tolerance 0.002
}

# Read the table into rows of kind, model, width, length and ohms
proc resistors::read_table {file} {
    if {![file readable $file]} {
        error "resistors: table $file is missing"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    # Find the header, then take every row after it
    set rows {}
    set header 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne "kind model width length ohms"} {
                error "resistors: $file line $number is not the header \"kind model width length ohms\": $line"
            }
            set header 1
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "resistors: $file line $number does not hold 5 fields: $line"
        }
        lassign $line kind model width length ohms
        foreach name {width length ohms} {
            set value [set $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "resistors: $file line $number has $name \"$value\", not a positive number"
            }
        }
        lappend rows [dict create kind $kind model $model width $width length $length ohms $ohms]
    }
    if {!$header} {
        error "resistors: $file holds no header"
    }
    if {![llength $rows]} {
        error "resistors: $file holds no rows"
    }
    return $rows
}

# Fit ohms = ends + ohms_per_metre * length for each kind
proc resistors::fit {rows} {
    variable tolerance
    set kinds [dict create]
    foreach row $rows {
        dict with row {}
        if {[dict exists $kinds $kind]} {
            set known [dict get $kinds $kind]
            if {[dict get $known model] ne $model || [dict get $known width] != $width} {
                error "resistors: kind $kind mixes models or widths ($model $width against [dict get $known model] [dict get $known width])"
            }
        } else {
            dict set kinds $kind [dict create model $model width $width points {}]
        }
        dict with kinds $kind {
            lappend points [list $length $ohms]
        }
    }

    # Solve the least-squares line of each kind
    set fits [dict create]
    dict for {kind values} $kinds {
        set points [lsort -real -index 0 [dict get $values points]]
        set lengths [lsort -unique -real [lmap point $points {lindex $point 0}]]
        if {[llength $lengths] < 2} {
            error "resistors: kind $kind has [llength $lengths] distinct length, the fit needs 2 or more"
        }
        set count [llength $points]
        set sum_x 0.0
        set sum_y 0.0
        foreach point $points {
            lassign $point x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
        set mean_x [expr {$sum_x / $count}]
        set mean_y [expr {$sum_y / $count}]
        set sxx 0.0
        set sxy 0.0
        foreach point $points {
            lassign $point x y
            set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
            set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        }
        set slope [expr {$sxy / $sxx}]
        set ends [expr {$mean_y - $slope * $mean_x}]
        if {$slope <= 0} {
            error "resistors: kind $kind falls with length ($slope ohm/m)"
        }

        # Check every row against the line
        set worst 0.0
        foreach point $points {
            lassign $point x y
            set departure [expr {abs($ends + $slope * $x - $y) / $y}]
            if {$departure > $tolerance} {
                error "resistors: kind $kind at length $x reads $y ohm, [format %.2f [expr {100.0 * $departure}]]% off the fitted line (limit [expr {100.0 * $tolerance}]%)"
            }
            set worst [expr {max($worst, $departure)}]
        }
        dict set fits $kind [dict create model [dict get $values model] width [dict get $values width] \
            ohms_per_metre $slope ends $ends lengths $lengths departure $worst]
    }
    return $fits
}

# Write the generated file
proc resistors::write {kit fits file} {
    variable kinds
    variable widths
    variable least_lengths
    if {![dict exists $widths $kit]} {
        error "resistors: kit $kit is not a kit of this project (sky130, ihp)"
    }
    foreach kind [dict get $kinds $kit] {
        if {![dict exists $fits $kind]} {
            error "resistors: the table holds no kind $kind"
        }
    }
    set least [dict get $least_lengths $kit]

    set lines {}
    lappend lines "# Resistor kinds of $kit"
    lappend lines "# Generated by sizing/resistors.tcl from the table of sizing/resistors_$kit.sp at tt, 27 C. Do not edit."
    lappend lines "# A resistor of R ohms is drawn at length (R - end_ohms) / ohms_per_metre, in m."
    foreach rule [dict get $widths $kit] {
        lappend lines "# $rule"
    }
    lappend lines ""
    lappend lines "# Kinds: model, width in m, ohms per metre of length, ohms of both ends, lengths of the fit in m"
    foreach kind [dict get $kinds $kit] {
        set fit [dict get $fits $kind]
        dict with fit {}
        set words [list model $model width [format %.6g $width] \
            ohms_per_metre [format %.6g $ohms_per_metre] end_ohms [format %.3f $ends]]
        if {$least ne ""} {
            lappend words length_min [format %.6g $least]
        }
        lappend words lengths [lmap length $lengths {format %.6g $length}]
        lappend lines "dict set resistors $kind {$words}"
    }

    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sizing/resistors.tcl KIT TABLE OUTPUT"
        exit 2
    }
    lassign $argv kit table output
    if {![dict exists $resistors::widths $kit]} {
        puts stderr "resistors: kit $kit is not a kit of this project (sky130, ihp)"
        exit 1
    }
    if {[catch {
        set rows [resistors::read_table $table]
        puts "resistors: $kit, [llength $rows] rows from $table"
        set fits [resistors::fit $rows]
        resistors::write $kit $fits $output
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {kind fit} $fits {
        puts [format "resistors: %-16s %10.4g ohm/um, ends %8.2f ohm, worst departure %.3f%%" $kind \
            [expr {[dict get $fit ohms_per_metre] * 1e-6}] [dict get $fit ends] [expr {100.0 * [dict get $fit departure]}]]
    }
    puts "resistors: wrote $output"
}
