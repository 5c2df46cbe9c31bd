# sensor core layout

set gds_path build/layout/sensor_core.gds

# the drawing primitives
source layout/draw.tcl

# ---- sizes ----------------------------------------------------------------------------------------
# Every device size is set here once, as in cells/sensor_core.spice: a resize is an edit of these
# numbers and a DRC and LVS rerun. Ru's width picks the kit's fixed-width generator.
set res_width 5.73
set res_length 134.5
set tail_w 48
set tail_l 4
set pair_w 16
set pair_l 0.5
set sink_w 8
set sink_l 2

# The replica's tail stand-in: two tail units from ibc (MRS1, MRS2, in the mirror's row), a tail unit as
# a follower (MRF, in MR1's well on rtail), its gate's diode (MRD, in a vdd well of its own) and the
# diode's sink (MN2, beside MN0 and MN1). MRS1, MRS2 and MRF take the tail's sizes.
set diode_w 4
set diode_l 4
set sink2_w 4

# refuse sizes that the tracks below do not fit
foreach {name value low high} [list pair_w $pair_w 4.6 40 tail_w $tail_w 4.5 100 sink_w $sink_w 3 20 \
        diode_w $diode_w 1.5 20 diode_l $diode_l 0.35 8 sink2_w $sink2_w 3 $sink_w \
        tail_l $tail_l 0.35 20 pair_l $pair_l 0.35 8 sink_l $sink_l 0.15 8] {
    if {$value < $low || $value > $high} {
        error "sensor_core: $name = $value is outside the drawn range $low to $high"
    }
}

# ---- generator geometry ---------------------------------------------------------------------------
# Offsets from a unit's lower-left ring corner, measured on the kit's generators. Each unit's ring is
# shared with its neighbour at the ring pitch. MOS units are drawn with no lower gate contact (botc 0),
# which moves the device up in its ring: the diffusion starts "foot" above the corner and the upper gate
# contact starts w + 0.68 um up (pfet) or w + 0.635 um up (nfet). Source and drain stripes lie at
# +/- stripe from the gate's centre.
set foot 0.475
proc mos_pitch {l} { return [expr {$l + 1.43}] }
proc mos_stripe {l} { return [expr {$l / 2.0 + 0.145}] }
proc gate_half {l} { return [expr {min(1.0, $l / 2.0 - 0.02)}] }

set res_pitch [expr {$res_width + 1.13}]
set res_half [expr {$res_pitch / 2.0}]
set pad_half [expr {$res_width / 2.0 - 0.02}]
set res_generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_width]]

set mirror_pitch [mos_pitch $tail_l]
set mirror_half [expr {$mirror_pitch / 2.0}]
set mirror_stripe [mos_stripe $tail_l]
set mirror_gate [expr {$tail_w + 0.68}]
set pair_pitch [mos_pitch $pair_l]
set pair_half [expr {$pair_pitch / 2.0}]
set pair_stripe [mos_stripe $pair_l]
set pair_gate [expr {$pair_w + 0.68}]
set sink_pitch [mos_pitch $sink_l]
set sink_half [expr {$sink_pitch / 2.0}]
set sink_stripe [mos_stripe $sink_l]
set sink_gate [expr {$sink_w + 0.635}]

cellname create sensor_core
load sensor_core
select top cell

# ---- resistor row ---------------------------------------------------------------------------------
# One row of 24 equal units: D, R1 x 5, R2, R1 x 5, D, RR x 10, D. R2 sits at the centre of R1's
# units, so both see the same gradient. Pads are 2.045 um tall at each end of a unit.

puts "sensor_core: resistor row"
# Units grow downward from a fixed top, so the rows above keep their places for any unit length.
set res_y0 [expr {58.0 - $res_length}]
set pad_top 61.64
set pad_bottom [expr {$res_y0 + 1.65}]
set rail_top 63.29
set roles [concat D [lrepeat 5 R1] R2 [lrepeat 5 R1] D [lrepeat 10 RR] D]
set res_units [llength $roles]
proc res_x {index} { return [expr {$::res_half + $::res_pitch * $index}] }

