# S-parameter and gm/ID sizing method

namespace eval method {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable reference_temperature 290.0
    variable pivot_tolerance 1e-12
    variable pi [expr {acos(-1.0)}]
    variable process_numbers {cox cov cj ldiff n gm_id_max va temp}
    variable device_keys {gm gmb gds cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs}
}

# Numbers

# Test for a finite number
proc method::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) <= 1.7976931348623157e308}]
}

# Refuse anything but a positive number
proc method::check_positive {command name value} {
    if {![is_number $value] || $value <= 0} {
        error "$command: $name $value is not a positive number"
    }
}

# Read options whose values are numbers of at least 0
proc method::options {command defaults words} {
    if {[llength $words] % 2} {
        error "$command: options come in pairs: $words"
    }
    set result $defaults
    foreach {name value} $words {
        if {![dict exists $defaults $name]} {
            error "$command: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        if {![is_number $value] || $value < 0} {
            error "$command: $name $value is not a number of at least 0"
        }
        dict set result $name $value
    }
    return $result
}

# Complex numbers

# Split a complex number into its parts
# A plain real number is taken as a complex number with no imaginary part.
proc method::parts {z} {
    if {[catch {llength $z} count] || $count < 1 || $count > 2} {
        error "method: \"$z\" is not a complex number {re im}"
    }
    lassign $z re im
    if {$count == 1} {
        set im 0.0
    }
    if {![is_number $re] || ![is_number $im]} {
        error "method: \"$z\" is not a complex number {re im}"
    }
    return [list [expr {double($re)}] [expr {double($im)}]]
}

# Make a complex number
proc method::complex {re {im 0.0}} {
    return [parts [list $re $im]]
}

# Add complex numbers
proc method::add {a b args} {
    lassign [parts $a] re im
    foreach term [list $b {*}$args] {
        lassign [parts $term] term_re term_im
        set re [expr {$re + $term_re}]
        set im [expr {$im + $term_im}]
    }
    return [list $re $im]
}

# Subtract complex numbers
proc method::sub {a b} {
    lassign [parts $a] a_re a_im
    lassign [parts $b] b_re b_im
    return [list [expr {$a_re - $b_re}] [expr {$a_im - $b_im}]]
}

# Multiply complex numbers
proc method::mul {a b args} {
    lassign [parts $a] re im
    foreach factor [list $b {*}$args] {
        lassign [parts $factor] factor_re factor_im
        set product_re [expr {$re * $factor_re - $im * $factor_im}]
        set im [expr {$re * $factor_im + $im * $factor_re}]
        set re $product_re
    }
    return [list $re $im]
}

# Divide complex numbers
# Scale by the larger part of the divisor first (Smith's method), so that
# admittances of 1e-200 and below do not underflow when squared.
proc method::div {a b} {
    lassign [parts $a] a_re a_im
    lassign [parts $b] b_re b_im
    if {$b_re == 0 && $b_im == 0} {
        error "method::div: division of $a by zero"
    }
    if {abs($b_re) >= abs($b_im)} {
        set ratio [expr {$b_im / $b_re}]
        set scale [expr {$b_re + $b_im * $ratio}]
        return [list [expr {($a_re + $a_im * $ratio) / $scale}] \
            [expr {($a_im - $a_re * $ratio) / $scale}]]
    }
    set ratio [expr {$b_re / $b_im}]
    set scale [expr {$b_re * $ratio + $b_im}]
    return [list [expr {($a_re * $ratio + $a_im) / $scale}] \
        [expr {($a_im * $ratio - $a_re) / $scale}]]
}

# Negate a complex number
proc method::neg {z} {
    lassign [parts $z] re im
    return [list [expr {-$re}] [expr {-$im}]]
}

# Conjugate a complex number
proc method::conj {z} {
    lassign [parts $z] re im
    return [list $re [expr {-$im}]]
}

# Take the magnitude
proc method::abs {z} {
    lassign [parts $z] re im
    return [expr {hypot($re, $im)}]
}

