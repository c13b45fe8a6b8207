# Upper limits, number forms and help of lew commands

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Give the most fingers of a row at the least length
# The row limit is 200 um; the pitch and ends come from the drawing's rules.
proc limits_most_fingers {length} {
    set ::lew::active sky130
    set most [lew::nm [lindex [lew::limit row_length] 0]]
    set empty [lew::row_length 0 [lew::nm $length]]
    set pitch [expr {[lew::row_length 1 [lew::nm $length]] - $empty}]
    return [expr {($most - $empty) / $pitch}]
}
lew::load_kit lew::rfmos sky130
set most_fingers [limits_most_fingers 0.15]

# rfmos width, length and finger count
test limits-rfmos-width-most {the largest finger width of the model bins is drawn} -body {
    lew::rfmos -kit sky130 -w 100 -nf 1 -name limits_w_most
} -result limits_w_most

test limits-rfmos-width-past {a finger width just past the model bins is refused} -body {
    refusal {lew::rfmos -kit sky130 -w 100.005 -nf 1 -name limits_w_past}
} -match glob -result {*-w 100.005 is over 100, the largest value for the finger width of nfet_01v8 in um (wmax)*}

test limits-rfmos-length-most {the largest length of the model bins is drawn} -body {
    lew::rfmos -kit sky130 -w 0.42 -l 100 -nf 1 -name limits_l_most
} -result limits_l_most

test limits-rfmos-length-past {a length just past the model bins is refused} -body {
    refusal {lew::rfmos -kit sky130 -w 0.42 -l 100.005 -nf 1 -name limits_l_past}
} -match glob -result {*-l 100.005 is over 100, the largest value for the length of nfet_01v8 in um (lmax)*}

test limits-rfmos-fingers-count {the row limit holds 464 fingers at the least length} -body {
    set most_fingers
} -result 464

test limits-rfmos-fingers-most {the most fingers of a 200 um row are drawn} -body {
    lew::rfmos -kit sky130 -w 0.42 -nf $most_fingers -name limits_nf_most
    expr {[lindex [lew::bbox limits_nf_most] 2] - [lindex [lew::bbox limits_nf_most] 0] <= 200000 + 2000}
} -result 1

test limits-rfmos-fingers-past {one finger past the row limit is refused with the count that fits} -body {
    refusal {lew::rfmos -kit sky130 -w 0.42 -nf [expr {$most_fingers + 1}] -name limits_nf_past}
} -match glob -result "*-nf [expr {$most_fingers + 1}] gives a row of * um long, over 200 um, the 200 um side of the core's area budget*(at most $most_fingers fingers at -l 0.15 um)*"

test limits-rfmos-fingers-far {8000 fingers are refused before anything is drawn} -body {
    refusal {lew::rfmos -kit sky130 -nf 8000 -name limits_nf_far}
} -match glob -result {*-nf 8000 gives a row of 8000 fingers*}

test limits-rfmos-width-far {widths that crashed Magic are refused} -body {
    list [refusal {lew::rfmos -kit sky130 -w 1e7 -nf 1 -name limits_w_far}] \
        [refusal {lew::rfmos -kit sky130 -w 1e300 -nf 1 -name limits_w_farther}]
} -match glob -result {{*-w 10000000 is over 100*} {*-w 1e+300 is over 100*}}

# mirror dummies and row
test limits-mirror-dummies-most {ten dummies at each end are drawn} -body {
    lew::mirror -kit sky130 -ratio 2:2 -dummies 10 -w 0.42 -name limits_dummies_most
} -result limits_dummies_most

test limits-mirror-dummies-past {eleven dummies at each end are refused} -body {
    refusal {lew::mirror -kit sky130 -ratio 2:2 -dummies 11 -w 0.42 -name limits_dummies_past}
} -match glob -result {*-dummies 11 is over 10, the largest value for dummy fingers at each end*}

test limits-mirror-dummies-far {200 dummies are refused} -body {
    refusal {lew::mirror -kit sky130 -ratio 2:40 -dummies 200 -name limits_dummies_far}
} -match glob -result {*-dummies 200 is over 10*}

test limits-mirror-row-most {a mirror row of the most fingers is drawn} -body {
    set output [expr {$most_fingers - 2 - 2}]
    lew::mirror -kit sky130 -ratio 2:$output -dummies 1 -centroid 0 -w 0.42 -name limits_mirror_most
} -result limits_mirror_most

