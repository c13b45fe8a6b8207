# The users' command lines in clean Magic sessions

package require tcltest
namespace import ::tcltest::*

set lines_rc(sky130) [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set lines_rc(ihp) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# Run a script in a new Magic of one kit and report its outcome
# Each line of the script runs under catch and prints DRAWN or REFUSED with
# its result. The exit status of Magic is part of the answer, so that a crash
# fails the test instead of passing unseen.
proc lines_run {kit name script} {
    global lines_rc
    set file [file join [tcltest::configure -tmpdir] lines_$name.tcl]
    set channel [open $file w]
    puts $channel "lappend auto_path [list [file normalize lew]]"
    puts $channel {package require lew}
    foreach line [split [string trim $script] \n] {
        set line [string trim $line]
        puts $channel [list if "\[catch {$line} message\]" \
            {puts "REFUSED $message"} else {puts "DRAWN $message"}]
    }
    puts $channel {quit -noprompt}
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $lines_rc($kit) $file </dev/null 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set results [lmap line [split $output \n] {
        if {![regexp {^(DRAWN|REFUSED) } $line]} continue
        set line
    }]
    return [list exit $code {*}$results]
}

# promised lines on SKY130
test lines-rfmos-sky130 {the rfmos line draws on SKY130} -body {
    lines_run sky130 rfmos {
        lew::rfmos -kit sky130 -dev nfet_01v8 -w 4 -l 0.15 -nf 24 -gate both_ends
    }
} -result {exit 0 {DRAWN rfmos_nfet_01v8_w4_l0p15_nf24_both_ends}}

test lines-ring-sky130 {the ring line draws around a cell named core} -body {
    lines_run sky130 ring {
        lew::rfmos -kit sky130 -nf 4 -name core
        lew::ring -kit sky130 -type ptap -around core -dnw 1
    }
} -result {exit 0 {DRAWN core} {DRAWN core_ring}}

test lines-mirror-sky130 {the mirror line draws on SKY130} -body {
    lines_run sky130 mirror {
        lew::mirror -kit sky130 -ratio 1:20 -dummies 2 -centroid 1
    }
} -result {exit 0 {DRAWN mirror_nfet_01v8_r1_20_d2_c1_w2_l0p15}}

test lines-decap-sky130 {the decap line draws on SKY130} -body {
    lines_run sky130 decap {
        lew::decap -kit sky130 -dev cap_mim_m3_1 -c 4p
    }
} -result {exit 0 {DRAWN decap_cap_mim_m3_1_c4}}

test lines-stack-sky130 {the stack line draws on SKY130 after cells M1 and M2} -body {
    lines_run sky130 stack {
        lew::rfmos -kit sky130 -nf 8 -name M1
        lew::rfmos -kit sky130 -nf 8 -name M2
        lew::stack -kit sky130 -dev nfet_01v8 -cs M1 -cg M2 -shared_diff 1
    }
} -result {exit 0 {DRAWN M1} {DRAWN M2} {DRAWN stack_M1_M2}}

test lines-block-sky130 {the block line draws the core} -body {
    lines_run sky130 block {
        lew::block lna_core -kit sky130 -from sizing/lna_sky130.tcl
    }
} -result {exit 0 {DRAWN lna_core}}

# promised lines on SG13G2, which is not drawn yet
test lines-stack-ihp {the SG13G2 stack line names its open row} -body {
    lines_run ihp stack_ihp {
        lew::rfmos -kit ihp -dev sg13_lv_nmos -w 4 -l 0.13 -nf 8 -name M1
        lew::rfmos -kit ihp -dev sg13_lv_nmos -w 4 -l 0.13 -nf 8 -name M2
        lew::stack -kit ihp -dev sg13_lv_nmos -cs M1 -cg M2 -shared_diff 1
    }
} -result {exit 0 {REFUSED lew::rfmos: -kit ihp (SG13G2) is not drawn yet; signoff/pending holds it open as lewrfcells:gallery:ihp} {REFUSED lew::rfmos: -kit ihp (SG13G2) is not drawn yet; signoff/pending holds it open as lewrfcells:gallery:ihp} {REFUSED lew::stack: -kit ihp (SG13G2) is not drawn yet; signoff/pending holds it open as lewrfcells:primitive:stack}}

test lines-mirror-ihp {the SG13G2 mirror line names its open row} -body {
    lines_run ihp mirror_ihp {
        lew::mirror -kit ihp -ratio 1:20 -dummies 2 -centroid 1
    }
} -result {exit 0 {REFUSED lew::mirror: -kit ihp (SG13G2) is not drawn yet; signoff/pending holds it open as lewrfcells:primitive:mirror}}

test lines-decap-ihp {the SG13G2 decap line names its open row} -body {
    lines_run ihp decap_ihp {
        lew::decap -kit ihp -dev cap_cmim -c 4p
    }
} -result {exit 0 {REFUSED lew::decap: -kit ihp (SG13G2) is not drawn yet; signoff/pending holds it open as lewrfcells:primitive:decap}}

# inputs that crashed Magic or ran for half a minute
test lines-no-crash {widths and counts far past the limits leave Magic running} -body {
    set result [lines_run sky130 crash {
        lew::rfmos -kit sky130 -w 1e7 -nf 1
        lew::rfmos -kit sky130 -w 1e300 -nf 1
        lew::rfmos -kit sky130 -nf 8000
        lew::rfmos -kit sky130 -w NaN -nf 1
        lew::rfmos -kit sky130 -dev cap_mim_m3_1 -nf 1
        lew::rfmos -kit sky130 -nf 1 -name after
    }]
    lmap entry $result {regsub {: .*$} $entry {}}
} -result {exit 0 {REFUSED lew::rfmos} {REFUSED lew::rfmos} {REFUSED lew::rfmos} {REFUSED lew::rfmos} {REFUSED lew::rfmos} {DRAWN after}}

# saving and placing a drawn cell, as the README shows
test lines-save-place {a drawn cell is saved and placed in a layout of your own} -body {
    set folder [file join [tcltest::configure -tmpdir] lines_saved]
    file delete -force $folder
    file mkdir $folder
    lines_run sky130 save [string map [list FOLDER $folder] {
        lew::rfmos -kit sky130 -nf 4 -name lna_input
        cd FOLDER
        writeall force lna_input
        load my_top
        getcell lna_input child 0 0 parent 10 0
        save my_top
    }]
    list [file exists [file join $folder lna_input.mag]] [file exists [file join $folder my_top.mag]]
} -result {1 1}

# make targets that are not built yet
foreach {target row} {cace lewrfcells:view:datasheet mc lewrfcells:mc} {
    test lines-make-$target "make $target says it is not built yet and fails" -body {
        set status [catch {exec make --no-print-directory $target 2>@1} output]
        list $status [string match "*not built yet (signoff/pending $row)*" $output] \
            [string match "*No rule*" $output]
    } -result {1 1 0}
}

cleanupTests
