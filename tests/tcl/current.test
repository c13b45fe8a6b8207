# Current-density rule of lew

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lew::set_kit lew::current sky130

# Read the average DC limit of each layer section of the kit's technology LEF
# Returns a dictionary from section name to its limit and its unit.
proc current_lef_limits {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    set file [open $path]
    set text [read $file]
    close $file
    set limits {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^LAYER\s+(\S+)} $line -> section]} {
            set type ""
        } elseif {[regexp {^\s*TYPE\s+(\S+)} $line -> type]} {
        } elseif {[regexp {^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)} $line -> value]} {
            dict set limits $section [list $value [dict get {ROUTING mA/um CUT mA} $type]]
        } elseif {[regexp {^END\s} $line]} {
            set section ""
        }
    }
    return $limits
}

# kit table against the technology LEF
test table-lef {each limit and unit of the table is that of its LEF layer section} -body {
    set lef [current_lef_limits]
    set wrong {}
    dict for {key entry} $lew::kit::sky130::current_density {
        lassign $entry value unit section
        if {![dict exists $lef $section] || [dict get $lef $section] ne [list $value $unit]} {
            lappend wrong $key
        }
    }
    list [dict size $lef] $wrong
} -result {10 {}}

test table-complete {every LEF section with a limit has an entry} -body {
    set sections [lmap entry [dict values $lew::kit::sky130::current_density] {lindex $entry 2}]
    lmap section [dict keys [current_lef_limits]] {
        expr {$section in $sections ? [continue] : $section}
    }
} -result {}

test supply-current {the supply current is the 5 mA of the idd row} -body {
    expr {[lew::supply_current] == 5}
} -result 1

# widths for 5 mA, 5 / limit rounded up to 5 nm
foreach {key width hand} {
    m1 1.79  {5 / 2.8 = 1.7857 um}
    m2 1.79  {5 / 2.8 = 1.7857 um}
    m3 0.74  {5 / 6.8 = 0.7353 um}
    m4 0.74  {5 / 6.8 = 0.7353 um}
    m5 0.495 {5 / 10.17 = 0.4916 um}
} {
    test width-$key "5 mA on $key needs $width um ($hand)" -body {
        lew::current_width $key 5
    } -result $width
}

# widths at their edges
# A width of 1.79 um of metal2 carries 1.79 * 2.8 = 5.012 mA.
test width-inside {5.012 mA on metal2 fits 1.79 um} -body {
    lew::current_width m2 5.012
} -result 1.79

test width-past {5.0121 mA on metal2 takes one grid step more} -body {
    lew::current_width m2 5.0121
} -result 1.795

test width-least {a tiny current takes one grid step} -body {
    lew::current_width m2 0.001
} -result 0.005

test width-decimal {a current with a leading zero is read as a decimal} -body {
    lew::current_width m2 010
} -result 3.575

# via counts for 5 mA, 5 / limit rounded up
foreach {key count hand} {
    mcon 14 {5 / 0.36 = 13.9}
    via1 18 {5 / 0.29 = 17.2}
    via2 11 {5 / 0.48 = 10.4}
    via3 11 {5 / 0.48 = 10.4}
    via4 3  {5 / 2.49 = 2.008}
} {
    test vias-$key "5 mA through $key needs $count cuts ($hand)" -body {
        lew::current_vias $key 5
    } -result $count
}

# via counts at their edges
# 18 cuts of via1 carry 18 * 0.29 = 5.22 mA.
test vias-inside {5.22 mA through via1 fits 18 cuts} -body {
    lew::current_vias via1 5.22
} -result 18

test vias-past {5.2201 mA through via1 takes a cut more} -body {
    lew::current_vias via1 5.2201
} -result 19

test vias-least {a tiny current takes one cut} -body {
    lew::current_vias via1 0.001
} -result 1

# unknown layers
foreach key {li poly metal2} {
    test width-unknown-$key "layer $key has no limit and is refused" -body {
        refusal {lew::current_width $key 5}
    } -match glob -result "lew::current_width: layer $key has no current-density limit in kit sky130 (layers with a limit: m1, m2, *)"
}

test vias-unknown {a via layer the table lacks is refused} -body {
    refusal {lew::current_vias licon 5}
} -match glob -result {lew::current_vias: layer licon has no current-density limit in kit sky130*}

test width-of-via {a width asked of a via is refused} -body {
    refusal {lew::current_width via1 5}
} -result {lew::current_width: layer via1 is a via, limited in mA for each cut, so lew::current_vias gives its count}

test vias-of-metal {a via count asked of a metal is refused} -body {
    refusal {lew::current_vias m2 5}
} -result {lew::current_vias: layer m2 is a metal, limited in mA/um, so lew::current_width gives its width}

# garbled currents
foreach {name current message} {
    unit     5mA  {current 5mA is not a positive decimal in mA}
    word     five {current five is not a positive decimal in mA}
    empty    {}   {current  is not a positive decimal in mA}
    zero     0    {current 0 is not a positive decimal in mA}
    negative -5   {current -5 is not a positive decimal in mA}
    hex      0x10 {current 0x10 is not a positive decimal in mA}
    nan      NaN  {current NaN is not a number (NaN), but a current in mA}
    inf      Inf  {current Inf is infinite (Inf), but a current in mA}
} {
    test width-garbled-$name "a current of \"$current\" is refused" -body {
        refusal {lew::current_width m2 $current}
    } -result "lew::current_width: $message"

    test vias-garbled-$name "a via current of \"$current\" is refused" -body {
        refusal {lew::current_vias via1 $current}
    } -result "lew::current_vias: $message"
}

# no kit
test no-kit {without a kit the rule is refused} -body {
    set kit $::lew::active
    set ::lew::active ""
    set message [refusal {lew::current_width m2 5}]
    set ::lew::active $kit
    set message
} -result {lew::current_width: no kit is set, so there is no current-density table to read}

cleanupTests
