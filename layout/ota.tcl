# folded-cascode OTA layout

set gds_path build/layout/ota.gds

# the drawing primitives
source layout/draw.tcl

# ---- sizes ----------------------------------------------------------------------------------------
# Every device size is set here once, as in cells/ota.spice: a resize is an edit of these numbers and
# a DRC and LVS rerun. Wide devices are drawn as units of two fingers, so each size is also split
# into a count of units; the finger width follows.

# bias: ib diode, ib/2 legs to the nmos diode and the nmos cascode diode, cascode replicas
set ib_w 80
set ib_l 4
set ib_units 2
set leg_w 40
set rep_w 4.08
set rep_l 1.75
set rep_short_l 1.75
set bypass_w 10
set bypass_l 0.15
set invn_w 0.42
set invp_w 0.84
set inv_l 0.15
set nb_w 18
set nb_l 2
set cn_w 0.5
set cn_l 1

# signal path
set pair_w 50
set pair_l 2.5
set pair_units 2
set tail_w 126
set tail_units 7
set top_w 300
set top_l 4
# Fingers of 37.5 um, not 25: the model's width terms put the narrower ones 0.2 dB of gain lower at tt.
set top_units 4
set casp_w 280
set casp_l 1.75
set casp_units 8
set casn_w 24
set casn_l 1
# single-finger units of 12 um: fingers of 6 um fall in another of the model's width bins (0.17 dB)
set casn_units 2
set sink_w 74
set sink_l 2
set sink_units 4

# capacitors and CMFB switches
set co_side 16.6
set cc_side 7.1
set cs_side 5
set swn_w 0.42
set swn_l 0.15
set swp_w 0.84
set swp_l 0.35
set rst_w 0.42
set rst_l 0.35

# fingers of the two-finger units; the nmos cascodes' units have one finger each
set top_f [expr {$top_w / (2.0 * $top_units)}]
set casp_f [expr {$casp_w / (2.0 * $casp_units)}]
set pair_f [expr {$pair_w / (2.0 * $pair_units)}]
set tail_f [expr {$tail_w / (2.0 * $tail_units)}]
set sink_f [expr {$sink_w / (2.0 * $sink_units)}]
set casn_f [expr {$casn_w / double($casn_units)}]
set bias_f [expr {$ib_w / (2.0 * $ib_units)}]

# refuse sizes that the rows below do not hold: one unit height a row, and room for the tracks
if {abs($nb_w - 2.0 * $tail_f) > 1e-6} {
    error "ota: XMnb and XMnc share the tail's row and its unit, so nb_w must be two tail fingers"
}
if {abs($leg_w - 2.0 * $bias_f) > 1e-6} {
    error "ota: XMpb and XMpc share XMib's row and its unit, so leg_w must be two of its fingers"
}
foreach {name value low} [list top_f $top_f 4 casp_f $casp_f 5 pair_f $pair_f 4 tail_f $tail_f 4 \
        sink_f $sink_f 3 casn_f $casn_f 9 bias_f $bias_f 8 bypass_w $bypass_w 4] {
    if {$value < $low} {
        error "ota: $name = $value is under the $low um that its tracks need"
    }
}

# ---- generator geometry ---------------------------------------------------------------------------
# Offsets from a unit's lower-left ring corner, measured on the kit's generators. Units are drawn with
# no lower gate contact (botc 0): the diffusion starts "foot" above the corner, and the upper gate
# contact's metal1 starts w + 0.68 um up (pfet) or w + 0.635 um up (nfet). Stripe k of a unit lies
# 0.57 + k (l + 0.29) um right of its corner, and the ring pitch is nf (l + 0.29) + 1.14 um.
set foot 0.475
proc unit_pitch {nf l} { return [expr {$nf * ($l + 0.29) + 1.14}] }
proc ring_height {pmos w} { return [expr {$w + ($pmos ? 1.31 : 1.26)}] }
proc pad_low {pmos w} { return [expr {$w + ($pmos ? 0.68 : 0.635)}] }
proc pad_half {l} { return [expr {max($l / 2.0 - 0.02, 0.145)}] }

cellname create ota
load ota
select top cell

# ---- rows -----------------------------------------------------------------------------------------
# A row is a list of units of one size on one shared guard ring, its bottom edge a metal1 rail. Each
# unit's stripes are given nets: "rail" drops onto the rail, any other net takes a via1 onto that
# net's metal2 track across the row. Risers are metal3 columns, one per net, that take a via from
# every track, gate bar or rail of their net.

set rows [dict create]
set extents [dict create]
set risers [dict create]
set riser_ys [dict create]

# interleave two devices of an even number of units each as AB BA AB BA ..., both centroids in the middle
proc interleave {units} {
    set pattern {}
    for {set index 0} {$index < $units} {incr index} {
        lappend pattern {*}[expr {$index % 2 ? {B A} : {A B}}]
    }
    return $pattern
}

