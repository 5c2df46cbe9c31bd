# sensor core layout

set gds_path build/layout/sensor_core.gds

# draw a rectangle of one layer, in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# place a via1 with its metal1 and metal2 landings
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# place a via2 with its metal2 and metal3 landings
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# stack metal1 to metal3
proc via13 {x y} {
    via1 $x $y
    via2 $x $y
}

# run straight wires, 0.4 um wide unless told
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# place a kit device by its lower-left ring corner
proc device {name generator x y args} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    magic::gencell sky130::$generator $name {*}$args
}

# label a port, or an inner net for probes
proc pin {name layer index x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make $index
}
proc name_net {name layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
}

# Generator geometry, from a unit's lower-left ring corner. Each unit's ring is shared with its
# neighbour at the ring pitch. MOS units are drawn with no lower gate contact (botc 0), which moves the
# device up in its ring: the diffusion starts 0.475 um above the corner and the upper gate contact
# starts at the "gate" offset. Source and drain stripes lie at +/- "stripe" from the gate's centre.
set res_pitch 3.98
set res_half 1.99
set mirror_pitch 5.43
set mirror_half 2.715
set mirror_stripe 2.145
set mirror_gate 32.68
set pair_pitch 1.93
set pair_half 0.965
set pair_stripe 0.395
set pair_gate 8.68
set nfet_half 1.715
set nfet_stripe 1.145
set nfet_gate 4.635
set foot 0.475

cellname create sensor_core
load sensor_core
select top cell

# ---- resistor row ---------------------------------------------------------------------------------
# One row of 33 equal units: D, R1 x 5, R2, R1 x 5, D, RT x 9, RR x 10, D. R2 sits at the centre of
# R1's units, so both see the same gradient. Pads are 2.045 um tall at each end of a unit.

puts "sensor_core: resistor row"
# Units grow downward from a fixed top, so the rows above keep their places for any unit length.
set res_length 165
set res_y0 [expr {58.0 - $res_length}]
set pad_top 61.64
set pad_bottom [expr {$res_y0 + 1.65}]
set rail_top 63.29
set roles [concat D [lrepeat 5 R1] R2 [lrepeat 5 R1] D [lrepeat 9 RT] [lrepeat 10 RR] D]
set res_units [llength $roles]
proc res_x {index} { return [expr {$::res_half + $::res_pitch * $index}] }

# place the units, named as in the schematic
set count [dict create R1 0 R2 0 RT 0 RR 0 D 0]
for {set index 0} {$index < $res_units} {incr index} {
    set role [lindex $roles $index]
    dict incr count $role
    set number [dict get $count $role]
    switch $role {
        R2 {set name XR2}
        D  {set name XRD$number}
        default {set name X${role}_$number}
    }
    device $name sky130_fd_pr__res_high_po_2p85 [expr {$res_pitch * $index}] $res_y0 \
        w 2.85 l $res_length viagt 100 viagb 100
}

# join the rings' metal into two substrate rails
set res_end [expr {[res_x [expr {$res_units - 1}]] + 1.965 - 0.115}]
hwire metal1 $rail_top 0.14 $res_end 0.23
hwire metal1 $res_y0 0.14 $res_end 0.23

# tie each dummy's ends to the rails
foreach index [lsearch -all $roles D] {
    set x [res_x $index]
    rect metal1 [expr {$x - 1.405}] 62.6 [expr {$x + 1.405}] 63.3
    rect metal1 [expr {$x - 1.405}] $res_y0 [expr {$x + 1.405}] [expr {$res_y0 + 0.7}]
}

# chain the series units pad to pad
proc join_pads {left right y} {
    rect metal1 [res_x $left] [expr {$y - 1.0}] [res_x $right] [expr {$y + 1.0}]
}
foreach {left right} {2 3 4 5 7 8 9 10 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30} {
    join_pads $left $right $pad_top
}
foreach {left right} {1 2 3 4 8 9 10 11 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31} {
    join_pads $left $right $pad_bottom
}

# step R1's chain over R2 on metal2, low on the pads, clear of s2's via
set step_y [expr {$res_y0 + 1.0}]
via1 [res_x 5] $step_y
via1 [res_x 7] $step_y
hwire metal2 $step_y [res_x 5] [res_x 7]

