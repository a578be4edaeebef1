load ldo_error_amp
units microns
snap internal

# sizes, as in the schematic: W and L of each device in um, its fingers, and Cc's 30 x 30 um units
set pair_width 43
set pair_length 1.65
set pair_fingers 8
set load_width 173
set load_length 1.1
set load_fingers 16
set cc_units 10

# The pair's rows and the load's units need even finger counts, the trunks between the pair's fingers
# need six fingers or more at a pitch of 0.9 um, and the buses across the rows need fingers of 4.64 um
# in the pair and 6.7 um in the load.
if {$pair_fingers % 2 || $pair_fingers < 6 || $pair_length < 0.61 || $load_fingers % 2 || $cc_units < 2
        || $pair_width < 4.64 * $pair_fingers || $load_width < 6.7 * $load_fingers} {
    error "sizes outside what this script draws"
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a value on the 5 nm grid
proc grid {x} {
    return [expr {round($x / 0.005) * 0.005}]
}

# a square via centred on x y
# Under via1 the metal1 is widened and runs 0.03 um past the cut's enclosure above and below,
# because the devices' contact strips are only 0.23 um wide.
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    if {$layer eq "via1"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generator centres each cell on its device when gate contacts are drawn at both ends, so the
# cell is placed by moving its bounding box until that centre sits on x y.
proc device {name x y type args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3f [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# tap ring of 0.5 um outside the rectangle, with li and metal1 over its contacts
proc ring {tap contact x1 y1 x2 y2} {
    set sides [list \
        [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1 horizontal \
        [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}] horizontal \
        [expr {$x1 - 0.5}] $y1 $x1 $y2 vertical \
        $x2 $y1 [expr {$x2 + 0.5}] $y2 vertical]
    foreach {a b c d direction} $sides {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        # contact strips stop short of the corners, where the horizontal sides' strips run
        if {$direction eq "horizontal"} {
            set cut [list [expr {$a + 0.3}] [expr {$b + 0.165}] [expr {$c - 0.3}] [expr {$d - 0.165}]]
        } else {
            set cut [list [expr {$a + 0.165}] [expr {$b + 0.3}] [expr {$c - 0.165}] [expr {$d - 0.3}]]
        }
        rect $contact {*}$cut
        rect viali {*}$cut
    }
}

# input pair
# M1 (A, gate fb, drain mirror) and M2 (B, gate vref, drain gate), each in half of every finger of two rows.
# Each row shares its diffusion: odd stripes are the tail, even ones the drains, so ABBA puts like drains
# side by side. Fingers are W / nf on the 5 nm grid.
set pair_finger [grid [expr {double($pair_width) / $pair_fingers}]]
set pair_pitch [expr {$pair_length + 0.29}]
set pair_half [expr {$pair_finger / 2.0}]
set pair_top_y [expr {$pair_finger + 1.4}]
set pair_y [list top $pair_top_y bottom 0]
set pair_gate {A fb B vref}
set pair_drain {A mirror B gate}
foreach {row flip} {top 0 bottom 1} {
    set letters {}
    for {set i 0} {$i < $pair_fingers} {incr i} {
        lappend letters [lindex {A B B A} [expr {($i + 2 * $flip) % 4}]]
    }
    dict set pair_rows $row $letters
    device pair_$row 0 [dict get $pair_y $row] nfet_01v8_lvt w $pair_finger l $pair_length nf $pair_fingers guard 0
}

# x of the pair's stripe j and finger i
proc pair_stripe {j} {
    global pair_pitch pair_fingers
    return [expr {($j - $pair_fingers / 2.0) * $pair_pitch}]
}
proc pair_finger_x {i} {
    global pair_pitch pair_fingers
    return [expr {($i - ($pair_fingers - 1) / 2.0) * $pair_pitch}]
}

# pair dummies
# one finger at each row end on its own diffusion, gate, source and drain on gnd
set dummy_half [expr {($pair_length + 0.58) / 2}]
set dummy_x [expr {[pair_stripe $pair_fingers] + 0.445 + $dummy_half}]
set ring_x [expr {$dummy_x + $dummy_half + 1.065}]
foreach {row y} $pair_y {
    foreach x [list [expr {-$dummy_x}] $dummy_x] side {left right} {
        device pair_${row}_${side}_dummy $x $y nfet_01v8_lvt w $pair_finger l $pair_length nf 1 guard 0
        # metal1 over both ends joins the gate contacts to the source and drain
        set x1 [expr {$x - $dummy_half + 0.03}]
        set x2 [expr {$x + $dummy_half - 0.03}]
        rect metal1 $x1 [expr {$y + $pair_half - 0.2}] $x2 [expr {$y + $pair_half + 0.39}]
        rect metal1 $x1 [expr {$y - $pair_half - 0.39}] $x2 [expr {$y - $pair_half + 0.2}]
    }
    # straps from the outer contacts to the ring
    set strap [expr {$dummy_x + $dummy_half - 0.145}]
    rect metal1 [expr {-$ring_x}] [expr {$y - 0.5}] [expr {-$strap}] [expr {$y + 0.5}]
    rect metal1 $strap [expr {$y - 0.5}] $ring_x [expr {$y + 0.5}]
}

# pair drain buses across each row
set bus_end [expr {[pair_stripe $pair_fingers] + 0.34}]
set drain_bus_y [list \
    top [list mirror [expr {$pair_top_y + 1.5}] gate [expr {$pair_top_y - 1.5}]] \
    bottom {gate 1.5 mirror -1.5}]
foreach {row buses} $drain_bus_y {
    foreach {net y} $buses {
        rect metal2 [expr {-$bus_end}] [expr {$y - 0.3}] $bus_end [expr {$y + 0.3}]
    }
    set letters [dict get $pair_rows $row]
    for {set j 0} {$j <= $pair_fingers} {incr j 2} {
        set net [dict get $pair_drain [lindex $letters [expr {min($j, $pair_fingers - 1)}]]]
        via via1 [pair_stripe $j] [dict get $buses $net] 0.26
    }
}

# tail between the rows
set tail_low [expr {$pair_half - 0.38}]
set tail_high [expr {$pair_top_y - $pair_half + 0.38}]
rect metal2 [expr {-$ring_x - 2.0}] $tail_low $bus_end $tail_high
for {set j 1} {$j < $pair_fingers} {incr j 2} {
    via via1 [pair_stripe $j] [expr {$tail_high - 0.13}] 0.26
    via via1 [pair_stripe $j] [expr {$tail_low + 0.13}] 0.26
}

# pair gate buses
# each finger's outer gate contact runs on metal1 to its net's bus, vref nearer the row than fb
set gate_bus_end [expr {[pair_finger_x [expr {$pair_fingers - 1}]] + 0.36}]
set top_edge [expr {$pair_top_y + $pair_half}]
set gate_bus_y [list \
    top [list vref [expr {$top_edge + 1.205}] fb [expr {$top_edge + 2.205}] pad [expr {$top_edge + 0.16}]] \
    bottom [list vref [expr {-$pair_half - 1.205}] fb [expr {-$pair_half - 2.205}] pad [expr {-$pair_half - 0.16}]]]
foreach {row buses} $gate_bus_y {
    foreach net {vref fb} {
        rect metal2 [expr {-$gate_bus_end}] [expr {[dict get $buses $net] - 0.3}] $gate_bus_end [expr {[dict get $buses $net] + 0.3}]
    }
    set pad [dict get $buses pad]
    set letters [dict get $pair_rows $row]
    for {set i 0} {$i < $pair_fingers} {incr i} {
        set x [pair_finger_x $i]
        set y [dict get $buses [dict get $pair_gate [lindex $letters $i]]]
        if {$row eq "top"} {
            rect metal1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$y + 0.2}]
        } else {
            rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $pad
        }
        via via1 $x $y 0.26
    }
}

# p-tap ring round the pair
set ring_bottom [expr {[dict get $gate_bus_y bottom fb] - 0.8}]
set ring_top [expr {[dict get $gate_bus_y top fb] + 0.8}]
ring psubdiff psubdiffcont [expr {-$ring_x}] $ring_bottom $ring_x $ring_top

# mirror load
# M3 (A, diode, drain mirror) and M4 (B, drain gate), each in units of two fingers in one row, ABAB, with
# a dummy at each end. The units share sources with their neighbours, so odd stripes and the row ends are
# vin and even ones the drains.
set load_finger [grid [expr {double($load_width) / $load_fingers}]]
set load_pitch [expr {$load_length + 0.29}]
set load_half [expr {$load_finger / 2.0}]
set load_stripes [expr {2 * $load_fingers + 2}]
set load_end [expr {$load_stripes / 2.0 * $load_pitch}]
set load_ring_x [expr {$load_end + 1.12}]
set load_y [expr {$ring_top + 2.2 + $load_half + 1.4}]
device load 0 $load_y pfet_01v8 w $load_finger l $load_length nf $load_stripes guard 0

proc load_stripe {j} {
    global load_pitch load_stripes
    return [expr {($j - $load_stripes / 2.0) * $load_pitch}]
}

# load buses across the row
# vin runs on to the ring at both sides
set load_bus_y [list mirror [expr {$load_y - 3}] gate [expr {$load_y - 1}] vin [expr {$load_y + 2.5}]]
foreach {net y} $load_bus_y {
    rect metal2 [expr {-$load_ring_x - 0.5}] [expr {$y - 0.3}] [expr {$load_ring_x + 0.5}] [expr {$y + 0.3}]
}
for {set j 0} {$j <= $load_stripes} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == $load_stripes} {
        set net vin
    } elseif {(($j - 2) / 2) % 2 == 0} {
        set net mirror
    } else {
        set net gate
    }
    via via1 [load_stripe $j] [dict get $load_bus_y $net] 0.26
}
foreach x [list [expr {-$load_ring_x - 0.25}] [expr {$load_ring_x + 0.25}]] {
    via via1 $x [dict get $load_bus_y vin] 0.26
}