# name the units of a pattern after their devices, and give each its stripe nets
proc unit_names {pattern a b} {
    set names {}
    set count [dict create A 0 B 0 D 0]
    foreach role $pattern {
        dict incr count $role
        set number [dict get $count $role]
        switch $role {
            A {lappend names ${a}_$number}
            B {lappend names ${b}_$number}
            D {lappend names XMD$number}
        }
    }
    return $names
}
proc unit_nets {pattern a b {d {}}} {
    set nets {}
    foreach role $pattern {
        switch $role {
            A {lappend nets $a}
            B {lappend nets $b}
            D {lappend nets $d}
        }
    }
    return $nets
}
# place a row of units from x0, y0 and note its geometry
proc row {key generator w l nf x0 y0 names args} {
    global rows
    set pitch [unit_pitch $nf $l]
    set index 0
    foreach name $names {
        device $name $generator [expr {$x0 + $pitch * $index}] $y0 w $w l $l nf $nf botc 0 {*}$args
        incr index
    }
    set pmos [string match *pfet* $generator]
    dict set rows $key [dict create w $w l $l nf $nf x0 $x0 y0 $y0 pitch $pitch count $index pmos $pmos]
}
proc row_get {key field} { return [dict get $::rows $key $field] }
proc row_end {key} { return [expr {[row_get $key x0] + [row_get $key pitch] * [row_get $key count]}] }
proc row_top {key} { return [expr {[row_get $key y0] + [ring_height [row_get $key pmos] [row_get $key w]]}] }
proc stripe_x {key unit k} {
    return [expr {[row_get $key x0] + [row_get $key pitch] * $unit + 0.57 + $k * ([row_get $key l] + 0.29)}]
}
proc gate_x {key unit k} { return [expr {[stripe_x $key $unit $k] + ([row_get $key l] + 0.29) / 2.0}] }
proc stripe_high {key} { return [expr {[row_get $key y0] + $::foot + [row_get $key w]}] }
proc bar_y {key} {
    return [expr {[row_get $key y0] + [pad_low [row_get $key pmos] [row_get $key w]] + 0.165}]
}

# join the units' rails into one
proc rail {key} {
    hwire metal1 [row_get $key y0] [expr {[row_get $key x0] + 0.14}] [expr {[row_end $key] - 0.14}] 0.23
}

# note where a net reaches along a row's track
proc reach {key net x} {
    global extents
    if {[dict exists $extents $key $net]} {
        lassign [dict get $extents $key $net] low high
        dict set extents $key $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extents $key $net [list $x $x]
    }
}

# connect every stripe of a row: one list of stripe nets per unit
proc wire_row {key unit_nets tracks} {
    set y0 [row_get $key y0]
    set unit 0
    foreach nets $unit_nets {
        set k 0
        foreach net $nets {
            set x [stripe_x $key $unit $k]
            if {$net eq "rail"} {
                vwire metal1 $x $y0 [expr {$y0 + $::foot + 0.2}] 0.23
            } else {
                via1 $x [dict get $tracks $net]
                reach $key $net $x
            }
            incr k
        }
        incr unit
    }
}

# draw a row's tracks, each from its first to its last via and on to its net's riser
proc tracks {key tracks} {
    global extents risers
    dict for {net y} $tracks {
        lassign [dict get $extents $key $net] low high
        if {[dict exists $risers $net]} {
            set x [dict get $risers $net]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            riser_tap $net $y m2
        }
        hwire metal2 $y $low $high
    }
}

# join a row's upper gate contacts into one metal1 bar, taken to its net's riser
proc gate_bar {key net {tap 1}} {
    set last [expr {[row_get $key count] - 1}]
    set half [pad_half [row_get $key l]]
    set low [expr {[gate_x $key 0 0] - $half}]
    set high [expr {[gate_x $key $last [expr {[row_get $key nf] - 1}]] + $half}]
    set y [expr {[row_get $key y0] + [pad_low [row_get $key pmos] [row_get $key w]]}]
    rect metal1 $low $y $high [expr {$y + 0.23}]
    if {$tap && [dict exists $::risers $net]} {
        riser_tap $net [bar_y $key] m1
    }
}

# join one unit's gate contacts and take them up to a metal2 track at y
proc gate_up {key unit y} {
    set half [pad_half [row_get $key l]]
    set nf [row_get $key nf]
    set low [expr {[gate_x $key $unit 0] - $half}]
    set high [expr {[gate_x $key $unit [expr {$nf - 1}]] + $half}]
    set pad [expr {[row_get $key y0] + [pad_low [row_get $key pmos] [row_get $key w]]}]
    rect metal1 $low $pad $high [expr {$pad + 0.23}]
    set x [expr {$nf == 1 ? [gate_x $key $unit 0] : [stripe_x $key $unit 1]}]
    set half [expr {min($half, 0.15)}]
    rect metal1 [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$y + 0.16}]
    via1 $x $y
    return $x
}