# ---- PMOS pair ------------------------------------------------------------------------------------
# D, M2 x 5, M1, M2 x 5, D in one row, M1 at the centroid of M2's units, wells on the tail.

puts "sensor_core: PMOS pair"
set pair_x0 12.5
set pair_y0 66.0
set pair_roles [concat D [lrepeat 5 M2] M1 [lrepeat 5 M2] D]
proc pair_x {index} { return [expr {$::pair_x0 + $::pair_half + $::pair_pitch * $index}] }

# place the units
set number 0
set dummy 0
for {set index 0} {$index < [llength $pair_roles]} {incr index} {
    switch [lindex $pair_roles $index] {
        M1 {set name XM1}
        M2 {incr number; set name XM2_$number}
        D  {incr dummy; set name XMD$dummy}
    }
    device $name sky130_fd_pr__pfet_01v8_lvt [expr {$pair_x0 + $pair_pitch * $index}] $pair_y0 \
        w 8 l 0.5 nf 1 botc 0 viagb 100
}
set pair_last [pair_x [expr {[llength $pair_roles] - 1}]]

# join the well rail
hwire metal1 $pair_y0 [expr {$pair_x0 + 0.14}] [expr {$pair_last + 0.825}] 0.23

# tracks across the row
set track [dict create s2 67.6 s1 68.8 d2 72.8 d1 74.0 g2 76.2 g1 77.2 tail 78.2]
proc gate_up {x net} {
    rect metal1 [expr {$x - 0.23}] [expr {$::pair_y0 + $::pair_gate}] [expr {$x + 0.23}] [expr {[dict get $::track $net] + 0.16}]
    via1 $x [dict get $::track $net]
}

# connect M2's units
foreach index [lsearch -all $pair_roles M2] {
    set x [pair_x $index]
    via1 [expr {$x - $pair_stripe}] [dict get $track s2]
    via1 [expr {$x + $pair_stripe}] [dict get $track d2]
    gate_up $x g2
}

# connect M1
set x [pair_x [lsearch $pair_roles M1]]
via1 [expr {$x - $pair_stripe}] [dict get $track s1]
via1 [expr {$x + $pair_stripe}] [dict get $track d1]
gate_up $x g1

# tie the dummies to the tail: stripes down to the well rail, gates up to the tail track
foreach index [lsearch -all $pair_roles D] {
    set x [pair_x $index]
    foreach side {-1 1} {
        vwire metal1 [expr {$x + $side * $pair_stripe}] $pair_y0 [expr {$pair_y0 + $foot + 0.2}] 0.23
    }
    gate_up $x tail
}

# run the tracks
hwire metal2 [dict get $track s2] [expr {[pair_x 1] - $pair_stripe}] [expr {[pair_x 11] - $pair_stripe}]
hwire metal2 [dict get $track s1] [expr {[pair_x 6] - $pair_stripe}] [res_x 11]
hwire metal2 [dict get $track d2] [expr {[pair_x 1] + $pair_stripe}] 49.0
hwire metal2 [dict get $track d1] [expr {[pair_x 6] + $pair_stripe}] 49.0
hwire metal2 [dict get $track g2] [pair_x 1] 49.0
hwire metal2 [dict get $track g1] [pair_x 6] 49.0
hwire metal2 [dict get $track tail] [pair_x 0] $pair_last

# ---- tail mirror ----------------------------------------------------------------------------------
# MT1..MT5, MT0, MT6..MT10 and MR0 in one vdd well, the diode MT0 at the centre of the ten outputs.

puts "sensor_core: tail mirror"
set mirror_y0 80.0
set mirror_names {XMT1 XMT2 XMT3 XMT4 XMT5 XMT0 XMT6 XMT7 XMT8 XMT9 XMT10 XMR0}
set mirror_units [llength $mirror_names]
proc mirror_x {index} { return [expr {$::mirror_half + $::mirror_pitch * $index}] }