# Take the phase in degrees
proc method::phase_deg {z} {
    variable pi
    lassign [parts $z] re im
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# Take the magnitude in dB
proc method::db20 {z} {
    set magnitude [abs $z]
    if {$magnitude == 0} {
        error "method::db20: $z has no magnitude in dB"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Scale by a real number
proc method::scale {z k} {
    lassign [parts $z] re im
    if {![is_number $k]} {
        error "method::scale: $k is not a number"
    }
    return [list [expr {$re * $k}] [expr {$im * $k}]]
}

# Two-by-two matrices

# Check a flat 2x2 matrix
proc method::check_matrix {command m} {
    if {[catch {llength $m} count] || $count != 4} {
        error "$command: \"$m\" is not a 2x2 matrix {m11 m12 m21 m22}"
    }
    return [lmap entry $m {parts $entry}]
}

# Take the determinant
proc method::matrix_det {m} {
    lassign [check_matrix method::matrix_det $m] m11 m12 m21 m22
    return [sub [mul $m11 $m22] [mul $m12 $m21]]
}

# Invert a matrix
# The matrix counts as singular when its determinant is under the pivot
# tolerance times the square of its largest entry.
proc method::matrix_inverse {m} {
    variable pivot_tolerance
    lassign [check_matrix method::matrix_inverse $m] m11 m12 m21 m22
    set det [matrix_det $m]
    set largest [tcl::mathfunc::max {*}[lmap entry $m {abs $entry}]]
    if {[abs $det] <= $pivot_tolerance * $largest * $largest} {
        error "method::matrix_inverse: matrix {$m} is singular"
    }
    return [list [div $m22 $det] [div [neg $m12] $det] \
        [div [neg $m21] $det] [div $m11 $det]]
}

# Multiply A by B
proc method::matrix_multiply {a b} {
    lassign [check_matrix method::matrix_multiply $a] a11 a12 a21 a22
    lassign [check_matrix method::matrix_multiply $b] b11 b12 b21 b22
    return [list [add [mul $a11 $b11] [mul $a12 $b21]] \
        [add [mul $a11 $b12] [mul $a12 $b22]] \
        [add [mul $a21 $b11] [mul $a22 $b21]] \
        [add [mul $a21 $b12] [mul $a22 $b22]]]
}

# Linear systems

# Solve A x = b by Gaussian elimination with partial pivoting
# A pivot under the pivot tolerance times the largest entry of A counts as
# zero, so a matrix singular up to rounding fails rather than returning
# huge values.
proc method::solve {a b} {
    variable pivot_tolerance
    set size [llength $b]
    if {$size < 1 || [llength $a] != $size} {
        error "method::solve: [llength $a] rows against [llength $b] right-hand values"
    }

    # Append the right-hand side
    set rows {}
    set largest 0.0
    foreach row $a value $b {
        if {[llength $row] != $size} {
            error "method::solve: row {$row} has [llength $row] entries, not $size"
        }
        set row [lmap entry $row {parts $entry}]
        foreach entry $row {
            set largest [expr {max($largest, [abs $entry])}]
        }
        lappend rows [list {*}$row [parts $value]]
    }
    set limit [expr {$pivot_tolerance * $largest}]

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best [abs [lindex $rows $column $column]]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set magnitude [abs [lindex $rows $row $column]]
            if {$magnitude > $best} {
                set pivot $row
                set best $magnitude
            }
        }
        if {$best <= $limit || $best == 0} {
            error "method::solve: the matrix is singular (pivot [format %.3g $best] in column [expr {$column + 1}])"
        }
        if {$pivot != $column} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $column]
            lset rows $column $swap
        }
        set top [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $rows $row]
            set factor [div [lindex $current $column] [lindex $top $column]]
            for {set index $column} {$index <= $size} {incr index} {
                lset current $index [sub [lindex $current $index] \
                    [mul $factor [lindex $top $index]]]
            }
            lset rows $row $current
        }
    }

    # Substitute back
    set x [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $rows $row]
        set sum [lindex $current $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [sub $sum [mul [lindex $current $index] [lindex $x $index]]]
        }
        lset x $row [div $sum [lindex $current $row]]
    }
    return $x
}

# Process

# Give kT/q at a temperature in K
proc method::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * $temperature / $charge}]
}

# Check a process dict and its gm/ID table
# The capacitances of the paper's Table 1 turn negative when (gm/ID)max
# times kT/q reaches 1 (n at or under 1), so such a process is refused.
proc method::check_process {process {file ""}} {
    variable process_numbers
    set where [expr {$file eq "" ? "method: process" : "method::load_process: $file"}]
    if {[catch {dict size $process}]} {
        error "$where: the process is not a dict"
    }

    # Check the kit and constants
    if {![dict exists $process kit] || [llength [dict get $process kit]] != 1} {
        error "$where: key kit is missing or not one word"
    }
    foreach key $process_numbers {
        if {![dict exists $process $key]} {
            error "$where: key $key is missing"
        }
        set value [dict get $process $key]
        if {![is_number $value]} {
            error "$where: key $key is \"$value\", not a number"
        }
        if {$value <= 0} {
            error "$where: key $key is $value, not a positive number"
        }
    }
    set product [expr {[dict get $process gm_id_max] \
        * [thermal_voltage [dict get $process temp]]}]
    if {$product >= 1} {
        error "$where: gm_id_max times kT/q is [format %.6g $product], not under 1"
    }

    # Check the table rows
    # A row is {vgs gm_id id_square} or {vgs gm_id id_square va}, the same
    # form on every row.
    if {![dict exists $process table]} {
        error "$where: key table is missing"
    }
    set table [dict get $process table]
    if {[catch {llength $table} count] || $count < 2} {
        error "$where: key table needs at least two rows {vgs gm_id id_square ?va?}"
    }
    set number 0
    set previous ""
    set width [llength [lindex $table 0]]
    foreach row $table {
        incr number
        if {[catch {llength $row} fields] || $fields ni {3 4} || $fields != $width} {
            error "$where: key table row $number {$row} is not {vgs gm_id id_square ?va?} like the first row"
        }
        lassign $row vgs gm_id id_square early
        foreach value $row {
            if {![is_number $value]} {
                error "$where: key table row $number has \"$value\", not a number"
            }
        }
        if {$gm_id <= 0 || $id_square <= 0 || ($fields == 4 && $early <= 0)} {
            error "$where: key table row $number {$row} needs positive gm_id, id_square and va"
        }
        if {$previous ne "" && $vgs <= $previous} {
            error "$where: key table row $number has vgs $vgs, not above the row before ($previous)"
        }
        set previous $vgs
    }
    return $process
}