# tie a unit's gate contacts to its stripe k (a diode, or a dummy's gate)
proc gate_tie {key unit k} {
    set half [pad_half [row_get $key l]]
    set nf [row_get $key nf]
    set pad [expr {[row_get $key y0] + [pad_low [row_get $key pmos] [row_get $key w]]}]
    set low [expr {[gate_x $key $unit 0] - $half}]
    set high [expr {[gate_x $key $unit [expr {$nf - 1}]] + $half}]
    set x [stripe_x $key $unit $k]
    rect metal1 [expr {min($low, $x - 0.115)}] $pad [expr {max($high, $x + 0.115)}] [expr {$pad + 0.23}]
    rect metal1 [expr {$x - 0.115}] [expr {[stripe_high $key] - 0.1}] [expr {$x + 0.115}] [expr {$pad + 0.1}]
}

# a riser's via at height y from metal1, metal2 or metal4
proc riser_tap {net y layer} {
    global risers riser_ys
    set x [dict get $risers $net]
    switch $layer {
        m1 {via13 $x $y}
        m2 {via2 $x $y}
        m4 {via3 $x $y}
    }
    dict lappend riser_ys $net $y
}

# ---- floor plan -----------------------------------------------------------------------------------
# One column, mirrored about the input pair's axis (x = 0): the CMFB capacitors and switches at the
# bottom, then the sinks, the nmos cascodes, the tail with the nmos bias, the input pair, the pmos
# cascodes, the top sources and, on top, the pmos bias and the cascode replicas. The plus branch (fp,
# outp, sp, Co1, Cc1, Cs1) lies left of the axis and the minus branch right. Every net that leaves a
# row climbs on its own metal3 riser: the shared nets in a bank at the axis, each branch's own nets
# beside it, and the CMFB's inner nets below the sinks only.

dict set risers vss -3.5
dict set risers vdd -2.5
dict set risers ib -1.5
dict set risers vcn -0.5
dict set risers vcp 0.5
dict set risers tail 1.5
dict set risers vbn 2.5
dict set risers cmc 3.5
dict set risers sp -6.0
dict set risers outp -7.0
dict set risers fp -8.0
dict set risers sn 6.0
dict set risers outn 7.0
dict set risers fn 8.0
dict set risers lp -6.0
dict set risers vcmref -5.0
dict set risers ln 6.0
dict set risers x 5.0

# ---- sinks ----------------------------------------------------------------------------------------
# XMs1 (A) and XMs2 (B) interleaved ABBAABBA, gates on cmc

puts "ota: sinks"
set pattern [interleave $sink_units]
set sink_y0 0.0
set x0 [expr {-[unit_pitch 2 $sink_l] * [llength $pattern] / 2.0}]
row sinks sky130_fd_pr__nfet_01v8 $sink_f $sink_l 2 $x0 $sink_y0 [unit_names $pattern XMs1 XMs2] viagb 100
rail sinks
set tr [dict create sn [expr {$sink_y0 + 2.0}] sp [expr {$sink_y0 + 3.0}]]
wire_row sinks [unit_nets $pattern {rail sn rail} {rail sp rail}] $tr
tracks sinks $tr
gate_bar sinks cmc
riser_tap vss $sink_y0 m1
set sink_pattern $pattern

# ---- nmos cascodes --------------------------------------------------------------------------------
# XMn1 (A) and XMn2 (B) as ABBA in single-finger units, gates on vcn

puts "ota: nmos cascodes"
set pattern [interleave $casn_units]
set casn_y0 [expr {[row_top sinks] + 3.5}]
set x0 [expr {-[unit_pitch 1 $casn_l] * [llength $pattern] / 2.0}]
row casn sky130_fd_pr__nfet_01v8 $casn_f $casn_l 1 $x0 $casn_y0 [unit_names $pattern XMn1 XMn2] viagb 100
rail casn
set tr [dict create sn [expr {$casn_y0 + 2.0}] sp [expr {$casn_y0 + 4.0}] \
    outn [expr {$casn_y0 + 6.0}] outp [expr {$casn_y0 + 8.0}]]
wire_row casn [unit_nets $pattern {sn outn} {sp outp}] $tr
tracks casn $tr
gate_bar casn vcn
riser_tap vss $casn_y0 m1

# ---- tail and nmos bias ---------------------------------------------------------------------------
# XMt's units with the vbn diode XMnb and XMnc (vcp's sink) near the middle, gates on vbn

puts "ota: tail"
set pattern [concat [lrepeat [expr {$tail_units / 2}] T] N T C [lrepeat [expr {$tail_units - $tail_units / 2 - 1}] T]]
set names {}
set number 0
foreach role $pattern {
    switch $role {
        T {incr number; lappend names XMt_$number}
        N {lappend names XMnb}
        C {lappend names XMnc}
    }
}
set tail_y0 [expr {[row_top casn] + 3.5}]
set x0 [expr {-[unit_pitch 2 $nb_l] * [llength $pattern] / 2.0}]
row tail sky130_fd_pr__nfet_01v8 $tail_f $nb_l 2 $x0 $tail_y0 $names viagb 100
rail tail
set tr [dict create tail [expr {$tail_y0 + 2.0}] vbn [expr {$tail_y0 + 3.0}] vcp [expr {$tail_y0 + 4.0}]]
set nets {}
foreach role $pattern {
    switch $role {
        T {lappend nets {rail tail rail}}
        N {lappend nets {rail vbn rail}}
        C {lappend nets {rail vcp rail}}
    }
}
wire_row tail $nets $tr
tracks tail $tr
gate_bar tail vbn
riser_tap vss $tail_y0 m1

