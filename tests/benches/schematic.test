# Core schematic against the sizing file

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lew sizing.tcl]

# Read the devices of an lna_core netlist as name to parameters
# Continuation lines are joined first, and each device keeps its model and
# its name=value words.
proc netlist_devices {text} {
    set joined [regsub -all {\n\+} $text { }]
    set devices [dict create]
    set inside 0
    foreach line [split $joined \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set inside 1; continue}
            .ends {set inside 0; continue}
            x* {}
            default {continue}
        }
        if {!$inside} {
            continue
        }
        set parameters [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {![dict size $parameters]} {
                set model $word
            }
        }
        dict set parameters model $model
        dict set devices [string toupper [lindex $words 0]] $parameters
    }
    return $devices
}

# List where a netlist differs from the sizing file
proc size_differences {devices sizing {kit sky130}} {
    set differences {}
    set expected {
        XM1 m1 transistor XM2 m2 transistor XM3 m3 transistor
        XR1 r1 resistor XR2 r2 resistor XRB1 rb1 resistor XRB2 rb2 resistor
        XRD rd resistor XRF rf resistor XCF cf capacitor XCG cg capacitor XC1 c1 capacitor
    }
    foreach {name key kind} $expected {
        set sized [dict exists $sizing $key]
        set drawn [dict exists $devices $name]
        if {!$sized && !$drawn} {
            continue
        }
        if {$sized != $drawn} {
            lappend differences "$name: [expr {$sized ? {in the sizing file but not in the netlist} : {in the netlist but not in the sizing file}}]"
            continue
        }
        set entry [dict get $sizing $key]
        set device [dict get $devices $name]
        switch -- $kit,$kind {
            ihp,transistor {
                set fingers [dict get $entry fingers]
                set wanted [list model [dict get $entry model] \
                    w [format %.6gu [expr {[dict get $entry finger_width] * 1e6 * $fingers}]] \
                    l [format %.6gu [expr {[dict get $entry length] * 1e6}]] ng $fingers m 1]
            }
            ihp,resistor {
                set wanted [list model [dict get $entry model] w [dict get $entry width] \
                    l [dict get $entry length] b 0 m 1]
            }
            ihp,capacitor {
                set wanted [list model [dict get $entry model] w [dict get $entry width] \
                    l [dict get $entry length] m [dict get $entry count]]
            }
            sky130,transistor {
                set wanted [list model [dict get $entry model] w [expr {[dict get $entry finger_width] * 1e6}] \
                    l [expr {[dict get $entry length] * 1e6}] nf 1 \
                    mult [dict get $entry fingers] m [dict get $entry fingers]]
            }
            sky130,resistor {
                set model [dict get $entry model]
                set width [expr {[dict get $entry width] * 1e6}]
                if {$model eq "sky130_fd_pr__res_xhigh_po"} {
                    set model ${model}_[string map {. p} [format %.2f $width]]
                    set wanted [list model $model l [expr {[dict get $entry length] * 1e6}] m 1]
                } else {
                    set wanted [list model $model w $width l [expr {[dict get $entry length] * 1e6}] m 1]
                }
            }
            sky130,capacitor {
                set wanted [list model [dict get $entry model] w [expr {[dict get $entry width] * 1e6}] \
                    l [expr {[dict get $entry length] * 1e6}] m [dict get $entry count]]
            }
        }
        foreach {parameter value} $wanted {
            if {![dict exists $device $parameter]} {
                lappend differences "$name: no $parameter"
                continue
            }
            set drawn_value [dict get $device $parameter]
            if {[string is double -strict $value]} {
                if {![string is double -strict $drawn_value] || abs($drawn_value - $value) > 1e-9 * max(1.0, abs($value))} {
                    lappend differences "$name: $parameter is $drawn_value, the sizing file asks $value"
                }
            } elseif {$drawn_value ne $value} {
                lappend differences "$name: $parameter is $drawn_value, the sizing file asks $value"
            }
        }
    }
    return $differences
}

