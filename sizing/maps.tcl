# Gain, noise and stability maps of the cascode

namespace eval maps {
    variable folder [file dirname [file normalize [info script]]]
    variable stage_columns {fingers gm_id current ga_db nf_db k}
    variable map_columns {gm_id_cs gm_id_cg current_cs current_cg ga_db nf_db k}
    variable stage_optima {cs_max_gain cg_max_gain cs_min_noise cg_min_noise}
    variable design_points {gain_p1 gain_p2 noise_p1 noise_p2}
}

source [file join $maps::folder method.tcl]

# Picking

# Pick the row with the largest or smallest value of a column
# ROWS is a list of dicts keyed by column name. A tie goes to the earliest
# row; the stage tables run by finger count and then gm/ID, and the maps by
# (gm/ID)CS and then (gm/ID)CG, so a tie picks the fewest fingers and the
# lowest gm/ID.
proc maps::pick {which rows column} {
    set command maps::$which
    if {$which ni {largest smallest}} {
        error "maps::pick: $which is not largest or smallest"
    }
    if {[catch {llength $rows} count] || $count == 0} {
        error "$command: the table has no rows"
    }
    set best ""
    set best_value ""
    set number 0
    foreach row $rows {
        incr number
        if {[catch {dict size $row}]} {
            error "$command: row $number {$row} is not a list of column names and values"
        }
        if {![dict exists $row $column]} {
            error "$command: row $number has no column $column"
        }
        set value [dict get $row $column]
        if {![method::is_number $value]} {
            error "$command: row $number has $column \"$value\", not a number"
        }
        if {$best eq ""
                || ($which eq "largest" && $value > $best_value)
                || ($which eq "smallest" && $value < $best_value)} {
            set best $row
            set best_value $value
        }
    }
    return $best
}

# Pick the row with the largest value
proc maps::largest {rows column} {
    return [pick largest $rows $column]
}

# Pick the row with the smallest value
proc maps::smallest {rows column} {
    return [pick smallest $rows $column]
}

# Find the row holding the given values
proc maps::find {rows args} {
    foreach row $rows {
        set match 1
        foreach {column value} $args {
            if {![dict exists $row $column] || [dict get $row $column] != $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $row
        }
    }
    error "maps::find: no row with [join $args { }]"
}

# Settings

# Load the settings file in a child interpreter
proc maps::load_settings {file} {
    if {![file isfile $file]} {
        error "maps::load_settings: $file: no such file"
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source [file normalize $file]]} message]} {
            error "maps::load_settings: $file: $message"
        }
        if {![$child eval {info exists settings}]} {
            error "maps::load_settings: $file: the file sets no variable settings"
        }
        set settings [$child eval {set settings}]
    } finally {
        interp delete $child
    }
    if {[catch {dict size $settings}]} {
        error "maps::load_settings: $file: settings is not a dict"
    }
    return $settings
}

# Fetch a number of a settings dict
# L1 may be 0, a CS stage without degeneration; the frequency may not.
proc maps::setting {settings path {least_kind positive}} {
    if {![dict exists $settings {*}$path]} {
        error "maps::setting: settings key [join $path /] is missing"
    }
    set value [dict get $settings {*}$path]
    if {![method::is_number $value] || $value < 0 || ($least_kind eq "positive" && $value == 0)} {
        set wanted [expr {$least_kind eq "positive" ? "a positive number" : "a number of at least 0"}]
        error "maps::setting: settings key [join $path /] is \"$value\", not $wanted"
    }
    return $value
}

# List the finger counts of the grid
proc maps::finger_counts {grid} {
    if {![dict exists $grid fingers]} {
        error "maps::finger_counts: settings key grid/fingers is missing"
    }
    set counts [dict get $grid fingers]
    if {[catch {llength $counts} count] || $count == 0} {
        error "maps::finger_counts: settings key grid/fingers holds no finger counts"
    }
    foreach fingers $counts {
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "maps::finger_counts: grid finger count \"$fingers\" is not a whole number of at least 1"
        }
        if {[llength [lsearch -all -exact $counts $fingers]] > 1} {
            error "maps::finger_counts: grid finger count $fingers is listed twice"
        }
    }
    return $counts
}