# place the units
for {set index 0} {$index < $mirror_units} {incr index} {
    device [lindex $mirror_names $index] sky130_fd_pr__pfet_01v8_lvt [expr {$mirror_pitch * $index}] $mirror_y0 \
        w 32 l 4 nf 1 botc 0 viagb 100
}

# join the vdd rail and drop the sources onto it
hwire metal1 $mirror_y0 0.14 [expr {[mirror_x 11] + 2.575}] 0.23
for {set index 0} {$index < $mirror_units} {incr index} {
    vwire metal1 [expr {[mirror_x $index] - $mirror_stripe}] $mirror_y0 [expr {$mirror_y0 + 0.9}] 0.23
}

# take the gates up to the ibc track
set ibc_y 114.3
for {set index 0} {$index < $mirror_units} {incr index} {
    set x [mirror_x $index]
    rect metal1 [expr {$x - 1.0}] [expr {$mirror_y0 + $mirror_gate}] [expr {$x + 1.0}] [expr {$ibc_y + 0.16}]
    via1 $x $ibc_y
}
hwire metal2 $ibc_y [mirror_x 0] [mirror_x 11]

# join ten drains on the tail track
set tail_y 82.0
foreach index {0 1 2 3 4 6 7 8 9 10} {
    via1 [expr {[mirror_x $index] + $mirror_stripe}] $tail_y
}
hwire metal2 $tail_y [expr {[mirror_x 0] + $mirror_stripe}] [expr {[mirror_x 10] + $mirror_stripe}]

# take MT0's drain up to ibc
set x [expr {[mirror_x 5] + $mirror_stripe}]
via1 $x 111.5
vwire metal2 $x 111.5 $ibc_y

# take MR0's drain out to nref
set nref_y 84.0
set nref_x 104.0
via1 [expr {[mirror_x 11] + $mirror_stripe}] $nref_y
hwire metal2 $nref_y [expr {[mirror_x 11] + $mirror_stripe}] $nref_x

# ---- replica leg ----------------------------------------------------------------------------------
# MR1 in its own well on rtail, then MN0 and MN1 in one substrate ring.

puts "sensor_core: replica leg"
set replica_y0 66.0
set replica_x [expr {100.0 + $pair_half}]
set mn0_x [expr {104.5 + $nfet_half}]
set mn1_x [expr {107.93 + $nfet_half}]
device XMR1 sky130_fd_pr__pfet_01v8_lvt 100.0 $replica_y0 w 8 l 0.5 nf 1 botc 0 viagb 100
device XMN0 sky130_fd_pr__nfet_01v8 104.5 $replica_y0 w 4 l 2 nf 1 botc 0 viagb 100
device XMN1 sky130_fd_pr__nfet_01v8 107.93 $replica_y0 w 4 l 2 nf 1 botc 0 viagb 100

# connect rtail: RT's end to MR1's well rail
hwire metal1 $replica_y0 89.415 [expr {$replica_x + 0.825}] 0.23
via1 [res_x 22] $pad_top
via1 [res_x 22] $replica_y0
vwire metal2 [res_x 22] $pad_top $replica_y0

# connect rsrc: RR's end to MR1's source
set rsrc_y 67.2
via1 [res_x 31] $pad_top
vwire metal2 [res_x 31] $pad_top $rsrc_y
via1 [expr {$replica_x - $pair_stripe}] $rsrc_y
hwire metal2 $rsrc_y [expr {$replica_x - $pair_stripe}] [res_x 31]

# join the nfet rail, tie it to the substrate rail below and drop the sources onto it
hwire metal1 $replica_y0 104.64 111.22 0.23
rect metal1 104.6 63.3 104.9 66.0
foreach x [list $mn0_x $mn1_x] {
    vwire metal1 [expr {$x - $nfet_stripe}] $replica_y0 [expr {$replica_y0 + 0.9}] 0.23
}

# connect nref: MN gates and MN0's drain, up to MR0's
set nref_low 72.5
foreach x [list $mn0_x $mn1_x] {
    rect metal1 [expr {$x - 0.5}] [expr {$replica_y0 + $nfet_gate}] [expr {$x + 0.5}] [expr {$nref_low + 0.16}]
    via1 $x $nref_low
}
via1 [expr {$mn0_x + $nfet_stripe}] 69.6
vwire metal2 [expr {$mn0_x + $nfet_stripe}] 69.6 $nref_low
hwire metal2 $nref_low $nref_x $mn1_x
vwire metal2 $nref_x $nref_low $nref_y

