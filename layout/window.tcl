source layout/geometry.tcl

# SIZES
# Devices of design/window.sch as build/xschem/window.spice gives them: w and l in um, ng fingers.
sizes {
    MD   sg13_hv_pmos 272 2    8
    MB   sg13_hv_nmos 256 2    64
    MX0  sg13_hv_pmos 1   0.5  1
    MRL  sg13_hv_pmos 510 2    15
    MRP  sg13_hv_pmos 360 0.4  15
    MRN  sg13_hv_nmos 51  4.8  15
    MH1L sg13_hv_pmos 34  2    1
    MH1P sg13_hv_pmos 24  0.4  1
    MH1N sg13_hv_nmos 3.4 4.8  1
    MH2L sg13_hv_pmos 34  2    1
    MH2P sg13_hv_pmos 24  0.4  1
    MH2N sg13_hv_nmos 3.4 4.8  1
    MH3P sg13_hv_pmos 2   0.45 1
    MH3N sg13_hv_nmos 1   0.45 1
    MH4P sg13_hv_pmos 2   0.45 1
    MH4N sg13_hv_nmos 1   0.45 1
    MX1  sg13_hv_nmos 1   0.5  1
    MX2  sg13_hv_nmos 1   0.5  1
    ML1L sg13_hv_pmos 34  2    1
    ML1P sg13_hv_pmos 24  0.4  1
    ML1N sg13_hv_nmos 3.4 4.8  1
    ML2L sg13_hv_pmos 34  2    1
    ML2P sg13_hv_pmos 24  0.4  1
    ML2N sg13_hv_nmos 3.4 4.8  1
    ML3P sg13_hv_pmos 2   0.45 1
    ML3N sg13_hv_nmos 1   0.45 1
    MX3  sg13_hv_nmos 1   0.5  1
    MX4  sg13_hv_pmos 1   0.5  1
}

begin window

# UNITS
# Every load, inverter pMOS and inverter nMOS is one unit of its kind, the replica and the
# vc0 diode being repeats of it.
proc unit {kind} {
    set first [dict get {load MH1L pmos MH1P nmos MH1N} $kind]
    set w [size $first w]
    set l [size $first l]
    set repeats [dict get {load {MH2L ML1L ML2L MRL MD} pmos {MH2P ML1P ML2P MRP} nmos {MH2N ML1N ML2N MRN}} $kind]
    foreach name $repeats {
        if {abs([size $name w] / double([size $name ng]) - $w) > 1e-6 || [size $name l] != $l} {
            error "$name is not made of $first units"
        }
    }
    return [list $w $l]
}
lassign [unit load] load_w load_l
lassign [unit pmos] pmos_w pmos_l
lassign [unit nmos] nmos_w nmos_l
if {[size MRL ng] != 15 || [size MRP ng] != 15 || [size MRN ng] != 15 || [size MD ng] != 8} {
    error "the replica needs 15 units and the vc0 diode 8"
}

# ORDER
# Columns -9 to 9, the same in all three arrays. The first stages sit one column either side of
# the replica's middle unit and the second stages next to them, so that both pairs share the
# replica's centroid and h1 and l1 stay one column long. The load array adds four vc0 diode
# units at each end, and every array ends in a dummy on both sides.
set order {R R R R R R R H2 H1 R L1 L2 R R R R R R R}
set pitch 6.4
set centre 100.0
proc column_x {c} {
    return [expr {$::centre + $c * $::pitch}]
}

# Drain, gate and source of each kind of column
set nets {
    load {H1 {hs1 vc_hi avdd} H2 {hs2 vc_hi avdd} L1 {ls1 vc_lo avdd} L2 {ls2 vc_lo avdd}
          R {rs vc0 avdd} D {vc0 vc0 avdd}}
    pmos {H1 {h1 vw hs1} H2 {h2 h1 hs2} L1 {l1 vw ls1} L2 {l2 l1 ls2} R {vrep vrep rs}}
    nmos {H1 {h1 vw avss} H2 {h2 h1 avss} L1 {l1 vw avss} L2 {l2 l1 avss} R {vrep vrep avss}}
}
proc terminals {kind name} {
    return [dict get $::nets $kind $name]
}

# Each array's columns as a list of column and name
proc columns {kind} {
    set list {}
    set ends [expr {$kind eq "load" ? 14 : 10}]
    for {set c -$ends} {$c <= $ends} {incr c} {
        if {abs($c) == $ends} {
            lappend list $c dummy
        } elseif {abs($c) >= 10} {
            lappend list $c D
        } else {
            lappend list $c [lindex $::order [expr {$c + 9}]]
        }
    }
    return $list
}

