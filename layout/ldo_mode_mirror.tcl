load ldo_mode_mirror

# high-speed leg in units, the floor's only size
set high_speed_units 1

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

# generated nfet_01v8 of 8 um by 1 um fingers with gate contacts on top, measured from the device's lower left
set pitch 1.29
set stripe 0.29
set diffusion_bottom 0.13
set pad_bottom 8.29
set pad_top 8.52
set pad_inset 0.02
set island_gap 0.35

# units and end dummies
# Every unit is the middle finger of three on a diffusion of its own, between two dummies, so every unit's
# gate lies 1.58 um from both ends of its diffusion and the kit's stress parameters shift all units alike.
# Each dummy is tied wholly to the stripe that it shares with its unit, so it draws no current and LVS drops
# it. The diode's dummies are grounded instead: the one beside its drain is M12 of the schematic.
set unit_width [expr {3 * $pitch + $stripe}]
set end_width [expr {$pitch + $stripe}]
set unit_step [expr {$unit_width + $island_gap}]
set end_step [expr {$end_width + $island_gap}]

# stripe nets of each unit, left and right of its gate
# The low-power stack runs right to left along the bottom row and left to right along the top row, with
# low4 taken up the left side.
array set unit_nets {
    D {gnd iref} H {leg tail}
    M2 {low1 tail} M5 {low2 low1} M6 {low3 low2} M7 {low4 low3}
    M8 {low4 low5} M9 {low5 low6} M10 {low6 low7} M11 {low7 gnd}
}

# rows of units, bottom to top: the high-speed units on both sides of the diode, the stack in the outer rows
set left_units [expr {$high_speed_units / 2}]
set rows [list \
    {M7 M6 M5 M2} \
    [concat [lrepeat $left_units H] D [lrepeat [expr {$high_speed_units - $left_units}] H]] \
    {M8 M9 M10 M11}]
set top_row 2

# row: metal2 buses below the units, the units, and the iref line over their gate contacts
set row_pitch 12.5
set device_offset 2.85
set bar_low -0.15
set bar_high [expr {$diffusion_bottom + 0.2}]
set gate_line 9.45
set hop_line 8.75
array set bus_centre {gnd 0.42 tail 1.02 leg 1.62 iref 2.22}

