# Core schematic against the sizing file and the layout

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lew lew.tcl]

# Dummies of each kit's layout
# The SKY130 layout stands one finger of M1's size between M1 and M3, with
# every terminal on vss.
set dummies {
    sky130 {
        m4 {from m1 fingers 1 nodes {vss vss vss vss}}
    }
}

# Read the devices of an lna_core netlist as name to parameters
# Continuation lines are joined first, and each device keeps its nodes, its
# model and its name=value words.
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
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {![dict size $parameters]} {
                lappend positional $word
            }
        }
        dict set parameters model [lindex $positional end]
        dict set parameters nodes [lrange $positional 0 end-1]
        dict set devices [string toupper [lindex $words 0]] $parameters
    }
    return $devices
}

# Plan a SKY130 decap as lew::decap draws it
# Returns the unit side in um and the unit count for the entry's farads.
proc planned_decap {entry} {
    set space [lew::load_kit schematic sky130]
    set ::lew::active sky130
    set name [string map {sky130_fd_pr__ {}} [dict get $entry model]]
    set device [dict get [set ${space}::devices] $name]
    set picofarads [lew::plain [expr {[dict get $entry farads] * 1e12}]]
    set plan [lew::decap_plan schematic $name $device $picofarads]
    return [list [dict get $plan side] [dict get $plan units]]
}

# Give the entries that the kit's netlist must hold
# These are the sizing file's entries and the layout's dummies, each dummy
# an entry of the device it copies with its own finger count and nodes.
proc wanted_entries {sizing kit} {
    set entries $sizing
    if {[dict exists $::dummies $kit]} {
        dict for {key dummy} [dict get $::dummies $kit] {
            set entry [dict replace [dict get $sizing [dict get $dummy from]] fingers [dict get $dummy fingers]]
            dict set entries $key [dict replace $entry nodes [dict get $dummy nodes]]
        }
    }
    return $entries
}