# connect gref: MN1's drain, MR1's drain and gate
set gref_x [expr {$replica_x + $pair_stripe}]
via1 [expr {$mn1_x + $nfet_stripe}] 68.2
hwire metal2 68.2 $gref_x [expr {$mn1_x + $nfet_stripe}]
via1 $gref_x 72.8
rect metal1 [expr {$replica_x - 0.23}] [expr {$replica_y0 + $pair_gate}] [expr {$replica_x + 0.23}] 76.36
via1 $replica_x 76.2
vwire metal2 $gref_x 68.2 76.2
hwire metal2 76.2 $replica_x $gref_x

# ---- pnp array ------------------------------------------------------------------------------------
# 6 x 4 units from the kit's array generator: Q1 (A) and Q2 (B) as ABBA / BAAB in the middle two rows,
# dummies around them.

puts "sensor_core: pnp array"
set pnp_x0 68.0
set pnp_y0 88.0
set pnp_pitch 6.44
set pnp_width [expr {5 * $pnp_pitch + 6.7}]
box [format %.3f $pnp_x0]um [format %.3f $pnp_y0]um [format %.3f $pnp_x0]um [format %.3f $pnp_y0]um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ nx 6 ny 4
proc pnp_x {column} { return [expr {$::pnp_x0 + 3.35 + $::pnp_pitch * $column}] }
proc pnp_y {row} { return [expr {$::pnp_y0 + 3.35 + $::pnp_pitch * $row}] }

# short each unit's base ring to its collector ring
for {set column 0} {$column < 6} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        set x [expr {$pnp_x0 + $pnp_pitch * $column}]
        set y [expr {$pnp_y0 + $pnp_pitch * $row}]
        rect locali [expr {$x + 0.46}] [expr {$y + 3.2}] [expr {$x + 1.04}] [expr {$y + 3.5}]
    }
}

# strap the outer collector rings on metal1
set strap_left [expr {$pnp_x0 + 0.38}]
set strap_right [expr {$pnp_x0 + $pnp_width - 0.38}]
foreach x [list $strap_left $strap_right] {
    rect locali [expr {$x - 0.25}] [expr {$pnp_y0 + 0.2}] [expr {$x + 0.25}] [expr {$pnp_y0 + 25.8}]
    rect mcon [expr {$x - 0.085}] [expr {$pnp_y0 + 0.4}] [expr {$x + 0.085}] [expr {$pnp_y0 + 25.6}]
    rect metal1 [expr {$x - 0.25}] [expr {$pnp_y0 + 0.2}] [expr {$x + 0.25}] [expr {$pnp_y0 + 25.8}]
}

# take the collectors down to the resistor row's upper rail, clear of the nfets
set drop_x 112.5
via1 $strap_right [expr {$pnp_y0 + 0.5}]
hwire metal2 [expr {$pnp_y0 + 0.5}] $strap_right $drop_x
via2 $drop_x [expr {$pnp_y0 + 0.5}]
via13 $drop_x $rail_top
vwire metal3 $drop_x $rail_top [expr {$pnp_y0 + 0.5}]

# run vss over the dummy rows
set e1_x [expr {$pnp_x0 - 1.5}]
set e2_x [expr {$pnp_x0 + $pnp_width + 1.5}]
foreach row {0 3} {
    set y [pnp_y $row]
    for {set column 0} {$column < 6} {incr column} { via1 [pnp_x $column] $y }
    via1 $strap_left $y
    via1 $strap_right $y
    hwire metal2 $y $strap_left $strap_right
}