# ---- input pair -----------------------------------------------------------------------------------
# D ABBA D: XM1 (A) and XM2 (B) share their centroid on the axis, the dummies close the row's ends and
# are tied off on vss. Drains on the middle stripes, the tail on both outer ones.

puts "ota: input pair"
set pattern [concat D [interleave $pair_units] D]
set pair_y0 [expr {[row_top tail] + 3.5}]
set x0 [expr {-[unit_pitch 2 $pair_l] * [llength $pattern] / 2.0}]
row pair sky130_fd_pr__nfet_01v8_lvt $pair_f $pair_l 2 $x0 $pair_y0 [unit_names $pattern XM1 XM2] viagb 100
rail pair
set tr [dict create tail [expr {$pair_y0 + 2.0}] fn [expr {$pair_y0 + 3.0}] fp [expr {$pair_y0 + 4.0}]]
wire_row pair [unit_nets $pattern {tail fn tail} {tail fp tail} {rail rail rail}] $tr
tracks pair $tr
riser_tap vss $pair_y0 m1

# gates up to the inp and inn tracks above the row; the dummies' gates onto their own stripes
set inp_y [expr {[row_top pair] + 1.0}]
set inn_y [expr {[row_top pair] + 2.0}]
set unit 0
set gate_xs [dict create inp {} inn {}]
foreach role $pattern {
    switch $role {
        A {dict lappend gate_xs inp [gate_up pair $unit $inp_y]}
        B {dict lappend gate_xs inn [gate_up pair $unit $inn_y]}
        D {gate_tie pair $unit 0}
    }
    incr unit
}
set pair_left [expr {[row_get pair x0] - 1.5}]
set pair_right [expr {[row_end pair] + 1.5}]
hwire metal2 $inp_y $pair_left [tcl::mathfunc::max {*}[dict get $gate_xs inp]]
hwire metal2 $inn_y [tcl::mathfunc::min {*}[dict get $gate_xs inn]] $pair_right

# ---- pmos cascodes --------------------------------------------------------------------------------
# XMc1 (A) and XMc2 (B) interleaved ABBA..., sources (fold nodes) on the middle stripes, so each fold
# node carries one junction a unit; gates on vcp

puts "ota: pmos cascodes"
set pattern [interleave $casp_units]
set casp_y0 [expr {$inn_y + 4.0}]
set x0 [expr {-[unit_pitch 2 $casp_l] * [llength $pattern] / 2.0}]
row casp sky130_fd_pr__pfet_01v8_lvt $casp_f $casp_l 2 $x0 $casp_y0 [unit_names $pattern XMc1 XMc2] viagb 100
rail casp
set tr [dict create fn [expr {$casp_y0 + 2.0}] fp [expr {$casp_y0 + 3.0}] \
    outn [expr {$casp_y0 + 4.0}] outp [expr {$casp_y0 + 5.0}]]
wire_row casp [unit_nets $pattern {outn fn outn} {outp fp outp}] $tr
tracks casp $tr
gate_bar casp vcp
riser_tap vdd $casp_y0 m1

# ---- top sources ----------------------------------------------------------------------------------
# XMp1 (A) and XMp2 (B) interleaved ABBA..., drains (fold nodes) on the middle stripes, gates on ib

puts "ota: top sources"
set pattern [interleave $top_units]
set top_y0 [expr {[row_top casp] + 3.0}]
set x0 [expr {-[unit_pitch 2 $top_l] * [llength $pattern] / 2.0}]
row top sky130_fd_pr__pfet_01v8 $top_f $top_l 2 $x0 $top_y0 [unit_names $pattern XMp1 XMp2] viagb 100
rail top
set tr [dict create fn [expr {$top_y0 + 2.0}] fp [expr {$top_y0 + 3.0}]]
wire_row top [unit_nets $pattern {rail fn rail} {rail fp rail}] $tr
tracks top $tr
gate_bar top ib
riser_tap vdd $top_y0 m1

# ---- bias -----------------------------------------------------------------------------------------
# Over the top sources: XMpb, XMib's units and XMpc in one row at the top sources' l; right of them the
# four replica units in series (XMcs3 at vdd to XMcb at vcp), the speed bypass XSs and the inverter's
# pmos; left of them the nmos replica XMcn and the inverter's nmos.

puts "ota: bias"
set bias_y0 [expr {[row_top top] + 3.5}]
set bias_units [expr {$ib_units + 2}]
set x0 [expr {-[unit_pitch 2 $ib_l] * $bias_units / 2.0}]
set names [list XMpb]
for {set index 1} {$index <= $ib_units} {incr index} { lappend names XMib_$index }
lappend names XMpc
row bias sky130_fd_pr__pfet_01v8 $bias_f $ib_l 2 $x0 $bias_y0 $names viagb 100
set tr [dict create vbn [expr {$bias_y0 + 5.0}] ib [expr {$bias_y0 + 6.0}] vcn [expr {$bias_y0 + 7.0}]]
set nets [list {rail vbn rail}]
for {set index 0} {$index < $ib_units} {incr index} { lappend nets {rail ib rail} }
lappend nets {rail vcn rail}
wire_row bias $nets $tr

