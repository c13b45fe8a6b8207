# LNA core schematic writer

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]
set script_name xschem/make_core.tcl

# Load the lew library for its decap plan
# Only the commands that draw need Magic, so the library loads in a plain
# tclsh and its planning procs run there.
source [file join $root lew lew.tcl]

# Report an error and stop
proc fail {message} {
    puts stderr "make_core: $message"
    exit 1
}

# Ports in the order of the lna_core subcircuit
set ports {rfin src rfout vload vdd vss}

# Name each device, its sizing entry and its nets
# The nets follow the symbol's pins, which are drain, gate, source and body
# for a transistor, plus, minus and body for a resistor, and top and bottom
# for a capacitor. A resistor whose symbol has no body pin takes its body net
# as an attribute (rppd).
set devices {
    M1  m1  {node rfin src vss}
    M2  m2  {rfout gate2 node vss}
    M3  m3  {reference reference vss vss}
    M4  m4  {vss vss vss vss}
    R1  r1  {vload reference vss}
    R2  r2  {reference rfin vss}
    RB1 rb1 {vload gate2 vss}
    RB2 rb2 {gate2 vss vss}
    RD  rd  {rfout vload vss}
    RF  rf  {vdd vload vss}
    CF  cf  {vload vss}
    CG  cg  {gate2 vss}
    C1  c1  {rfin src}
}

# Dummies that the layout places, by kit
# Each is drawn from a sizing entry with its own finger count. The SKY130
# layout stands one finger of M1's size between M1 and M3, every terminal on
# vss.
set dummies {
    sky130 {
        m4 {from m1 fingers 1}
    }
}

