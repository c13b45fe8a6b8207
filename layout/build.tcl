# Gallery layout build

# Read the kit, the output folder and the gallery list from the environment
set kit $env(LEW_KIT)
set out $env(LEW_BUILD)
set gallery_file [file join layout gallery_$kit.tcl]
if {[info exists env(LEW_GALLERY)]} {
    set gallery_file $env(LEW_GALLERY)
}
lappend auto_path [file normalize lew]
package require lew

# Draw the device of one gallery cell under a name
# A stack's -cs and -cg hold the rfmos options of its two devices, which are
# drawn first as cells of their own.
proc draw_device {kit device name} {
    set kind [lindex $device 0]
    set options [lrange $device 1 end]
    if {$kind eq "stack"} {
        set cs [dict get $options -cs]
        set cg [dict get $options -cg]
        set options [dict remove $options -cs -cg]
        lew::rfmos -kit $kit -dev [dict get $options -dev] {*}$cs -name ${name}_cs
        lew::rfmos -kit $kit -dev [dict get $options -dev] {*}$cg -name ${name}_cg
        lappend options -cs ${name}_cs -cg ${name}_cg
    }
    if {[namespace which -command ::lew::$kind] eq ""} {
        error "the gallery names $kind, which is no lew command"
    }
    lew::$kind -kit $kit {*}$options -name $name
    return $name
}

# Write the views of a drawn cell and save it with the cells it holds
proc write_views {out cell} {
    load $cell
    gds write [file join $out gds $cell]

    # Magic's LEF writer always prints three Diagnostic lines for a cell.
    # They report progress, not a fault.
    # The core's PINs are only its labelled metal3 squares, and the rest of
    # each net goes under OBS. A gallery cell keeps its whole nets as PINs,
    # because its labels mark a single contact of a bar or ring.
    set options {}
    if {$cell eq "lna_core"} {
        set options -pinonly
    }
    lef write [file join $out lef $cell] {*}$options
    set here [pwd]
    cd [file join $out mag]
    foreach name [cellname list allcells] {
        if {[string match ${cell}* $name]} {
            load $name
            save $name
        }
    }
    cd $here
}

# Draw every gallery cell and write its views
source $gallery_file
file mkdir [file join $out mag] [file join $out gds] [file join $out lef]
set failed 0
foreach {cell device ring} $gallery {
    puts "layout: $cell"
    if {[catch {
        if {[llength $ring]} {
            draw_device $gallery_kit $device ${cell}_device
            lew::ring -kit $gallery_kit {*}$ring -around ${cell}_device -name $cell
        } else {
            draw_device $gallery_kit $device $cell
        }
        write_views $out $cell
    } message]} {
        puts stderr "layout: $cell failed: $message\n$::errorInfo"
        set failed 1
        break
    }
}
if {$failed} {
    exit 1
}
puts "layout: [expr {[llength $gallery] / 3}] cells written to $out"

# Draw the core from the kit's sizing file
# A gallery list given in the environment draws the gallery alone.
set sizing [file join sizing lna_$kit.tcl]
if {![info exists env(LEW_GALLERY)] && $kit in $lew::known_kits} {
    puts "layout: lna_core from $sizing"
    if {[catch {
        lew::block lna_core -kit $kit -from $sizing
        write_views $out lna_core
    } message]} {
        puts stderr "layout: lna_core failed: $message\n$::errorInfo"
        exit 1
    }
    lassign [lew::bbox lna_core] x1 y1 x2 y2
    puts [format "layout: lna_core written to %s, %.2f um x %.2f um, area %.0f um2" \
        $out [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}] \
        [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
}
quit -noprompt
