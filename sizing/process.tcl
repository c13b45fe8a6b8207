# ACM constants from the gm/ID sweep

set here [file dirname [file normalize [info script]]]
source [file join $here method.tcl]

# Read the arguments
if {[llength $argv] ni {3 5}} {
    puts stderr "usage: tclsh sizing/process.tcl KIT SWEEP_TABLE OUTPUT ?CORNER TEMPERATURE_C?"
    exit 2
}
lassign $argv kit table_file output_file corner celsius
if {$corner eq ""} {
    set corner tt
    set celsius 27
}
if {![string is double -strict $celsius]} {
    puts stderr "process: temperature $celsius is not a number of degrees C"
    exit 2
}

# Set the fit's range
# The design rows lie between 5 /V and 20 /V of gm/ID, the span of the maps.
set design_low 5.0
set design_high 20.0
set reference_fingers 24
set boltzmann 1.380649e-23
set charge 1.602176634e-19
set temperature [expr {$celsius + 273.15}]

# Read the sweep
set columns {fingers vgs vds id gm gds gmb cgg cgs cgd cgb cgs_ov cgd_ov cjd cjs width length ad vsb}
if {[catch {method::read_table $table_file $columns -as dicts} rows]} {
    puts stderr "process: $rows"
    exit 1
}
puts "process: $kit, [llength $rows] rows from $table_file"

# Median of a list
proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Pick the design rows and the reference size
# Rows without current carry no gm/ID and are left out of every fit.
set design {}
set reference {}
foreach row $rows {
    dict with row {}
    if {$id <= 0 || $gm <= 0} {
        continue
    }
    set gm_id [expr {$gm / $id}]
    dict set row gm_id $gm_id
    if {$gm_id >= $design_low && $gm_id <= $design_high} {
        lappend design $row
    }
    if {$fingers == $reference_fingers} {
        lappend reference $row
    }
}
if {[llength $design] < 3 || [llength $reference] < 3} {
    puts stderr "process: $table_file has too few rows in the design range or of $reference_fingers fingers"
    exit 1
}

# Fit the weak-inversion plateau
# The ACM gives gm/ID = (gm/ID)max 2 / (1 + sqrt(1 + i / Isq)) with i the
# current per square. The plateau is scanned over Isq on a log grid, with
# the best (gm/ID)max in closed form at each step, on relative errors.
proc plateau_fit {points} {
    set best {}
    for {set step 0} {$step <= 600} {incr step} {
        set square_current [expr {1e-10 * pow(10.0, $step / 100.0)}]
        set numerator 0.0
        set denominator 0.0
        foreach point $points {
            lassign $point current ratio
            set shape [expr {2.0 / (1.0 + sqrt(1.0 + $current / $square_current)) / $ratio}]
            set numerator [expr {$numerator + $shape}]
            set denominator [expr {$denominator + $shape * $shape}]
        }
        set plateau [expr {$numerator / $denominator}]
        set error 0.0
        foreach point $points {
            lassign $point current ratio
            set model [expr {$plateau * 2.0 / (1.0 + sqrt(1.0 + $current / $square_current))}]
            set error [expr {$error + pow(($ratio - $model) / $ratio, 2)}]
        }
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $plateau $square_current $error]
        }
    }
    return $best
}
set points {}
foreach row $reference {
    dict with row {}
    if {$gm_id >= $design_low} {
        lappend points [list [expr {$id * $length / $width}] $gm_id]
    }
}
lassign [plateau_fit $points] gm_id_max square_current
puts [format "process: (gm/ID)max %.3f /V, specific current %.4g A a square" $gm_id_max $square_current]

# Fit the overlap capacitance
# The intrinsic gate-drain capacitance is near zero in saturation, so the
# whole gate-drain capacitance of the design rows is overlap.
set ratios {}
foreach row $design {
    dict with row {}
    lappend ratios [expr {($cgd + $cgd_ov) / $width}]
}
set cov [median $ratios]

# Fit the gate capacitance density
# Table 1 of the method: Cgs = 2/3 Cox W L (1 - A/2 - A^2/2) + W Cov, least
# squares through the origin on the design rows.
set numerator 0.0
set denominator 0.0
foreach row $design {
    dict with row {}
    set shape [expr {$gm_id / $gm_id_max}]
    set x [expr {2.0 / 3.0 * $width * $length * (1.0 - $shape / 2.0 - $shape * $shape / 2.0)}]
    set y [expr {$cgs + $cgs_ov - $cov * $width}]
    set numerator [expr {$numerator + $x * $y}]
    set denominator [expr {$denominator + $x * $x}]
}
set cox [expr {$numerator / $denominator}]