# The arrays are set off so that each load's drain lies over its pMOS's source strip, and each
# nMOS's drain under its pMOS's drain strip. Straight lines then join them.
set strip(load) [expr {$load_l / 2.0 + 0.19}]
set strip(pmos) [expr {$pmos_l / 2.0 + 0.19}]
set strip(nmos) [expr {$nmos_l / 2.0 + 0.19}]
set offset(pmos) 0.0
set offset(load) [expr {$strip(pmos) + $strip(load)}]
set offset(nmos) [expr {$strip(nmos) - $strip(pmos)}]
proc unit_x {kind c} {
    return [expr {[column_x $c] + $::offset($kind)}]
}

# WELL RING
# An avdd ring whose well is only the band under it, for the inverter pMOS units, each of which
# has its own well on its own source.
proc well_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect nwell [expr {$a - 0.62}] [expr {$b - 0.62}] [expr {$c + 0.62}] [expr {$d + 0.62}]
        rect hvnsd $a $b $c $d
        rect m1 $a $b $c $d
    }
    rect hvnsc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y1 + 0.33}]
    rect hvnsc [expr {$x1 + 0.17}] [expr {$y2 - 0.33}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect hvnsc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x1 + 0.33}] [expr {$y2 - 0.17}]
    rect hvnsc [expr {$x2 - 0.33}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# A vertical tap strip with its contacts and Metal1
proc tap_strip {kind x1 y1 x2 y2} {
    set diffusion [dict get {n hvnsd p hvpsd} $kind]
    set contact [dict get {n hvnsc p hvpsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

# Drain strip of a unit joined to Metal4
proc drain_drop {x y} {
    via 2 $x $y
    via 3 $x $y
}

# SMALL DEVICES
# The output inverters and the clamps, nMOS in one row and pMOS in the other, below the middle
# of the arrays. Their x places keep their stubs clear of the array's drain stubs, which come
# down into the same channel.
set small_n {
    MX2  -5.1 {h2 pd_hv avss}
    MX1  -3.1 {h1 pd_hv avss}
    MH3N -1.1 {h3 h2 avss}
    MH4N 0.9  {hi_hv h3 avss}
    ML3N 2.9  {lo_hv l2 avss}
    MX3  4.9  {l1 pd_hv avss}
}
set small_p {
    MH3P -1.1 {h3 h2 avdd}
    MH4P 0.9  {hi_hv h3 avdd}
    ML3P 2.9  {lo_hv l2 avdd}
    MX4  4.9  {l2 pd_hv_b avdd}
}

proc small_row {devices y side gates channels} {
    foreach {name dx terminals} $devices {
        set cell [mos_cell [size $name model] [size $name w] [size $name l] 1 $side]
        unit_row $cell $name [size $name w] [size $name l] $y $side \
            [list [list [expr {$::centre + $dx}] {*}$terminals]] $gates $channels
    }
}

# FLOORPLAN, BOTTOM TO TOP
# Small pMOS row in its well ring with its source and drain tracks below it, the gate channel of
# both small rows, the small nMOS row, the nMOS array with its drain and source tracks below it,
# the gate channel of both inverter arrays, the inverter pMOS array, and the load array with
# its source and drain tracks below it and its gate tracks above. MB sits on top.

# Small pMOS row
set low_nets {avdd h3 hi_hv lo_hv l2}
set small_p_w 2.0
set low_top [expr {1.5 + 0.8 * ([llength $low_nets] - 1)}]
set y_sp [expr {$low_top + 0.9 + $small_p_w / 2.0}]
set low_channels {}
foreach net $low_nets k {0 1 2 3 4} {
    dict set low_channels $net [list low_$net [expr {$low_top - 0.8 * $k}]]
}
set mid_nets {pd_hv_b l2 h3 h2 pd_hv}
set small_p_top [expr {$y_sp + $small_p_w / 2.0 + 2.4}]
set mid_gates {}
foreach net $mid_nets k {0 1 2 3 4} {
    dict set mid_gates $net [list mid_$net [expr {$small_p_top + 1.2 + 0.8 * $k}]]
}
small_row $small_p $y_sp 1 $mid_gates $low_channels

# Small nMOS row
set small_n_bottom [expr {$small_p_top + 1.2 + 0.8 * 4 + 1.2}]
set y_sn [expr {$small_n_bottom + 2.4 + 0.5}]
set small_n_top [expr {$y_sn + 0.5 + 1.9}]

# nMOS array, with its source and drain tracks and those of the small nMOS row below it
set bottom_nets {avss h2 h1 l1 l2 h3 hi_hv lo_hv}
set nmos_bottom [expr {$small_n_top + 1.5}]
set y_n [expr {$nmos_bottom + 1.0 + 0.8 * ([llength $bottom_nets] - 1) + 0.9 + $nmos_w / 2.0}]
set bottom_channels {}
set k 0
foreach net $bottom_nets {
    dict set bottom_channels $net [list bottom_$net [expr {$y_n - $nmos_w / 2.0 - 0.9 - 0.8 * $k}]]
    incr k
}
small_row $small_n $y_sn -1 $mid_gates $bottom_channels
set nmos_top [expr {$y_n + $nmos_w / 2.0 + 2.4}]

# Gate channel of the inverter arrays: h1 and l1 share a height, their spans being apart
set gate_channel {}
foreach net {vrep vw h1 l1} k {0 1 2 2} {
    dict set gate_channel $net [list gate_$net [expr {$nmos_top + 1.2 + 0.8 * $k}]]
}
set pmos_bottom [expr {$nmos_top + 4.0}]

# Inverter pMOS array. Each unit's well holds a tap strip beside its source, and keeps at
# least 1.8 um from every other well.
set well_left -1.16
set well_right 2.12
set well_half [expr {$pmos_w / 2.0 + 0.7}]
set y_p [expr {$pmos_bottom + 0.5 + 0.62 + 2.0 + $well_half}]
set pmos_top [expr {$y_p + $well_half + 2.0 + 0.62 + 0.5}]

# Load array, with the source and drain tracks below it and the gate tracks above it
set load_bottom [expr {$pmos_top + 2.0}]
set top_channel {}
foreach net {rs avdd vc0} k {0 1 2} {
    dict set top_channel $net [list top_$net [expr {$load_bottom + 1.2 + 0.8 * $k}]]
}
set y_l [expr {$load_bottom + 1.2 + 1.6 + 0.9 + $load_w / 2.0}]
set load_gates {}
foreach net {vc0 vc_hi vc_lo pd_hv_b} k {0 1 1 1} {
    dict set load_gates $net [list load_$net [expr {$y_l + $load_w / 2.0 + 1.1 + 0.8 * $k}]]
}
set load_top [expr {$y_l + $load_w / 2.0 + 1.1 + 0.8 + 1.2}]

# NMOS ARRAY
# Gates up to the gate channel, sources and the stage drains down to the bottom channel. Each
# drain rises on Metal4 to its pMOS's drain strip. Stubs start 0.3 um inside the diffusion,
# since the generator's Metal2 on a long strip stops 0.135 um short of its end.
set nmos_cell [mos_cell sg13_hv_nmos $nmos_w $nmos_l 1 1]
set inner_n [expr {$y_n - $nmos_w / 2.0 + 0.3}]
set drop_n [expr {$y_n + $nmos_w / 2.0 - 0.5}]
foreach {c name} [columns nmos] {
    set x [unit_x nmos $c]
    place_mos $nmos_cell nmos_$c $x $y_n 1
    if {$name eq "dummy"} {
        rect m1 [expr {$x - $strip(nmos) - 0.15}] [expr {$y_n - $nmos_w / 2.0}] \
            [expr {$x + $strip(nmos) + 0.15}] [expr {$y_n + $nmos_w / 2.0 + 0.4}]
        continue
    }
    lassign [terminals nmos $name] drain gate source
    lassign [dict get $gate_channel $gate] name_g y_g
    stub $name_g $x [pad_y $y_n $nmos_w 1] $y_g
    lassign [dict get $bottom_channels avss] name_s y_s
    stub $name_s [expr {$x + $strip(nmos)}] $inner_n $y_s
    if {$drain ne "vrep"} {
        lassign [dict get $bottom_channels $drain] name_d y_d
        stub $name_d [expr {$x - $strip(nmos)}] $inner_n $y_d
    }
    drain_drop [expr {$x - $strip(nmos)}] $drop_n
}
set nmos_left [expr {[unit_x nmos -10] - $nmos_l / 2.0 - 0.34 - 2.0}]
set nmos_right [expr {[unit_x nmos 10] + $nmos_l / 2.0 + 0.34 + 2.0}]
set nmos_ring_bottom [expr {[lindex [dict get $bottom_channels lo_hv] 1] - 1.0}]
ring $nmos_left $nmos_ring_bottom $nmos_right $nmos_top p
foreach c {-10 10} side {-1 1} {
    set x [unit_x nmos $c]
    set edge [expr {$x + $side * ($strip(nmos) + 0.15)}]
    set ring_x [expr {$side < 0 ? $nmos_left + 0.25 : $nmos_right - 0.25}]
    rect m1 $ring_x [expr {$y_n - $nmos_w / 2.0}] $edge [expr {$y_n + $nmos_w / 2.0}]
}

# Sources reach the ring through the avss track
lassign [dict get $bottom_channels avss] name_s y_s
foreach x [list [expr {$nmos_left + 0.25}] [expr {$nmos_right - 0.25}]] {
    reach $name_s $x
    stack 1 3 $x $y_s
}

# INVERTER PMOS ARRAY
# Gates down to the gate channel, sources up to the loads. The drain strip drops on Metal4
# through the gate channel to the nMOS drain below it.
set pmos_cell [mos_cell sg13_hv_pmos $pmos_w $pmos_l 1 -1]
set inner_p [expr {$y_p + $pmos_w / 2.0 - 0.3}]
set drop_p [expr {$y_p - $pmos_w / 2.0 + 0.5}]
foreach {c name} [columns pmos] {
    set x [unit_x pmos $c]
    place_mos $pmos_cell pmos_$c $x $y_p -1

    # Own well, and the tap strip joined to the source strip along its length. The join stops
    # 0.3 um short of the gate pad's end to keep its Metal1 spacing.
    rect nwell [expr {$x + $well_left}] [expr {$y_p - $well_half}] [expr {$x + $well_right}] [expr {$y_p + $well_half}]
    tap_strip n [expr {$x + 1.0}] [expr {$y_p - $pmos_w / 2.0}] [expr {$x + 1.5}] [expr {$y_p + $pmos_w / 2.0}]
    rect m1 [expr {$x + $strip(pmos) - 0.13}] [expr {$y_p - $pmos_w / 2.0 + 0.3}] [expr {$x + 1.0}] [expr {$y_p + $pmos_w / 2.0}]

    # A dummy's gate pad is under the Metal2 minimum area, so it is lengthened
    if {$name eq "dummy"} {
        rect m1 [expr {$x - $strip(pmos) - 0.15}] [expr {$y_p - $pmos_w / 2.0 - 0.4}] \
            [expr {$x + 1.0}] [expr {$y_p + $pmos_w / 2.0}]
        set pad [pad_y $y_p $pmos_w -1]
        vwire m2 $x [expr {$pad - 0.6}] [expr {$pad + 0.1}] 0.26
        continue
    }
    lassign [terminals pmos $name] drain gate source
    lassign [dict get $gate_channel $gate] name_g y_g
    stub $name_g $x [pad_y $y_p $pmos_w -1] $y_g
    set x_d [expr {$x - $strip(pmos)}]
    drain_drop $x_d $drop_p
    riser $x_d $drop_n $drop_p
    if {[dict exists $gate_channel $drain]} {
        lassign [dict get $gate_channel $drain] name_d y_d
        via 3 $x_d $y_d
        reach $name_d $x_d
    }
}
set pmos_left [expr {[column_x -10] + $well_left - 2.0 - 0.62 - 0.5}]
set pmos_right [expr {[column_x 10] + $well_right + 2.0 + 0.62 + 0.5}]
well_ring $pmos_left $pmos_bottom $pmos_right $pmos_top
foreach c {-10 10} side {-1 1} {
    set x [column_x $c]
    set ring_x [expr {$side < 0 ? $pmos_left + 0.25 : $pmos_right - 0.25}]
    set edge [expr {$side < 0 ? $x - $strip(pmos) - 0.15 : $x + 1.5}]
    rect m1 $ring_x [expr {$y_p - 2.0}] $edge [expr {$y_p + 2.0}]
}

# LOAD ARRAY
# Gates up to the gate tracks, sources down to the avdd track. The first and second stages'
# drains run straight down to their pMOS sources, the replica's through the rs track.
set load_cell [mos_cell sg13_hv_pmos $load_w $load_l 1 1]
set inner_l [expr {$y_l - $load_w / 2.0 + 0.3}]
foreach {c name} [columns load] {
    set x [unit_x load $c]
    place_mos $load_cell load_$c $x $y_l 1
    if {$name eq "dummy"} {
        rect m1 [expr {$x - $strip(load) - 0.15}] [expr {$y_l - $load_w / 2.0}] \
            [expr {$x + $strip(load) + 0.15}] [expr {$y_l + $load_w / 2.0 + 0.4}]
        set fence [expr {$x - $c / abs($c) * 2.95}]
        rect m1 [expr {min($fence, $x)}] [expr {$y_l - 2.0}] [expr {max($fence, $x)}] [expr {$y_l + 2.0}]
        continue
    }
    lassign [terminals load $name] drain gate source
    lassign [dict get $load_gates $gate] name_g y_g
    stub $name_g $x [pad_y $y_l $load_w 1] $y_g
    lassign [dict get $top_channel avdd] name_s y_s
    stub $name_s [expr {$x + $strip(load)}] $inner_l $y_s
    set x_d [expr {$x - $strip(load)}]
    if {[dict exists $top_channel $drain]} {
        lassign [dict get $top_channel $drain] name_d y_d
        stub $name_d $x_d $inner_l $y_d
        if {$drain eq "rs"} {
            stub $name_d $x_d $inner_p $y_d
        }
    } else {
        vwire m2 $x_d $inner_p $inner_l 0.2
    }
}

# The vc0 clamp beside the right-hand dummy
set x_clamp [expr {[unit_x load 14] + 5.4}]
unit_row [mos_cell sg13_hv_pmos [size MX0 w] [size MX0 l] 1 1] MX0 [size MX0 w] [size MX0 l] $y_l 1 \
    [list [list $x_clamp vc0 pd_hv_b avdd]] $load_gates $top_channel

# Tap strips between the columns keep every point of the tall loads near a well tie
set load_left [expr {[unit_x load -14] - 3.45}]
set load_right [expr {$x_clamp + [size MX0 l] / 2.0 + 0.34 + 2.0}]
for {set c -14} {$c < 14} {incr c} {
    set x [expr {[unit_x load $c] + 3.2}]
    tap_strip n [expr {$x - 0.25}] $load_bottom [expr {$x + 0.25}] $load_top
}
ring $load_left $load_bottom $load_right $load_top n

# Sources reach the ring through the avdd track
lassign [dict get $top_channel avdd] name_s y_s
foreach x [list [expr {$load_left + 0.25}] [expr {$load_right - 0.25}]] {
    reach $name_s $x
    stack 1 3 $x $y_s
}

# vc0 from the diode drains up to the gate track, at the left end
set x [expr {[unit_x load -14] - 2.1}]
lassign [dict get $top_channel vc0] name_d y_d
lassign [dict get $load_gates vc0] name_g y_g
riser $x $y_d $y_g
reach $name_d $x
reach $name_g $x

# The well rings of the pMOS array and the loads are strapped on Metal1
foreach x [list [expr {$pmos_left + 0.25}] [expr {$pmos_right - 0.25}]] {
    vwire m1 $x [expr {$pmos_top - 0.5}] [expr {$load_bottom + 0.5}] 0.5
}

# MB
# Four sections side by side above the loads, drain bus below its source bus.
lassign [fingers MB 4] mb_w mb_nf mb_sections
set mb_l [size MB l]
set mb_cell [mos_cell sg13_hv_nmos $mb_w $mb_l $mb_nf 1]
set mb_length [expr {$mb_nf * ($mb_l + 0.38) + 0.3}]
set mb_span [expr {$mb_sections * $mb_length + ($mb_sections - 1) * 2.5}]
set mb_left [expr {$centre - $mb_span / 2.0 - 2.0}]
set y_b [expr {$load_top + 2.0 + 1.9 + $mb_w / 2.0}]
for {set i 0} {$i < $mb_sections} {incr i} {
    set x [expr {$mb_left + 2.0 + $mb_length / 2.0 + $i * ($mb_length + 2.5)}]
    fingered $mb_cell MB_$i $x $y_b $mb_w $mb_l $mb_nf 1
    if {$i == 0} {
        continue
    }
    foreach part {gate drain source} {
        lassign $bus(MB_[expr {$i - 1}],$part) - right y
        lassign $bus(MB_$i,$part) left
        hwire m3 $right $left $y [expr {$part eq "gate" ? 0.29 : 0.3 * $mb_w}]
    }
}
lassign [enclose $mb_left $x $mb_length $y_b $mb_w p MB_0] mb_x1 mb_y1 mb_x2 mb_y2

# MB's drain down to the vc0 gate track, in the middle gap
lassign $bus(MB_1,drain) - right drain_y
lassign [dict get $load_gates vc0] name_g y_g
set x [expr {$right + 1.25}]
riser $x $y_g $drain_y
reach $name_g $x

# SMALL ROWS' RINGS AND JOINS
set places [lmap {name dx terminals} $small_n {set dx}]
set small_left [expr {$centre + [tcl::mathfunc::min {*}$places] - 0.59 - 2.0}]
set small_right [expr {$centre + [tcl::mathfunc::max {*}$places] + 0.59 + 2.0}]
ring $small_left $small_n_bottom $small_right $small_n_top p
set small_p_bottom [expr {[lindex [dict get $low_channels l2] 1] - 1.0}]
ring $small_left $small_p_bottom $small_right $small_p_top n
lassign [dict get $low_channels avdd] name_s y_s
foreach x [list [expr {$small_left + 0.25}] [expr {$small_right - 0.25}]] {
    reach $name_s $x
    stack 1 3 $x $y_s
}
vwire m1 [expr {$small_left + 0.25}] [expr {$small_n_top - 0.5}] [expr {$nmos_ring_bottom + 0.5}] 0.5
vwire m1 [expr {$small_right - 0.25}] [expr {$small_n_top - 0.5}] [expr {$nmos_ring_bottom + 0.5}] 0.5

# Nets that meet in more than one channel, each on its own Metal4 riser
foreach {net x channels} {
    h2    -7.4 {bottom mid}
    h3    -8.6 {bottom mid low}
    hi_hv -9.8 {bottom low}
    l2     7.4 {bottom mid low}
    lo_hv  8.6 {bottom low}
} {
    set x [expr {$centre + $x}]
    set ys {}
    foreach channel $channels {
        set table [dict get {bottom bottom_channels mid mid_gates low low_channels} $channel]
        lassign [dict get [set $table] $net] name y
        reach $name $x
        lappend ys $y
        via 3 $x $y
    }
    vertical $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# SUPPLY AND CONTROL RISERS
# avss from MB's ring down the left side to the nMOS array's ring, avdd from the small pMOS
# ring up the right side to the loads' ring, and pd_hv_b from the small rows to the vc0 clamp.
set west [expr {min($load_left, $nmos_left, $mb_x1) - 2.0}]
set east [expr {max($load_right, $nmos_right, $mb_x2) + 2.0}]
proc strap {x_ring y x_riser} {
    stack 1 3 $x_ring $y
    hwire m3 $x_ring $x_riser $y 0.4
    via 3 $x_riser $y
}
strap [expr {$mb_x1 + 0.25}] [expr {$mb_y1 + 0.25}] $west
strap [expr {$nmos_left + 0.25}] $y_n $west
vertical $west $y_n [expr {$mb_y1 + 0.25}]
strap [expr {$small_right - 0.25}] $y_sp $east
strap [expr {$load_right - 0.25}] $y_l $east
vertical $east $y_sp $y_l

set x [expr {$east + 1.2}]
foreach table {mid_gates load_gates} {
    lassign [dict get [set $table] pd_hv_b] name y
    reach $name $x
    via 3 $x $y
}
vertical $x [lindex [dict get $mid_gates pd_hv_b] 1] [lindex [dict get $load_gates pd_hv_b] 1]

draw_tracks

# PINS
proc track_pin {net name layer} {
    lassign $::span($name) low high
    pin $net $layer [expr {($low + $high) / 2.0}] $::height($name)
}
track_pin vw gate_vw m3
track_pin vrep gate_vrep m3
track_pin vc_hi load_vc_hi m3
track_pin vc_lo load_vc_lo m3
track_pin vc0 load_vc0 m3
track_pin hi_hv low_hi_hv m3
track_pin lo_hv low_lo_hv m3
track_pin pd_hv mid_pd_hv m3
track_pin pd_hv_b mid_pd_hv_b m3
lassign $bus(MB_0,gate) left - y
pin nbias m3 [expr {$left + 0.3}] $y
pin avdd m1 [expr {$load_left + 0.25}] $y_l
pin avss m1 [expr {$nmos_left + 0.25}] [expr {$y_n + 1.0}]

# pbias reaches no device of the window; it keeps a pin of its own.
set x [expr {$west - 2.0}]
hwire m3 [expr {$x - 0.5}] [expr {$x + 0.5}] $y_l 0.4
pin pbias m3 $x $y_l

finish
quit -noprompt
