load ldo_error_amp
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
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
# M1 (A, gate fb, drain mirror) and M2 (B, gate vref, drain gate), 8 fingers each in two rows of 8.
# Each row shares its diffusion: odd diffusions are the tail, even ones the drains, so ABBA puts
# like drains side by side. Finger width 9.19 is the 5 nm grid value of the schematic's
# 73.5 / 8 = 9.1875 (0.03 % wide).
set pair_pitch 1.84
set pair_rows {top {A B B A A B B A} bottom {B A A B B A A B}}
set pair_y {top 10.59 bottom 0}
set pair_gate {A fb B vref}
set pair_drain {A mirror B gate}
foreach {row letters} $pair_rows {
    device pair_$row 0 [dict get $pair_y $row] nfet_01v8_lvt w 9.19 l 1.55 nf 8 guard 0
}

# pair dummies
# one finger at each row end on its own diffusion, gate, source and drain on gnd
foreach {row y} $pair_y {
    foreach {side x} {left -8.87 right 8.87} {
        device pair_${row}_${side}_dummy $x $y nfet_01v8_lvt w 9.19 l 1.55 nf 1 guard 0
        # metal1 over both ends joins the gate contacts to the source and drain
        rect metal1 [expr {$x - 1.035}] [expr {$y + 4.395}] [expr {$x + 1.035}] [expr {$y + 4.985}]
        rect metal1 [expr {$x - 1.035}] [expr {$y - 4.985}] [expr {$x + 1.035}] [expr {$y - 4.395}]
    }
    # straps from the outer contacts to the ring
    rect metal1 -11 [expr {$y - 0.5}] -9.79 [expr {$y + 0.5}]
    rect metal1 9.79 [expr {$y - 0.5}] 11 [expr {$y + 0.5}]
}

# pair drain buses across each row
set drain_bus_y {top {mirror 12.09 gate 9.09} bottom {gate 1.5 mirror -1.5}}
foreach {row buses} $drain_bus_y {
    foreach {net y} $buses {
        rect metal2 -7.7 [expr {$y - 0.3}] 7.7 [expr {$y + 0.3}]
    }
    set letters [dict get $pair_rows $row]
    for {set j 0} {$j <= 8} {incr j 2} {
        set net [dict get $pair_drain [lindex $letters [expr {min($j, 7)}]]]
        via via1 [expr {($j - 4) * $pair_pitch}] [dict get $buses $net] 0.26
    }
}

# tail between the rows
rect metal2 -13 4.215 7.7 6.375
for {set j 1} {$j <= 7} {incr j 2} {
    via via1 [expr {($j - 4) * $pair_pitch}] 6.245 0.26
    via via1 [expr {($j - 4) * $pair_pitch}] 4.345 0.26
}

# pair gate buses
# each finger's outer gate contact runs on metal1 to its net's bus, vref nearer the row than fb
set gate_bus_y {top {vref 16.39 fb 17.39 pad 15.345} bottom {vref -5.8 fb -6.8 pad -4.755}}
foreach {row buses} $gate_bus_y {
    foreach net {vref fb} {
        rect metal2 -6.8 [expr {[dict get $buses $net] - 0.3}] 6.8 [expr {[dict get $buses $net] + 0.3}]
    }
    set pad [dict get $buses pad]
    set letters [dict get $pair_rows $row]
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {($i - 3.5) * $pair_pitch}]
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
ring psubdiff psubdiffcont -11 -7.6 11 18.2

# mirror load
# M3 (A, diode, drain mirror) and M4 (B, drain gate), 16 fingers each in one row of two-finger
# units ABAB, with a dummy at each end. The units share sources with their neighbours, so
# odd diffusions and the row ends are vin and even ones the drains.
set load_pitch 1.44
set load_y 26.8
device load 0 $load_y pfet_01v8 w 10 l 1.15 nf 34 guard 0

# load buses across the row
# vin runs on to the ring at both sides
set load_bus_y {mirror 23.8 gate 25.8 vin 29.3}
foreach {net y} $load_bus_y {
    rect metal2 -26.1 [expr {$y - 0.3}] 26.1 [expr {$y + 0.3}]
}
for {set j 0} {$j <= 34} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == 34} {
        set net vin
    } elseif {(($j - 2) / 2) % 2 == 0} {
        set net mirror
    } else {
        set net gate
    }
    via via1 [expr {($j - 17) * $load_pitch}] [dict get $load_bus_y $net] 0.26
}
foreach x {-25.85 25.85} {
    via via1 $x 29.3 0.26
}