test limits-mirror-row-past {a mirror row one finger past the limit is refused} -body {
    set output [expr {$most_fingers - 2 - 2 + 1}]
    refusal {lew::mirror -kit sky130 -ratio 2:$output -dummies 1 -centroid 0 -w 0.42 -name limits_mirror_past}
} -match glob -result "*-ratio 2:* with -dummies 1 gives a row of [expr {$most_fingers + 1}] fingers*"

test limits-mirror-row-far {a ratio far past the row limit is refused at once} -body {
    refusal {lew::mirror -kit sky130 -ratio 1:100000000000000000000 -dummies 0 -centroid 0 -name limits_mirror_far}
} -match glob -result {*-ratio 1:100000000000000000000 with -dummies 0 gives a row of 100000000000000000001 fingers*}

test limits-mirror-width-past {a mirror finger width past the model bins is refused} -body {
    refusal {lew::mirror -kit sky130 -ratio 2:2 -dummies 0 -w 100.005 -name limits_mirror_w}
} -match glob -result {*-w 100.005 is over 100*}

test limits-mirror-length-past {a mirror length past the model bins is refused} -body {
    refusal {lew::mirror -kit sky130 -ratio 2:2 -dummies 0 -l 100.005 -name limits_mirror_l}
} -match glob -result {*-l 100.005 is over 100*}

test limits-mirror-ratio-slash {a ratio written with a slash is refused for its form} -body {
    refusal {lew::mirror -kit sky130 -ratio 1/20 -dummies 2}
} -match glob -result {*-ratio 1/20 is not A:B with whole positive finger counts A and B*}

test limits-mirror-ratio-slash-alone {a slash ratio without other options is refused for its form} -body {
    refusal {lew::mirror -kit sky130 -ratio 1/20}
} -match glob -result {*-ratio 1/20 is not A:B*}

test limits-mirror-ratio-zeros {a ratio with leading zeros is read as decimals} -body {
    dict get [lew::cell_property [lew::mirror -kit sky130 -ratio 02:010 -dummies 0 -centroid 0 -w 0.42 -name limits_mirror_zeros] lew_mirror] -ratio
} -result 2:10

# NaN and Inf
foreach {label words option value message} {
    w_nan    {-nf 1}          -w NaN {is not a number (NaN)}
    w_inf    {-nf 1}          -w Inf {is infinite (Inf)}
    l_nan    {-nf 1}          -l nan {is not a number (NaN)}
    l_inf    {-nf 1}          -l -inf {is infinite (Inf)}
    nf_nan   {}               -nf NaN {is not a number (NaN)}
    nf_inf   {}               -nf Infinity {is infinite (Inf)}
} {
    test limits-rfmos-$label "the value $value of $option is refused by name" -body {
        refusal {lew::rfmos -kit sky130 {*}$words $option $value -name limits_$label}
    } -match glob -result "*$option $value $message*"
}

test limits-mirror-dummies-inf {an infinite dummy count is refused by name} -body {
    refusal {lew::mirror -kit sky130 -ratio 2:2 -dummies Inf -name limits_dummies_inf}
} -match glob -result {*-dummies Inf is infinite (Inf)*}

# decimal numbers only
test limits-octal-fingers {a finger count with a leading zero is read as a decimal} -body {
    lew::rfmos -kit sky130 -w 0.42 -nf 010 -name limits_octal
    list [dict get [lew::cell_property limits_octal lew_rfmos] -nf] [extracted_devices limits_octal]
} -result {10 10}

test limits-octal-width {a width with a leading zero is read as a decimal} -body {
    dict get [lew::cell_property [lew::rfmos -kit sky130 -w 010 -nf 1 -name limits_octal_w] lew_rfmos] -w
} -result 10

foreach {label words message} {
    hex_nf   {-nf 0x18}       {*-nf 0x18 is not a whole number of at least 1*}
    hex_w    {-nf 1 -w 0x4}   {*-w 0x4 is not a positive length in um*}
    binary   {-nf 0b11}       {*-nf 0b11 is not a whole number*}
    octal    {-nf 0o17}       {*-nf 0o17 is not a whole number*}
    fraction {-nf 2.0}        {*-nf 2.0 is not a whole number*}
} {
    test limits-form-$label "the words $words are refused as no decimal" -body {
        refusal {lew::rfmos -kit sky130 {*}$words -name limits_form_$label}
    } -match glob -result $message
}

