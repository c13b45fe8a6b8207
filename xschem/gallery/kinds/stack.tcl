# Gallery schematic of lew::stack

namespace eval kinds::stack {}

# Check the options and return the entry
# The -cs and -cg values are rfmos options without -dev, which the stack
# gives to both devices.
proc kinds::stack::check {cell words} {
    set stack [option_dict $cell stack $words {-dev -shared_diff -cs -cg}]
    foreach option {-dev -shared_diff -cs -cg} {
        if {![dict exists $stack $option]} {
            fail "$cell: the stack has no $option"
        }
    }
    set shared [dict get $stack -shared_diff]
    if {$shared ni {0 1}} {
        fail "$cell: -shared_diff $shared is neither 0 nor 1"
    }

    # both devices
    set dev [dict get $stack -dev]
    set devices {}
    foreach option {-cs -cg} {
        set words [dict get $stack $option]
        if {[catch {llength $words}] || "-dev" in $words} {
            fail "$cell: $option holds no rfmos options without -dev: $words"
        }
        dict set devices $option [kinds::rfmos::check "$cell $option" [list -dev $dev {*}$words]]
    }

    # equal fingers on shared diffusion
    if {$shared} {
        foreach {key what} {fingers {finger count} width {finger width} length {length}} {
            set cs_value [dict get $devices -cs $key]
            set cg_value [dict get $devices -cg $key]
            if {$cs_value != $cg_value} {
                fail "$cell: -shared_diff 1 needs the same $what in -cs and -cg, but -cs has $cs_value and -cg has $cg_value"
            }
        }
        set ports {d g2 g1 s}
    } else {
        set ports {d g2 x g1 s}
    }
    return [dict create shared $shared cs [dict get $devices -cs] cg [dict get $devices -cg] ports $ports]
}

# Describe the device in one line
proc kinds::stack::describe {entry} {
    dict with entry {}
    if {$shared} {
        set count [dict get $cs fingers]
        set pairs [expr {$count == 1 ? "1 series pair" : "$count series pairs"}]
        return "nfet_01v8 CS-CG cascode on shared diffusion, $pairs of [dict get $cs width] um x [dict get $cs length] um"
    }
    set parts {}
    foreach role {CS CG} device [list $cs $cg] {
        set count [dict get $device fingers]
        set fingers [expr {$count == 1 ? "1 finger" : "$count fingers"}]
        lappend parts "$role $fingers of [dict get $device width] um x [dict get $device length] um"
    }
    return "nfet_01v8 CS-CG cascode, [join $parts {, }], cascode node x strapped in metal"
}

# Write the device lines
# On shared diffusion each finger is one CS and one CG device at mult=1 with
# an internal node of its own, x1, x2 and so on, because the extraction finds
# each pair's uncontacted diffusion as a separate net.
proc kinds::stack::devices {entry body} {
    dict with entry {}
    set lines {}
    if {!$shared} {
        dict with cg {
            lappend lines {*}[kinds::rfmos::nfet M2 400 0 $width $length $fingers d g2 x $body]
        }
        dict with cs {
            lappend lines {*}[kinds::rfmos::nfet M1 400 200 $width $length $fingers x g1 s $body]
        }
        return $lines
    }
    dict with cs {}
    for {set pair 1} {$pair <= $fingers} {incr pair} {
        set x [expr {160 + 240 * $pair}]
        lappend lines {*}[kinds::rfmos::nfet M2_$pair $x 0 $width $length 1 d g2 x$pair $body]
        lappend lines {*}[kinds::rfmos::nfet M1_$pair $x 200 $width $length 1 x$pair g1 s $body]
    }
    return $lines
}