# Report how far the fitted form strays from the simulated Cgs
set lowest 1e9
set highest -1e9
foreach row $design {
    dict with row {}
    set shape [expr {$gm_id / $gm_id_max}]
    set model [expr {2.0 / 3.0 * $cox * $width * $length * (1.0 - $shape / 2.0 - $shape * $shape / 2.0) + $cov * $width}]
    set error [expr {$model / ($cgs + $cgs_ov) - 1.0}]
    set lowest [expr {min($lowest, $error)}]
    set highest [expr {max($highest, $error)}]
}
puts [format "process: fitted Cgs against the sweep, %+.0f%% to %+.0f%% over the design rows" \
    [expr {100 * $lowest}] [expr {100 * $highest}]]

# Fit the diffusion length and the junction density
# Both are slopes through the origin over every size: drain area against
# total width, and drain junction capacitance against drain area.
set area_width 0.0
set width_width 0.0
set cap_area 0.0
set area_area 0.0
foreach row $design {
    dict with row {}
    set area_width [expr {$area_width + $ad * $width}]
    set width_width [expr {$width_width + $width * $width}]
    set cap_area [expr {$cap_area + $cjd * $ad}]
    set area_area [expr {$area_area + $ad * $ad}]
}
set ldiff [expr {$area_width / $width_width}]
set cj [expr {$cap_area / $area_area}]

# Fit the slope factor and the Early voltage
# n comes from the body transconductance, gmb = (n - 1) gm, and VA from
# gds = ID / VA, each the median over the design rows.
set slopes {}
set early {}
foreach row $design {
    dict with row {}
    lappend slopes [expr {1.0 + $gmb / $gm}]
    lappend early [expr {$id / $gds}]
}
set n [median $slopes]
set va [median $early]

# Keep the reference device's curve for the method's lookups
# Each row also keeps its own Early voltage, since VA moves threefold over
# the design range and a single median misses gds by up to a sixth.
set table {}
set first [lindex $reference 0]
foreach row $reference {
    dict with row {}
    lappend table [list $vgs [format %.6g $gm_id] [format %.6g [expr {$id * $length / $width}]] \
        [format %.6g [expr {$id / $gds}]]]
}
dict with first {}
set finger_width [expr {$width / $fingers}]

# Write the process file
set channel [open $output_file w]
puts $channel [format "# ACM constants of %s at %s, %s C, VDS %.4g V, VSB %.4g V" $kit $corner $celsius $vds $vsb]
puts $channel "# Generated by sizing/process.tcl from the table of sizing/sweep_$kit.sp. Do not edit."
puts $channel ""
puts $channel "dict set process kit $kit"
puts $channel [format "dict set process finger_width %.4g" $finger_width]
puts $channel [format "dict set process length %.4g" $length]
puts $channel [format "dict set process vds %.4g" $vds]
puts $channel [format "dict set process vsb %.4g" $vsb]
puts $channel [format "dict set process temp %.2f" $temperature]
puts $channel [format "dict set process cox %.4g" $cox]
puts $channel [format "dict set process cov %.4g" $cov]
puts $channel [format "dict set process cj %.4g" $cj]
puts $channel [format "dict set process ldiff %.4g" $ldiff]
puts $channel [format "dict set process n %.4g" $n]
puts $channel [format "dict set process gm_id_max %.4g" $gm_id_max]
puts $channel [format "dict set process square_current %.4g" $square_current]
puts $channel [format "dict set process va %.4g" $va]
puts $channel ""
puts $channel "# Reference device: vgs (V), gm/ID (1/V), ID / (W/L) (A), VA (V)"
puts $channel "dict set process table {"
foreach row $table {
    puts $channel "    {$row}"
}
puts $channel "}"
close $channel

# Report
foreach {name unit} {cox F/m2 cov F/m cj F/m2 ldiff m n {} gm_id_max 1/V va V} {
    puts [format "process: %-10s %.4g %s" $name [set $name] $unit]
}
puts "process: wrote $output_file"