# Load a process file in a child interpreter
proc method::load_process {file} {
    if {![file isfile $file]} {
        error "method::load_process: $file: no such file"
    }
    set child [interp create]
    try {
        $child eval {set process [dict create]}
        if {[catch {$child eval [list source [file normalize $file]]} message]} {
            error "method::load_process: $file: $message"
        }
        if {![$child eval {info exists process}]} {
            error "method::load_process: $file: the variable process is gone"
        }
        set process [$child eval {set process}]
    } finally {
        interp delete $child
    }
    return [check_process $process $file]
}

# Devices

# Interpolate vgs and id_square at a gm/ID
# The value must lie in exactly one segment of the table (or on the row
# between two segments that fall or rise alike); a value met twice, or on a
# flat segment, lies where the table is not monotonic.
proc method::lookup {table gm_id} {
    set values [lmap row $table {lindex $row 1}]
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    if {$gm_id < $least || $gm_id > $greatest} {
        error "method::device: gm/ID $gm_id 1/V is outside the table's range $least to $greatest 1/V"
    }

    # Find the segments holding it
    set found {}
    for {set index 0} {$index < [llength $table] - 1} {incr index} {
        set low [lindex $values $index]
        set high [lindex $values $index+1]
        if {$gm_id >= min($low, $high) && $gm_id <= max($low, $high)} {
            lappend found $index
        }
    }
    if {[llength $found] == 2} {
        lassign $found first second
        set before [expr {[lindex $values $first+1] - [lindex $values $first]}]
        set after [expr {[lindex $values $second+1] - [lindex $values $second]}]
        if {$second == $first + 1 && $gm_id == [lindex $values $second] \
                && $before * $after > 0} {
            set found [list $first]
        }
    }
    set segment [lindex $found 0]
    set low [lindex $values $segment]
    set high [lindex $values $segment+1]
    if {[llength $found] != 1 || $low == $high} {
        set rows [lmap index $found {expr {$index + 1}}]
        error "method::device: the table is not monotonic in gm/ID at $gm_id 1/V (segments from rows [join $rows {, }])"
    }

    # Interpolate within the segment
    # The Early voltage comes back empty where the table has no VA column.
    set fraction [expr {double($gm_id - $low) / ($high - $low)}]
    lassign [lindex $table $segment] vgs_low - square_low early_low
    lassign [lindex $table $segment+1] vgs_high - square_high early_high
    set early ""
    if {$early_low ne ""} {
        set early [expr {$early_low + $fraction * ($early_high - $early_low)}]
    }
    return [list [expr {$vgs_low + $fraction * ($vgs_high - $vgs_low)}] \
        [expr {$square_low + $fraction * ($square_high - $square_low)}] $early]
}

# Size a device from gm/ID, finger width, length and finger count
proc method::device {process gm_id w l nf} {
    check_process $process
    check_positive method::device gm_id $gm_id
    check_positive method::device W $w
    check_positive method::device L $l
    if {![string is integer -strict $nf] || $nf < 1} {
        error "method::device: finger count $nf is not a whole number of at least 1"
    }
    lassign [lmap key {cox cov cj ldiff n gm_id_max va temp} {
        expr {double([dict get $process $key])}
    }] cox cov cj ldiff n gm_id_max va temp
    set table [dict get $process table]
    set gm_id [expr {double($gm_id)}]
    set w [expr {double($w)}]
    set l [expr {double($l)}]

    # Set current and conductances
    set wtot [expr {$nf * $w}]
    lassign [lookup $table $gm_id] vgs id_square early
    if {$early ne ""} {
        set va $early
    }
    set id [expr {$id_square * $wtot / $l}]
    set gm [expr {$gm_id * $id}]
    set gmb [expr {($n - 1.0) * $gm}]
    set gds [expr {$id / $va}]

    # Set the inversion level
    # Clamping qs at 0 also holds A at 1 above (gm/ID)max, where Table 1
    # would give a negative gate-source capacitance.
    set qs [expr {max(0.0, 2.0 * ($gm_id_max / $gm_id - 1.0))}]
    set a [expr {1.0 / (1.0 + $qs / 2.0)}]

    # Form the Table 1 capacitances
    set phi_t [thermal_voltage $temp]
    set area [expr {$cox * $wtot * $l}]
    set cgsi [expr {2.0 / 3.0 * $area * (1.0 - $a / 2.0 - $a * $a / 2.0)}]
    set cgbi [expr {(1.0 - $gm_id_max * $phi_t) * $area / 3.0 * (1.0 + $a + $a * $a)}]
    set cbsi [expr {(1.0 / ($gm_id_max * $phi_t) - 1.0) * $cgsi}]

    # Form the Table 2 capacitances
    set overlap [expr {$wtot * $cov}]
    set junction [expr {$wtot * $ldiff * $cj}]

    return [dict create gm_id $gm_id w $w l $l nf $nf wtot $wtot \
        vgs $vgs id $id gm $gm gmb $gmb gds $gds qs $qs \
        cgsi $cgsi cgbi $cgbi cbsi $cbsi \
        cgd_ov $overlap cgs_ov $overlap cjd $junction cjs $junction \
        n $n temp $temp]
}