# List where a netlist differs from the sizing file and the layout
proc size_differences {devices sizing {kit sky130}} {
    set differences {}
    set expected {
        XM1 m1 transistor XM2 m2 transistor XM3 m3 transistor XM4 m4 transistor
        XR1 r1 resistor XR2 r2 resistor XRB1 rb1 resistor XRB2 rb2 resistor
        XRD rd resistor XRF rf resistor XCF cf capacitor XCG cg capacitor XC1 c1 capacitor
    }
    set entries [wanted_entries $sizing $kit]
    foreach {name key kind} $expected {
        set sized [dict exists $entries $key]
        set drawn [dict exists $devices $name]
        if {!$sized && !$drawn} {
            continue
        }
        if {$sized != $drawn} {
            lappend differences "$name: [expr {$sized ? {wanted but not in the netlist} : {in the netlist but not wanted}}]"
            continue
        }
        set entry [dict get $entries $key]
        set device [dict get $devices $name]
        set source "the sizing file"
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
                if {[dict exists $entry nodes]} {
                    lappend wanted nodes [dict get $entry nodes]
                    set source "the layout's dummy"
                }
            }
            sky130,resistor {
                set width [expr {[dict get $entry width] * 1e6}]
                set model [dict get $entry model]_[string map {. p} [format %.2f $width]]
                set wanted [list model $model l [expr {[dict get $entry length] * 1e6}] m 1]
            }
            sky130,capacitor {
                lassign [planned_decap $entry] side units
                set wanted [list model [dict get $entry model] w $side l $side mf $units m $units]
                set source lew::decap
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
                    lappend differences "$name: $parameter is $drawn_value, $source asks $value"
                }
            } elseif {$drawn_value ne $value} {
                lappend differences "$name: $parameter is $drawn_value, $source asks $value"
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

# Type out the SKY130 core from a sizing file with one entry changed
# Returns the generator's status and output, and the W, L and MF of the
# named capacitor in the typed schematic.
proc typed_capacitor {name key entry} {
    set folder [file join [tcltest::configure -tmpdir] schematic sized]
    file mkdir $folder
    set text [schematic_text $::sizing_file(sky130)]
    set text [regsub -line [format {^%s \{.*\}$} $key] $text [list $key $entry]]
    set sizing_path [file join $folder lna_sky130_$key.tcl]
    set output [file join $folder lna_core_$key.sch]
    set channel [open $sizing_path w]
    puts -nonewline $channel $text
    close $channel
    file delete $output
    puts "schematic: typing out the sky130 core with $key {$entry}"
    if {[catch {exec tclsh [file join $::root xschem make_core.tcl] sky130 $output $sizing_path 2>@1} message]} {
        return [list failed [string trim $message]]
    }
    set pattern [format {name=%s\nmodel=\S+\nW=(\S+)\nL=(\S+)\nMF=(\S+)\n} $name]
    if {![regexp $pattern [schematic_text $output] -> width length units]} {
        return [list typed "no $name"]
    }
    return [list typed $width $length $units]
}

set capacitor_model {model sky130_fd_pr__cap_mim_m3_1 width 3e-05 length 3e-05 count 1}

test typed-one-unit {a CG just under one full unit is typed as one cut-back unit} -body {
    typed_capacitor CG cg "$capacitor_model farads 1.81e-12"
} -result {typed 29.935 29.935 1}

test typed-two-units {a CG just over one full unit is typed as two units} -body {
    typed_capacitor CG cg "$capacitor_model farads 1.83e-12"
} -result {typed 21.24 21.24 2}

test typed-largest {a CF at the area budget is typed as 36 units} -body {
    typed_capacitor CF cf "$capacitor_model farads 6.54e-11"
} -result {typed 29.99 29.99 36}

test typed-past-budget {a CF just past the area budget stops the generator} -body {
    lassign [typed_capacitor CF cf "$capacitor_model farads 6.56e-11"] status message
    list $status [string match "*cf: lew::decap: -c 65.6 pF needs 37 units*past 40000 um2*" $message]
} -result {failed 1}

test typed-garbled {a CF whose value is not a number stops the generator} -body {
    lassign [typed_capacitor CF cf "$capacitor_model farads 2e-11pF"] status message
    list $status [string match {*cf farads is "2e-11pF", not a number*} $message]
} -result {failed 1}

test typed-no-value {a CF without its value stops the generator} -body {
    lassign [typed_capacitor CF cf $capacitor_model] status message
    list $status [string match {*cf has no field farads*} $message]
} -result {failed 1}

# Damage the netlist, so that the comparison shows it can fail
set sizing [lew::read_sizing $sizing_file(sky130) sky130]
set sample {
.subckt lna_core rfin src rfout vload vdd vss
XM1 node rfin src vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=104 m=104
XM2 rfout gate2 node vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=40 m=40
XM3 reference reference vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=4 m=4
XM4 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
XR1 reference vload vss sky130_fd_pr__res_high_po_0p69 L=9.31 mult=1 m=1
XR2 rfin reference vss sky130_fd_pr__res_xhigh_po_0p35 L=5.45 mult=1 m=1
XRB1 gate2 vload vss sky130_fd_pr__res_xhigh_po_1p41 L=1.805 mult=1 m=1
XRB2 vss gate2 vss sky130_fd_pr__res_xhigh_po_1p41 L=23.415 mult=1 m=1
XRD vload rfout vss sky130_fd_pr__res_xhigh_po_5p73 L=1.61 mult=1 m=1
XRF vload vdd vss sky130_fd_pr__res_high_po_5p73 L=0.515 mult=1 m=1
XCF vload vss sky130_fd_pr__cap_mim_m3_1 W=28.72 L=28.72 MF=12 m=12
XCG gate2 vss sky130_fd_pr__cap_mim_m3_1 W=22.215 L=22.215 MF=2 m=2
.ends
}

test compare-sample {the sample netlist matches the sizing file and the layout} -body {
    size_differences [netlist_devices $sample] $sizing
} -result {}

test compare-fingers {a halved M1 is named} -body {
    size_differences [netlist_devices [string map {{mult=104 m=104} {mult=52 m=52}} $sample]] $sizing
} -result {{XM1: mult is 52, the sizing file asks 104} {XM1: m is 52, the sizing file asks 104}}

test compare-mult-only {m without the same mult is named} -body {
    size_differences [netlist_devices [string map {{mult=40 m=40} {mult=1 m=40}} $sample]] $sizing
} -result {{XM2: mult is 1, the sizing file asks 40}}

test compare-missing {a missing decap is named} -body {
    set text [regsub -line {^XCF .*$} $sample {}]
    size_differences [netlist_devices $text] $sizing
} -result {{XCF: wanted but not in the netlist}}

test compare-extra {a device the sizing file lacks is named} -body {
    set text [string map {.ends "XC1 rfin src sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n.ends"} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XC1: in the netlist but not wanted}}

test compare-decap-whole-units {decaps in whole 30 um units are named} -body {
    set text [string map {W=28.72 W=30 L=28.72 L=30 W=22.215 W=30 L=22.215 L=30} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XCF: w is 30, lew::decap asks 28.72} {XCF: l is 30, lew::decap asks 28.72} {XCG: w is 30, lew::decap asks 22.215} {XCG: l is 30, lew::decap asks 22.215}}

test compare-decap-side {a CF side one grid step over or under is named} -body {
    set over [string map {W=28.72 W=28.725} $sample]
    set under [string map {L=28.72 L=28.715} $sample]
    concat [size_differences [netlist_devices $over] $sizing] [size_differences [netlist_devices $under] $sizing]
} -result {{XCF: w is 28.725, lew::decap asks 28.72} {XCF: l is 28.715, lew::decap asks 28.72}}

test compare-decap-units {a CG of one unit more or less is named} -body {
    set more [string map {{MF=2 m=2} {MF=3 m=3}} $sample]
    set less [string map {{MF=2 m=2} {MF=1 m=1}} $sample]
    concat [size_differences [netlist_devices $more] $sizing] [size_differences [netlist_devices $less] $sizing]
} -result {{XCG: mf is 3, lew::decap asks 2} {XCG: m is 3, lew::decap asks 2} {XCG: mf is 1, lew::decap asks 2} {XCG: m is 1, lew::decap asks 2}}

test compare-dummy-missing {a missing M4 dummy is named} -body {
    size_differences [netlist_devices [regsub -line {^XM4 .*$} $sample {}]] $sizing
} -result {{XM4: wanted but not in the netlist}}

test compare-dummy-nodes {an M4 dummy with its drain off vss is named} -body {
    set text [string map {{XM4 vss vss} {XM4 node vss}} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XM4: nodes is node vss vss vss, the layout's dummy asks vss vss vss vss}}

test compare-dummy-fingers {an M4 dummy of two fingers or of another width is named} -body {
    set text [string map {{W=2 nf=1 mult=1 m=1} {W=2 nf=1 mult=2 m=2}} $sample]
    set wide [string map {{W=2 nf=1 mult=1 m=1} {W=5 nf=1 mult=1 m=1}} $sample]
    concat [size_differences [netlist_devices $text] $sizing] [size_differences [netlist_devices $wide] $sizing]
} -result {{XM4: mult is 2, the layout's dummy asks 1} {XM4: m is 2, the layout's dummy asks 1} {XM4: w is 5, the layout's dummy asks 2.0}}

test compare-resistor {a resistor of another length and one of another width are named} -body {
    set text [string map {L=9.31 L=9.32 res_xhigh_po_5p73 res_xhigh_po_2p85} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XR1: l is 9.32, the sizing file asks 9.31} {XRD: model is sky130_fd_pr__res_xhigh_po_2p85, the sizing file asks sky130_fd_pr__res_xhigh_po_5p73}}

test compare-resistor-kind {an R1 of res_xhigh_po where the sizing file asks res_high_po is named} -body {
    set text [string map {res_high_po_0p69 res_xhigh_po_0p69} $sample]
    size_differences [netlist_devices $text] $sizing
} -result {{XR1: model is sky130_fd_pr__res_xhigh_po_0p69, the sizing file asks sky130_fd_pr__res_high_po_0p69}}

test compare-garbled {a size that is not a number is named} -body {
    size_differences [netlist_devices [string map {L=1.805 L=abc} $sample]] $sizing
} -match glob -result {{XRB1: l is abc, the sizing file asks 1.805*}}

test compare-ihp-fingers {a halved SG13G2 M1 is named} -body {
    set text [string map {{w=288u l=0.13u ng=72} {w=144u l=0.13u ng=36}} [schematic_text $netlist(ihp)]]
    size_differences [netlist_devices $text] [lew::read_sizing $sizing_file(ihp) ihp] ihp
} -result {{XM1: w is 144u, the sizing file asks 288u} {XM1: ng is 36, the sizing file asks 72}}

test compare-ihp-resistor {an SG13G2 resistor of another length is named} -body {
    set text [string map {l=2.42e-05 l=2.5e-05} [schematic_text $netlist(ihp)]]
    size_differences [netlist_devices $text] [lew::read_sizing $sizing_file(ihp) ihp] ihp
} -result {{XR1: l is 2.5e-05, the sizing file asks 2.42e-05}}

cleanupTests