# the replica stack and the bypass, each on a ring of its own
set rep_x0 [expr {[row_end bias] + 4.5}]
# XMcs1 in a row of its own, as drawn for a shorter l: three rows of one height, abutted so that they
# share their ring edges
row replica sky130_fd_pr__pfet_01v8_lvt $rep_w $rep_l 1 $rep_x0 $bias_y0 {XMcs3 XMcs2} viagb 100
row replica_short sky130_fd_pr__pfet_01v8_lvt $rep_w $rep_short_l 1 [row_end replica] $bias_y0 {XMcs1} viagb 100
row replica_top sky130_fd_pr__pfet_01v8_lvt $rep_w $rep_l 1 [row_end replica_short] $bias_y0 {XMcb} viagb 100
proc rep_stripe {unit k} {
    switch $unit {
        0 - 1 {return [stripe_x replica $unit $k]}
        2 {return [stripe_x replica_short 0 $k]}
        3 {return [stripe_x replica_top 0 $k]}
    }
}
set bypass_x0 [expr {[row_end replica_top] + 2.3}]
row bypass sky130_fd_pr__pfet_01v8 $bypass_w $bypass_l 1 $bypass_x0 $bias_y0 {XSs} viagb 100
set invp_x0 [expr {[row_end bypass] + 2.3}]
row invp sky130_fd_pr__pfet_01v8 $invp_w $inv_l 1 $invp_x0 $bias_y0 {XIp} viagb 100
set cn_x0 [expr {[row_get bias x0] - 2.0 - 1 * [unit_pitch 1 $cn_l]}]
row cn sky130_fd_pr__nfet_01v8 $cn_w $cn_l 1 $cn_x0 $bias_y0 {XMcn} viagb 100
set invn_x0 [expr {$cn_x0 - 1.5 - [unit_pitch 1 $inv_l]}]
row invn sky130_fd_pr__nfet_01v8 $invn_w $inv_l 1 $invn_x0 $bias_y0 {XIn} viagb 100

# one vdd rail under every pmos ring, one vss rail under the three nmos rings
hwire metal1 $bias_y0 [expr {[row_get bias x0] + 0.14}] [expr {[row_end invp] - 0.14}] 0.23
hwire metal1 $bias_y0 [expr {$invn_x0 + 0.14}] [expr {[row_end cn] - 0.14}] 0.23
riser_tap vdd $bias_y0 m1
set vss_x [expr {$cn_x0 - 0.4}]
via1 $vss_x $bias_y0
hwire metal2 $bias_y0 $vss_x [dict get $risers vss]
riser_tap vss $bias_y0 m2

# the bias row's tracks and gate bar; XMib's drain meets its gate on the ib riser
tracks bias [dict remove $tr vcn]
set vcn_y [dict get $tr vcn]
gate_bar bias ib

# replica: sources and drains chained across the shared ring edges at mid height
set chain_y [expr {$bias_y0 + $foot + $rep_w / 2.0}]
vwire metal1 [rep_stripe 0 0] $bias_y0 [expr {$bias_y0 + $foot + 0.2}] 0.23
for {set unit 0} {$unit < 3} {incr unit} {
    hwire metal1 $chain_y [rep_stripe $unit 1] [rep_stripe [expr {$unit + 1}] 0] 0.3
}
foreach key {replica replica_short replica_top} { gate_bar $key vcp 0 }
set pad [expr {$bias_y0 + [pad_low 1 $rep_w]}]
rect metal1 [gate_x replica 0 0] $pad [gate_x replica_top 0 0] [expr {$pad + 0.23}]
gate_tie replica_top 0 1
set vcp_y [expr {$bias_y0 + 1.2}]
via1 [rep_stripe 3 1] $vcp_y
hwire metal2 $vcp_y [dict get $risers vcp] [rep_stripe 3 1]
riser_tap vcp $vcp_y m2

# m0: the chain between XMcs1 and XMcb, to the bypass's drain; the bypass's source on vdd
set m0_y [expr {$bias_y0 + 2.4}]
via1 [rep_stripe 3 0] $m0_y
via1 [stripe_x bypass 0 1] $m0_y
hwire metal2 $m0_y [rep_stripe 3 0] [stripe_x bypass 0 1]
vwire metal1 [stripe_x bypass 0 0] $bias_y0 [expr {$bias_y0 + $foot + 0.2}] 0.23

# nmos replica: XMcn a diode up to the vcn track that runs from XMpc, its source on the rail
gate_bar cn vcn 0
gate_tie cn 0 0
vwire metal1 [stripe_x cn 0 1] $bias_y0 [expr {$bias_y0 + $foot + 0.2}] 0.23
set cn_gate [gate_up cn 0 $vcn_y]

hwire metal2 $vcn_y $cn_gate [lindex [dict get $extents bias vcn] 1]
riser_tap vcn $vcn_y m2