# Find the gm/ID at which a device carries a current
# The current per square rises with VGS through the table, so it is
# interpolated in that column; a current outside the table is refused.
proc method::gm_id_at {process id w l nf} {
    check_process $process
    check_positive method::gm_id_at current $id
    check_positive method::gm_id_at W $w
    check_positive method::gm_id_at L $l
    if {![string is integer -strict $nf] || $nf < 1} {
        error "method::gm_id_at: finger count $nf is not a whole number of at least 1"
    }
    set square [expr {double($id) * $l / ($nf * $w)}]
    set table [dict get $process table]
    set previous ""
    foreach row $table {
        lassign $row vgs gm_id id_square
        if {$previous ne ""} {
            lassign $previous - gm_id_low square_low
            if {$id_square <= $square_low} {
                error "method::gm_id_at: the table's current per square does not rise at vgs $vgs V"
            }
            if {$square >= $square_low && $square <= $id_square} {
                set fraction [expr {($square - $square_low) / ($id_square - $square_low)}]
                return [expr {$gm_id_low + $fraction * ($gm_id - $gm_id_low)}]
            }
        }
        set previous $row
    }
    set least [lindex $table 0 2]
    set greatest [lindex $table end 2]
    error "method::gm_id_at: [format %.4g $square] A a square is outside the table's range [format %.4g $least] to [format %.4g $greatest] A"
}

# Find the current per square at a gate-source voltage
proc method::square_current_at {process vgs} {
    check_process $process
    if {![is_number $vgs]} {
        error "method::square_current_at: vgs \"$vgs\" is not a number"
    }
    set table [dict get $process table]
    set least [lindex $table 0 0]
    set greatest [lindex $table end 0]
    if {$vgs < $least || $vgs > $greatest} {
        error "method::square_current_at: vgs $vgs V is outside the table's range $least to $greatest V"
    }
    for {set index 0} {$index < [llength $table] - 1} {incr index} {
        lassign [lindex $table $index] vgs_low - square_low
        lassign [lindex $table $index+1] vgs_high - square_high
        if {$vgs <= $vgs_high} {
            set fraction [expr {double($vgs - $vgs_low) / ($vgs_high - $vgs_low)}]
            return [expr {$square_low + $fraction * ($square_high - $square_low)}]
        }
    }
}

# Fetch numeric device values
proc method::device_values {command device keys} {
    if {[catch {dict size $device}]} {
        error "$command: the device is not a dict"
    }
    set values {}
    foreach key $keys {
        if {![dict exists $device $key]} {
            error "$command: the device has no key $key"
        }
        set value [dict get $device $key]
        if {![is_number $value]} {
            error "$command: device key $key is \"$value\", not a number"
        }
        lappend values $value
    }
    return $values
}

# Give s = j 2 pi f
proc method::laplace {command f} {
    variable pi
    check_positive $command "frequency" $f
    return [list 0.0 [expr {2.0 * $pi * $f}]]
}

# Stage Y matrices

# Add a series gate resistance at port 1
proc method::series_gate {y rg} {
    if {$rg == 0} {
        return $y
    }
    lassign $y y11 y12 y21 y22
    set denominator [add 1.0 [scale $y11 $rg]]
    return [list [div $y11 $denominator] [div $y12 $denominator] \
        [div $y21 $denominator] \
        [sub $y22 [div [scale [mul $y12 $y21] $rg] $denominator]]]
}

# Form the common-source Y, port 1 gate and port 2 drain
# The entries come from the small-signal circuit of the paper's Figure 4,
# not from its printed CS equations: Cgd_ov enters Y12 and Y21 with a minus
# sign, Y22 holds Cjd rather than Cgbi, and Y_SB holds the source-side
# capacitances Cbsi and Cjs.
# Without -l1 (or with 0) the source is grounded, as in a CS stage with no
# degeneration; Y_SB is then infinite and the entries take their limit.
proc method::cs_y {device f args} {
    set options [options method::cs_y {-c1 0 -l1 0 -rg 0} $args]
    variable device_keys
    lassign [device_values method::cs_y $device $device_keys] \
        gm gmb gds cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs
    set s [laplace method::cs_y $f]

    # Sum gate and source admittances
    set cgs [expr {[dict get $options -c1] + $cgsi + $cgs_ov}]
    set l1 [dict get $options -l1]
    set ysb [scale $s [expr {$cbsi + $cjs}]]
    if {$l1 > 0} {
        set ysb [add $ysb [div 1.0 [scale $s $l1]]]
    }
    set scgs [scale $s $cgs]
    if {$l1 == 0} {
        set y [list [scale $s [expr {$cgs + $cgbi + $cgd_ov}]] \
            [neg [scale $s $cgd_ov]] \
            [sub $gm [scale $s $cgd_ov]] \
            [add $gds [scale $s [expr {$cgd_ov + $cjd}]]]]
        return [series_gate $y [dict get $options -rg]]
    }
    set denominator [add $scgs $ysb [expr {$gm + $gmb + $gds}]]

    # Form the entries
    set y11 [add [div [mul $scgs [add $ysb [expr {$gmb + $gds}]]] $denominator] \
        [scale $s [expr {$cgbi + $cgd_ov}]]]
    set y12 [sub [neg [div [scale $scgs $gds] $denominator]] [scale $s $cgd_ov]]
    set y21 [sub [div [sub [scale $ysb $gm] [scale $scgs [expr {$gmb + $gds}]]] $denominator] \
        [scale $s $cgd_ov]]
    set y22 [add [div [scale [add $scgs $ysb] $gds] $denominator] \
        [scale $s [expr {$cgd_ov + $cjd}]]]
    return [series_gate [list $y11 $y12 $y21 $y22] [dict get $options -rg]]
}