# Read a file whole
proc schematic_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Type out and netlist the core of each kit once
# The SG13G2 netlist needs KIT=ihp, which picks that kit's xschemrc.
set folder [file join [tcltest::configure -tmpdir] schematic]
foreach kit {sky130 ihp} {
    file mkdir [file join $folder $kit]
    puts "schematic: typing out and netlisting the $kit core in [file join $folder $kit]"
    set sizing_file($kit) [file join $root sizing lna_$kit.tcl]
    set committed($kit) [file join $root xschem lna_core_$kit.sch]
    set typed($kit) [file join $folder $kit lna_core_$kit.sch]
    set netlist($kit) [file join $folder $kit lna_core.spice]
    set make_status($kit) [catch {exec tclsh [file join $root xschem make_core.tcl] $kit $typed($kit) 2>@1} make_output($kit)]
    set netlist_status($kit) [catch {exec env KIT=$kit bash [file join $root xschem netlist.sh] $committed($kit) $netlist($kit) lna_core 2>@1} netlist_output($kit)]

    test schematic-typed-$kit "the committed $kit schematic equals a fresh run of its generator" -body {
        if {$make_status($kit)} {
            error $make_output($kit)
        }
        expr {[schematic_text $typed($kit)] eq [schematic_text $committed($kit)]}
    } -result 1

    test schematic-sizes-$kit "every device of the $kit netlist has the size of the sizing file" -body {
        if {$netlist_status($kit)} {
            error $netlist_output($kit)
        }
        size_differences [netlist_devices [schematic_text $netlist($kit)]] [lew::read_sizing $sizing_file($kit) $kit] $kit
    } -result {}

    test schematic-ports-$kit "the $kit core subcircuit has the plan's ports in order" -body {
        if {$netlist_status($kit)} {
            error $netlist_output($kit)
        }
        regexp -line {^\.subckt lna_core (.*)$} [schematic_text $netlist($kit)] -> ports
        string trim $ports
    } -result {rfin src rfout vload vdd vss}
}

# Damage the netlist, so that the comparison shows it can fail
set sizing [lew::read_sizing $sizing_file(sky130) sky130]
set sample {
.subckt lna_core rfin src rfout vload vdd vss
XM1 node rfin src vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=40 m=40
XM2 rfout gate2 node vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=16 m=16
XM3 reference reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=2 m=2
XR1 reference vload vss sky130_fd_pr__res_xhigh_po_1p41 L=2.585 mult=1 m=1
XR2 rfin reference vss sky130_fd_pr__res_xhigh_po_1p41 L=6.735 mult=1 m=1
XRB1 gate2 vload vss sky130_fd_pr__res_xhigh_po_1p41 L=1.755 mult=1 m=1
XRB2 vss gate2 vss sky130_fd_pr__res_xhigh_po_1p41 L=23.565 mult=1 m=1
XRD vload rfout vss sky130_fd_pr__res_xhigh_po_5p73 L=1.61 mult=1 m=1
XRF vload vdd sky130_fd_pr__res_generic_po W=5 L=10.255 m=1
XCF vload vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12
XCG gate2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
.ends
}

test compare-sample {the sample netlist matches the sizing file} -body {
    size_differences [netlist_devices $sample] $sizing
} -result {}

test compare-fingers {a halved M1 is named} -body {
    size_differences [netlist_devices [string map {{mult=40 m=40} {mult=20 m=20}} $sample]] $sizing
} -result {{XM1: mult is 20, the sizing file asks 40} {XM1: m is 20, the sizing file asks 40}}

test compare-mult-only {m without the same mult is named} -body {
    size_differences [netlist_devices [string map {{mult=16 m=16} {mult=1 m=16}} $sample]] $sizing
} -result {{XM2: mult is 1, the sizing file asks 16}}

test compare-missing {a missing decap is named} -body {
    set text [regsub -line {^XCF .*$} $sample {}]
    size_differences [netlist_devices $text] $sizing
} -result {{XCF: in the sizing file but not in the netlist}}

test compare-extra {a device the sizing file lacks is named} -body {
    set text [string map {.ends "XC1 rfin src sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends"} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XC1: in the netlist but not in the sizing file}}

test compare-resistor {a resistor of another length and one of another width are named} -body {
    set text [string map {L=2.585 L=2.6 res_xhigh_po_5p73 res_xhigh_po_2p85} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XR1: l is 2.6, the sizing file asks 2.585} {XRD: model is sky130_fd_pr__res_xhigh_po_2p85, the sizing file asks sky130_fd_pr__res_xhigh_po_5p73}}

test compare-garbled {a size that is not a number is named} -body {
    size_differences [netlist_devices [string map {L=1.755 L=abc} $sample]] $sizing
} -result {{XRB1: l is abc, the sizing file asks 1.755}}

test compare-ihp-fingers {a halved SG13G2 M1 is named} -body {
    set text [string map {{w=288u l=0.13u ng=72} {w=144u l=0.13u ng=36}} [schematic_text $netlist(ihp)]]
    size_differences [netlist_devices $text] [lew::read_sizing $sizing_file(ihp) ihp] ihp
} -result {{XM1: w is 144u, the sizing file asks 288u} {XM1: ng is 36, the sizing file asks 72}}

test compare-ihp-resistor {an SG13G2 resistor of another length is named} -body {
    set text [string map {l=2.42e-05 l=2.5e-05} [schematic_text $netlist(ihp)]]
    size_differences [netlist_devices $text] [lew::read_sizing $sizing_file(ihp) ihp] ihp
} -result {{XR1: l is 2.5e-05, the sizing file asks 2.42e-05}}

cleanupTests
