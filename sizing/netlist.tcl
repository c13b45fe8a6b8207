# Netlist lines of the sizing decks

namespace eval netlist {
    # Diffusion of a SKY130 finger on each side, in um
    # The kit's nfet_01v8 symbol gives a finger ad = 0.29 um x W, as in the
    # sweep and stages decks.
    variable sky130_diffusion 0.29
}

# Write a transistor line from its sizing entry
# SKY130 nets each finger as its own device at the finger size, in um, with
# m the finger count. mult carries the same count into the kit's mismatch
# term, which divides by sqrt(l * w * mult); with m alone one finger's draw
# would repeat on every finger. SG13G2 nets one device of the total width
# with ng fingers. The bulk is ground in both.
proc netlist::transistor {kit instance drain gate source entry} {
    variable sky130_diffusion
    foreach field {model finger_width length fingers} {
        if {![dict exists $entry $field]} {
            error "netlist: transistor $instance has no field $field"
        }
    }
    set model [dict get $entry model]
    set width [expr {[dict get $entry finger_width] * 1e6}]
    set length [expr {[dict get $entry length] * 1e6}]
    set fingers [dict get $entry fingers]
    switch -- $kit {
        sky130 {
            set area [expr {$width * $sky130_diffusion}]
            set perimeter [expr {2.0 * ($width + $sky130_diffusion)}]
            return [format "%s %s %s %s 0 %s w=%.6g l=%.6g nf=1 ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
                $instance $drain $gate $source $model $width $length $area $area $perimeter $perimeter \
                $fingers $fingers]
        }
        ihp {
            return [format "%s %s %s %s 0 %s w=%.6gu l=%.6gu ng=%d" \
                $instance $drain $gate $source $model [expr {$width * $fingers}] $length $fingers]
        }
    }
    error "netlist: kit $kit is not a kit of this project (sky130, ihp)"
}