# Form the common-gate Y, port 1 source and port 2 drain
proc method::cg_y {device f args} {
    set options [options method::cg_y {-rg 0} $args]
    variable device_keys
    lassign [device_values method::cg_y $device $device_keys] \
        gm gmb gds cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs
    set s [laplace method::cg_y $f]
    set rg [dict get $options -rg]
    set cgs [expr {$cgsi + $cgs_ov}]
    set channel [expr {$gm + $gmb + $gds}]

    # Form rows with the gate grounded
    set yss [add $channel [scale $s [expr {$cgs + $cbsi + $cjs}]]]
    set ysd [complex [expr {-$gds}]]
    set yds [complex [expr {-$channel}]]
    set ydd [add $gds [scale $s [expr {$cgd_ov + $cjd}]]]
    if {$rg == 0} {
        return [list $yss $ysd $yds $ydd]
    }

    # Eliminate the gate node
    set ysg [neg [add [scale $s $cgs] $gm]]
    set ydg [sub $gm [scale $s $cgd_ov]]
    set ygs [neg [scale $s $cgs]]
    set ygd [neg [scale $s $cgd_ov]]
    set ygg [add [expr {1.0 / $rg}] [scale $s [expr {$cgs + $cgd_ov + $cgbi}]]]
    return [list [sub $yss [div [mul $ysg $ygs] $ygg]] \
        [sub $ysd [div [mul $ysg $ygd] $ygg]] \
        [sub $yds [div [mul $ydg $ygs] $ygg]] \
        [sub $ydd [div [mul $ydg $ygd] $ygg]]]
}

# Nodal circuits

# Check one element of a nodal circuit
# Kinds: y A B ADMITTANCE, r A B OHMS, c A B FARADS, l A B HENRIES, and
# vccs CP CN OP ON GAIN (the current GAIN (v(CP) - v(CN)) leaves OP through
# the source and enters ON). Node 0 is ground.
proc method::check_element {command element} {
    if {[catch {llength $element} count]} {
        error "$command: element \"$element\" is not a list"
    }
    set kind [lindex $element 0]
    switch -- $kind {
        y - r - c - l {set wanted 4}
        vccs {set wanted 6}
        default {
            error "$command: element {$element} has an unknown kind \"$kind\" (known: y, r, c, l, vccs)"
        }
    }
    if {$count != $wanted} {
        error "$command: element {$element} needs $wanted fields"
    }
    set value [lindex $element end]
    if {$kind eq "y" || $kind eq "vccs"} {
        if {[catch {parts $value}]} {
            error "$command: element {$element} has a value that is not a number"
        }
    } elseif {$kind eq "c"} {
        if {![is_number $value] || $value < 0} {
            error "$command: element {$element} needs a value of at least 0"
        }
    } elseif {![is_number $value] || $value <= 0} {
        error "$command: element {$element} needs a positive value"
    }
}

# Give the admittance of a two-terminal element
proc method::element_admittance {element s} {
    lassign $element kind - - value
    switch -- $kind {
        y {return [parts $value]}
        r {return [complex [expr {1.0 / $value}]]}
        c {return [scale $s $value]}
        l {return [div 1.0 [scale $s $value]]}
    }
}

# Stamp elements into the matrix of the listed nodes
# A node missing from the list is held at 0 V.
proc method::admittance_matrix {elements nodes s} {
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    foreach element $elements {
        if {[lindex $element 0] eq "vccs"} {
            lassign $element - control_plus control_minus out_plus out_minus gain
            set gain [parts $gain]
            foreach {row sign_row} [list $out_plus 1.0 $out_minus -1.0] {
                set i [lsearch -exact $nodes $row]
                if {$i < 0} continue
                foreach {column sign_column} [list $control_plus 1.0 $control_minus -1.0] {
                    set j [lsearch -exact $nodes $column]
                    if {$j < 0} continue
                    lset matrix $i $j [add [lindex $matrix $i $j] \
                        [scale $gain [expr {$sign_row * $sign_column}]]]
                }
            }
            continue
        }
        lassign $element - node_a node_b
        set y [element_admittance $element $s]
        set i [lsearch -exact $nodes $node_a]
        set j [lsearch -exact $nodes $node_b]
        if {$i >= 0} {
            lset matrix $i $i [add [lindex $matrix $i $i] $y]
        }
        if {$j >= 0} {
            lset matrix $j $j [add [lindex $matrix $j $j] $y]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [sub [lindex $matrix $i $j] $y]
            lset matrix $j $i [sub [lindex $matrix $j $i] $y]
        }
    }
    return $matrix
}