# Symbols and pin places of each kit
# Each pin place is the offset of the pin from the symbol's origin.
set symbols {
    sky130 {
        transistor {
            sky130_fd_pr__nfet_01v8 {symbol sky130_fd_pr/nfet_01v8.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        }
        resistor {
            sky130_fd_pr__res_xhigh_po {symbol sky130_fd_pr/res_xhigh_po_WIDTH.sym pins {P {0 -30} M {0 30} B {-20 0}}}
            sky130_fd_pr__res_high_po {symbol sky130_fd_pr/res_high_po_WIDTH.sym pins {P {0 -30} M {0 30} B {-20 0}}}
        }
        capacitor {
            sky130_fd_pr__cap_mim_m3_1 {symbol sky130_fd_pr/cap_mim_m3_1.sym pins {c0 {0 -30} c1 {0 30}}}
        }
    }
    ihp {
        transistor {
            sg13_lv_nmos {symbol sg13g2_pr/sg13_lv_nmos.sym pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        }
        resistor {
            rppd {symbol sg13g2_pr/rppd.sym pins {P {0 -30} M {0 30}} body attribute}
        }
        capacitor {
            cap_cmim {symbol sg13g2_pr/cap_cmim.sym pins {c0 {0 -30} c1 {0 30}}}
        }
    }
}

# Format a length in m as um
proc um {metres} {
    return [format %.6g [expr {$metres * 1e6}]]
}

# Write the attributes of one kit device
proc attributes {kit kind name entry {body ""}} {
    set model [dict get $entry model]
    switch -- $kit,$kind {
        sky130,transistor {
            # Write the finger at its width with mult and m equal to the
            # finger count, so that mismatch is drawn for each finger.
            set width [um [dict get $entry finger_width]]
            return [join [list "name=$name" "W=$width" "L=[um [dict get $entry length]]" "nf=1" \
                "mult=[dict get $entry fingers]" \
                "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"" "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"" \
                "as=\"'int((nf+2)/2) * W/nf * 0.29'\"" "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"" \
                "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"" "sa=0 sb=0 sd=0" \
                "model=[string map {sky130_fd_pr__ {}} $model]" "spiceprefix=X"] \n]
        }
        sky130,resistor {
            set short [string map {sky130_fd_pr__ {}} $model]_[width_tag [dict get $entry width]]
            return [join [list "name=$name" "L=[um [dict get $entry length]]" \
                "model=$short" "spiceprefix=X" "mult=1"] \n]
        }
        sky130,capacitor {
            return [join [list "name=$name" "model=[string map {sky130_fd_pr__ {}} $model]" \
                "W=[um [dict get $entry width]]" "L=[um [dict get $entry length]]" \
                "MF=[dict get $entry count]" "spiceprefix=X"] \n]
        }
        ihp,transistor {
            # Write one device of the total width with ng fingers, as the
            # sizing decks simulate it.
            set fingers [dict get $entry fingers]
            set width [format %.6g [expr {[dict get $entry finger_width] * 1e6 * $fingers}]]
            return [join [list "name=$name" "l=[um [dict get $entry length]]u" "w=${width}u" \
                "ng=$fingers" "m=1" "model=$model" "spiceprefix=X"] \n]
        }
        ihp,resistor {
            # The body is an attribute of the symbol, not a pin.
            return [join [list "name=$name" "w=[format %.6g [dict get $entry width]]" \
                "l=[format %.6g [dict get $entry length]]" "model=$model" "body=$body" \
                "spiceprefix=X" "b=0" "m=1"] \n]
        }
        ihp,capacitor {
            return [join [list "name=$name" "model=$model" "w=[format %.6g [dict get $entry width]]" \
                "l=[format %.6g [dict get $entry length]]" "m=[dict get $entry count]" "spiceprefix=X"] \n]
        }
    }
    fail "kit $kit has no $kind symbols"
}

# Name the kit's fixed width of res_xhigh_po and res_high_po
proc width_tag {metres} {
    set width [um $metres]
    foreach tag {0p35 0p69 1p41 2p85 5p73} {
        if {[string map {p .} $tag] == $width} {
            return $tag
        }
    }
    fail "the kit's poly resistors have no symbol of width $width um"
}

# Find a symbol and its pins for a device
proc symbol_of {kit kind entry} {
    set model [dict get $entry model]
    set table [dict get $::symbols $kit $kind]
    if {![dict exists $table $model]} {
        fail "kit $kit has no symbol for $model"
    }
    set found [dict get $table $model]
    set symbol [dict get $found symbol]
    if {[string match *WIDTH* $symbol]} {
        set symbol [string map [list WIDTH [width_tag [dict get $entry width]]] $symbol]
    }
    set body pin
    if {[dict exists $found body]} {
        set body [dict get $found body]
    }
    return [list $symbol [dict get $found pins] $body]
}

# Give a device's sizing entry, or nothing where the kit has none
proc entry_of {kit sizing key} {
    if {[dict exists $sizing $key]} {
        return [dict get $sizing $key]
    }
    if {![dict exists $::dummies $kit $key]} {
        return ""
    }
    set dummy [dict get $::dummies $kit $key]
    set from [dict get $dummy from]
    if {![dict exists $sizing $from]} {
        fail "dummy $key is drawn from $from, which the sizing file lacks"
    }
    return [dict replace [dict get $sizing $from] fingers [dict get $dummy fingers]]
}

# Size a capacitor as lew::decap draws it
# The sizing file counts units of its full side, but lew::decap cuts the
# units back to the least grid side that reaches the value asked for, so the
# unit count, side and value come from lew::decap_plan. A kit that lew does
# not draw yet keeps the sizing file's units.
proc drawn_capacitor {kit key entry} {
    if {$kit ni $::lew::known_kits} {
        return $entry
    }
    set space [lew::load_kit make_core $kit]
    set ::lew::active $kit

    # find the kit device of the model
    set model [dict get $entry model]
    set found ""
    dict for {name device} [set ${space}::devices] {
        if {[dict get $device type] eq "capacitor" && [dict get $device model] eq $model} {
            set found $name
        }
    }
    if {$found eq ""} {
        fail "$key: kit $kit has no lew::decap device of model $model"
    }

    # plan the array of the value asked for
    set picofarads [lew::plain [expr {[dict get $entry farads] * 1e12}]]
    set device [dict get [set ${space}::devices] $found]
    if {[catch {lew::decap_plan lew::decap $found $device $picofarads} plan]} {
        fail "$key: $plan"
    }
    set side [expr {[dict get $plan side] * 1e-6}]
    return [dict replace $entry width $side length $side count [dict get $plan units]]
}

# Kind of each sizing entry
proc kind_of {key} {
    switch -glob -- $key {
        m* {return transistor}
        r* {return resistor}
        c* {return capacitor}
    }
    fail "entry $key has no kind"
}

# Write the schematic of one kit
proc write_core {kit sizing_file output} {
    if {![dict exists $::symbols $kit]} {
        fail "kit $kit has no core symbols yet (known: [join [dict keys $::symbols] {, }])"
    }
    if {[catch {lew::read_sizing $sizing_file $kit} sizing]} {
        fail $sizing
    }

    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2"
    lappend lines "* Generated by $::script_name from sizing/lna_$kit.tcl."
    lappend lines "* Run the script again instead of editing this file."
    lappend lines "}"
    lappend lines "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend lines "T {lna_core, $kit} 0 -300 0 0 0.6 0.6 {}"
    lappend lines "T {cascode LNA core for 2.44 GHz, sized by the method in sizing/lna_$kit.tcl} 0 -250 0 0 0.3 0.3 {}"

    # ports
    set y -150
    set number 1
    foreach port $::ports {
        lappend lines "C {devices/iopin.sym} 0 $y 0 0 {name=p$number lab=$port sim_pinnumber=$number}"
        incr y 30
        incr number
    }

    # devices on a grid, each pin wired to a net label
    set column 0
    set label 1
    foreach {name key nets} $::devices {
        set entry [entry_of $kit $sizing $key]
        if {$entry eq ""} {
            continue
        }
        set kind [kind_of $key]
        if {$kind eq "capacitor"} {
            set entry [drawn_capacitor $kit $key $entry]
        }
        lassign [symbol_of $kit $kind $entry] symbol pins body_kind
        set body ""
        if {$body_kind ne "pin" && $kind eq "resistor"} {
            set body [lindex $nets end]
            set nets [lrange $nets 0 end-1]
        }
        if {[llength $nets] != [dict size $pins]} {
            fail "$name has [llength $nets] nets for the [dict size $pins] pins of $symbol"
        }
        set x [expr {300 + 250 * ($column % 6)}]
        set y [expr {-100 + 250 * ($column / 6)}]
        lappend lines "C {$symbol} $x $y 0 0 {[attributes $kit $kind $name $entry $body]\n}"
        foreach {pin offset} $pins net $nets {
            lassign $offset dx dy
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            set side [expr {$dx < 0 ? -1 : 1}]
            set lx [expr {$px + 40 * $side}]
            lappend lines "N $px $py $lx $py {lab=$net}"
            set flip [expr {$side < 0 ? 0 : 1}]
            lappend lines "C {devices/lab_pin.sym} $lx $py 0 $flip {name=l$label sig_type=std_logic lab=$net}"
            incr label
        }
        incr column
    }

    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    puts "make_core: wrote $output"
}

# Run
# A sizing file other than the kit's own serves the tests.
if {[llength $argv] < 1 || [llength $argv] > 3} {
    fail "usage: tclsh $script_name KIT ?OUTPUT? ?SIZING?"
}
lassign $argv kit output sizing_file
if {$output eq ""} {
    set output [file join $root xschem lna_core_$kit.sch]
}
if {$sizing_file eq ""} {
    set sizing_file [file join $root sizing lna_$kit.tcl]
}
write_core $kit $sizing_file $output