# the inverter: spd from its pin to both gates, spdb from both drains to XSs's gate
set spdb_y [expr {$bias_y0 + $bypass_w + 3.0}]
set spd_y [expr {$spdb_y + 1.0}]
vwire metal1 [stripe_x invn 0 0] $bias_y0 [expr {$bias_y0 + $foot + 0.2}] 0.23
vwire metal1 [stripe_x invp 0 0] $bias_y0 [expr {$bias_y0 + $foot + 0.2}] 0.23
set invn_drain [stripe_x invn 0 1]
set invp_drain [stripe_x invp 0 1]
via1 $invn_drain [expr {$bias_y0 + $foot + $invn_w / 2.0}]
via1 $invp_drain [expr {$bias_y0 + $foot + $invp_w / 2.0}]
vwire metal2 $invn_drain [expr {$bias_y0 + $foot + $invn_w / 2.0}] $spdb_y
vwire metal2 $invp_drain [expr {$bias_y0 + $foot + $invp_w / 2.0}] $spdb_y
set bypass_gate [gate_up bypass 0 $spdb_y]
hwire metal2 $spdb_y $invn_drain $invp_drain
set invn_gate [gate_up invn 0 $spd_y]
set invp_gate [gate_up invp 0 $spd_y]
set spd_left [expr {$invn_x0 - 1.5}]
hwire metal2 $spd_y $spd_left $invp_gate

# ---- output capacitors ----------------------------------------------------------------------------
# XCo1 left and XCo2 right of the nmos rows, their bottom-plate contacts outward, so that the top
# plates' metal4 runs straight in to the output risers; bottom plates on the sinks' vss rail

puts "ota: output capacitors"
set co_plate_w [expr {$co_side + 1.86}]
set co_plate_h [expr {$co_side + 0.4}]
set co_y0 [expr {$sink_y0 + 2.0}]
set co_inner [expr {[row_end tail] + 1.5}]
set co_x [expr {$co_inner + $co_plate_w}]
box [format %.3f [expr {-$co_x}]]um [format %.3f $co_y0]um [format %.3f [expr {-$co_x}]]um [format %.3f $co_y0]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCo1 w $co_side l $co_side
select cell XCo1
sideways
box [format %.3f $co_inner]um [format %.3f $co_y0]um [format %.3f $co_inner]um [format %.3f $co_y0]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCo2 w $co_side l $co_side

set co_mid [expr {$co_y0 + $co_plate_h / 2.0}]
foreach {side net} {-1 outp 1 outn} {
    set edge [expr {$side * ($co_inner + 0.6)}]
    hwire metal4 $co_mid $edge [dict get $risers $net]
    riser_tap $net $co_mid m4
    set x [expr {$side * ($co_inner + $co_plate_w / 2.0)}]
    vwire metal3 $x $sink_y0 [expr {$co_y0 + 0.5}] 0.6
    via13 $x $sink_y0
    hwire metal1 $sink_y0 [expr {$side * [row_end sinks]}] $x 0.23
}

# ---- CMFB switches --------------------------------------------------------------------------------
# Two rows under the sinks, nmos below pmos, each mirrored about the axis: Sx3 and Sx1 on the plus
# side, Sx5 and Sx6 (the shared plate x) in the middle, Sx2 and Sx4 on the minus side. The units'
# stripes leave downward through their rings to tracks under each row, the gates upward to the phase
# tracks; each ring is tied at its ends through side contacts to a supply line across the row.

puts "ota: CMFB switches"
set sd_order {outp lp vcmref vbn x cmc ln outn}
set switch_nets {{outp lp} {lp vcmref} {vbn x} {x cmc} {vcmref ln} {ln outn}}
set swp_y0 [expr {$sink_y0 - 7.5}]
set swn_y0 [expr {$swp_y0 - 12.6}]

proc switch_row {key generator w l y0 names supply phases phase_ys} {
    set pitch [unit_pitch 1 $l]
    set x0 [expr {-$pitch * [llength $names] / 2.0}]
    set last [expr {[llength $names] - 1}]
    set index 0
    foreach name $names {
        set side [expr {$index == 0 ? "viagl 100" : ($index == $last ? "viagr 100" : "")}]
        device $name $generator [expr {$x0 + $pitch * $index}] $y0 w $w l $l nf 1 botc 0 {*}$side
        incr index
    }
    dict set ::rows $key [dict create w $w l $l nf 1 x0 $x0 y0 $y0 pitch $pitch count $index \
        pmos [string match *pfet* $generator]]

    # stripes down to their tracks
    set unit 0
    foreach pair $::switch_nets {
        foreach k {0 1} {
            set net [lindex $pair $k]
            set x [stripe_x $key $unit $k]
            set y [expr {$y0 - 1.0 - [lsearch $::sd_order $net]}]
            vwire metal1 $x $y [expr {$y0 + $::foot + 0.2}] 0.23
            via1 $x $y
            reach $key $net $x
        }
        incr unit
    }

    # supply line through the row, onto both side contacts
    set y [expr {$y0 + $::foot + $w / 2.0}]
    via1 $x0 $y
    via1 [row_end $key] $y
    hwire metal2 $y $x0 [row_end $key]
    riser_tap $supply $y m2

    # gates up to the phase tracks
    set unit 0
    foreach phase $phases {
        reach $key $phase [gate_up $key $unit [dict get $phase_ys $phase]]
        incr unit
    }
}