# List the gm/ID values of the grid
# method::device interpolates in the process table and extrapolates nowhere,
# so the whole grid must lie within the table's gm/ID values.
proc maps::gm_id_values {grid process} {
    foreach key {gm_id_low gm_id_high gm_id_step} {
        if {![dict exists $grid $key]} {
            error "maps::gm_id_values: settings key grid/$key is missing"
        }
        set value [dict get $grid $key]
        if {![method::is_number $value] || $value <= 0} {
            error "maps::gm_id_values: settings key grid/$key is \"$value\", not a positive number"
        }
        set $key [expr {double($value)}]
    }
    if {$gm_id_high <= $gm_id_low} {
        error "maps::gm_id_values: grid gm/ID runs from $gm_id_low to $gm_id_high 1/V, not upward"
    }

    # Count the steps
    set steps [expr {($gm_id_high - $gm_id_low) / $gm_id_step}]
    set count [expr {round($steps)}]
    if {abs($steps - $count) > 1e-6} {
        error "maps::gm_id_values: grid gm/ID step $gm_id_step 1/V does not divide $gm_id_low to $gm_id_high 1/V"
    }

    # Hold the grid within the table
    set table [lmap row [dict get $process table] {lindex $row 1}]
    set least [tcl::mathfunc::min {*}$table]
    set greatest [tcl::mathfunc::max {*}$table]
    if {$gm_id_low < $least || $gm_id_high > $greatest} {
        error "maps::gm_id_values: grid gm/ID $gm_id_low to $gm_id_high 1/V leaves the [dict get $process kit] process table's range $least to $greatest 1/V"
    }

    # List the values
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [format %.10g [expr {$gm_id_low + $index * $gm_id_step}]]
    }
    lappend values [format %.10g $gm_id_high]
    return $values
}

# Stages

# Characterise one stage at one size and gm/ID
# KIND is cs or cg; SETUP holds frequency, l1, width and length. The CS
# stage has L1 and no C1 or gate resistance, the CG stage its gate grounded.
proc maps::stage_point {kind process setup fingers gm_id} {
    dict with setup {}
    set device [method::device $process $gm_id $width $length $fingers]
    switch -- $kind {
        cs {
            set s [method::y_to_s [method::cs_y $device $frequency -l1 $l1]]
            set factor [method::cs_noise_factor $device $frequency -l1 $l1]
        }
        cg {
            set s [method::y_to_s [method::cg_y $device $frequency]]
            set factor [method::cg_noise_factor $device $frequency]
        }
        default {
            error "maps::stage_point: stage $kind is not cs or cg"
        }
    }
    set gain [method::available_gain $s]
    return [dict create fingers $fingers gm_id $gm_id current [dict get $device id] \
        ga_db [expr {10.0 * log10($gain)}] nf_db [method::nf_db $factor] \
        k [method::stern_k $s] s $s gain $gain factor $factor]
}

# Characterise one stage over the grid
proc maps::stage {kind process setup counts gm_ids label} {
    set rows {}
    foreach fingers $counts {
        foreach gm_id $gm_ids {
            if {[catch {stage_point $kind $process $setup $fingers $gm_id} point]} {
                error "$kind stage at $fingers fingers and gm/ID $gm_id 1/V: $point"
            }
            lappend rows $point
        }
        puts "maps: $label $kind stage $fingers fingers done"
    }
    return $rows
}

# Cascode

# Cascade a CS and a CG stage point
# The noise factor follows Friis over the two stages, the paper's equation 23.
proc maps::cascode_point {cs cg} {
    set s [method::cascade [dict get $cs s] [dict get $cg s]]
    set factor [method::friis [dict get $cs factor] [dict get $cs gain] [dict get $cg factor]]
    return [dict create gm_id_cs [dict get $cs gm_id] gm_id_cg [dict get $cg gm_id] \
        fingers_cs [dict get $cs fingers] fingers_cg [dict get $cg fingers] \
        current_cs [dict get $cs current] current_cg [dict get $cg current] \
        ga_db [expr {10.0 * log10([method::available_gain $s])}] \
        nf_db [method::nf_db $factor] k [method::stern_k $s]]
}

# Map the cascode over both gm/ID at fixed finger counts
proc maps::cascode_map {cs_rows cg_rows fingers_cs fingers_cg gm_ids} {
    set rows {}
    foreach gm_id_cs $gm_ids {
        set cs [find $cs_rows fingers $fingers_cs gm_id $gm_id_cs]
        foreach gm_id_cg $gm_ids {
            set cg [find $cg_rows fingers $fingers_cg gm_id $gm_id_cg]
            if {[catch {cascode_point $cs $cg} point]} {
                error "cascode at gm/ID $gm_id_cs / $gm_id_cg 1/V: $point"
            }
            lappend rows $point
        }
    }
    return $rows
}

# Output