# place the units, named as in the schematic
set count [dict create R1 0 R2 0 RR 0 D 0]
for {set index 0} {$index < $res_units} {incr index} {
    set role [lindex $roles $index]
    dict incr count $role
    set number [dict get $count $role]
    switch $role {
        R2 {set name XR2}
        D  {set name XRD$number}
        default {set name X${role}_$number}
    }
    device $name $res_generator [expr {$res_pitch * $index}] $res_y0 \
        w $res_width l $res_length viagt 100 viagb 100
}

# join the rings' metal into two substrate rails
set res_end [expr {$res_pitch * $res_units - 0.14}]
hwire metal1 $rail_top 0.14 $res_end 0.23
hwire metal1 $res_y0 0.14 $res_end 0.23

# tie each dummy's ends to the rails
foreach index [lsearch -all $roles D] {
    set x [res_x $index]
    rect metal1 [expr {$x - $pad_half}] 62.6 [expr {$x + $pad_half}] 63.3
    rect metal1 [expr {$x - $pad_half}] $res_y0 [expr {$x + $pad_half}] [expr {$res_y0 + 0.7}]
}

# chain the series units pad to pad: R1 from R2's top, RR from rtail at its first top
proc join_pads {left right y} {
    rect metal1 [res_x $left] [expr {$y - 1.0}] [res_x $right] [expr {$y + 1.0}]
}
foreach {left right} {2 3 4 5 7 8 9 10 14 15 16 17 18 19 20 21} {
    join_pads $left $right $pad_top
}
foreach {left right} {1 2 3 4 8 9 10 11 13 14 15 16 17 18 19 20 21 22} {
    join_pads $left $right $pad_bottom
}

# step R1's chain over R2 on metal2, low on the pads, clear of s2's via
set step_y [expr {$res_y0 + 1.0}]
via1 [res_x 5] $step_y
via1 [res_x 7] $step_y
hwire metal2 $step_y [res_x 5] [res_x 7]

# ---- PMOS pair ------------------------------------------------------------------------------------
# D, M2 x 5, M1, M2 x 5, D in one row, M1 at the centroid of M2's units and right above R2, wells on
# the tail.

puts "sensor_core: PMOS pair"
set pair_y0 66.0
set pair_roles [concat D [lrepeat 5 M2] M1 [lrepeat 5 M2] D]
set pair_units [llength $pair_roles]
set pair_x0 [expr {[res_x 6] - $pair_half - $pair_pitch * [lsearch $pair_roles M1]}]
proc pair_x {index} { return [expr {$::pair_x0 + $::pair_half + $::pair_pitch * $index}] }

# place the units
set number 0
set dummy 0
for {set index 0} {$index < $pair_units} {incr index} {
    switch [lindex $pair_roles $index] {
        M1 {set name XM1}
        M2 {incr number; set name XM2_$number}
        D  {incr dummy; set name XMD$dummy}
    }
    device $name sky130_fd_pr__pfet_01v8_lvt [expr {$pair_x0 + $pair_pitch * $index}] $pair_y0 \
        w $pair_w l $pair_l nf 1 botc 0 viagb 100
}
set pair_last [pair_x [expr {$pair_units - 1}]]
set pair_end [expr {$pair_x0 + $pair_pitch * $pair_units - 0.14}]

# join the well rail
hwire metal1 $pair_y0 [expr {$pair_x0 + 0.14}] $pair_end 0.23

# tracks across the row: sources low and drains high on the stripes, gates above the gate contacts
set stripe_top [expr {$pair_y0 + $foot + $pair_w}]
set track [dict create \
    s2 [expr {$pair_y0 + $foot + 1.125}] s1 [expr {$pair_y0 + $foot + 2.325}] \
    d2 [expr {$stripe_top - 1.675}] d1 [expr {$stripe_top - 0.475}] \
    g2 [expr {$pair_y0 + $pair_w + 2.2}] g1 [expr {$pair_y0 + $pair_w + 3.2}] \
    tail [expr {$pair_y0 + $pair_w + 4.2}]]
