# Geometry of lew::ring

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Run the ring and tub rule on a cell
proc ring_rule {cell args} {
    set gds [file join [tcltest::configure -tmpdir] $cell.gds]
    load $cell
    gds write $gds
    set status [catch {exec $::env(PYTHON_EXE) rules/ring_tub.py --kit sky130 --gds $gds --top $cell {*}$args} output]
    return [expr {$status == 0 ? "pass" : "fail"}]
}

# ports
test ports-ptap {a p-tap ring adds the body port} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -name r_inner
    lew::ring -kit sky130 -type ptap -around r_inner -name r_ptap
    lmap entry [lew::cell_property r_ptap lew_ports] {lindex $entry 0}
} -result {d g s b}

test ports-dnw {a deep n-well ring adds the body and n-well ports} -body {
    lew::rfmos -kit sky130 -dev nfet_01v8 -w 1 -l 0.15 -nf 2 -name r_inner_dnw
    lew::ring -kit sky130 -type ptap -around r_inner_dnw -dnw 1 -name r_dnw
    lmap entry [lew::cell_property r_dnw lew_ports] {lindex $entry 0}
} -result {d g s b nw}

test ports-ntap {an n-tap ring adds the body port and fills its hole with n-well} -body {
    lew::res -kit sky130 -dev res_xhigh_po -r 1000 -name r_inner_ntap
    lew::ring -kit sky130 -type ntap -around r_inner_ntap -name r_ntap
    list [lmap entry [lew::cell_property r_ntap lew_ports] {lindex $entry 0}] \
        [llength [saved_rects r_ntap nwell]]
} -result {{plus minus b} 1}

# ring and tub rule on drawn rings
test rule-ptap {a drawn p-tap ring meets the rule} -body {
    ring_rule r_ptap
} -result pass

test rule-dnw {a drawn deep n-well ring meets the rule with the tub} -body {
    ring_rule r_dnw --dnw
} -result pass

test rule-ptap-no-tub {a p-tap ring alone fails the rule with the tub} -body {
    ring_rule r_ptap --dnw
} -result fail

test rule-bare {a device with no ring fails the rule} -body {
    ring_rule r_inner
} -result fail

# grid
test grid-dnw {a deep n-well ring leaves no vertex off the 5 nm grid} -body {
    off_grid_vertices r_dnw 5
} -result 0

cleanupTests
