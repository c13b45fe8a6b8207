# LNA core from a sizing file

namespace eval ::lew {
    # Keep the resistors and capacitors this far from the tub's outer ring
    variable block_clearance 2.0

    # Give the core's routes and ports their width
    # Every route of the supply path is wider than the current-density rule
    # asks for 5 mA on metal3 and metal4, and the ports take the plan's 2 um.
    variable block_route 2.0
}

# Read the sizing of the core and draw it
# The core is one cell of three regions. The transistor island holds the
# stack, M3 and the dummy finger between them inside one p-tap ring over a
# deep n-well. The resistors stand in two groups beside it, R2 and R1 on the
# input side and RD, RF, RB1 and RB2 on the output side, and the capacitors
# lie below (CF) and beside them (CG). Horizontal routes run on metal3 and the
# supply rails on metal4.
proc ::lew::block {args} {
    set command lew::block
    set table {
        -kit  {kit}
        -from {file}
    }
    if {[wants_help $args] || [wants_help [lrange $args 1 end]]} {
        puts "usage: lew::block NAME -kit KIT -from SIZING_FILE"
        return [help $command $table {-from {a sizing file of the kit, such as sizing/lna_sky130.tcl}}]
    }
    set args [lassign $args name]
    set options [options $command $table $args]
    dict with options {}
    check_name $command NAME $name
    set sizing [read_sizing ${-from} ${-kit}]

    # refuse a name that a part would take
    set parts {}
    foreach part {island island_ring stack M1 M2 M3 dummy R1 R2 RB1 RB2 RD RF CF CG} {
        lappend parts ${name}_$part
    }
    foreach part $parts {
        if {[cell_exists $part]} {
            error "$command: NAME $name would draw the part $part, which names a cell that exists already"
        }
    }

    # Draw the parts and the core, and drop every part if any step fails,
    # so that a refused core leaves no cell behind.
    set before [magic::cellname list allcells]
    if {[catch {draw_block $name $sizing} message options]} {
        set drawn [lmap cell [magic::cellname list allcells] {
            expr {$cell in $before ? [continue] : $cell}
        }]
        # Delete in passes, since Magic keeps a cell that another one still
        # uses, and allcells lists the cells in no fixed order.
        magic::load [lindex $before 0] -quiet
        for {set pass 0} {$pass < [llength $drawn] && [llength $drawn]} {incr pass} {
            foreach cell $drawn {
                catch {magic::cellname delete $cell -noprompt}
            }
            set drawn [lmap cell $drawn {
                expr {$cell in [magic::cellname list allcells] ? $cell : [continue]}
            }]
        }
        return -options $options $message
    }
    magic::property lew_block [list -kit ${-kit} -from ${-from}]
    return $name
}

# Give a finger size of a sizing entry in um
proc ::lew::block_um {entry key} {
    return [plain [expr {round([dict get $entry $key] * 1e9) / 1000.0}]]
}

# Give the short name of a kit model
proc ::lew::block_device {model} {
    variable active
    dict for {name device} [set ::lew::kit::${active}::devices] {
        if {[dict get $device model] eq $model} {
            return $name
        }
    }
    error "lew::block: the sizing file names the model $model, which lew does not draw on kit $active"
}

# Check the core's route width against the current-density rule
# Every route of the supply path on metal3 and metal4 takes the route width,
# so it must carry the specification's supply current on both layers.
proc ::lew::block_check_routes {} {
    variable block_route
    set current [supply_current]
    foreach key {m3 m4} {
        set least [current_width $key $current]
        if {$block_route + 1e-9 < $least} {
            error "lew::block: routes of $block_route um on $key carry less than $current mA; the current-density rule asks for $least um"
        }
    }
}