# load gate buses over the contacts at both ends of the fingers
rect metal1 -22.875 [expr {$load_y + 5.205}] 22.875 [expr {$load_y + 5.605}]
rect metal1 -22.875 [expr {$load_y - 5.605}] 22.875 [expr {$load_y - 5.205}]

# diode connection
# M3's drain contacts run down into the lower gate bus
for {set j 2} {$j <= 30} {incr j 4} {
    set x [expr {($j - 17) * $load_pitch}]
    rect metal1 [expr {$x - 0.115}] [expr {$load_y - 5.205}] [expr {$x + 0.115}] [expr {$load_y - 4.9}]
}

# load dummies
# each end finger's gate contacts join the outer diffusion, which is vin
foreach {x pad_x1 pad_x2} {-24.48 -24.595 -23.205 24.48 23.205 24.595} {
    set top [expr {$load_y + 5.205}]
    set bottom [expr {$load_y - 5.205}]
    rect metal1 [expr {$x - 0.115}] [expr {$load_y + 4.9}] [expr {$x + 0.115}] [expr {$top + 0.23}]
    rect metal1 $pad_x1 $top $pad_x2 [expr {$top + 0.23}]
    rect metal1 [expr {$x - 0.115}] [expr {$bottom - 0.23}] [expr {$x + 0.115}] [expr {$load_y - 4.9}]
    rect metal1 $pad_x1 [expr {$bottom - 0.23}] $pad_x2 $bottom
}

# n-tap ring round the load, in one well with it
ring nsubdiff nsubdiffcont -25.6 20.4 25.6 33.2
rect nwell -26.3 19.7 26.3 33.9

# trunks on metal3 joining the rows' buses
# each is x, the buses that it meets and its lower end; fb and vref run on past the ring to their ports
set trunks {
    fb {-5.52 {17.39 -6.8} -9}
    vref {-3.68 {16.39 -5.8} -9}
    mirror {3.68 {12.09 -1.5 23.8} -1.8}
    gate {5.52 {9.09 1.5 25.8} 1.2}
}
foreach {net trunk} $trunks {
    lassign $trunk x buses bottom
    rect metal3 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$buses] + 0.3}]
    foreach y $buses {
        via via2 $x $y 0.4
    }
}

# Miller capacitor
# twelve 30 x 30 um MIM units, 4 x 3, whose bottom plates are joined on metal3 across the gaps
# between units and whose top plates are joined on metal4 below the array
set cap_x 95
set cap_y 52.8
device cc $cap_x $cap_y cap_mim_m3_1 w 30 l 30 nx 4 ny 3 bconnect 0
foreach dx {-33.06 0 33.06} {
    rect metal3 [expr {$cap_x + $dx - 0.6}] [expr {$cap_y - 46.8}] [expr {$cap_x + $dx + 0.6}] [expr {$cap_y + 46.8}]
}
foreach dy {-15.8 15.8} {
    rect metal3 [expr {$cap_x - 65.52}] [expr {$cap_y + $dy - 0.6}] [expr {$cap_x + 65.52}] [expr {$cap_y + $dy + 0.6}]
}
rect metal4 5.02 [expr {$cap_y - 48.8}] [expr {$cap_x + 51}] [expr {$cap_y - 47.1}]
via via3 5.52 [expr {$cap_y - 47.95}] 0.4

# ports in the schematic's order
set ports {
    vin metal1 {-26.1 32.7 -25.6 33.2}
    gnd metal1 {-11.5 -8.1 -11 -7.6}
    vref metal3 {-3.98 -9 -3.38 -8.4}
    fb metal3 {-5.82 -9 -5.22 -8.4}
    tail metal2 {-13 4.215 -12.4 6.375}
    gate metal3 {5.22 1.2 5.82 1.8}
    vout metal3 {94.5 52.2 95.5 53.4}
}
set index 1
foreach {name layer area} $ports {
    box values {*}$area
    label $name c $layer
    port make $index
    incr index
}

gds write ldo_error_amp.gds
quit -noprompt
