# Sizing file reader

namespace eval ::lew::sizing {
    # models of each kit
    variable models {
        sky130 {
            transistor {sky130_fd_pr__nfet_01v8}
            resistor {sky130_fd_pr__res_xhigh_po sky130_fd_pr__res_high_po sky130_fd_pr__res_generic_po}
            capacitor {sky130_fd_pr__cap_mim_m3_1}
        }
        ihp {
            transistor {sg13_lv_nmos}
            resistor {rppd}
            capacitor {cap_cmim}
        }
    }

    # fields of each kind of entry
    variable fields {
        transistor {model finger_width length fingers}
        resistor {model width length ohms}
        capacitor {model width length count farads}
        bias {idd m1_current reference_current divider_current m1_gate m2_gate node vload m1_gm_id m2_gm_id}
        bench {l1}
    }

    # top keys and their kinds
    variable keys {
        kit word frequency positive supply positive temperature number
        m1 transistor m2 transistor m3 transistor
        r1 resistor r2 resistor rf resistor rb1 resistor rb2 resistor rd resistor
        cf capacitor cg capacitor c1 capacitor
        bias bias bench bench method method
    }
    variable optional {c1}
}

# Checks

# Stop with the file named
proc ::lew::sizing::fail {file message} {
    error "lew::read_sizing: $file: $message"
}

# Tell a number from any other word
proc ::lew::sizing::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Check a value of a field
proc ::lew::sizing::check_value {file where value kind} {
    if {![is_number $value]} {
        fail $file "$where is \"$value\", not a number"
    }
    switch -- $kind {
        positive {
            if {$value <= 0} {
                fail $file "$where is $value, not a positive number"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                fail $file "$where is $value, not a whole number of at least 1"
            }
        }
    }
}

# Check that a value is a dict with exactly the given fields
proc ::lew::sizing::check_fields {file key value wanted} {
    if {[catch {dict size $value}]} {
        fail $file "$key is not a list of field names and values"
    }
    foreach field [dict keys $value] {
        if {$field ni $wanted} {
            fail $file "$key has an unknown field $field (known: [join $wanted {, }])"
        }
    }
    foreach field $wanted {
        if {![dict exists $value $field]} {
            fail $file "$key has no field $field"
        }
    }
}

# Check one device entry
proc ::lew::sizing::check_device {file kit key value kind} {
    variable models
    variable fields
    check_fields $file $key $value [dict get $fields $kind]
    set model [dict get $value model]
    set known [dict get $models $kit $kind]
    if {$model ni $known} {
        fail $file "$key model $model is not a $kind of kit $kit (known: [join $known {, }])"
    }
    dict for {field number} $value {
        switch -- $field {
            model {}
            fingers - count {check_value $file "$key $field" $number count}
            default {check_value $file "$key $field" $number positive}
        }
    }
}

# Check the method's reference figures
proc ::lew::sizing::check_method {file value} {
    check_fields $file method $value {tt ss input_impedance output_impedance}
    foreach {corner wanted} {tt {ga_db nf_db k} ss {ga_db nf_db current}} {
        set figures [dict get $value $corner]
        check_fields $file "method $corner" $figures $wanted
        dict for {field number} $figures {
            check_value $file "method $corner $field" $number number
        }
    }
    foreach port {input_impedance output_impedance} {
        set impedance [dict get $value $port]
        if {[catch {llength $impedance} count] || $count != 2} {
            fail $file "method $port is \"$impedance\", not a pair {real imaginary}"
        }
        foreach number $impedance {
            check_value $file "method $port" $number number
        }
    }
}

# Reader

# Read a sizing file of a kit into a dict
# The file is data and is never evaluated: comment lines are dropped and
# the rest must form one dict with every key that the core needs.
proc ::lew::read_sizing {file kit} {
    variable sizing::models
    variable sizing::keys
    variable sizing::optional
    if {![dict exists $models $kit]} {
        error "lew::read_sizing: kit $kit has no sizing (known: [join [dict keys $models] {, }])"
    }
    if {![file isfile $file]} {
        sizing::fail $file "no such file"
    }

    # Drop comments and blank lines
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        append body $line \n
    }
    if {![info complete $body] || [catch {dict size $body} size]} {
        sizing::fail $file "the entries do not form a list of keys and values (unbalanced braces or an odd count)"
    }
    if {$size == 0} {
        sizing::fail $file "the file holds no entries"
    }

    # Check the keys
    set counts [dict create]
    foreach {key value} $body {
        dict incr counts $key
    }
    dict for {key count} $counts {
        if {![dict exists $keys $key]} {
            sizing::fail $file "unknown key $key (known: [join [dict keys $keys] {, }])"
        }
        if {$count > 1} {
            sizing::fail $file "key $key is given $count times"
        }
    }
    dict for {key kind} $keys {
        if {![dict exists $body $key] && $key ni $optional} {
            sizing::fail $file "key $key is missing"
        }
    }

    # Check each entry
    dict for {key value} $body {
        switch -- [dict get $keys $key] {
            word {
                if {$value ne $kit} {
                    sizing::fail $file "kit is \"$value\", but kit $kit was asked for"
                }
            }
            positive {sizing::check_value $file $key $value positive}
            number {sizing::check_value $file $key $value number}
            transistor - resistor - capacitor {
                sizing::check_device $file $kit $key $value [dict get $keys $key]
            }
            bias - bench {
                sizing::check_fields $file $key $value [dict get $sizing::fields $key]
                dict for {field number} $value {
                    sizing::check_value $file "$key $field" $number positive
                }
            }
            method {sizing::check_method $file $value}
        }
    }
    return $body
}