# List the nodes of elements, without ground
proc method::element_nodes {elements} {
    set nodes {}
    foreach element $elements {
        set names [lrange $element 1 [expr {[lindex $element 0] eq "vccs" ? 4 : 2}]]
        foreach name $names {
            if {$name ne "0" && $name ni $nodes} {
                lappend nodes $name
            }
        }
    }
    return $nodes
}

# Reduce a nodal circuit to the Y matrix of its ports
# The result is flat and row-major, so two ports give the 2x2 convention.
proc method::nodal_y {elements ports f} {
    set command method::nodal_y
    set s [laplace $command $f]
    foreach element $elements {
        check_element $command $element
    }
    set named [element_nodes $elements]
    if {[llength $ports] < 1} {
        error "$command: no ports given"
    }
    foreach port $ports {
        if {$port eq "0" || $port ni $named} {
            error "$command: port $port is on no element"
        }
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            error "$command: port $port is given twice"
        }
    }
    set inner [lmap node $named {expr {$node in $ports ? [continue] : $node}}]
    set matrix [admittance_matrix $elements [concat $ports $inner] $s]
    set count [llength $ports]
    set inner_count [llength $inner]

    # Split port and internal blocks
    set last [expr {$count - 1}]
    set port_rows [lrange $matrix 0 $last]
    set inner_rows [lrange $matrix $count end]
    set inner_block [lmap row $inner_rows {lrange $row $count end}]

    # Reduce onto the ports
    set result {}
    if {$inner_count == 0} {
        foreach row $port_rows {
            lappend result {*}$row
        }
        return $result
    }
    set solved {}
    for {set column 0} {$column < $count} {incr column} {
        set right [lmap row $inner_rows {lindex $row $column}]
        if {[catch {solve $inner_block $right} x]} {
            error "$command: the internal nodes [join $inner {, }] have no unique solution ($x)"
        }
        lappend solved $x
    }
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set entry [lindex $port_rows $row $column]
            for {set k 0} {$k < $inner_count} {incr k} {
                set entry [sub $entry [mul [lindex $port_rows $row $count+$k] \
                    [lindex $solved $column $k]]]
            }
            lappend result $entry
        }
    }
    return $result
}

# Y and S

# Convert Y to S, the paper's equations 4 to 7
proc method::y_to_s {y {z0 50}} {
    check_positive method::y_to_s z0 $z0
    lassign [check_matrix method::y_to_s $y] y11 y12 y21 y22
    set y0 [expr {1.0 / $z0}]
    set product [mul $y12 $y21]
    set denominator [sub [mul [add $y0 $y11] [add $y0 $y22]] $product]
    return [list [div [add [mul [sub $y0 $y11] [add $y0 $y22]] $product] $denominator] \
        [div [scale $y12 [expr {-2.0 * $y0}]] $denominator] \
        [div [scale $y21 [expr {-2.0 * $y0}]] $denominator] \
        [div [add [mul [add $y0 $y11] [sub $y0 $y22]] $product] $denominator]]
}

# Convert S to Y
proc method::s_to_y {s {z0 50}} {
    variable pivot_tolerance
    check_positive method::s_to_y z0 $z0
    lassign [check_matrix method::s_to_y $s] s11 s12 s21 s22
    set y0 [expr {1.0 / $z0}]
    set product [mul $s12 $s21]
    set denominator [sub [mul [add 1.0 $s11] [add 1.0 $s22]] $product]
    if {[abs $denominator] <= $pivot_tolerance} {
        error "method::s_to_y: S matrix {$s} has no Y matrix"
    }
    return [list [div [scale [add [mul [sub 1.0 $s11] [add 1.0 $s22]] $product] $y0] $denominator] \
        [div [scale $s12 [expr {-2.0 * $y0}]] $denominator] \
        [div [scale $s21 [expr {-2.0 * $y0}]] $denominator] \
        [div [scale [add [mul [add 1.0 $s11] [sub 1.0 $s22]] $product] $y0] $denominator]]
}

# Cascade two-port A followed by B
# The paper's equation 20 prints S22 of the first stage as the leading term
# of S22; the output looks into the second stage, so S22 of B leads.
proc method::cascade {a b} {
    lassign [check_matrix method::cascade $a] a11 a12 a21 a22
    lassign [check_matrix method::cascade $b] b11 b12 b21 b22
    set loop [sub 1.0 [mul $b11 $a22]]
    if {[abs $loop] == 0} {
        error "method::cascade: S11 of B times S22 of A is 1, the cascade is undefined"
    }
    return [list [add $a11 [div [mul $a12 $a21 $b11] $loop]] \
        [div [mul $a12 $b12] $loop] \
        [div [mul $a21 $b21] $loop] \
        [add $b22 [div [mul $b12 $b21 $a22] $loop]]]
}

# Give the S matrix of an admittance from the line to ground
proc method::shunt_s {y {z0 50}} {
    check_positive method::shunt_s z0 $z0
    set load [scale [complex {*}$y] $z0]
    set denominator [add 2.0 $load]
    set reflection [neg [div $load $denominator]]
    set transmission [div 2.0 $denominator]
    return [list $reflection $transmission $transmission $reflection]
}

# Two-port figures