# run e1, e2 and vss over each middle row, then join the rows on metal3
set pattern {1 {D A B B A D} 2 {D B A A B D}}
dict for {row units} $pattern {
    set y [pnp_y $row]
    set ya [expr {$y - 0.9}]
    set yv [expr {$y + 0.9}]
    set lastA 0
    set firstB 99
    for {set column 0} {$column < 6} {incr column} {
        set x [pnp_x $column]
        switch [lindex $units $column] {
            A {via1 $x $ya; set lastA $x}
            B {via1 $x $y; if {$firstB == 99} {set firstB $x}}
            D {via1 $x $yv}
        }
    }
    via1 $strap_left $yv
    via1 $strap_right $yv
    hwire metal2 $yv $strap_left $strap_right
    hwire metal2 $ya $e1_x $lastA
    hwire metal2 $y $firstB $e2_x
    via2 $e1_x $ya
    via2 $e2_x $y
}
vwire metal3 $e1_x [expr {[pnp_y 1] - 0.9}] [expr {[pnp_y 2] - 0.9}]
vwire metal3 $e2_x [pnp_y 1] [pnp_y 2]

# ---- risers between the rows ----------------------------------------------------------------------

puts "sensor_core: risers"

# Connect tail: the mirror's current lands on R2's top pad, and R1 branches off that pad, so that the
# 19 uA riser drops nothing between R1's and R2's tops. The riser passes the pair's well rail and the
# dummies' gate track on its way, and comes down on MT5's drain stripe.
set tail_x [expr {[mirror_x 4] + $mirror_stripe}]
via13 $tail_x $pad_top
via1 [res_x 1] $pad_top
via1 [res_x 6] $pad_top
hwire metal2 $pad_top [res_x 1] [res_x 6]
via13 $tail_x $pair_y0
via2 $tail_x [dict get $track tail]
via2 $tail_x $tail_y
vwire metal3 $tail_x $pad_top $tail_y

# connect s2: R2's foot up to the pair's source track, beside the tail's riser
set s2_x [expr {[res_x 6] - 0.67}]
set s2_y [expr {$res_y0 + 2.2}]
via13 $s2_x $s2_y
via2 $s2_x [dict get $track s2]
vwire metal3 $s2_x $s2_y [dict get $track s2]

# connect s1: R1's last top up to M1's source track
via13 [res_x 11] $pad_top
via2 [res_x 11] [dict get $track s1]
vwire metal3 [res_x 11] $pad_top [dict get $track s1]

# connect vdd: the mirror rail down to RT's foot
via13 [res_x 13] $pad_bottom
via13 [res_x 13] $mirror_y0
vwire metal3 [res_x 13] $pad_bottom $mirror_y0

# ---- ports and probes -----------------------------------------------------------------------------

puts "sensor_core: ports"
pin vdd metal1 1 0.2 79.9 1.2 80.1
pin vss metal1 2 0.2 [expr {$res_y0 - 0.1}] 1.2 [expr {$res_y0 + 0.1}]
pin ibc metal2 3 [mirror_x 0] 114.15 [expr {[mirror_x 0] + 1.0}] 114.45
pin g1 metal2 4 48.2 77.05 49.0 77.35
pin g2 metal2 5 48.2 76.05 49.0 76.35
pin s1 metal1 6 [expr {[res_x 11] - 0.1}] [expr {$pad_top - 0.1}] [expr {[res_x 11] + 0.1}] [expr {$pad_top + 0.1}]
pin s2 metal1 7 [expr {$s2_x - 0.1}] [expr {$s2_y - 0.1}] [expr {$s2_x + 0.1}] [expr {$s2_y + 0.1}]
pin d1 metal2 8 48.2 73.85 49.0 74.15
pin d2 metal2 9 48.2 72.65 49.0 72.95
pin e1 metal3 10 [expr {$e1_x - 0.15}] 98.0 [expr {$e1_x + 0.15}] 101.0
pin e2 metal3 11 [expr {$e2_x - 0.15}] 99.0 [expr {$e2_x + 0.15}] 102.0
pin gref metal2 12 [expr {$gref_x - 0.15}] 73.5 [expr {$gref_x + 0.15}] 75.0
name_net tail metal2 15.0 61.54 16.0 61.74
name_net nref metal2 80.0 83.9 81.0 84.1
name_net rtail metal2 89.45 63.0 89.65 64.5
name_net rsrc metal2 115.0 67.1 116.0 67.3

# ---- write ----------------------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "sensor_core: wrote $gds_path"
quit -noprompt
