# Fitted constants against the kit

namespace eval compare {

    # Tolerances, as fractions of the kit figure
    # cox: the fit uses the method's saturation form over 5 to 20 /V, the
    #   kit figure is the gate capacitance in strong inversion at VDS = 0.
    #   At 0.15 um the saturation form under-reads Cgs at high gm/ID, which
    #   lifts the fitted Cox by up to about a sixth.
    # cov: the overlap capacitance moves a few percent with bias.
    # cj: the same junction at another gate bias, only the end fingers differ.
    # ldiff: the same geometry, read back from the simulated device.
    # n, va: the fits are medians over 5 to 20 /V, the kit figures sit at
    #   10 /V; VA rises about threefold across that range.
    # gm_id_max: the ACM plateau against the lowest-bias point.
    variable tolerances {
        cox 0.20 cov 0.05 cj 0.03 ldiff 0.01 n 0.05 gm_id_max 0.03 va 0.15
    }

    # Diffusion length of each kit's schematic device
    # SKY130: the kit's nfet_01v8 symbol gives a finger ad = 0.29 um x W.
    # SG13G2: inner fingers share z2 = 0.38 um of the kit's sg13_lv_nmos
    # subcircuit, half to each side.
    variable diffusion {sky130 0.29e-6 ihp 0.19e-6}
}

# Read the kit figures file
proc compare::read_figures {file} {
    if {![file readable $file]} {
        error "kit figures $file is missing"
    }
    set channel [open $file]
    set figures [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "kit figures $file line $number is not a name and a number: $line"
        }
        dict set figures [lindex $line 0] [lindex $line 1]
    }
    close $channel
    return $figures
}

# Compare every constant, one row each
# A row is {name fit kit deviation tolerance verdict}; the verdict is MISS
# past the tolerance on either side.
proc compare::rows {kit process figures} {
    variable tolerances
    variable diffusion
    if {![dict exists $diffusion $kit]} {
        error "kit $kit is not a kit of this project (sky130, ihp)"
    }
    dict set figures ldiff [dict get $diffusion $kit]
    set rows {}
    dict for {name tolerance} $tolerances {
        foreach {source table} [list process $process "kit figures" $figures] {
            if {![dict exists $table $name]} {
                error "$source of $kit lack $name"
            }
            if {![string is double -strict [dict get $table $name]]} {
                error "$source of $kit give $name as [dict get $table $name]"
            }
        }
        set fit [dict get $process $name]
        set reference [dict get $figures $name]
        if {$reference == 0} {
            error "kit figure $name of $kit is zero"
        }
        set deviation [expr {($fit - $reference) / double($reference)}]
        set verdict [expr {abs($deviation) > $tolerance ? "MISS" : "ok"}]
        lappend rows [list $name $fit $reference $deviation $tolerance $verdict]
    }
    return $rows
}

# Run from the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh sizing/compare.tcl KIT PROCESS_FILE KIT_FIGURES"
        exit 2
    }
    lassign $::argv kit process_file figures_file
    source [file join [file dirname [file normalize [info script]]] method.tcl]
    if {[catch {
        set process [method::load_process $process_file]
        set rows [compare::rows $kit $process [compare::read_figures $figures_file]]
    } message]} {
        puts "compare: $message"
        exit 2
    }
    set misses 0
    puts [format "compare: %-10s %12s %12s %9s %9s" constant fit kit deviation tolerance]
    foreach row $rows {
        lassign $row name fit reference deviation tolerance verdict
        puts [format "compare: %-10s %12.4g %12.4g %8.2f%% %8.0f%% %s" \
            $name $fit $reference [expr {100 * $deviation}] [expr {100 * $tolerance}] $verdict]
        if {$verdict eq "MISS"} {
            incr misses
        }
    }
    if {$misses} {
        puts "compare: $kit FAIL, $misses constants past their tolerance"
        exit 1
    }
    puts "compare: $kit PASS"
}