set phase_n [dict create ph1 [expr {$swn_y0 + [ring_height 0 $swn_w] + 1.0}] ph2 [expr {$swn_y0 + [ring_height 0 $swn_w] + 2.0}]]
switch_row swn sky130_fd_pr__nfet_01v8_lvt $swn_w $swn_l $swn_y0 {XSn3 XSn1 XSn5 XSn6 XSn2 XSn4} vss \
    {ph2 ph1 ph1 ph2 ph1 ph2} $phase_n
set phase_p [dict create ph1b [expr {$swp_y0 + [ring_height 1 $swp_w] + 1.0}] \
    ph2b [expr {$swp_y0 + [ring_height 1 $swp_w] + 2.0}] rstb [expr {$swp_y0 + [ring_height 1 $swp_w] + 3.0}]]
switch_row swp sky130_fd_pr__pfet_01v8_lvt $swp_w $swp_l $swp_y0 {XSp3 XSp1 XSp5 XSp6 XSp2 XSp4} vdd \
    {ph2b ph1b ph1b ph2b ph1b ph2b} $phase_p

# XSr: cmc onto vbn while rstb is low, on its own ring right of the pmos switches, tied to their line
set rst_x0 [expr {[row_end swp] + 2.5}]
device XSr sky130_fd_pr__pfet_01v8_lvt $rst_x0 $swp_y0 w $rst_w l $rst_l nf 1 botc 0 viagl 100
dict set rows rst [dict create w $rst_w l $rst_l nf 1 x0 $rst_x0 y0 $swp_y0 pitch [unit_pitch 1 $rst_l] count 1 pmos 1]
foreach k {0 1} net {cmc vbn} {
    set x [stripe_x rst 0 $k]
    set y [expr {$swp_y0 - 1.0 - [lsearch $sd_order $net]}]
    vwire metal1 $x $y [expr {$swp_y0 + $foot + 0.2}] 0.23
    via1 $x $y
    reach swp $net $x
}
set y [expr {$swp_y0 + $foot + $swp_w / 2.0}]
via1 $rst_x0 $y
hwire metal2 $y [row_end swp] $rst_x0
reach swp rstb [gate_up rst 0 [dict get $phase_p rstb]]

# the phase tracks, out to their pins at the left
set phase_left [expr {[dict get $risers outp] - 3.0}]
foreach {key phases} [list swn $phase_n swp $phase_p] {
    dict for {phase y} $phases {
        hwire metal2 $y $phase_left [lindex [dict get $extents $key $phase] 1]
    }
}

# the source and drain tracks under each row, vcmref's nmos track out to its pin
foreach key {swn swp} {
    set y0 [row_get $key y0]
    set tr [dict create]
    foreach net $sd_order {
        dict set tr $net [expr {$y0 - 1.0 - [lsearch $sd_order $net]}]
    }
    tracks $key $tr
}
set vcmref_y [expr {$swn_y0 - 1.0 - [lsearch $sd_order vcmref]}]
hwire metal2 $vcmref_y $phase_left [dict get $risers vcmref]

# ---- CMFB capacitors ------------------------------------------------------------------------------
# Under the switches: Cs1 and Cs2 abutted on the axis, so that their bottom plates (x) are one piece
# of metal3 that the x riser lands on; Cc1 and Cc2 outside them, bottom plates (cmc) joined by a
# metal2 bus. Each pair is mirrored, its bottom-plate contacts toward the axis.

puts "ota: CMFB capacitors"
set cap_top [expr {$swn_y0 - 13.0}]
set cs_w [expr {$cs_side + 1.86}]
set cs_h [expr {$cs_side + 0.4}]
set cc_w [expr {$cc_side + 1.86}]
set cc_h [expr {$cc_side + 0.4}]
set cc_inner [expr {$cs_w + 1.5}]
set cmc_bus_y [expr {$cap_top + 4.0}]
set plate_y [expr {$cap_top + 2.0}]
set out_y [expr {$cap_top + 3.0}]