proc row_base {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

# row starts
# The diode's row starts at 0, and the stack's rows are centred on the diode, so the stack's centroid falls
# on the diode's. With an odd count the high-speed leg's centroid lies right of the diode's, by 3 um at
# three units.
set diode_index [lsearch [lindex $rows 1] D]
set diode_x [expr {$end_step + $diode_index * $unit_step + $stripe + $pitch + 0.5}]
set stack_start [on_grid [expr {$diode_x - $end_step - 2 * $unit_step + $island_gap / 2}]]
array set row_start [list 0 $stack_start 1 0.0 2 $stack_start]

# an end dummy: gate and both stripes on gnd
proc end_dummy {name x y0} {
    global stripe end_width pad_bottom pad_top
    box ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 8 l 1 nf 1 guard 0 botc 0
    paint_box m1 [expr {$x + 0.03}] [expr {$y0 + $pad_bottom - 0.16}] [expr {$x + $end_width - 0.03}] [expr {$y0 + $pad_top}]
    return [list [expr {$x + $stripe / 2}] [expr {$x + $end_width - $stripe / 2}]]
}

# place and wire the rows
set array_right 0
for {set row 0} {$row <= $top_row} {incr row} {
    set base [row_base $row]
    set y0 [expr {$base + $device_offset}]
    set x $row_start($row)
    set drops {}
    set gates {}
    set previous_right {}

    foreach xs [end_dummy end_${row}_left $x $y0] {
        lappend drops gnd $xs
    }
    set x [expr {$x + $end_step}]

    set island 0
    foreach kind [lindex $rows $row] {
        lassign $unit_nets($kind) left_net right_net
        box ${x}um ${y0}um ${x}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 unit_${row}_${island} w 8 l 1 nf 3 guard 0 botc 0
        set stripes {}
        for {set k 0} {$k <= 3} {incr k} {
            lappend stripes [expr {$x + $stripe / 2 + $k * $pitch}]
        }

        # bars under each dummy join its two stripes, and reach the previous unit's bar where the nets meet
        set bar_left [expr {$x + 0.03}]
        if {$previous_right eq $left_net} {
            set bar_left [expr {$x - $island_gap - 0.03}]
        }
        paint_box m1 $bar_left [expr {$y0 + $bar_low}] [expr {$x + $stripe + $pitch - 0.03}] [expr {$y0 + $bar_high}]
        paint_box m1 [expr {$x + 2 * $pitch + 0.03}] [expr {$y0 + $bar_low}] [expr {$x + $unit_width - 0.03}] [expr {$y0 + $bar_high}]
        set previous_right $right_net

        # dummy gates to their outer stripes, or for the diode across the top to its grounded side
        set left_pad [list [expr {$x + $stripe + $pad_inset}] [expr {$x + $pitch - $pad_inset}]]
        set right_pad [list [expr {$x + $stripe + 2 * $pitch + $pad_inset}] [expr {$x + 3 * $pitch - $pad_inset}]]
        paint_box m1 [expr {$x + 0.03}] [expr {$y0 + $pad_bottom}] [lindex $left_pad 1] [expr {$y0 + $pad_top}]
        paint_box m1 [expr {$x + 0.03}] [expr {$y0 + $pad_bottom - 0.16}] [expr {$x + $stripe - 0.03}] [expr {$y0 + $pad_top}]
        if {$kind eq "D"} {
            set hop {}
            foreach pad [list $left_pad $right_pad] {
                set xc [expr {([lindex $pad 0] + [lindex $pad 1]) / 2}]
                paint_box m1 [expr {$xc - 0.16}] [expr {$y0 + $pad_bottom}] [expr {$xc + 0.16}] [expr {$y0 + $hop_line}]
                via1_at $xc [expr {$y0 + $hop_line}]
                lappend hop $xc
            }
            paint_box m2 [lindex $hop 0] [expr {$y0 + $hop_line - 0.17}] [lindex $hop 1] [expr {$y0 + $hop_line + 0.17}]
        } else {
            paint_box m1 [lindex $right_pad 0] [expr {$y0 + $pad_bottom}] [expr {$x + $unit_width - 0.03}] [expr {$y0 + $pad_top}]
            paint_box m1 [expr {$x + $unit_width - $stripe + 0.03}] [expr {$y0 + $pad_bottom - 0.16}] [expr {$x + $unit_width - 0.03}] [expr {$y0 + $pad_top}]
        }

        # the unit's gate rises to the iref line; its stripes drop to their buses unless they join the stack
        set gate_x [expr {$x + $stripe + $pitch + 0.5}]
        paint_box m1 [expr {$gate_x - 0.16}] [expr {$y0 + $pad_bottom}] [expr {$gate_x + 0.16}] [expr {$y0 + $gate_line}]
        via1_at $gate_x [expr {$y0 + $gate_line}]
        lappend gates $gate_x
        foreach net [list $left_net $right_net] xs [lrange $stripes 1 2] {
            if {[info exists bus_centre($net)]} {
                lappend drops $net $xs
            }
        }

        # low4 leaves the stack's rows from the first unit's outer stripe, halfway up
        if {$kind in {M7 M8}} {
            set low4($row) [list [lindex $stripes 0] [expr {$y0 + 4.13}]]
        }
        set x [expr {$x + $unit_step}]
        incr island
    }

    foreach xs [end_dummy end_${row}_right $x $y0] {
        lappend drops gnd $xs
    }
    set array_right [expr {max($array_right, $x + $end_width)}]

    # drops from the stripes' lower ends to the buses
    set row_nets {}
    foreach {net xs} $drops {
        set yb [expr {$base + $bus_centre($net)}]
        paint_box m1 [expr {$xs - 0.13}] $yb [expr {$xs + 0.13}] [expr {$y0 + $bar_high}]
        via1_at $xs $yb
        dict set row_nets $net 1
    }
    set bus_nets($row) [dict keys $row_nets]

    # iref line over the gate contacts
    set gate_y($row) [expr {$y0 + $gate_line}]
    set gate_start($row) [expr {[lindex $gates 0] - 0.3}]
}

# low4 up the left side on metal3
set low4_x [expr {[on_grid [expr {min($row_start(0), $row_start(1))}]] - 0.6}]
foreach row {0 2} {
    lassign $low4($row) xs y
    via1_at $xs $y
    paint_box m2 [expr {$low4_x - 0.3}] [expr {$y - 0.17}] $xs [expr {$y + 0.17}]
    via2_at $low4_x $y
}
paint_box m3 [expr {$low4_x - 0.3}] [expr {[lindex $low4(0) 1] - 0.3}] [expr {$low4_x + 0.3}] [expr {[lindex $low4(2) 1] + 0.3}]

# spine positions, right of a p-tap column beside the array
# Magic's LU.2 wants every n-diffusion within 15 um of a tap, and the ring's right side lies beyond the spines
# and the switch, so the column keeps the right half of the array within reach.
set ring_width 0.6
set column_left [expr {$array_right + 0.8}]
set spine_left [expr {$column_left + $ring_width + 0.8}]
set spine_width 0.6
set k 0
foreach net {gnd tail iref leg} {
    set spine_x($net) [expr {$spine_left + $k * 2 * $spine_width + $spine_width / 2}]
    set spine_ends($net) {}
    incr k
}

# buses and iref lines run right to their spine on metal2
proc run_to_spine {net x_start y} {
    global spine_x spine_width spine_ends
    set x_end [expr {$spine_x($net) + $spine_width / 2 + 0.2}]
    paint_box m2 $x_start [expr {$y - 0.17}] $x_end [expr {$y + 0.17}]
    via2_at $spine_x($net) $y
    lappend spine_ends($net) $y
}

for {set row 0} {$row <= $top_row} {incr row} {
    foreach net $bus_nets($row) {
        run_to_spine $net [expr {$row_start($row) - 0.3}] [expr {[row_base $row] + $bus_centre($net)}]
    }
    run_to_spine iref $gate_start($row) $gate_y($row)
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
lappend spine_ends(leg) [expr {$cy + 1.0}]
foreach side {-0.48 0.48} {
    via1_at [expr {$cx + $side}] [expr {$cy - 1.0}]
}

# p-tap ring round everything and the column beside the array, on gnd
set ring_left [expr {$low4_x - 1.2}]
set ring_bottom -1.6
set ring_right [expr {$cx + 0.625 + 2.0}]
set ring_top [expr {max($gate_y($top_row) + 1.0, $cy + $route_high + 1.2)}]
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
paint_box m2 [expr {$spine_x(gnd) - 0.3}] [expr {$ring_middle_y - 0.3}] [expr {$spine_x(gnd) + 0.3}] [expr {$ring_middle_y + 0.3}]
via1_at $spine_x(gnd) $ring_middle_y
via2_at $spine_x(gnd) $ring_middle_y
lappend spine_ends(gnd) $ring_middle_y
foreach net {gnd tail iref leg} {
    set ends [lsort -real $spine_ends($net)]
    paint_box m3 [expr {$spine_x($net) - 0.3}] [expr {[lindex $ends 0] - 0.3}] [expr {$spine_x($net) + 0.3}] [expr {[lindex $ends end] + 0.3}]
}

# port labels on metal, in the schematic's order
set index 1
foreach {net layer x y} [list \
        gnd m3 $spine_x(gnd) [expr {$ring_middle_y + 2.0}] \
        iref m3 $spine_x(iref) $gate_y($top_row) \
        tail m3 $spine_x(tail) [expr {[row_base 1] + $bus_centre(tail)}] \
        mode m1 [expr {$cx - 1.15}] $cy] {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make $index
    incr index
}

gds write ldo_mode_mirror.gds
quit -noprompt
