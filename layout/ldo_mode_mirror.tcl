load ldo_mode_mirror

proc on_grid {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via1 with 0.085 um of metal round its cut on every side, and a via2 of 0.3 um
proc via1_at {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# p-tap strip of 0.6 um with local interconnect and metal1 over its contacts
proc tap_strip {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    paint_box li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    paint_box psc [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
    paint_box mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# unit of the generated nfet_01v8, W 8 L 1 in one finger with its gate contact on top, measured from the device's lower left
set pitch 1.29
set stripe 0.29
set half_length 0.5
set diffusion_bottom 0.13
set diffusion_top 8.13
set pad_bottom 8.29
set pad_top 8.52
set pad_half 0.48
set device_height 8.57
set island_gap 0.35

# row: metal2 buses below the devices, then the devices
set row_pitch 10.8
set device_offset 1.95
array set bus_centre {gnd 0.42 tail 1.02 leg 1.62}

proc row_base {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

# metal3 spines right of the array, one a net
set spine_width 0.6
set spine_order {gnd tail iref leg}

# rows of units, bottom to top: d dummy, s the low-power leg, hN N units of the high-speed leg, r the reference diode.
# Each entry is one generated device on a diffusion of its own, since the high-speed leg's source is leg
# and the diode's is gnd, so neighbouring groups share no stripe. The low-power leg is one device of eight
# fingers whose inner stripes are left unconnected, which Magic extracts as eight units in series.
set rows {
    {d s d}
    {d h9 d}
    {d h4 r h5 d}
    {d h9 d}
}
set top_row [expr {[llength $rows] - 1}]
set diode_row 2

proc island_fingers {kind} {
    switch -glob $kind {
        d - r { return 1 }
        s { return 8 }
        h* { return [string range $kind 1 end] }
    }
}

proc island_width {kind} {
    global pitch stripe
    return [expr {[island_fingers $kind] * $pitch + $stripe}]
}

# nets of an island's diffusion stripes, left to right; "open" is a stripe left unconnected
proc island_nets {kind} {
    switch -glob $kind {
        d { return {gnd gnd} }
        r { return {iref gnd} }
        s { return {tail open open open open open open open gnd} }
        h* {
            set nets {}
            for {set k 0} {$k <= [string range $kind 1 end]} {incr k} {
                lappend nets [expr {$k % 2 ? "tail" : "leg"}]
            }
            return $nets
        }
    }
}

# row starts
# The middle row starts at 0 and holds four high-speed units left of the diode and five right of it, so the
# outer rows' nine units sit a little left of the diode, where the 27 units' centroid falls on the diode's
# to the 5 nm grid.
# The series stack sits under the diode.
set x 0.0
set middle_sum 0.0
set middle_count 0
foreach kind [lindex $rows $diode_row] {
    set first_gate [expr {$x + $stripe + $half_length}]
    if {$kind eq "r"} {
        set diode_x $first_gate
    } elseif {[string match h* $kind]} {
        for {set k 0} {$k < [island_fingers $kind]} {incr k} {
            set middle_sum [expr {$middle_sum + $first_gate + $k * $pitch}]
            incr middle_count
        }
    }
    set x [expr {$x + [island_width $kind] + $island_gap}]
}
set high_speed_units 27
set outer_count [expr {$high_speed_units - $middle_count}]
set outer_centre [expr {($high_speed_units * $diode_x - $middle_sum) / $outer_count}]
set lead [expr {[island_width d] + $island_gap}]
set row_start(0) [on_grid [expr {$diode_x - [island_width s] / 2 - $lead}]]
set row_start(1) [on_grid [expr {$outer_centre - [island_width h9] / 2 - $lead}]]
set row_start(2) 0.0
set row_start(3) $row_start(1)

# place and wire the rows
set array_right 0
for {set row 0} {$row <= $top_row} {incr row} {
    set base [row_base $row]
    set y0 [expr {$base + $device_offset}]
    set x $row_start($row)
    set strap_start {}
    set island 0
    set row_nets {}
    foreach kind [lindex $rows $row] {
        set nets [island_nets $kind]
        set fingers [island_fingers $kind]
        box ${x}um ${y0}um ${x}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit_${row}_${island} w 8 l 1 nf $fingers guard 0 botc 0

        # source and drain stripes: the diode's drain rises to the gate strap, the rest drop to their bus
        set k 0
        foreach net $nets {
            set xs [expr {$x + $stripe / 2 + $k * $pitch}]
            if {$net eq "iref"} {
                paint_box m1 [expr {$xs - 0.115}] [expr {$y0 + $diffusion_top}] [expr {$xs + 0.115}] [expr {$y0 + $pad_bottom}]
            } elseif {$net ne "open"} {
                set yb [expr {$base + $bus_centre($net)}]
                paint_box m1 [expr {$xs - 0.13}] $yb [expr {$xs + 0.13}] [expr {$y0 + $diffusion_bottom + 0.2}]
                via1_at $xs $yb
                dict set row_nets $net 1
            }
            incr k
        }

        # dummy: gate tied to both stripes, all on gnd; other gates join the iref strap
        set width [island_width $kind]
        if {$kind eq "d"} {
            paint_box m1 [expr {$x + 0.03}] [expr {$y0 + $diffusion_top}] [expr {$x + $width - 0.03}] [expr {$y0 + $pad_top}]
        } else {
            if {$strap_start eq ""} {
                set strap_start [expr {$x + $stripe + $half_length - $pad_half}]
            }
            set strap_end [expr {$x + $width - $stripe - $half_length + $pad_half}]
        }
        set x [expr {$x + $width + $island_gap}]
        incr island
    }
    set array_right [expr {max($array_right, $x - $island_gap)}]
    set bus_nets($row) [dict keys $row_nets]

    # iref strap over the gate contacts, with a via at its right end
    paint_box m1 $strap_start [expr {$y0 + $pad_bottom}] $strap_end [expr {$y0 + $pad_top}]
    set strap_via($row) [list [expr {$strap_end - 0.16}] [expr {$y0 + $pad_bottom + 0.16}]]
    via1_at {*}$strap_via($row)
}

# spine positions, right of a p-tap column beside the array
# Magic's LU.2 wants every n-diffusion within 15 um of a tap, and the ring's right side lies beyond the spines
# and the switch, so the column keeps the right half of the array within reach.
set ring_width 0.6
set column_left [expr {$array_right + 0.8}]
set spine_left [expr {$column_left + $ring_width + 0.8}]
set k 0
foreach net $spine_order {
    set spine_x($net) [expr {$spine_left + $k * 2 * $spine_width + $spine_width / 2}]
    incr k
}

# buses and iref lines run right to their spine on metal2
proc run_to_spine {net x_start y} {
    global spine_x spine_width
    set x_end [expr {$spine_x($net) + $spine_width / 2 + 0.2}]
    paint_box m2 $x_start [expr {$y - 0.17}] $x_end [expr {$y + 0.17}]
    via2_at $spine_x($net) $y
}

for {set row 0} {$row <= $top_row} {incr row} {
    set base [row_base $row]
    foreach net $bus_nets($row) {
        run_to_spine $net [expr {$row_start($row) - 0.3}] [expr {$base + $bus_centre($net)}]
    }
    lassign $strap_via($row) x_strap y_strap
    run_to_spine iref [expr {$x_strap - 0.16}] $y_strap
}

# mode switch right of the spines: two fingers of 5 um, L 0.15, whose gate contacts alternate top and bottom.
# The generator's w is the width of one finger, so W 10 in two fingers is w 5.
set switch_x [expr {$spine_x(leg) + $spine_width / 2 + 3.0}]
set switch_y 1.0
set half 2.5
box ${switch_x}um ${switch_y}um ${switch_x}um ${switch_y}um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 switch w 5 l 0.15 nf 2 guard 0
set cx [expr {$switch_x + 0.625}]
set cy [expr {$switch_y + $half + 0.44}]

# switch gate: both contacts joined round the left side on metal1
set route_low [expr {$half + 0.6}]
set route_high [expr {$half + 0.9}]
paint_box m1 [expr {$cx + 0.095}] [expr {$cy + $half + 0.16}] [expr {$cx + 0.385}] [expr {$cy + $route_high}]
paint_box m1 [expr {$cx - 0.385}] [expr {$cy - $route_high}] [expr {$cx - 0.095}] [expr {$cy - $half - 0.16}]
paint_box m1 [expr {$cx - 1.3}] [expr {$cy + $route_low}] [expr {$cx + 0.385}] [expr {$cy + $route_high}]
paint_box m1 [expr {$cx - 1.3}] [expr {$cy - $route_high}] [expr {$cx - 0.095}] [expr {$cy - $route_low}]
paint_box m1 [expr {$cx - 1.3}] [expr {$cy - $route_high}] [expr {$cx - 1.0}] [expr {$cy + $route_high}]

# switch drain to the leg spine, sources to the ring on the right
via1_at $cx [expr {$cy + 1.0}]
paint_box m2 [expr {$spine_x(leg) - 0.3}] [expr {$cy + 0.83}] $cx [expr {$cy + 1.17}]
via2_at $spine_x(leg) [expr {$cy + 1.0}]
foreach side {-0.48 0.48} {
    via1_at [expr {$cx + $side}] [expr {$cy - 1.0}]
}

# p-tap ring round everything and the column beside the array, on gnd
set ring_left -1.8
set ring_bottom -1.6
set ring_right [expr {$cx + 0.625 + 2.0}]
set ring_top [expr {max([row_base $top_row] + $device_offset + $device_height + 1.2, $cy + $route_high + 1.2)}]
tap_strip $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
tap_strip $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top
tap_strip $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top
tap_strip [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top
tap_strip $column_left $ring_bottom [expr {$column_left + $ring_width}] $ring_top

set ring_middle_x [expr {$ring_right - $ring_width / 2}]
set ring_middle_y [expr {$ring_bottom + $ring_width / 2}]
paint_box m2 [expr {$cx - 0.64}] [expr {$cy - 1.17}] [expr {$ring_middle_x + 0.16}] [expr {$cy - 0.83}]
via1_at $ring_middle_x [expr {$cy - 1.0}]

# spines, the gnd spine down to the ring's bottom side
set top_line [lindex $strap_via($top_row) 1]
foreach net $spine_order {
    set x1 [expr {$spine_x($net) - $spine_width / 2}]
    set x2 [expr {$spine_x($net) + $spine_width / 2}]
    set y_low [expr {$net eq "gnd" ? $ring_middle_y : $bus_centre(gnd)}]
    set y_high [expr {$net eq "iref" ? $top_line : [row_base $top_row] + $bus_centre(leg)}]
    paint_box m3 $x1 [expr {$y_low - 0.3}] $x2 [expr {$y_high + 0.3}]
}
paint_box m2 [expr {$spine_x(gnd) - 0.3}] [expr {$ring_middle_y - 0.3}] [expr {$spine_x(gnd) + 0.3}] [expr {$ring_middle_y + 0.3}]
via1_at $spine_x(gnd) $ring_middle_y
via2_at $spine_x(gnd) $ring_middle_y

# port labels on metal, in the schematic's order
set index 1
foreach {net layer x y} [list \
        gnd m3 $spine_x(gnd) [expr {$ring_middle_y + 2.0}] \
        iref m3 $spine_x(iref) $top_line \
        tail m3 $spine_x(tail) 10.0 \
        mode m1 [expr {$cx - 1.15}] $cy] {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
    incr index
}

gds write ldo_mode_mirror.gds
quit -noprompt