box [format %.3f [expr {-$cs_w}]]um [format %.3f [expr {$cap_top - $cs_h}]]um [format %.3f [expr {-$cs_w}]]um [format %.3f [expr {$cap_top - $cs_h}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCs1 w $cs_side l $cs_side
box 0um [format %.3f [expr {$cap_top - $cs_h}]]um 0um [format %.3f [expr {$cap_top - $cs_h}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCs2 w $cs_side l $cs_side
select cell XCs2
sideways
box [format %.3f [expr {-$cc_inner - $cc_w}]]um [format %.3f [expr {$cap_top - $cc_h}]]um [format %.3f [expr {-$cc_inner - $cc_w}]]um [format %.3f [expr {$cap_top - $cc_h}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCc1 w $cc_side l $cc_side
box [format %.3f $cc_inner]um [format %.3f [expr {$cap_top - $cc_h}]]um [format %.3f $cc_inner]um [format %.3f [expr {$cap_top - $cc_h}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCc2 w $cc_side l $cc_side
select cell XCc2
sideways

# join the Cs pair's bottom-plate contacts on metal4
rect metal4 -0.5 [expr {$cap_top - $cs_h + 0.06}] 0.5 [expr {$cap_top - 0.06}]

# x: the riser comes down onto the joined plates
dict lappend riser_ys x [expr {$cap_top - 0.5}]

# cmc: each Cc's plate up to the bus, the bus onto the riser
set cc_mid [expr {$cc_inner + $cc_w / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $cc_mid}]
    vwire metal3 $x [expr {$cap_top - 0.3}] $cmc_bus_y
    via2 $x $cmc_bus_y
}
hwire metal2 $cmc_bus_y [expr {-$cc_mid}] $cc_mid
riser_tap cmc $cmc_bus_y m2

# top plates on metal4: Cs1 to lp and Cs2 to ln just over them, Cc1 to outp and Cc2 to outn beside
set cs_mid [expr {($cs_w - 0.2 + 1.66) / 2.0}]
foreach {side cs_net cc_net} {-1 lp outp 1 ln outn} {
    set x [expr {$side * $cs_mid}]
    vwire metal4 $x [expr {$cap_top - 1.0}] $plate_y
    hwire metal4 $plate_y $x [dict get $risers $cs_net]
    riser_tap $cs_net $plate_y m4
    set x [expr {$side * ($cc_inner + 1.66 + $cc_side / 2.0)}]
    vwire metal4 $x [expr {$cap_top - 1.0}] $out_y
    hwire metal4 $out_y $x [dict get $risers $cc_net]
    riser_tap $cc_net $out_y m4
}

# ---- risers ---------------------------------------------------------------------------------------

puts "ota: risers"
set drawn {}
dict for {net ys} $riser_ys {
    set x [dict get $risers $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    foreach other $drawn {
        lassign $other other_net other_x other_low other_high
        if {abs($other_x - $x) < 0.8 && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
            error "ota: the $net riser meets the $other_net riser"
        }
    }
    lappend drawn [list $net $x $low $high]
    vwire metal3 $x $low $high
}

# ---- ports and probes -----------------------------------------------------------------------------

puts "ota: ports"
proc riser_label {net} {
    set x [dict get $::risers $net]
    set ys [dict get $::riser_ys $net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    return [list [expr {$x - 0.1}] [expr {$y - 0.5}] [expr {$x + 0.1}] [expr {$y + 0.5}]]
}
set top_left [expr {[row_get top x0] + 0.5}]
pin vdd metal1 1 $top_left [expr {$top_y0 - 0.1}] [expr {$top_left + 1.0}] [expr {$top_y0 + 0.1}]
set sink_left [expr {[row_get sinks x0] + 0.5}]
pin vss metal1 2 $sink_left [expr {$sink_y0 - 0.1}] [expr {$sink_left + 1.0}] [expr {$sink_y0 + 0.1}]
pin inp metal2 3 $pair_left [expr {$inp_y - 0.15}] [expr {$pair_left + 0.8}] [expr {$inp_y + 0.15}]
pin inn metal2 4 [expr {$pair_right - 0.8}] [expr {$inn_y - 0.15}] $pair_right [expr {$inn_y + 0.15}]
pin outp metal3 5 {*}[riser_label outp]
pin outn metal3 6 {*}[riser_label outn]
pin vcmref metal2 7 $phase_left [expr {$vcmref_y - 0.15}] [expr {$phase_left + 0.8}] [expr {$vcmref_y + 0.15}]
pin ib metal3 8 {*}[riser_label ib]
pin spd metal2 9 $spd_left [expr {$spd_y - 0.15}] [expr {$spd_left + 0.8}] [expr {$spd_y + 0.15}]
set index 10
foreach {phase key} {ph1 n ph1b p ph2 n ph2b p rstb p} {
    set y [dict get [set phase_$key] $phase]
    pin $phase metal2 $index $phase_left [expr {$y - 0.15}] [expr {$phase_left + 0.8}] [expr {$y + 0.15}]
    incr index
}
foreach net {fn fp sn sp tail vbn vcn vcp cmc lp ln x} {
    name_net $net metal3 {*}[riser_label $net]
}
name_net m0 metal2 [expr {[stripe_x bypass 0 1] - 1.2}] [expr {$m0_y - 0.1}] [expr {[stripe_x bypass 0 1] - 0.6}] [expr {$m0_y + 0.1}]
name_net spdb metal2 [expr {$invn_drain + 1.0}] [expr {$spdb_y - 0.1}] [expr {$invn_drain + 1.6}] [expr {$spdb_y + 0.1}]

# report the OTA's size
select top cell
set bounds [box values]
puts [format "ota: %.1f by %.1f um" \
    [expr {([lindex $bounds 2] - [lindex $bounds 0]) * [cif scale out]}] \
    [expr {([lindex $bounds 3] - [lindex $bounds 1]) * [cif scale out]}]]

# ---- write ----------------------------------------------------------------------------------------

select top cell
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "ota: wrote $gds_path"
quit -noprompt