# Draw the parts of the core
proc ::lew::draw_block {name sizing} {
    block_check_routes

    # transistors
    set m1 [dict get $sizing m1]
    set m2 [dict get $sizing m2]
    set m3 [dict get $sizing m3]
    set dev [block_device [dict get $m1 model]]
    set length [block_um $m1 length]
    set width [block_um $m1 finger_width]
    foreach entry [list $m2 $m3] {
        if {[block_um $entry finger_width] != $width || [block_um $entry length] != $length} {
            error "lew::block: M2 and M3 must have M1's finger of $width um x $length um"
        }
    }
    rfmos -kit $::lew::active -dev $dev -w $width -l $length -nf [dict get $m1 fingers] -gate both_ends -name ${name}_M1
    rfmos -kit $::lew::active -dev $dev -w $width -l $length -nf [dict get $m2 fingers] -gate both_ends -name ${name}_M2
    rfmos -kit $::lew::active -dev $dev -w $width -l $length -nf [dict get $m3 fingers] -gate one_end -name ${name}_M3
    rfmos -kit $::lew::active -dev $dev -w $width -l $length -nf 1 -gate one_end -name ${name}_dummy
    stack -kit $::lew::active -dev $dev -cs ${name}_M1 -cg ${name}_M2 -shared_diff 0 -name ${name}_stack

    # island and its ring
    set island [block_island $name]
    ring -kit $::lew::active -type ptap -around ${name}_island -dnw 1 -name ${name}_island_ring

    # resistors
    foreach key {r1 r2 rb1 rb2 rd rf} part {R1 R2 RB1 RB2 RD RF} {
        set entry [dict get $sizing $key]
        set resistor [block_device [dict get $entry model]]
        res -kit $::lew::active -dev $resistor -r [dict get $entry ohms] \
            -w [block_um $entry width] -name ${name}_$part
    }

    # capacitors
    foreach key {cf cg} part {CF CG} {
        set entry [dict get $sizing $key]
        decap -kit $::lew::active -dev [block_device [dict get $entry model]] \
            -c [plain [expr {[dict get $entry farads] * 1e12}]] -name ${name}_$part
    }

    block_core $name $island
}

# Move a port box of a placed cell into the edit cell's frame
proc ::lew::block_port {cell port x y {flip 0}} {
    foreach entry [cell_property $cell lew_ports] {
        if {[lindex $entry 0] eq $port} {
            return [moved_box [lrange $entry 2 end] $x $y $flip]
        }
    }
    error "lew::block: $cell has no port $port"
}

# Paint a stack of contacts from one metal to another over a box in nm
# The contacts of each level stand one after another along the box's longer
# side, because Magic holds one contact type at a place of each plane. Each
# metal is painted before the contacts on it, since metal painted over a
# contact replaces the contact's own metal, and every metal covers the box
# grown by a margin.
proc ::lew::block_via {x1 y1 x2 y2 from to} {
    set margin 100
    set gap 200
    set levels [expr {$to - $from}]
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    set length [expr {$along_x ? $x2 - $x1 : $y2 - $y1}]
    set step [on_grid [expr {($length - ($levels - 1) * $gap) / $levels}]]
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set start [expr {($level - $from) * ($step + $gap)}]
        if {$along_x} {
            rect via$level [expr {$x1 + $start}] $y1 [expr {$x1 + $start + $step}] $y2
        } else {
            rect via$level $x1 [expr {$y1 + $start}] $x2 [expr {$y1 + $start + $step}]
        }
    }
}

# Feed a resistor head from metal1 to metal4 over a pad beside it
# A head is about 1 um tall, too little room for the contacts of a resistor
# that carries the supply current, so the pad reaches out from the head's
# outer edge by a given length and takes the contacts of every level.
proc ::lew::block_feed {box side reach} {
    lassign $box x1 y1 x2 y2
    if {$side eq "up"} {
        set pad [list $x1 $y2 $x2 [expr {$y2 + $reach}]]
    } else {
        set pad [list $x1 [expr {$y1 - $reach}] $x2 $y1]
    }
    rect m1 {*}$pad
    block_via {*}[block_inset $pad 100] 1 4
}