# load gate buses over the contacts at both ends of the fingers
set pad_half [expr {($load_length - 0.04) / 2}]
set load_gate_end [expr {[load_stripe [expr {$load_stripes - 1.5}]] + $pad_half}]
set top [expr {$load_y + $load_half + 0.205}]
set bottom [expr {$load_y - $load_half - 0.205}]
rect metal1 [expr {-$load_gate_end}] $top $load_gate_end [expr {$top + 0.4}]
rect metal1 [expr {-$load_gate_end}] [expr {$bottom - 0.4}] $load_gate_end $bottom

# diode connection
# M3's drain contacts run down into the lower gate bus
for {set j 2} {$j < $load_stripes} {incr j 4} {
    set x [load_stripe $j]
    rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] [expr {$load_y - $load_half + 0.1}]
}

# load dummies
# each end finger's gate contacts join the outer diffusion, which is vin
foreach x [list [load_stripe 0] [load_stripe $load_stripes]] pad [list [load_stripe 0.5] [load_stripe [expr {$load_stripes - 0.5}]]] {
    set pad_x1 [expr {$x < 0 ? $x - 0.115 : $pad - $pad_half}]
    set pad_x2 [expr {$x < 0 ? $pad + $pad_half : $x + 0.115}]
    rect metal1 [expr {$x - 0.115}] [expr {$load_y + $load_half - 0.1}] [expr {$x + 0.115}] [expr {$top + 0.23}]
    rect metal1 $pad_x1 $top $pad_x2 [expr {$top + 0.23}]
    rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.23}] [expr {$x + 0.115}] [expr {$load_y - $load_half + 0.1}]
    rect metal1 $pad_x1 [expr {$bottom - 0.23}] $pad_x2 $bottom
}