proc gate_up {x net} {
    set half [gate_half $::pair_l]
    rect metal1 [expr {$x - $half}] [expr {$::pair_y0 + $::pair_gate}] [expr {$x + $half}] [expr {[dict get $::track $net] + 0.16}]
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

# run the tracks; the gate and drain tracks end at their pins, right of the row
set pin_x [expr {$pair_end + 3.0}]
set m1_x [pair_x [lsearch $pair_roles M1]]
set s2_x [expr {[res_x 6] - 1.2}]
hwire metal2 [dict get $track s2] [expr {min([pair_x 1] - $pair_stripe, $s2_x)}] [expr {max([pair_x 11] - $pair_stripe, $s2_x)}]
hwire metal2 [dict get $track s1] [expr {$m1_x - $pair_stripe}] [res_x 11]
hwire metal2 [dict get $track d2] [expr {[pair_x 1] + $pair_stripe}] $pin_x
hwire metal2 [dict get $track d1] [expr {$m1_x + $pair_stripe}] $pin_x
hwire metal2 [dict get $track g2] [pair_x 1] $pin_x
hwire metal2 [dict get $track g1] $m1_x $pin_x
hwire metal2 [dict get $track tail] [pair_x 0] $pair_last

# ---- tail mirror ----------------------------------------------------------------------------------
# MT1..MT5, MT0, MT6..MT10, MR0, MRS1 and MRS2 in one vdd well, the diode MT0 at the centre of the ten
# outputs. The replica's three units from ibc sit at the row's end nearest the replica leg: they take
# the tail's sizes and its well, so they copy its density and its Vsd.

puts "sensor_core: tail mirror"
set mirror_y0 [expr {$pair_y0 + $pair_w + 6.0}]
set mirror_names {XMT1 XMT2 XMT3 XMT4 XMT5 XMT0 XMT6 XMT7 XMT8 XMT9 XMT10 XMR0 XMRS1 XMRS2}
set mirror_units [llength $mirror_names]
set mirror_end [expr {$mirror_pitch * $mirror_units - 0.14}]
proc mirror_x {index} { return [expr {$::mirror_half + $::mirror_pitch * $index}] }

# place the units
for {set index 0} {$index < $mirror_units} {incr index} {
    device [lindex $mirror_names $index] sky130_fd_pr__pfet_01v8_lvt [expr {$mirror_pitch * $index}] $mirror_y0 \
        w $tail_w l $tail_l nf 1 botc 0 viagb 100
}

# join the vdd rail and drop the sources onto it
hwire metal1 $mirror_y0 0.14 $mirror_end 0.23
for {set index 0} {$index < $mirror_units} {incr index} {
    vwire metal1 [expr {[mirror_x $index] - $mirror_stripe}] $mirror_y0 [expr {$mirror_y0 + 0.9}] 0.23
}

# take the gates up to the ibc track
set ibc_y [expr {$mirror_y0 + $tail_w + 2.3}]
set half [gate_half $tail_l]
for {set index 0} {$index < $mirror_units} {incr index} {
    set x [mirror_x $index]
    rect metal1 [expr {$x - $half}] [expr {$mirror_y0 + $mirror_gate}] [expr {$x + $half}] [expr {$ibc_y + 0.16}]
    via1 $x $ibc_y
}
hwire metal2 $ibc_y [mirror_x 0] [mirror_x [expr {$mirror_units - 1}]]

# join ten drains on the tail track, long enough to meet the riser over R2
set tail_y [expr {$mirror_y0 + 2.0}]
set tail_x [expr {[res_x 6] + 1.2}]
foreach index {0 1 2 3 4 6 7 8 9 10} {
    via1 [expr {[mirror_x $index] + $mirror_stripe}] $tail_y
}
hwire metal2 $tail_y [expr {min([mirror_x 0] + $mirror_stripe, $tail_x)}] [expr {max([mirror_x 10] + $mirror_stripe, $tail_x)}]

# take MT0's drain up to ibc
set x [expr {[mirror_x 5] + $mirror_stripe}]
via1 $x [expr {$mirror_y0 + $tail_w - 0.5}]
vwire metal2 $x [expr {$mirror_y0 + $tail_w - 0.5}] $ibc_y

# ---- replica leg ----------------------------------------------------------------------------------
# Over RR's units, from the left: MRD in its own vdd well, MRF and MR1 in one well on rtail (their rings
# apart, their wells merged), then MN0 and MN1 in one substrate ring and MN2 beside them. rtail comes down from RR's first top pad between MRD and MRF.

puts "sensor_core: replica leg"
set replica_y0 $pair_y0
# Units of unequal height do not share a ring (their contacts would fall out of step): a gap instead.
set ring_gap 1.0
set diode_pitch [mos_pitch $diode_l]
set mrf_x0 [expr {[res_x 13] - 1.4}]
set mrd_x0 [expr {$mrf_x0 - 2.13 - $diode_pitch}]
set mr1_x0 [expr {$mrf_x0 + $mirror_pitch + $ring_gap}]
set replica_x [expr {$mr1_x0 + $pair_half}]
set mn0_x0 [expr {$mr1_x0 + $pair_pitch + 2.57}]
set mn1_x0 [expr {$mn0_x0 + $sink_pitch}]
set mn2_x0 [expr {$mn1_x0 + $sink_pitch + $ring_gap}]
set mn0_x [expr {$mn0_x0 + $sink_half}]
set mn1_x [expr {$mn1_x0 + $sink_half}]
set mn2_x [expr {$mn2_x0 + $sink_half}]
set replica_end [expr {$mn2_x0 + $sink_pitch}]
device XMRD sky130_fd_pr__pfet_01v8_lvt $mrd_x0 $replica_y0 w $diode_w l $diode_l nf 1 botc 0 viagb 100
device XMRF sky130_fd_pr__pfet_01v8_lvt $mrf_x0 $replica_y0 w $tail_w l $tail_l nf 1 botc 0 viagb 100
device XMR1 sky130_fd_pr__pfet_01v8_lvt $mr1_x0 $replica_y0 w $pair_w l $pair_l nf 1 botc 0 viagb 100
# one rtail well under MRF and MR1: fill the gap between the generators' wells
rect nwell [expr {$mr1_x0 - $ring_gap - 0.3}] [expr {$replica_y0 - 0.265}] [expr {$mr1_x0 + 0.3}] [expr {$replica_y0 + $pair_w + 1.575}]
device XMN0 sky130_fd_pr__nfet_01v8 $mn0_x0 $replica_y0 w $sink_w l $sink_l nf 1 botc 0 viagb 100
device XMN1 sky130_fd_pr__nfet_01v8 $mn1_x0 $replica_y0 w $sink_w l $sink_l nf 1 botc 0 viagb 100
device XMN2 sky130_fd_pr__nfet_01v8 $mn2_x0 $replica_y0 w $sink2_w l $sink_l nf 1 botc 0 viagb 100

# connect rtail: RR's first top pad to the well rail under MRF and MR1, MRF's source onto that rail,
# and the drains of MRS1 and MRS2 across to MRF's source stripe on the rtail track
set rtail_x [expr {$mrf_x0 - 0.6}]
if {[res_x 13] - $pad_half > $rtail_x - 0.16 || [res_x 13] + $pad_half < $rtail_x + 0.16} {
    error "sensor_core: rtail's riser misses RR's first pad"
}
set mrf_x [expr {$mrf_x0 + $mirror_half}]
set mrf_source [expr {$mrf_x - $mirror_stripe}]
set mrf_drain [expr {$mrf_x + $mirror_stripe}]
hwire metal1 $replica_y0 [expr {$rtail_x - 0.16}] [expr {$mr1_x0 + $pair_pitch - 0.14}] 0.23
via1 $rtail_x $pad_top
via1 $rtail_x $replica_y0
vwire metal2 $rtail_x $pad_top $replica_y0
vwire metal1 $mrf_source $replica_y0 [expr {$replica_y0 + 0.9}] 0.23
set rtail_y [expr {$mirror_y0 + 6.0}]
foreach index [list [expr {$mirror_units - 2}] [expr {$mirror_units - 1}]] {
    via1 [expr {[mirror_x $index] + $mirror_stripe}] $rtail_y
}
via1 $mrf_source $rtail_y
hwire metal2 $rtail_y [expr {[mirror_x [expr {$mirror_units - 2}]] + $mirror_stripe}] $mrf_source

# connect MRF's drain to vss: down across its well rail to the substrate rail over the resistors
set mrf_drain_y [expr {$replica_y0 + $foot + 0.5}]
via1 $mrf_drain $mrf_drain_y
via1 $mrf_drain $rail_top
vwire metal2 $mrf_drain $rail_top $mrf_drain_y

# connect MRD: source and well on vdd, gate and drain on vbt
set mrd_x [expr {$mrd_x0 + $diode_pitch / 2.0}]
set mrd_stripe [mos_stripe $diode_l]
set mrd_drain [expr {$mrd_x + $mrd_stripe}]
set mrd_source [expr {$mrd_x - $mrd_stripe}]
set mrd_drain_y [expr {$replica_y0 + $foot + $diode_w - 0.4}]
set mrd_gate_y [expr {$replica_y0 + $diode_w + 1.6}]
set half [expr {min(0.23, [gate_half $diode_l])}]
vwire metal1 $mrd_source $replica_y0 [expr {$replica_y0 + 0.9}] 0.23
rect metal1 [expr {$mrd_x - $half}] [expr {$replica_y0 + $diode_w + 0.68}] [expr {$mrd_x + $half}] [expr {$mrd_gate_y + 0.16}]
via1 $mrd_x $mrd_gate_y
via1 $mrd_drain $mrd_drain_y
vwire metal2 $mrd_drain $mrd_drain_y $mrd_gate_y

# connect vbt: MRD's gate and drain, MRF's gate (at its top) and MN2's drain, on a metal3 riser in the
# gap between MRD's and MRF's wells and a metal3 track over the sinks
set vbt_x [expr {($mrd_x0 + $diode_pitch + $mrf_x0) / 2.0}]
set vbt_y [expr {$replica_y0 + $sink_w + 4.0}]
set mrf_gate_y [expr {$replica_y0 + $tail_w + 2.3}]
set half [gate_half $tail_l]
rect metal1 [expr {$mrf_x - $half}] [expr {$replica_y0 + $mirror_gate}] [expr {$mrf_x + $half}] [expr {$mrf_gate_y + 0.16}]
via1 $mrf_x $mrf_gate_y
hwire metal2 $mrf_gate_y $vbt_x $mrf_x
hwire metal2 $mrd_gate_y $mrd_x $vbt_x
via2 $vbt_x $mrd_gate_y
via2 $vbt_x $mrf_gate_y
vwire metal3 $vbt_x $mrd_gate_y $mrf_gate_y
set mn2_drain [expr {$mn2_x + $sink_stripe}]
set mn2_drain_y [expr {$replica_y0 + $foot + $sink2_w / 2.0}]
via13 $mn2_drain $mn2_drain_y
vwire metal3 $mn2_drain $mn2_drain_y $vbt_y
hwire metal3 $vbt_y $vbt_x $mn2_drain

# connect rsrc: RR's last top pad to MR1's source, the riser left of the pad's centre, clear of the
# pnp array's vss drop
set rsrc_y [expr {$replica_y0 + $foot + 0.725}]
set rsrc_x [expr {[res_x 22] - 2.0}]
via1 $rsrc_x $pad_top
vwire metal2 $rsrc_x $pad_top $rsrc_y
via1 [expr {$replica_x - $pair_stripe}] $rsrc_y
hwire metal2 $rsrc_y [expr {$replica_x - $pair_stripe}] $rsrc_x

# join the nfet rail, tie it to the substrate rail below and drop the sources onto it
hwire metal1 $replica_y0 [expr {$mn0_x0 + 0.14}] [expr {$replica_end - 0.14}] 0.23
rect metal1 [expr {$mn0_x0 + 0.1}] [expr {$rail_top + 0.01}] [expr {$mn0_x0 + 0.4}] $replica_y0
foreach x [list $mn0_x $mn1_x $mn2_x] {
    vwire metal1 [expr {$x - $sink_stripe}] $replica_y0 [expr {$replica_y0 + 0.9}] 0.23
}

# connect nref: MN gates and MN0's drain, up to MR0's drain on the nref track
set nref_y [expr {$mirror_y0 + 4.0}]
set nref_x [expr {$mn0_x0 - 0.5}]
set nref_low [expr {$replica_y0 + $sink_w + 2.5}]
set mn0_drain_y [expr {$replica_y0 + $foot + $sink_w - 0.875}]
set half [expr {min(0.5, [gate_half $sink_l])}]
foreach x [list $mn0_x $mn1_x] {
    rect metal1 [expr {$x - $half}] [expr {$replica_y0 + $sink_gate}] [expr {$x + $half}] [expr {$nref_low + 0.16}]
    via1 $x $nref_low
}
rect metal1 [expr {$mn2_x - $half}] [expr {$replica_y0 + $sink2_w + 0.635}] [expr {$mn2_x + $half}] [expr {$nref_low + 0.16}]
via1 $mn2_x $nref_low
via1 [expr {$mn0_x + $sink_stripe}] $mn0_drain_y
vwire metal2 [expr {$mn0_x + $sink_stripe}] $mn0_drain_y $nref_low
hwire metal2 $nref_low $nref_x $mn2_x
vwire metal2 $nref_x $nref_low $nref_y
set mr0_index [lsearch $mirror_names XMR0]
via1 [expr {[mirror_x $mr0_index] + $mirror_stripe}] $nref_y
hwire metal2 $nref_y [expr {[mirror_x $mr0_index] + $mirror_stripe}] $nref_x

# connect gref: MN1's drain, MR1's drain and gate
set gref_x [expr {$replica_x + $pair_stripe}]
set gref_y [expr {$replica_y0 + $foot + 1.725}]
set g2_y [dict get $track g2]
via1 [expr {$mn1_x + $sink_stripe}] $gref_y
hwire metal2 $gref_y $gref_x [expr {$mn1_x + $sink_stripe}]
via1 $gref_x [dict get $track d2]
set half [gate_half $pair_l]
rect metal1 [expr {$replica_x - $half}] [expr {$replica_y0 + $pair_gate}] [expr {$replica_x + $half}] [expr {$g2_y + 0.16}]
via1 $replica_x $g2_y
vwire metal2 $gref_x $gref_y $g2_y
hwire metal2 $g2_y $replica_x $gref_x

# ---- pnp array ------------------------------------------------------------------------------------
# 8 x 6 units from the kit's array generator. Q1 (A) and Q2 (B) fill the middle 6 x 4 as ABBAAB,
# BAABBA, BAABBA, ABBAAB from the bottom, dummies around them: every row holds three of each, every
# column two, and both legs share their centroid and their second moments in x, y and xy.

puts "sensor_core: pnp array"
set pnp_columns 8
set pnp_rows 6
set pnp_pitch 6.44
set pnp_x0 [expr {max($mirror_end, $mrf_x0 + $mirror_pitch - 0.14) + 3.14}]
set pnp_y0 [expr {$mirror_y0 + 8.0}]
set pnp_width [expr {($pnp_columns - 1) * $pnp_pitch + 6.7}]
set pnp_height [expr {($pnp_rows - 1) * $pnp_pitch + 6.7}]
box [format %.3f $pnp_x0]um [format %.3f $pnp_y0]um [format %.3f $pnp_x0]um [format %.3f $pnp_y0]um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 XQ nx $pnp_columns ny $pnp_rows
proc pnp_x {column} { return [expr {$::pnp_x0 + 3.35 + $::pnp_pitch * $column}] }
proc pnp_y {row} { return [expr {$::pnp_y0 + 3.35 + $::pnp_pitch * $row}] }

# short each unit's base ring to its collector ring
for {set column 0} {$column < $pnp_columns} {incr column} {
    for {set row 0} {$row < $pnp_rows} {incr row} {
        set x [expr {$pnp_x0 + $pnp_pitch * $column}]
        set y [expr {$pnp_y0 + $pnp_pitch * $row}]
        rect locali [expr {$x + 0.46}] [expr {$y + 3.2}] [expr {$x + 1.04}] [expr {$y + 3.5}]
    }
}

# strap the outer collector rings on metal1
set strap_left [expr {$pnp_x0 + 0.38}]
set strap_right [expr {$pnp_x0 + $pnp_width - 0.38}]
set strap_top [expr {$pnp_y0 + $pnp_height - 0.2}]
foreach x [list $strap_left $strap_right] {
    rect locali [expr {$x - 0.25}] [expr {$pnp_y0 + 0.2}] [expr {$x + 0.25}] $strap_top
    rect mcon [expr {$x - 0.085}] [expr {$pnp_y0 + 0.4}] [expr {$x + 0.085}] [expr {$strap_top - 0.2}]
    rect metal1 [expr {$x - 0.25}] [expr {$pnp_y0 + 0.2}] [expr {$x + 0.25}] $strap_top
}

# take the collectors down to the resistor row's upper rail, right of the array, clear of rsrc's riser
set e1_x [expr {$pnp_x0 - 1.5}]
set e2_x [expr {$pnp_x0 + $pnp_width + 1.5}]
set drop_x [expr {$e2_x + 1.5}]
if {abs($drop_x - $rsrc_x) < 1.0} {
    error "sensor_core: the pnp array's vss drop meets rsrc's riser"
}
if {$drop_x > $res_end - 0.2} {
    hwire metal1 $rail_top $res_end $drop_x 0.23
}
via1 $strap_right [expr {$pnp_y0 + 0.5}]
hwire metal2 [expr {$pnp_y0 + 0.5}] $strap_right $drop_x
via2 $drop_x [expr {$pnp_y0 + 0.5}]
via13 $drop_x $rail_top
vwire metal3 $drop_x $rail_top [expr {$pnp_y0 + 0.5}]

# run vss over the dummy rows
foreach row [list 0 [expr {$pnp_rows - 1}]] {
    set y [pnp_y $row]
    for {set column 0} {$column < $pnp_columns} {incr column} { via1 [pnp_x $column] $y }
    via1 $strap_left $y
    via1 $strap_right $y
    hwire metal2 $y $strap_left $strap_right
}

# run e1, e2 and vss over each middle row, then join the rows on metal3
set pattern {1 {D A B B A A B D} 2 {D B A A B B A D} 3 {D B A A B B A D} 4 {D A B B A A B D}}
dict for {row units} $pattern {
    set y [pnp_y $row]
    set ya [expr {$y - 0.9}]
    set yv [expr {$y + 0.9}]
    set lastA 0
    set firstB 999
    for {set column 0} {$column < $pnp_columns} {incr column} {
        set x [pnp_x $column]
        switch [lindex $units $column] {
            A {via1 $x $ya; set lastA $x}
            B {via1 $x $y; if {$firstB == 999} {set firstB $x}}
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
vwire metal3 $e1_x [expr {[pnp_y 1] - 0.9}] [expr {[pnp_y 4] - 0.9}]
vwire metal3 $e2_x [pnp_y 1] [pnp_y 4]

# ---- risers between the rows ----------------------------------------------------------------------

puts "sensor_core: risers"

# Connect tail: the mirror's current lands on R2's top pad, and R1 branches off that pad, so that the
# riser's current drops nothing between R1's and R2's tops. The riser passes the pair's well rail and
# the dummies' gate track on its way up to the mirror's drain track.
via13 $tail_x $pad_top
via1 [res_x 1] $pad_top
via1 [res_x 6] $pad_top
hwire metal2 $pad_top [res_x 1] [res_x 6]
via13 $tail_x $pair_y0
via2 $tail_x [dict get $track tail]
via2 $tail_x $tail_y
vwire metal3 $tail_x $pad_top $tail_y

# connect s2: R2's foot up to the pair's source track, beside the tail's riser
set s2_y [expr {$res_y0 + 2.2}]
via13 $s2_x $s2_y
via2 $s2_x [dict get $track s2]
vwire metal3 $s2_x $s2_y [dict get $track s2]

# connect s1: R1's last top up to M1's source track
via13 [res_x 11] $pad_top
via2 [res_x 11] [dict get $track s1]
vwire metal3 [res_x 11] $pad_top [dict get $track s1]

# connect vdd: the mirror rail across to MRD's well rail, above the pair's tracks
set vdd_x [mirror_x [expr {$mirror_units - 1}]]
via13 $vdd_x $mirror_y0
via13 $mrd_source $replica_y0
hwire metal3 $mirror_y0 $vdd_x $mrd_source
vwire metal3 $mrd_source $replica_y0 $mirror_y0

# ---- ports and probes -----------------------------------------------------------------------------

puts "sensor_core: ports"
proc track_pin {name index y} {
    pin $name metal2 $index [expr {$::pin_x - 0.8}] [expr {$y - 0.15}] $::pin_x [expr {$y + 0.15}]
}
pin vdd metal1 1 0.2 [expr {$mirror_y0 - 0.1}] 1.2 [expr {$mirror_y0 + 0.1}]
pin vss metal1 2 0.2 [expr {$res_y0 - 0.1}] 1.2 [expr {$res_y0 + 0.1}]
pin ibc metal2 3 [mirror_x 0] [expr {$ibc_y - 0.15}] [expr {[mirror_x 0] + 1.0}] [expr {$ibc_y + 0.15}]
track_pin g1 4 [dict get $track g1]
track_pin g2 5 [dict get $track g2]
pin s1 metal1 6 [expr {[res_x 11] - 0.1}] [expr {$pad_top - 0.1}] [expr {[res_x 11] + 0.1}] [expr {$pad_top + 0.1}]
pin s2 metal1 7 [expr {$s2_x - 0.1}] [expr {$s2_y - 0.1}] [expr {$s2_x + 0.1}] [expr {$s2_y + 0.1}]
track_pin d1 8 [dict get $track d1]
track_pin d2 9 [dict get $track d2]
pin e1 metal3 10 [expr {$e1_x - 0.15}] [pnp_y 1] [expr {$e1_x + 0.15}] [expr {[pnp_y 1] + 3.0}]
pin e2 metal3 11 [expr {$e2_x - 0.15}] [expr {[pnp_y 1] + 1.0}] [expr {$e2_x + 0.15}] [expr {[pnp_y 1] + 4.0}]
set gref_mid [expr {($gref_y + $g2_y) / 2.0}]
pin gref metal2 12 [expr {$gref_x - 0.15}] [expr {$gref_mid - 0.75}] [expr {$gref_x + 0.15}] [expr {$gref_mid + 0.75}]
name_net tail metal2 [expr {[res_x 2] - 0.5}] [expr {$pad_top - 0.1}] [expr {[res_x 2] + 0.5}] [expr {$pad_top + 0.1}]
name_net nref metal2 [expr {$mirror_end + 1.0}] [expr {$nref_y - 0.1}] [expr {$mirror_end + 2.0}] [expr {$nref_y + 0.1}]
name_net vbt metal3 [expr {$vbt_x - 0.1}] [expr {$vbt_y + 2.0}] [expr {$vbt_x + 0.1}] [expr {$vbt_y + 3.0}]
name_net rtail metal2 [expr {$rtail_x - 0.1}] [expr {$pad_top + 1.4}] [expr {$rtail_x + 0.1}] [expr {$pad_top + 2.9}]
name_net rsrc metal2 [expr {$rsrc_x - 3.0}] [expr {$rsrc_y - 0.1}] [expr {$rsrc_x - 2.0}] [expr {$rsrc_y + 0.1}]

# report the core's size
select top cell
set bounds [box values]
puts [format "sensor_core: %.1f by %.1f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) * [cif scale out]}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) * [cif scale out]}]]

# ---- write ----------------------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "sensor_core: wrote $gds_path"
quit -noprompt