# Give the available gain from a 50 ohm source, linear
proc method::available_gain {s} {
    lassign [check_matrix method::available_gain $s] s11 s12 s21 s22
    set output [abs $s22]
    if {$output >= 1} {
        error "method::available_gain: abs(S22) is $output, not under 1, so the output has no available power"
    }
    return [expr {[abs $s21] ** 2 / (1.0 - $output ** 2)}]
}

# Take the magnitude of the determinant of S
proc method::delta {s} {
    return [abs [matrix_det [check_matrix method::delta $s]]]
}

# Give the Stern stability factor K
proc method::stern_k {s} {
    lassign [check_matrix method::stern_k $s] s11 s12 s21 s22
    set feedback [abs [mul $s12 $s21]]
    if {$feedback == 0} {
        error "method::stern_k: S12 S21 is 0, K of a unilateral two-port is unbounded"
    }
    return [expr {(1.0 - [abs $s11] ** 2 - [abs $s22] ** 2 + [delta $s] ** 2) \
        / (2.0 * $feedback)}]
}

# Find the source and load impedances of the simultaneous conjugate match
# The roots with magnitude under 1 are taken, which exist only where K > 1.
proc method::conjugate_match {s {z0 50}} {
    lassign [check_matrix method::conjugate_match $s] s11 s12 s21 s22
    if {[stern_k $s] <= 1} {
        error "method::conjugate_match: K is [format %.4g [stern_k $s]], not above 1, so no simultaneous match exists"
    }
    set determinant [matrix_det $s]
    set impedances {}
    foreach {own other} [list $s11 $s22 $s22 $s11] {
        set b [expr {1.0 + [abs $own] ** 2 - [abs $other] ** 2 - [abs $determinant] ** 2}]
        set c [sub $own [mul $determinant [conj $other]]]
        set root [expr {sqrt($b * $b - 4.0 * [abs $c] ** 2)}]
        set sign [expr {$b > 0 ? -1.0 : 1.0}]
        set gamma [div [complex [expr {$b + $sign * $root}]] [scale $c 2.0]]
        lappend impedances [scale [div [add 1.0 $gamma] [sub 1.0 $gamma]] $z0]
    }
    return $impedances
}

# Noise

# Give the channel noise gamma from the inversion level
proc method::gamma {qs} {
    if {![is_number $qs] || $qs < 0} {
        error "method::gamma: inversion level $qs is not a number of at least 0"
    }
    return [expr {(0.5 + $qs / 3.0) / (1.0 + $qs / 2.0)}]
}

# Sum the current leaving a node through the elements
proc method::leaving_current {elements voltages node s} {
    set total {0.0 0.0}
    foreach element $elements {
        if {[lindex $element 0] eq "vccs"} {
            lassign $element - control_plus control_minus out_plus out_minus gain
            set control [sub [dict get $voltages $control_plus] [dict get $voltages $control_minus]]
            set current [mul $gain $control]
            if {$out_plus eq $node} {
                set total [add $total $current]
            }
            if {$out_minus eq $node} {
                set total [sub $total $current]
            }
            continue
        }
        lassign $element - node_a node_b
        set y [element_admittance $element $s]
        set across [sub [dict get $voltages $node_a] [dict get $voltages $node_b]]
        if {$node_a eq $node} {
            set total [add $total [mul $y $across]]
        }
        if {$node_b eq $node} {
            set total [sub $total [mul $y $across]]
        }
    }
    return $total
}

# Find the noise factor of a nodal circuit with its output shorted
# The signal is a unit current into INPUT, and a source {into from density}
# is a unit current that leaves node from and enters node into. Each transfer
# is the short-circuit current at OUTPUT, which is held at 0 V with ground.
proc method::nodal_noise_factor {command elements input output sources s zs} {
    variable boltzmann
    variable reference_temperature
    set nodes [lmap node [element_nodes $elements] {
        expr {$node eq $output ? [continue] : $node}
    }]
    set matrix [admittance_matrix $elements $nodes $s]

    # Solve for each injection
    set transfers {}
    foreach injection [concat [list [list $input 0 0]] $sources] {
        lassign $injection into from
        set right [lmap node $nodes {
            expr {$node eq $into ? 1.0 : ($node eq $from ? -1.0 : 0.0)}
        }]
        if {[catch {solve $matrix $right} x]} {
            error "$command: the stage circuit has no unique solution ($x)"
        }
        set voltages [dict create 0 {0.0 0.0} $output {0.0 0.0}]
        foreach node $nodes value $x {
            dict set voltages $node $value
        }
        set injected [expr {$output eq $into ? 1.0 : ($output eq $from ? -1.0 : 0.0)}]
        set current [sub $injected [leaving_current $elements $voltages $output $s]]
        lappend transfers [expr {[abs $current] ** 2}]
    }

    # Sum the sources against the 290 K source
    set signal [lindex $transfers 0]
    if {$signal == 0} {
        error "$command: the signal does not reach the output"
    }
    set reference [expr {$signal * 4.0 * $boltzmann * $reference_temperature / $zs}]
    set factor 1.0
    foreach source $sources transfer [lrange $transfers 1 end] {
        set factor [expr {$factor + $transfer * [lindex $source 2] / $reference}]
    }
    return $factor
}