# Shrink a box given in nm on every side
proc ::lew::block_inset {box distance} {
    return [grow $box [expr {-$distance}]]
}

# Give the contact box of a resistor head's pad in nm
# A narrow resistor's pad is under 1.2 um wide, and the usual inset would
# leave its stacked contacts too thin for metal3, so the box keeps at least
# 0.5 um about the pad's middle.
proc ::lew::block_head {pad} {
    set least 500
    lassign [block_inset $pad 350] x1 y1 x2 y2
    lassign [block_middle $pad] middle_x middle_y
    if {$x2 - $x1 < $least} {
        set x1 [on_grid [expr {$middle_x - $least / 2}]]
        set x2 [expr {$x1 + $least}]
    }
    if {$y2 - $y1 < $least} {
        set y1 [on_grid [expr {$middle_y - $least / 2}]]
        set y2 [expr {$y1 + $least}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Give the middle of a box in nm, on the grid
proc ::lew::block_middle {box} {
    lassign $box x1 y1 x2 y2
    return [list [on_grid [expr {($x1 + $x2) / 2}]] [on_grid [expr {($y1 + $y2) / 2}]]]
}

# Paint a route of one width along a list of corner points in nm
proc ::lew::block_route {key width points} {
    set half [expr {$width / 2}]
    foreach {x y} [lrange $points 0 end-2] {nx ny} [lrange $points 2 end] {
        if {$nx eq ""} {
            break
        }
        rect $key [expr {min($x, $nx) - $half}] [expr {min($y, $ny) - $half}] \
            [expr {max($x, $nx) + $half}] [expr {max($y, $ny) + $half}]
    }
}

# Draw the transistor island and return its pads in nm
# The stack stands at the origin with M1 below M2. The dummy finger and M3
# stand left of M1's row with its finger and orientation, so that M3 meets a
# dummy gate and not the end of M1. The dummy's gate, drain and source and
# M3's source join one metal2 plate on vss, and M3's gate meets its drain
# through a via1 where the drain strip crosses the gate bus.
proc ::lew::block_island {name} {
    set stack ${name}_stack
    set gap [nm 0.5]
    lassign [bbox $stack] stack_x1 stack_y1 stack_x2 stack_y2
    lassign [bbox ${name}_dummy] dummy_x1 dummy_y1 dummy_x2 dummy_y2
    lassign [bbox ${name}_M3] m3_x1 m3_y1 m3_x2 m3_y2
    set dummy_x [expr {$stack_x1 - $gap - $dummy_x2}]
    set m3_x [expr {$dummy_x + $dummy_x1 - $gap - $m3_x2}]

    start_cell ${name}_island
    place $stack 0 0
    set dummy_box [place ${name}_dummy $dummy_x 0]
    place ${name}_M3 $m3_x 0
    set ports {}
    foreach entry [cell_property $stack lew_ports] {
        dict set ports [lindex $entry 0] [lrange $entry 2 end]
    }

    # dummy finger on vss
    # One via1 joins the gate bus to the plate; the bus of a single finger is
    # narrower than a via1 with its metal margins, so the via stands at the
    # bus's middle and the plate alone covers the rest.
    lassign [block_port ${name}_dummy g $dummy_x 0] gx1 gy1 gx2 gy2
    set middle [on_grid [expr {($gx1 + $gx2) / 2}]]
    # Paint each contact after the metal around it, since metal painted
    # over a contact in Magic replaces the contact's own metal.
    set via [nm [dict get [set ::lew::kit::${::lew::active}::drawn] via1_size]]
    lassign $dummy_box dx1 dy1 dx2 dy2
    rect m2 $dx1 $dy1 $dx2 $dy2
    rect via1 [expr {$middle - $via / 2}] [expr {($gy1 + $gy2 - $via) / 2}] \
        [expr {$middle - $via / 2 + $via}] [expr {($gy1 + $gy2 - $via) / 2 + $via}]

    # M3 gate to drain
    lassign [block_port ${name}_M3 g $m3_x 0] rx1 ry1 rx2 ry2
    lassign [block_port ${name}_M3 d $m3_x 0] ex1 ey1 ex2 ey2
    rect m2 $rx1 $ry1 $rx2 $ey2
    rect via1 $ex1 [expr {($ry1 + $ry2 - $via) / 2}] $ex2 [expr {($ry1 + $ry2 - $via) / 2 + $via}]
    set reference [list $rx1 $ry1 $rx2 $ey2]

    # M3 source to the dummy's plate and down to the island's floor
    # The floor is wider than 3 um, so it stands 0.4 um below M3's source bar
    # and meets it through a neck under the dummy. M3's drain strips end
    # closer to the bar than the wide-metal spacing (met2.3a) allows.
    lassign [block_port ${name}_M3 s $m3_x 0] sx1 sy1 sx2 sy2
    lassign [dict get $ports s] px1 py1 px2 py2
    rect m2 $sx1 $sy1 $dx2 $sy2
    set floor [list $sx1 $py1 $dx2 [expr {$sy1 - 400}]]
    rect m2 {*}$floor
    rect m2 $dx1 [lindex $floor 3] $dx2 $sy1

    # pads that the core routes reach
    # M1's and M2's gates are reached on the metal1 link at the left end of
    # each bus, where no metal2 strip crosses.
    set link [nm 1.0]
    lassign [dict get $ports g1] ax1 ay1 ax2 ay2
    lassign [dict get $ports g2] bx1 by1 bx2 by2
    return [dict create \
        rfin [list $ax1 $ay1 [expr {$ax1 + $link - [rule_nm m2_space]}] $ay2] \
        gate2 [list $bx1 $by1 [expr {$bx1 + $link - [rule_nm m2_space]}] $by2] \
        src [dict get $ports s] \
        node [dict get $ports x] \
        rfout [dict get $ports d] \
        reference $reference \
        vss $floor]
}

# Place the parts of the core and route them
proc ::lew::block_core {name island} {
    variable block_clearance
    variable block_route
    set clear [nm $block_clearance]
    set route [nm $block_route]
    set half [expr {$route / 2}]

    start_cell $name

    # island ring at the origin, so that the island's pads keep their places
    set ring ${name}_island_ring
    set ring_box [place $ring 0 0]
    lassign $ring_box ix1 iy1 ix2 iy2

    # capacitor CF below, flipped so that its top plate's bus faces up
    # The channel between CF and the island carries the src route on metal3
    # and the vload rail on metal4 over CF's top bus.
    lassign [bbox ${name}_CF] fx1 fy1 fx2 fy2
    set channel [expr {4 * $route + 2 * $clear}]
    set cf_top [expr {$iy1 - $channel}]
    set cf_x [expr {$ix1 - 3 * $clear - $route - ($fx1)}]
    set cf_box [place ${name}_CF $cf_x $cf_top 1]
    set placed [dict create CF [list $cf_x $cf_top 1]]

    # input resistors left of the island, bottoms on the channel
    set row_bottom [expr {$cf_top + $channel - $clear}]
    set x [expr {$ix1 - $clear}]
    foreach part {R2 R1} flip {0 0} {
        lassign [bbox ${name}_$part] rx1 ry1 rx2 ry2
        set x [expr {$x - ($rx2 - $rx1)}]
        dict set placed $part [list [expr {$x - $rx1}] [expr {$row_bottom - $ry1}] $flip]
        set x [expr {$x - $clear}]
    }

    # output resistors right of the island
    # RD and RF stand flipped, so that rfout and vdd meet their top heads and
    # vload their bottom heads on the rail.
    set x [expr {$ix2 + $clear}]
    foreach part {RD RF RB1 RB2} flip {1 1 0 1} {
        lassign [bbox ${name}_$part] rx1 ry1 rx2 ry2
        if {$flip} {
            dict set placed $part [list [expr {$x - $rx1}] [expr {$row_bottom + $ry2}] $flip]
        } else {
            dict set placed $part [list [expr {$x - $rx1}] [expr {$row_bottom - $ry1}] $flip]
        }
        set x [expr {$x + ($rx2 - $rx1) + $clear}]
    }
    set parts [list [list island_ring {*}$ring_box] [list CF {*}$cf_box]]
    dict for {part place} [dict remove $placed CF] {
        lappend parts [list $part {*}[place ${name}_$part {*}$place]]
    }

    # capacitor CG right of the output resistors, flipped like CF
    lassign [bbox ${name}_CG] gx1 gy1 gx2 gy2
    set cg_x [expr {$x + $clear - $gx1}]
    set cg_y [expr {$row_bottom + ($gy2 - $gy1)}]
    set cg_box [place ${name}_CG $cg_x $cg_y 1]
    dict set placed CG [list $cg_x $cg_y 1]
    lappend parts [list CG {*}$cg_box]

    block_routes $name $island $ring_box $cf_box $cg_box $placed

    # Record the boxes of the parts, which the tests read back
    magic::property lew_parts $parts
}

# Label an inner net on a metal box in nm, without making it a port
proc ::lew::block_label {name key box} {
    set_box {*}$box
    magic::label $name c [layer $key]
}

# Give a port box of a placed part in the core's frame
proc ::lew::block_pin {name placed part port} {
    return [block_port ${name}_$part $port {*}[dict get $placed $part]]
}

# Route the nets of the core and label its ports
proc ::lew::block_routes {name island ring_box cf_box cg_box placed} {
    variable block_route
    set route [nm $block_route]
    set half [expr {$route / 2}]
    set space [nm 0.3]
    set feed_reach [nm 3.0]
    lassign $ring_box ix1 iy1 ix2 iy2
    lassign $cf_box fx1 fy1 fx2 fy2
    lassign $cg_box gx1 gy1 gx2 gy2
    set port_boxes {}

    # the rings' metal1 frames
    # The p-tap frame and the n-tap frame of the deep n-well's ring are found
    # from the ring's ports, which lie on their lower sides.
    set ring ${name}_island_ring
    lassign [block_port $ring b 0 0] bx1 by1 bx2 by2
    lassign [block_port $ring nw 0 0] wx1 wy1 wx2 wy2
    set tap_in [expr {[rule_nm tap_over_licon] - [rule_nm m1_over_mcon]}]
    set frame [expr {$by2 - $by1}]
    lassign [bbox ${name}_island] lx1 ly1 lx2 ly2
    set ptap_outer [expr {$ly1 - $by1 + $tap_in}]
    set ntap_shrink [expr {$wy1 - $tap_in - $iy1}]
    set ntap_right [expr {$ix2 - $ntap_shrink - $tap_in}]
    set ntap_top [expr {$iy2 - $ntap_shrink - $tap_in}]

    # src: the source strap under a via2 array, fed from its middle
    # The route is twice the route width, since its metal3 adds to M1's
    # source resistance, which the input match has little room for.
    set src [dict get $island src]
    block_via {*}[block_inset $src 200] 2 3
    rect m3 {*}$src
    lassign [block_middle $src] src_x src_y
    set src_width [expr {2 * $route}]
    set channel_y [expr {$fy2 + 3 * $route}]
    set src_y [expr {$channel_y + $half}]
    set src_end [list [expr {$fx1 + $route}] $src_y]
    block_route m3 $src_width [list $src_x [lindex $src 1] $src_x $src_y {*}$src_end]

    # Double the src route on metal4 up to R1's route down to the vload rail
    lassign [block_middle [block_pin $name $placed R1 plus]] r1_x
    set band_low [expr {$src_y - $route + 100}]
    set band_high [expr {$src_y + $route - 100}]
    set band_left [expr {$r1_x + $half + $space + 200}]
    block_via $band_left $band_low [expr {$src_x + $route - 100}] $band_high 3 4
    block_via [expr {$src_x - $route + 100}] $band_high [expr {$src_x + $route - 100}] [expr {[lindex $src 1] - 100}] 3 4
    dict set port_boxes src [list $fx1 [expr {$channel_y - $half}] [expr {$fx1 + $route}] [expr {$channel_y + $half}]]

    # rfin: M1's gate link to R2's minus head and on to the left edge
    # The contacts fill the link from the lower bus to the upper one, since
    # they stand in series with every finger's gate.
    lassign [dict get $island rfin] ax1 ay1 ax2 ay2
    set lower_bus [expr {[lindex $src 3] + [rule_nm m2_space]}]
    set link_via [list [expr {$ax1 + 100}] [expr {$lower_bus + 100}] [expr {$ax2 - 100}] [expr {$ay1 - 100}]]
    block_via {*}$link_via 1 3
    set rfin_y [expr {$ay1 - 1400}]
    set r2_minus [block_pin $name $placed R2 minus]
    set r2_via [block_head $r2_minus]
    block_via {*}$r2_via 1 3
    lassign [block_middle $link_via] link_x
    block_route m3 $route [list $link_x $rfin_y [expr {$fx1 + $half}] $rfin_y]
    dict set port_boxes rfin [list $fx1 [expr {$rfin_y - $half}] [expr {$fx1 + $route}] [expr {$rfin_y + $half}]]

    # reference: M3's gate and drain to R2's plus head and R1's minus head
    set reference [dict get $island reference]
    block_via {*}[block_inset $reference 100] 2 4
    lassign [block_middle $reference] ref_x ref_y
    set r2_plus [block_pin $name $placed R2 plus]
    set r1_minus [block_pin $name $placed R1 minus]
    block_via {*}[block_head $r2_plus] 1 4
    block_via {*}[block_head $r1_minus] 1 4
    lassign [block_middle $r2_plus] r2_x r2_y
    lassign [block_middle $r1_minus] r1_x r1_y
    block_route m4 $route [list $ref_x $ref_y $r2_x $ref_y $r2_x $r2_y]
    block_route m4 $route [list $r2_x $r1_y $r1_x $r1_y]

    # vload: a metal4 rail over CF's top bus, fed along its whole width
    # The rail runs on under CG to the core's right edge, which CG sets when
    # a wide island pushes it past CF.
    set cf_bus [block_pin $name $placed CF top]
    set rail_top [expr {$fy2 + $route}]
    set right_edge [expr {max($fx2, $gx2)}]
    rect m4 $fx1 [lindex $cf_bus 1] $fx2 $rail_top
    if {$right_edge > $fx2} {
        rect m4 $fx2 [expr {$rail_top - $route}] $right_edge $rail_top
    }
    # RF carries the supply current, so its head is fed from a pad below it.
    foreach {part port} {R1 plus RD minus RF minus RB1 plus} {
        set head [block_pin $name $placed $part $port]
        if {$part eq "RF"} {
            block_feed $head down $feed_reach
        } else {
            block_via {*}[block_head $head] 1 4
        }
        lassign [block_middle $head] x y
        block_route m4 $route [list $x $y $x [expr {$rail_top - $half}]]
    }
    # Stand the port above the rail's top edge, clear of CF's last unit by
    # the MIM spacing to other metal3 (capm.11).
    set vload_box [list [expr {$right_edge - $route}] [expr {$rail_top - $half}] $right_edge [expr {$rail_top + $half}]]
    block_via {*}[block_inset $vload_box 300] 3 4
    dict set port_boxes vload $vload_box

    # vss: the island's p-tap frame and the dummy's plate down to CF's plate
    # CF's bottom plate is vss over its whole area, so each vss route ends on
    # its upper edge.
    set vss [dict get $island vss]
    lassign $vss vx1 vy1 vx2 vy2
    set tie_low [expr {$by1 - 500}]
    rect m2 [expr {$vx1 + 200}] $tie_low [expr {$vx2 - 200}] $vy1
    rect m1 [expr {$vx1 + 200}] $tie_low [expr {$vx2 - 200}] $by2
    rect via1 [expr {$vx1 + 300}] [expr {$tie_low + 100}] [expr {$vx2 - 300}] [expr {$by1 - 30}]
    # Stand the spine right of the src route, on the p-tap frame's lower side
    set spine_x [expr {$src_x + $src_width / 2 + $half + $space + 200}]
    set frame_right [expr {$lx2 + $ptap_outer - $tap_in}]
    if {$spine_x + $half > $frame_right - 200} {
        error "lew::block: the island is too narrow to tie its p-tap ring to vss beside the src route"
    }
    set tie [list [expr {$spine_x - $half}] [expr {$tie_low + 100}] [expr {$spine_x + $half}] [expr {$by1 - 30}]]
    rect m1 [lindex $tie 0] $tie_low [lindex $tie 2] $by2
    block_via {*}$tie 1 3
    set spine_top [expr {[lindex $tie 1] - $half + 100}]
    block_route m3 $route [list $spine_x $spine_top $spine_x [expr {$fy2 - $half}]]

    # vss: CG's bottom plate down to CF's plate, and RB2's minus head to CG
    # The strap ends short of the vload port at the core's right edge, which
    # a wide island pushes CG towards.
    set cg_middle [lindex [block_middle $cg_box] 0]
    set strap_right [expr {min($cg_middle + 5 * $route, $right_edge - $route - 2 * $space)}]
    rect m3 [expr {$cg_middle - 5 * $route}] [expr {$fy2 - $route}] $strap_right [expr {$gy1 + $route}]
    set rb2_minus [block_pin $name $placed RB2 minus]
    block_via {*}[block_head $rb2_minus] 1 3
    lassign [block_middle $rb2_minus] x y
    block_route m3 [nm 0.8] [list $x $y [expr {$gx1 + $half}] $y]

    # vss: a rail in the channel that joins the two routes above and the port
    # The rail keeps vss whole without CF's plate, so that a core without CF
    # still has one vss net.
    set vss_y [expr {$channel_y - $route - $space - $half}]
    rect m3 $fx1 [expr {$vss_y - $half}] $strap_right [expr {$vss_y + $half}]
    dict set port_boxes vss [list $fx1 [expr {$vss_y - $half}] [expr {$fx1 + $route}] [expr {$vss_y + $half}]]

    # rfout: M2's drain bar up to a track above the island, down to RD
    set drain [dict get $island rfout]
    block_via {*}[block_inset $drain 200] 2 3
    rect m3 {*}$drain
    lassign [block_middle $drain] drain_x drain_y
    set track_y [expr {$iy2 + 2 * $route}]
    set rd_plus [block_pin $name $placed RD plus]
    block_via {*}[block_head $rd_plus] 1 4
    lassign [block_middle $rd_plus] rd_x rd_y
    block_route m3 $route [list $drain_x $drain_y $drain_x $track_y [expr {$right_edge - $half}] $track_y]
    set turn [list [expr {$rd_x - $half}] [expr {$track_y - $half}] [expr {$rd_x + $half}] [expr {$track_y + $half}]]
    block_via {*}[block_inset $turn 300] 3 4
    block_route m4 $route [list $rd_x $track_y $rd_x $rd_y]
    dict set port_boxes rfout [list [expr {$right_edge - $route}] [expr {$track_y - $half}] $right_edge [expr {$track_y + $half}]]

    # gate2: M2's gate link to RB1, RB2 and CG's top plate
    lassign [dict get $island gate2] ax1 ay1 ax2 ay2
    set link_via [list [expr {$ax1 + 100}] [expr {$ay1 - 2800}] [expr {$ax2 - 100}] [expr {$ay1 - 1400}]]
    block_via {*}$link_via 1 3
    lassign [block_middle $link_via] link_x
    set rb1_minus [block_pin $name $placed RB1 minus]
    set rb2_plus [block_pin $name $placed RB2 plus]
    set end_x [expr {$gx1 - $space - $route}]

    # Run a narrow route between the output resistors' top heads, with RF's
    # feed pad, and M2's drain bar, which rfout leaves upwards on metal3.
    # Each route of gate2 carries a bias current of microamperes.
    set narrow [nm 0.8]
    set heads_top [expr {[lindex [block_pin $name $placed RF plus] 3] + $feed_reach}]
    foreach {part port} {RD plus RB1 minus RB2 plus RB2 minus} {
        set heads_top [expr {max($heads_top, [lindex [block_pin $name $placed $part $port] 3])}]
    }
    set gate_y [expr {max([lindex $link_via 1] + $narrow / 2, $heads_top + $space + $narrow / 2)}]
    set drain_low [lindex [dict get $island rfout] 1]
    if {$gate_y + $narrow / 2 + $space > $drain_low} {
        error "lew::block: the gate2 route finds no room between the output resistors' heads and M2's drain bar"
    }
    block_route m3 $narrow [list $link_x [lindex $link_via 3] $link_x $gate_y $end_x $gate_y]
    foreach head [list $rb1_minus $rb2_plus] {
        block_via {*}[block_head $head] 1 3
        lassign [block_middle $head] x y
        block_route m3 $narrow [list $x $gate_y $x $y]
    }
    set cg_bus [block_pin $name $placed CG top]
    set turn [list [expr {$end_x - $half}] [expr {$gate_y - $narrow / 2}] [expr {$end_x + $half}] [expr {$gate_y + $narrow / 2}]]
    block_via {*}[block_inset $turn 100] 3 4
    lassign [block_middle $cg_bus] bus_x bus_y
    block_route m4 $route [list $end_x $gate_y $end_x $bus_y $bus_x $bus_y]

    # vdd: RF's plus head up to the top edge, and the deep n-well's ring
    set rf_plus [block_pin $name $placed RF plus]
    block_feed $rf_plus up $feed_reach
    lassign [block_middle $rf_plus] rf_x rf_y
    set top_y [expr {$track_y + $half + $space + $route}]
    block_route m4 $route [list $rf_x $rf_y $rf_x [expr {$top_y - $half}]]
    set vdd_box [list [expr {$rf_x - $half}] [expr {$top_y - $route}] [expr {$rf_x + $half}] $top_y]
    block_via {*}[block_inset $vdd_box 300] 3 4
    dict set port_boxes vdd $vdd_box
    set well_y [expr {$gate_y + 2 * $route}]
    set tie [list [expr {$ntap_right - $frame}] [expr {$well_y - 300}] [expr {$ntap_right + 1500}] [expr {$well_y + 300}]]
    rect m1 [expr {$ntap_right - $frame}] [expr {$well_y - 400}] [expr {$ntap_right + 1600}] [expr {$well_y + 400}]
    block_via {*}$tie 1 3
    set turn [list [expr {$rf_x - $half}] [expr {$well_y - $half}] [expr {$rf_x + $half}] [expr {$well_y + $half}]]
    block_route m3 $route [list [lindex $tie 2] $well_y $rf_x $well_y]
    block_via {*}[block_inset $turn 300] 3 4

    # ports on metal3 at the core's edges
    foreach port {rfin src rfout vload vdd vss} {
        rect m3 {*}[dict get $port_boxes $port]
        port $port m3 {*}[dict get $port_boxes $port]
    }

    # names of the inner nets that the benches reach
    # Magic joins a label only to paint of the cell that holds it, so each
    # label stands on a copy of the net's metal in the core's own cell.
    set node [block_inset [dict get $island node] 100]
    rect m2 {*}$node
    block_label node m2 $node
    block_label reference m3 [block_inset [dict get $island reference] 100]
    block_label gate2 m3 $link_via
}