# wrong kinds of device
foreach {label command words message} {
    rfmos_cap  rfmos {-dev cap_mim_m3_1 -nf 1}              {*-dev cap_mim_m3_1 is a capacitor, but lew::rfmos draws a MOSFET*}
    rfmos_res  rfmos {-dev res_xhigh_po -nf 1}              {*-dev res_xhigh_po is a resistor, but lew::rfmos draws a MOSFET*}
    mirror_res mirror {-dev res_xhigh_po -ratio 2:2 -dummies 0} {*-dev res_xhigh_po is a resistor, but lew::mirror draws a MOSFET*}
    stack_cap  stack {-dev cap_mim_m3_1 -cs limits_octal -cg limits_octal -shared_diff 0} {*-dev cap_mim_m3_1 is a capacitor, but lew::stack draws a MOSFET*}
    decap_res  decap {-dev res_xhigh_po -c 2}               {*-dev res_xhigh_po is a resistor, but lew::decap draws a capacitor*}
    res_cap    res   {-dev cap_mim_m3_1 -r 1000}            {*-dev cap_mim_m3_1 is a capacitor, but lew::res draws a resistor*}
} {
    test limits-device-$label "lew::$command refuses a device of the wrong kind" -body {
        refusal {lew::$command -kit sky130 {*}$words -name limits_device_$label}
    } -match glob -result $message
}

# n-tap rings around n-channel devices
test limits-ntap-around-nfet {an n-tap ring around an nfet cell is refused} -body {
    refusal {lew::ring -kit sky130 -type ntap -around limits_octal -name limits_ntap}
} -match glob -result {*-type ntap around limits_octal would put its NMOS into n-well*; use -type ptap*}

test limits-ntap-around-nested {an n-tap ring around a cell whose child holds an nfet is refused} -body {
    lew::ring -kit sky130 -type ptap -around limits_octal -name limits_nested
    refusal {lew::ring -kit sky130 -type ntap -around limits_nested -name limits_ntap_nested}
} -match glob -result {*-type ntap around limits_nested would put its NMOS into n-well*}

test limits-ntap-around-resistor {an n-tap ring around a resistor is drawn} -body {
    lew::res -kit sky130 -dev res_xhigh_po -r 1000 -name limits_ntap_res
    lew::ring -kit sky130 -type ntap -around limits_ntap_res -name limits_ntap_res_ring
} -result limits_ntap_res_ring

# stack order of errors
test limits-stack-fingers-before-name {unequal fingers are refused before a name clash} -body {
    lew::rfmos -kit sky130 -w 1 -nf 2 -name limits_cs2
    lew::rfmos -kit sky130 -w 1 -nf 3 -name limits_cg3
    refusal {lew::stack -kit sky130 -cs limits_cs2 -cg limits_cg3 -shared_diff 1 -name limits_octal}
} -match glob -result {*-shared_diff 1 needs the same finger count in both cells*}

# defaults of the core's finger
test limits-core-finger {the default finger is the core's M1 finger of the sizing file} -body {
    set m1 [dict get [lew::read_sizing sizing/lna_sky130.tcl sky130] m1]
    set core $::lew::kit::sky130::core_finger
    list [expr {abs([dict get $m1 finger_width] * 1e6 - [dict get $core -w]) < 1e-9}] \
        [expr {abs([dict get $m1 length] * 1e6 - [dict get $core -l]) < 1e-9}] \
        [expr {"sky130_fd_pr__[dict get $core -dev]" eq [dict get $m1 model]}]
} -result {1 1 1}

test limits-mirror-defaults {a mirror without -dev, -w and -l takes the core's finger} -body {
    set property [lew::cell_property [lew::mirror -kit sky130 -ratio 1:20 -dummies 2 -centroid 1] lew_mirror]
    list [dict get $property -dev] [dict get $property -w] [dict get $property -l]
} -result {nfet_01v8 2 0.15}

# help
foreach command {rfmos stack mirror ring decap res block} {
    test limits-help-$command "lew::$command without options prints its options and draws nothing" -body {
        set before [cellname list allcells]
        set result [lew::$command]
        list $result [expr {[cellname list allcells] eq $before}]
    } -result {{} 1} -match glob -output "*lew::$command options:*-kit*required*"
}

test limits-help-flag {-help prints the limits of each option} -body {
    lew::rfmos -help
} -result {} -match glob -output {*-w*default: the kit's core finger*0.42 to 100 um*-nf*required*200 um row*}

cleanupTests