# List the noise of the channel and the gate resistance
proc method::stage_sources {command device rg gate ground source} {
    variable boltzmann
    lassign [device_values $command $device {gm qs n temp}] gm qs n temp
    set sources [list [list $source d [expr {4.0 * $boltzmann * $temp * [gamma $qs] * $n * $gm}]]]
    if {$rg > 0} {
        lappend sources [list $gate $ground [expr {4.0 * $boltzmann * $temp / $rg}]]
    }
    return $sources
}

# Find the noise factor of the common-source stage
proc method::cs_noise_factor {device f args} {
    set command method::cs_noise_factor
    set options [options $command {-c1 0 -l1 0 -rg 0 -zs 50} $args]
    dict with options {}
    check_positive $command -zs ${-zs}
    variable device_keys
    lassign [device_values $command $device $device_keys] \
        gm gmb gds cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs
    set s [laplace $command $f]

    # Build the circuit with the drain shorted
    # Without L1 the source node is ground itself.
    set gate [expr {${-rg} > 0 ? "g" : "in"}]
    set source [expr {${-l1} > 0 ? "s" : "0"}]
    set elements [list [list r in 0 ${-zs}]]
    if {${-rg} > 0} {
        lappend elements [list r in g ${-rg}]
    }
    foreach {a b value} [list $gate $source [expr {${-c1} + $cgsi + $cgs_ov}] \
            $gate 0 $cgbi $gate d $cgd_ov $source 0 [expr {$cbsi + $cjs}] d 0 $cjd] {
        if {$value > 0 && $a ne $b} {
            lappend elements [list c $a $b $value]
        }
    }
    if {${-l1} > 0} {
        lappend elements [list l s 0 ${-l1}] [list vccs 0 s d s $gmb]
    }
    lappend elements [list vccs $gate $source d $source $gm] [list y d $source $gds]

    set sources [stage_sources $command $device ${-rg} g in $source]
    return [nodal_noise_factor $command $elements in d $sources $s ${-zs}]
}

# Find the noise factor of the common-gate stage
proc method::cg_noise_factor {device f args} {
    set command method::cg_noise_factor
    set options [options $command {-rg 0 -zs 50} $args]
    dict with options {}
    check_positive $command -zs ${-zs}
    variable device_keys
    lassign [device_values $command $device $device_keys] \
        gm gmb gds cgsi cgbi cbsi cgd_ov cgs_ov cjd cjs
    set s [laplace $command $f]

    # Build the circuit with the drain shorted
    set gate [expr {${-rg} > 0 ? "g" : "0"}]
    set elements [list [list r s 0 ${-zs}]]
    if {${-rg} > 0} {
        lappend elements [list r g 0 ${-rg}]
    }
    foreach {a b value} [list $gate s [expr {$cgsi + $cgs_ov}] $gate 0 $cgbi \
            $gate d $cgd_ov s 0 [expr {$cbsi + $cjs}] d 0 $cjd] {
        if {$value > 0} {
            lappend elements [list c $a $b $value]
        }
    }
    lappend elements [list vccs $gate s d s $gm] [list vccs 0 s d s $gmb] [list y d s $gds]

    set sources [stage_sources $command $device ${-rg} g 0 s]
    return [nodal_noise_factor $command $elements s d $sources $s ${-zs}]
}

# Apply Friis to two stages, the paper's equation 23
proc method::friis {f1 g1 f2} {
    foreach {name value} [list F1 $f1 F2 $f2] {
        if {![is_number $value] || $value < 1} {
            error "method::friis: noise factor $name $value is not a number of at least 1"
        }
    }
    check_positive method::friis "gain G1" $g1
    return [expr {$f1 + ($f2 - 1.0) / $g1}]
}

# Give the noise figure in dB
proc method::nf_db {factor} {
    if {![is_number $factor] || $factor < 1} {
        error "method::nf_db: noise factor $factor is not a number of at least 1"
    }
    return [expr {10.0 * log10($factor)}]
}

# Tables

# Read a whitespace table with a header line of column names
# COLUMNS picks and orders the columns (all of them when empty); -as rows
# returns lists, -as dicts returns dicts keyed by column name.
proc method::read_table {file columns args} {
    set command method::read_table
    if {[llength $args] % 2} {
        error "$command: options come in pairs: $args"
    }
    set form rows
    foreach {name value} $args {
        if {$name ne "-as"} {
            error "$command: unknown option $name (known: -as)"
        }
        if {$value ni {rows dicts}} {
            error "$command: -as $value is not rows or dicts"
        }
        set form $value
    }
    if {![file isfile $file]} {
        error "$command: $file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # Read the header and rows
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            foreach name $header {
                if {[llength [lsearch -all -exact $header $name]] > 1} {
                    error "$command: $file line $number: column $name is named twice"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$command: $file line $number: [llength $fields] fields where the header names [llength $header]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$command: $file line $number: \"$field\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$command: $file: no data rows"
    }

    # Pick the columns
    if {![llength $columns]} {
        set columns $header
    }
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "$command: $file: no column $column (columns: [join $header {, }])"
        }
        lappend indices $index
    }
    set result {}
    foreach row $rows {
        set picked [lmap index $indices {lindex $row $index}]
        if {$form eq "dicts"} {
            set record {}
            foreach column $columns value $picked {
                dict set record $column $value
            }
            lappend result $record
        } else {
            lappend result $picked
        }
    }
    return $result
}