# Format one value of a table column
proc maps::format_value {column value} {
    switch -glob -- $column {
        fingers* {return [format %d $value]}
        gm_id* {return [format %.10g $value]}
        *_db {return [format %.6f $value]}
        default {return [format %.6g $value]}
    }
}

# Write a table with a header line
# With BLOCK set, a blank line separates rows of unequal BLOCK, which
# gnuplot reads as the scans of a surface.
proc maps::write_table {file columns rows {block ""}} {
    set channel [open $file w]
    try {
        puts $channel [join $columns " "]
        set previous ""
        foreach row $rows {
            if {$block ne "" && $previous ne "" && [dict get $row $block] != $previous} {
                puts $channel ""
            }
            if {$block ne ""} {
                set previous [dict get $row $block]
            }
            puts $channel [join [lmap column $columns {
                format_value $column [dict get $row $column]
            }] " "]
        }
    } finally {
        close $channel
    }
}

# Keep the columns of a point that the points file holds
proc maps::point_record {point columns} {
    set record {}
    foreach column $columns {
        dict set record $column [format_value $column [dict get $point $column]]
    }
    return $record
}

# Describe a design point in one line
proc maps::describe_point {point} {
    return [format "gm/ID %s / %s 1/V, current %.3f / %.3f mA, GA %.2f dB, NF %.2f dB, K %.3f" \
        [dict get $point gm_id_cs] [dict get $point gm_id_cg] \
        [expr {1e3 * [dict get $point current_cs]}] [expr {1e3 * [dict get $point current_cg]}] \
        [dict get $point ga_db] [dict get $point nf_db] [dict get $point k]]
}

# Describe a stage optimum in one line
proc maps::describe_stage {point} {
    return [format "%d fingers, gm/ID %s 1/V, current %.3f mA, GA %.2f dB, NF %.2f dB, K %.3f" \
        [dict get $point fingers] [dict get $point gm_id] [expr {1e3 * [dict get $point current]}] \
        [dict get $point ga_db] [dict get $point nf_db] [dict get $point k]]
}

# Name the grid edges that a point lies on
# An optimum on an edge may lie beyond the grid, so the report flags it.
proc maps::edges {point counts gm_ids} {
    set edges {}
    foreach column {fingers gm_id gm_id_cs gm_id_cg} {
        if {![dict exists $point $column]} {
            continue
        }
        set values [expr {$column eq "fingers" ? $counts : $gm_ids}]
        set value [dict get $point $column]
        if {$value == [tcl::mathfunc::min {*}$values] || $value == [tcl::mathfunc::max {*}$values]} {
            lappend edges "$column $value"
        }
    }
    if {![llength $edges]} {
        return ""
    }
    return ", on the grid edge at [join $edges {, }]"
}

# Read a points file written by this script
proc maps::read_points {file} {
    variable stage_optima
    variable design_points
    if {![file isfile $file]} {
        error "maps::read_points: $file: no such file"
    }
    set child [interp create]
    try {
        if {[catch {$child eval [list source [file normalize $file]]} message]} {
            error "maps::read_points: $file: $message"
        }
        if {![$child eval {info exists points}]} {
            error "maps::read_points: $file: the file sets no variable points"
        }
        set points [$child eval {set points}]
    } finally {
        interp delete $child
    }
    foreach key [concat $stage_optima $design_points] {
        if {[catch {dict exists $points $key} present] || !$present} {
            error "maps::read_points: $file: key $key is missing"
        }
    }
    return $points
}

# Plots

