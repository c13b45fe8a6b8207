# Gallery schematics, SKY130

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $script_dir]]
set script_name xschem/gallery/make_schematics.tcl

# Report an error and stop
proc fail {message} {
    puts stderr "make_schematics: $message"
    exit 1
}

# Name a file by its path inside the repository
proc repository_path {path} {
    set path [file normalize $path]
    set prefix "$::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return [file tail $path]
}

# Read the gallery table
# The gallery is Tcl, so it is evaluated in a safe interpreter that can set
# variables but cannot open files or run programs.
proc read_gallery {path} {
    if {![file readable $path]} {
        fail "cannot read the gallery $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        fail "[repository_path $path]: $message"
    }
    foreach name {gallery_kit gallery} {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            fail "[repository_path $path] does not set $name"
        }
        set values($name) [$reader eval [list set $name]]
    }
    interp delete $reader
    return [list $values(gallery_kit) $values(gallery)]
}

# Check one option list and return it as a dictionary
proc option_dict {cell what words known} {
    if {[catch {llength $words} count] || $count % 2 != 0} {
        fail "$cell: the $what options are not pairs of option and value: $words"
    }
    set options [dict create]
    foreach {option value} $words {
        if {$option ni $known} {
            fail "$cell: unknown $what option $option (known: [join $known {, }])"
        }
        if {[dict exists $options $option]} {
            fail "$cell: $what option $option is given twice"
        }
        dict set options $option $value
    }
    return $options
}

# Read the kinds of gallery cell
# Each file under kinds/ defines, for one lew command, the procs
# kinds::NAME::check, which checks a cell's options and returns its entry,
# kinds::NAME::describe, which gives one line of text, and
# kinds::NAME::devices, which returns the device lines of the schematic.
foreach kind_file [lsort [glob -directory [file join $script_dir kinds] *.tcl]] {
    source $kind_file
}

# Check one gallery entry and return its device and ports
# The entry holds the kind's own ports and the ring's, b and, over deep
# n-well, nw. A cell without a ring has only the kind's ports.
proc cell_entry {cell device ring} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        fail "cell name '$cell' is not a plain identifier"
    }
    if {[catch {llength $device} count] || $count < 1} {
        fail "$cell: the device is not a list of a kind and its options"
    }
    set kind [lindex $device 0]
    if {[namespace which -command ::kinds::${kind}::check] eq ""} {
        fail "$cell: kind $kind has no schematic here (kinds: [join [lsort [namespace children ::kinds]] {, }])"
    }
    set entry [::kinds::${kind}::check $cell [lrange $device 1 end]]
    dict set entry kind $kind

    # ring type and deep n-well
    set ring [option_dict $cell ring $ring {-type -dnw}]
    dict set entry ring [dict size $ring]
    set dnw 0
    if {[dict size $ring]} {
        set type ptap
        if {[dict exists $ring -type]} {
            set type [dict get $ring -type]
        }
        if {$type ne "ptap"} {
            fail "$cell: ring type $type has no schematic here (the body port b is a p-tap ring)"
        }
        if {[dict exists $ring -dnw]} {
            set dnw [dict get $ring -dnw]
        }
        if {$dnw ni {0 1}} {
            fail "$cell: -dnw $dnw is neither 0 nor 1"
        }
        dict lappend entry ports b
        if {$dnw} {
            dict lappend entry ports nw
        }
    }
    dict set entry dnw $dnw
    return $entry
}

# Describe a cell in one line
proc description {entry} {
    set text [::kinds::[dict get $entry kind]::describe $entry]
    if {[dict get $entry ring]} {
        append text ", in a p-tap ring"
    }
    if {[dict get $entry dnw]} {
        append text " over deep n-well with its n-well ring on nw"
    }
    return $text
}

# Wire one pin of a symbol to a net label
# Returns the wire and label lines, and counts the labels in ::label.
proc pin_label {x y net side} {
    set end [expr {$x + 60 * $side}]
    set flip [expr {$side < 0 ? 0 : 1}]
    incr ::label
    return [list "N $x $y $end $y {lab=$net}" \
        "C {devices/lab_pin.sym} $end $y 0 $flip {name=l$::label sig_type=std_logic lab=$net}"]
}

# Type out the schematic of one cell
# Pins come first, in port order and with sim_pinnumber, because xschem
# writes the top-level .subckt ports in that order.
proc schematic_text {cell entry gallery_name} {
    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2"
    lappend lines "* Generated by $::script_name from $gallery_name."
    lappend lines "* Edit the gallery and run the script again instead of editing this file."
    lappend lines "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"

    # title and description
    lappend lines "T {$cell} 60 -220 0 0 0.5 0.5 {}"
    lappend lines "T {[description $entry]} 60 -170 0 0 0.3 0.3 {}"

    # port pins
    set y -60
    set number 0
    foreach port [dict get $entry ports] {
        incr number
        lappend lines "C {devices/iopin.sym} 60 $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}"
        incr y 30
    }

    # devices with their net labels
    set ::label 0
    set body [expr {[dict get $entry ring] ? "b" : ""}]
    lappend lines {*}[::kinds::[dict get $entry kind]::devices $entry $body]
    return "[join $lines \n]\n"
}

# Parse the command line
set gallery_path [file join $root layout gallery_sky130.tcl]
set output_dir ""
if {$argc > 2} {
    fail "usage: tclsh $script_name ?GALLERY? ?OUTPUT_DIR?"
}
if {$argc >= 1} {
    set gallery_path [lindex $argv 0]
}
if {$argc == 2} {
    set output_dir [lindex $argv 1]
}

# Read and check every entry before writing
lassign [read_gallery $gallery_path] kit gallery
set gallery_name [repository_path $gallery_path]
if {$kit ne "sky130"} {
    fail "$gallery_name: kit $kit has no schematics here (only sky130)"
}
if {[catch {llength $gallery} count] || $count == 0 || $count % 3 != 0} {
    fail "$gallery_name: the gallery is not a list of cell, device and ring options"
}
set entries [dict create]
foreach {cell device ring} $gallery {
    if {[dict exists $entries $cell]} {
        fail "$gallery_name: cell $cell is listed twice"
    }
    dict set entries $cell [cell_entry $cell $device $ring]
}

# Write one schematic a cell
if {$output_dir eq ""} {
    set output_dir [file join $script_dir $kit]
}
file mkdir $output_dir
dict for {cell entry} $entries {
    set path [file join $output_dir $cell.sch]
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel [schematic_text $cell $entry $gallery_name]
    close $channel
    puts "make_schematics: wrote [repository_path $path] ([join [dict get $entry ports] { }])"
}
set count [dict size $entries]
puts "make_schematics: $count [expr {$count == 1 ? {schematic} : {schematics}}] from $gallery_name"