# n-tap ring round the load, in one well with it
set load_ring_y [expr {$load_half + 1.4}]
ring nsubdiff nsubdiffcont [expr {-$load_ring_x}] [expr {$load_y - $load_ring_y}] $load_ring_x [expr {$load_y + $load_ring_y}]
rect nwell [expr {-$load_ring_x - 0.7}] [expr {$load_y - $load_ring_y - 0.7}] [expr {$load_ring_x + 0.7}] [expr {$load_y + $load_ring_y + 0.7}]

# trunks on metal3 joining the rows' buses, between the pair's inner fingers
# each is x, the buses that it meets and its lower end; fb and vref run on past the ring to their ports
set outer [expr {($pair_fingers / 2 - 1) * $pair_pitch}]
set inner [expr {($pair_fingers / 2 - 2) * $pair_pitch}]
set port_low [expr {$ring_bottom - 1.4}]
set trunks [list \
    fb [list [expr {-$outer}] [list [dict get $gate_bus_y top fb] [dict get $gate_bus_y bottom fb]] $port_low] \
    vref [list [expr {-$inner}] [list [dict get $gate_bus_y top vref] [dict get $gate_bus_y bottom vref]] $port_low] \
    mirror [list $inner [list [dict get $drain_bus_y top mirror] -1.5 [dict get $load_bus_y mirror]] -1.8] \
    gate [list $outer [list [dict get $drain_bus_y top gate] 1.5 [dict get $load_bus_y gate]] 1.2]]
foreach {net trunk} $trunks {
    lassign $trunk x buses low
    set trunk_x($net) $x
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$buses] + 0.3}]
    foreach y $buses {
        via via2 $x $y 0.4
    }
}