# Quote a path for gnuplot
proc maps::quote {path} {
    if {[string first ' $path] >= 0} {
        error "maps::quote: gnuplot cannot be given the path $path, which holds a quote"
    }
    return '$path'
}

# Write the gnuplot commands of one map
# P1 and P2 are labelled at their gm/ID pair, and the K maps carry the
# contour K = 1, the edge of unconditional stability.
proc maps::plot_commands {table column picture title quantity p1 p2} {
    variable map_columns
    set index [expr {[lsearch -exact $map_columns $column] + 1}]
    if {$column eq "k"} {
        append title "; white line K = 1"
    }
    set lines [list "set output [quote $picture]" "set title [quote $title]" \
        "set cblabel [quote $quantity]" "unset label"]

    # Mark P1 and P2, once where they coincide
    set marks [list P1 $p1 P2 $p2]
    if {[dict get $p1 gm_id_cs] == [dict get $p2 gm_id_cs]
            && [dict get $p1 gm_id_cg] == [dict get $p2 gm_id_cg]} {
        set marks [list "P1 = P2" $p1]
    }
    set number 0
    foreach {name point} $marks {
        incr number
        lappend lines [format "set label %d '%s' at %s,%s,%s front boxed point pointtype 7 pointsize 1.5 offset 1,1" \
            $number $name [dict get $point gm_id_cs] [dict get $point gm_id_cg] [dict get $point $column]]
    }

    # Draw the surface seen from above
    set data "[quote $table] skip 1 using 1:2:$index"
    if {$column eq "k"} {
        lappend lines "set contour base" "set cntrparam levels discrete 1.0" \
            "splot $data with pm3d notitle, $data nosurface with lines linecolor rgb 'white' linewidth 2 notitle" \
            "unset contour"
    } else {
        lappend lines "splot $data with pm3d notitle"
    }
    return $lines
}

# Draw the PNG maps with gnuplot
# gnuplot says nothing on success, so any output it prints fails the run.
proc maps::plot {outdir kit gain_design noise_design} {
    set outdir [file normalize $outdir]
    set script [file join $outdir maps.gp]
    set lines {
        "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) { set terminal pngcairo size 800,600 noenhanced } else { set terminal png size 800,600 noenhanced }"
        "set view map"
        "set xlabel '(gm/ID)CS (1/V)'"
        "set ylabel '(gm/ID)CG (1/V)'"
        "set key off"
        "set autoscale xfix"
        "set autoscale yfix"
        "set cntrlabel onecolor"
        "set style textbox opaque noborder"
    }
    set pictures {}
    foreach {design name} [list $gain_design gain $noise_design noise] {
        dict with design {}
        set sizes "CS $fingers_cs fingers, CG $fingers_cg fingers"
        set table [file join $outdir ${name}_map.txt]
        foreach {column short quantity} {ga_db ga "GA (dB)" nf_db nf "NF (dB)" k k "K"} {
            set picture [file join $outdir ${name}_$short.png]
            lappend pictures $picture
            lappend lines {*}[plot_commands $table $column $picture \
                "$kit $name design: $quantity, $sizes" $quantity $p1 $p2]
        }
    }
    set channel [open $script w]
    puts $channel [join $lines \n]
    close $channel

    # Run gnuplot and check the pictures
    if {[catch {exec gnuplot $script 2>@1} output] || [string trim $output] ne ""} {
        error "gnuplot on $script failed: [string trim $output]"
    }
    foreach picture $pictures {
        if {![file isfile $picture] || [file size $picture] == 0} {
            error "gnuplot did not draw $picture"
        }
    }
    return $pictures
}

# Run

# Write the report, the points file and the maps for one kit
proc maps::main {arguments} {
    variable folder
    variable stage_columns
    variable map_columns
    if {[llength $arguments] ni {4 5}} {
        error "usage: tclsh sizing/maps.tcl KIT PROCESS_CS PROCESS_CG OUTDIR ?SETTINGS?"
    }
    lassign $arguments kit process_file cg_process_file outdir settings_file
    if {$settings_file eq ""} {
        set settings_file [file join $folder settings.tcl]
    }

    # Check for gnuplot before the long part
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the PATH; the PNG maps need it (Debian package gnuplot-nox)"
    }

    # Load the processes of both devices and the settings
    # Each stage has its own characterisation, taken at the VDS and VSB that
    # its device sees in the cascode.
    foreach {name file} [list process $process_file cg_process $cg_process_file] {
        set $name [method::load_process $file]
        if {[dict get [set $name] kit] ne $kit} {
            error "$file is a process of [dict get [set $name] kit], not of $kit"
        }
    }
    foreach key {finger_width length} {
        if {[dict get $process $key] != [dict get $cg_process $key]} {
            error "$process_file and $cg_process_file differ in $key"
        }
    }
    set settings [load_settings $settings_file]
    if {![dict exists $settings $kit]} {
        error "$settings_file has no settings for kit $kit"
    }
    if {![dict exists $settings grid]} {
        error "$settings_file has no grid"
    }
    set grid [dict get $settings grid]
    set setup [dict create frequency [setting $settings [list $kit frequency]] \
        l1 [setting $settings [list $kit l1] zero] \
        width [dict get $process finger_width] length [dict get $process length]]
    set counts [finger_counts $grid]
    set gm_ids [gm_id_values $grid $process]
    gm_id_values $grid $cg_process
    # Clear the outputs of an earlier run
    # A run that stops part way must not leave an older report beside its tables.
    file mkdir $outdir
    foreach name {cs_stage.txt cg_stage.txt gain_map.txt noise_map.txt report.txt points.tcl maps.gp
            gain_ga.png gain_nf.png gain_k.png noise_nf.png noise_ga.png noise_k.png} {
        file delete [file join $outdir $name]
    }
    puts "maps: $kit at [dict get $setup frequency] Hz, L1 [dict get $setup l1] H,\
        [llength $counts] finger counts, gm/ID [lindex $gm_ids 0] to [lindex $gm_ids end] 1/V\
        in [llength $gm_ids] values"

    # Characterise the stages
    set cs_rows [stage cs $process $setup $counts $gm_ids $kit]
    write_table [file join $outdir cs_stage.txt] $stage_columns $cs_rows
    set cg_rows [stage cg $cg_process $setup $counts $gm_ids $kit]
    write_table [file join $outdir cg_stage.txt] $stage_columns $cg_rows

    # Pick the stage optima
    set optima [dict create \
        cs_max_gain [largest $cs_rows ga_db] cg_max_gain [largest $cg_rows ga_db] \
        cs_min_noise [smallest $cs_rows nf_db] cg_min_noise [smallest $cg_rows nf_db]]

    # Map both designs
    set designs {}
    foreach {name stage_pick column pick} {gain max_gain ga_db largest noise min_noise nf_db smallest} {
        set cs [dict get $optima cs_$stage_pick]
        set cg [dict get $optima cg_$stage_pick]
        set fingers_cs [dict get $cs fingers]
        set fingers_cg [dict get $cg fingers]
        if {[catch {cascode_map $cs_rows $cg_rows $fingers_cs $fingers_cg $gm_ids} rows]} {
            error "$name map: $rows"
        }
        write_table [file join $outdir ${name}_map.txt] $map_columns $rows gm_id_cs
        set p1 [find $rows gm_id_cs [dict get $cs gm_id] gm_id_cg [dict get $cg gm_id]]
        set p2 [$pick $rows $column]
        set k_values [lmap row $rows {dict get $row k}]
        dict set designs $name [dict create fingers_cs $fingers_cs fingers_cg $fingers_cg \
            p1 $p1 p2 $p2 k_least [tcl::mathfunc::min {*}$k_values] \
            k_greatest [tcl::mathfunc::max {*}$k_values]]
        puts "maps: $kit $name map done ($fingers_cs / $fingers_cg fingers)"
    }

    # Report the optima and points
    set lines [list "maps: $kit at [dict get $setup frequency] Hz, L1 [dict get $setup l1] H,\
        finger width [dict get $setup width] m, length [dict get $setup length] m"]
    foreach {key words} {cs_max_gain "cs stage max gain" cg_max_gain "cg stage max gain"
            cs_min_noise "cs stage min noise" cg_min_noise "cg stage min noise"} {
        set point [dict get $optima $key]
        lappend lines "maps: $words [describe_stage $point][edges $point $counts $gm_ids]"
    }
    foreach name {gain noise} {
        dict with designs $name {}
        lappend lines "maps: $name design fingers $fingers_cs / $fingers_cg,\
            K over the map [format %.3f $k_least] to [format %.3f $k_greatest]"
        lappend lines "maps: $name design P1 [describe_point $p1][edges $p1 $counts $gm_ids]"
        lappend lines "maps: $name design P2 [describe_point $p2][edges $p2 $counts $gm_ids]"
    }
    set channel [open [file join $outdir report.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]

    # Write the points file
    set records {}
    foreach key [dict keys $optima] {
        lappend records $key [point_record [dict get $optima $key] $stage_columns]
    }
    foreach name {gain noise} {
        foreach which {p1 p2} {
            lappend records ${name}_$which [point_record [dict get $designs $name $which] \
                [concat fingers_cs fingers_cg $map_columns]]
        }
    }
    set channel [open [file join $outdir points.tcl] w]
    puts $channel "# Cascode points of $kit"
    puts $channel "# Generated by sizing/maps.tcl from $process_file and $cg_process_file. Do not edit.\n"
    puts $channel [list dict set points kit $kit]
    puts $channel [list dict set points frequency [dict get $setup frequency]]
    puts $channel [list dict set points l1 [dict get $setup l1]]
    foreach {key record} $records {
        puts $channel [list dict set points $key $record]
    }
    close $channel

    # Draw the maps
    plot $outdir $kit [dict get $designs gain] [dict get $designs noise]
    puts "maps: $kit plots done in $outdir"
}

# Run when called as a script, not when a test sources the file
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {maps::main $::argv} message]} {
        puts stderr "maps: $message"
        exit 1
    }
    exit 0
}