# Miller capacitor
# The 30 x 30 um MIM units fill an array about as wide as it is tall, the last row as full as the count
# leaves it. Bottom plates are joined on metal3 across the gaps between units, and top plates on metal4
# down their columns and below the array.
set cell_x 33.06
set cell_y 31.6
set cc_columns [expr {int(ceil(double($cc_units) / int(sqrt($cc_units))))}]
set cc_rows [expr {$cc_units / $cc_columns}]
set cc_rest [expr {$cc_units % $cc_columns}]
set cc_left [expr {$load_ring_x + 0.7 + 3.18}]
set cc_bottom 6.0
set cc_width [expr {$cc_columns * $cell_x - 1.2}]
set cc_height [expr {$cc_rows * $cell_y - 1.2}]
device cc [expr {$cc_left + $cc_width / 2}] [expr {$cc_bottom + $cc_height / 2}] cap_mim_m3_1 w 30 l 30 nx $cc_columns ny $cc_rows bconnect 0
for {set k 1} {$k < $cc_columns} {incr k} {
    set x [expr {$cc_left + $k * $cell_x - 0.6}]
    rect metal3 [expr {$x - 0.6}] $cc_bottom [expr {$x + 0.6}] [expr {$cc_bottom + $cc_height}]
}
for {set k 1} {$k < $cc_rows} {incr k} {
    set y [expr {$cc_bottom + $k * $cell_y - 0.6}]
    rect metal3 $cc_left [expr {$y - 0.6}] [expr {$cc_left + $cc_width}] [expr {$y + 0.6}]
}

# the last row's units, joined down onto the full rows
if {$cc_rest > 0} {
    set rest_bottom [expr {$cc_bottom + $cc_rows * $cell_y}]
    set rest_width [expr {$cc_rest * $cell_x - 1.2}]
    device cc_rest [expr {$cc_left + $rest_width / 2}] [expr {$rest_bottom + 15.2}] cap_mim_m3_1 w 30 l 30 nx $cc_rest ny 1 bconnect 0
    rect metal3 $cc_left [expr {$rest_bottom - 1.2}] [expr {$cc_left + $rest_width}] $rest_bottom
    for {set k 1} {$k < $cc_rest} {incr k} {
        set x [expr {$cc_left + $k * $cell_x}]
        rect metal3 [expr {$x - 1.2}] $rest_bottom $x [expr {$rest_bottom + 30.4}]
    }
}

# top plates down each column, across the last row's gap, to the strap below the array
# The joins are 2 um wide, since Magic counts the metal4 that they lay over metal3 as capacitance to vout.
for {set k 0} {$k < $cc_columns} {incr k} {
    set x [expr {$cc_left + $k * $cell_x + 15.2}]
    set top_plate [expr {$cc_bottom + ($cc_rows + ($k < $cc_rest)) * $cell_y - 1.595}]
    rect metal4 [expr {$x - 1.0}] [expr {$cc_bottom - 1.0}] [expr {$x + 1.0}] $top_plate
}
set strap_right [expr {$cc_left + ($cc_columns - 1) * $cell_x + 15.2}]
rect metal4 [expr {$trunk_x(gate) - 0.5}] [expr {$cc_bottom - 2.0}] $strap_right [expr {$cc_bottom - 0.3}]
via via3 $trunk_x(gate) [expr {$cc_bottom - 1.15}] 0.4

# ports in the schematic's order
set vout_x [expr {$cc_left + ($cc_columns / 2) * $cell_x - 0.6}]
set vout_y [expr {$cc_bottom + $cc_height / 2}]
set load_ring_top [expr {$load_y + $load_ring_y}]
set ports [list \
    vin metal1 [list [expr {-$load_ring_x - 0.5}] [expr {$load_ring_top - 0.5}] [expr {-$load_ring_x}] $load_ring_top] \
    gnd metal1 [list [expr {-$ring_x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {-$ring_x}] $ring_bottom] \
    vref metal3 [list [expr {$trunk_x(vref) - 0.3}] $port_low [expr {$trunk_x(vref) + 0.3}] [expr {$port_low + 0.6}]] \
    fb metal3 [list [expr {$trunk_x(fb) - 0.3}] $port_low [expr {$trunk_x(fb) + 0.3}] [expr {$port_low + 0.6}]] \
    tail metal2 [list [expr {-$ring_x - 2.0}] $tail_low [expr {-$ring_x - 1.4}] $tail_high] \
    gate metal3 [list [expr {$trunk_x(gate) - 0.3}] 1.2 [expr {$trunk_x(gate) + 0.3}] 1.8] \
    vout metal3 [list [expr {$vout_x - 0.5}] [expr {$vout_y - 0.6}] [expr {$vout_x + 0.5}] [expr {$vout_y + 0.6}]]]
set index 1
foreach {name layer area} $ports {
    box values {*}[lmap value $area {format %.3f $value}]
    label $name c $layer
    port make $index
    incr index
}

gds write ldo_error_amp.gds
quit -noprompt
