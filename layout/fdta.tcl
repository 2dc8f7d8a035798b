source layout/geometry.tcl

# SIZES
# Devices of design/fdta.sch as build/xschem/fdta.spice gives them: w and l in um, ng fingers.
sizes {
    MB1   sg13_hv_pmos 16  2   2
    MB2   sg13_hv_pmos 16  2   2
    M1    sg13_hv_nmos 20  2   2
    M2    sg13_hv_nmos 20  2   2
    M3A   sg13_hv_pmos 40  2   4
    M3B   sg13_hv_pmos 40  2   4
    MT    sg13_hv_nmos 88  2   22
    MPU1  sg13_hv_pmos 1   0.5 1
    MPU2  sg13_hv_pmos 1   0.5 1
    RD1   rppd         2   9.4 1
    RD2   rppd         2   9.4 1
    RD3   rppd         2   9.4 1
    RD4   rppd         2   9.4 1
    RD5   rppd         2   9.4 1
    RD6   rppd         2   9.4 1
    RD7   rppd         2   9.4 1
    RD8   rppd         2   9.4 1
    RD9   rppd         2   9.4 1
    RD10  rppd         2   9.4 1
    RD11  rppd         2   9.4 1
    RD12  rppd         2   9.4 1
    RD13  rppd         2   9.4 1
    RD14  rppd         2   9.4 1
    RD15  rppd         2   9.4 1
    RD16  rppd         2   9.4 1
    PA1   sg13_hv_pmos 20  2   2
    PA2   sg13_hv_pmos 20  2   2
    PA3   sg13_hv_pmos 20  2   2
    PA4   sg13_hv_pmos 20  2   2
    DA2   sg13_hv_nmos 5   8   1
    NA2   sg13_hv_nmos 5   8   1
    DA1   sg13_hv_nmos 5   8   1
    NA1   sg13_hv_nmos 5   8   1
    MPDA2 sg13_hv_nmos 1   0.5 1
    MPDA1 sg13_hv_nmos 1   0.5 1
    PB1   sg13_hv_pmos 20  2   2
    PB2   sg13_hv_pmos 20  2   2
    PB3   sg13_hv_pmos 20  2   2
    PB4   sg13_hv_pmos 20  2   2
    DB2   sg13_hv_nmos 5   8   1
    NB2   sg13_hv_nmos 5   8   1
    DB1   sg13_hv_nmos 5   8   1
    NB1   sg13_hv_nmos 5   8   1
    MPDB2 sg13_hv_nmos 1   0.5 1
    MPDB1 sg13_hv_nmos 1   0.5 1
    PC1   sg13_hv_pmos 10  2   1
    PC2   sg13_hv_pmos 10  2   1
    PC3   sg13_hv_pmos 10  2   1
    PC4   sg13_hv_pmos 10  2   1
    DC2   sg13_hv_nmos 2.5 8   1
    NC2   sg13_hv_nmos 2.5 8   1
    DC1   sg13_hv_nmos 2.5 8   1
    NC1   sg13_hv_nmos 2.5 8   1
    MPDC2 sg13_hv_nmos 1   0.5 1
    MPDC1 sg13_hv_nmos 1   0.5 1
}

begin fdta

# UNITS
# Each device is drawn as equal units of one finger: name, units, then drain, gate and source.
set unit [dict create]
foreach {name count drain gate source} {
    MB1 2 x1 pbias avdd       MB2 2 x2 pbias avdd
    M3A 4 s1 x1 avdd          M3B 4 s2 x2 avdd
    MPU1 1 x1 pd_hv_b avdd    MPU2 1 x2 pd_hv_b avdd
    M1 2 x1 v1d s1            M2 2 x2 v2d s2
    MT 22 tail nbias avss
    PA1 2 ia_p x1 avdd        PA2 2 da2 x2 avdd       PA3 2 ia_n x2 avdd      PA4 2 da1 x1 avdd
    PB1 2 ib_p x1 avdd        PB2 2 db2 x2 avdd       PB3 2 ib_n x2 avdd      PB4 2 db1 x1 avdd
    PC1 2 ic_p x1 avdd        PC2 2 dc2 x2 avdd       PC3 2 ic_n x2 avdd      PC4 2 dc1 x1 avdd
    NA2 2 ia_p da2 avss       DA2 2 da2 da2 avss      DA1 2 da1 da1 avss      NA1 2 ia_n da1 avss
    NB2 2 ib_p db2 avss       DB2 2 db2 db2 avss      DB1 2 db1 db1 avss      NB1 2 ib_n db1 avss
    NC2 2 ic_p dc2 avss       DC2 2 dc2 dc2 avss      DC1 2 dc1 dc1 avss      NC1 2 ic_n dc1 avss
    MPDA1 1 da1 pd_hv avss    MPDA2 1 da2 pd_hv avss
    MPDB1 1 db1 pd_hv avss    MPDB2 1 db2 pd_hv avss
    MPDC1 1 dc1 pd_hv avss    MPDC2 1 dc2 pd_hv avss
} {
    dict set unit $name [list [expr {[size $name w] / double($count)}] [size $name l] \
        [size $name model] $drain $gate $source]
    set wanted($name) $count
}
dict set unit dummy_p [list 10 2 sg13_hv_pmos dummy - -]
dict set unit dummy_n [list 4 2 sg13_hv_nmos dummy - -]
dict set unit dummy_l [list 2.5 8 sg13_hv_nmos dummy - -]

# ROWS
# Unit order of each row, left to right. The pMOS row holds the followers' loads on the
# left and the output copies on the right, each group in common centroid. The output nMOS
# sit in two rows, the second the first with each stage reversed, so every diode and its
# mirror have their centroid in the middle of the stage. The switches close the upper row.
set rows {
    pmos   {dummy_p M3A M3B M3B M3A MB1 MB2 MB2 MB1 M3B M3A M3A M3B dummy_p MPU1 MPU2
            dummy_p PA1 PA2 PA3 PA4 PA4 PA3 PA2 PA1 PB1 PB2 PB3 PB4 PB4 PB3 PB2 PB1
            PC1 PC2 PC3 PC4 PC4 PC3 PC2 PC1 dummy_p}
    upper  {dummy_l NA2 DA2 DA1 NA1 NB2 DB2 DB1 NB1 NC2 DC2 DC1 NC1 dummy_l
            MPDA1 MPDA2 MPDB1 MPDB2 MPDC1 MPDC2}
    lower  {dummy_l NA1 DA1 DA2 NA2 NB1 DB1 DB2 NB2 NC1 DC1 DC2 NC2 dummy_l}
    tail   {dummy_n MT MT MT MT MT MT MT MT MT MT MT M1 M2 M2 M1
            MT MT MT MT MT MT MT MT MT MT MT dummy_n}
}
foreach {row names} $rows {
    foreach name $names {
        if {![string match dummy* $name]} {
            incr placed($name)
        }
    }
}
foreach name [array names wanted] {
    if {![info exists placed($name)] || $placed($name) != $wanted($name)} {
        error "$name needs $wanted($name) units"
    }
}

# Unit centres from 0, a gap of 1.6 um between gates
proc offsets {names} {
    set x 0.0
    set previous {}
    set list {}
    foreach name $names {
        set l [lindex [dict get $::unit $name] 1]
        if {$previous ne ""} {
            set x [expr {$x + ($previous + $l) / 2.0 + 1.6}]
        }
        lappend list $x
        set previous $l
    }
    return $list
}

proc row_width {names} {
    set first [lindex [dict get $::unit [lindex $names 0]] 1]
    set last [lindex [dict get $::unit [lindex $names end]] 1]
    return [expr {[lindex [offsets $names] end] + ($first + $last) / 2.0 + 0.76}]
}

# A row whose drain and source ends line up on edge, the gates on the side away from it.
# Dummies tie through their source strip to the supply's track.
proc draw_row {row left edge side gates channels supply} {
    set names [dict get $::rows $row]
    set first [lindex [dict get $::unit [lindex $names 0]] 1]
    set n 0
    foreach name $names dx [offsets $names] {
        lassign [dict get $::unit $name] w l model drain gate source
        set x [expr {$left + $first / 2.0 + 0.38 + $dx}]
        set y [expr {$edge + $side * $w / 2.0}]
        set cell [mos_cell $model $w $l 1 $side]
        if {$drain eq "dummy"} {
            unit_row $cell ${row}_${n}_ $w $l $y $side [list [list $x dummy]] $gates $channels
            lassign [dict get $channels $supply] track track_y
            stub $track [expr {$x + $l / 2.0 + 0.19}] [expr {$y - $side * ($w / 2.0 - 0.1)}] $track_y
        } else {
            unit_row $cell ${row}_${n}_ $w $l $y $side [list [list $x $drain $gate $source]] $gates $channels
        }
        incr n
    }
}

# Tracks of a channel from y upwards, 0.8 um apart: a dict of net to track name and height
proc channel {name y nets} {
    set table {}
    foreach net $nets {
        if {$net ne "-"} {
            dict set table $net [list ${name}_$net $y]
        }
        set y [expr {$y + 0.8}]
    }
    return $table
}

proc channel_top {table} {
    return [tcl::mathfunc::max {*}[lmap {net entry} $table {lindex $entry 1}]]
}

# SPINES
# Nets that join channels run on Metal2 columns outside the rings, left and right. Each
# channel's track of the net reaches its column.
set column [dict create]
proc joins {net track y} {
    global joined
    lappend joined($net) [list $track $y]
}

proc draw_column {net x} {
    global joined
    set ys {}
    foreach entry $joined($net) {
        lassign $entry track y
        if {$track ne ""} {
            reach $track $x
            via 2 $x $y 0
        }
        lappend ys $y
    }
    vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}] 0.2
}

# RESISTOR ROW
# RD1 to RD8 run from s1 to the tail and RD16 to RD9 from s2 to the tail. Each half's units
# have their centroid in the middle of the row, and the right half of the row is the left
# half mirrored with s1 and s2 exchanged, so RD8 and RD9 meet the tail in the middle.
# Positions of RD1 to RD16 from the left:
set resistor_positions {1 2 4 9 10 12 15 7 8 0 3 5 6 11 13 14}

# Nodes of each half from its follower's source (0) to the tail (8). Even nodes are on top.
proc resistor_node {k node} {
    if {$node == 8} {
        return tail
    }
    if {$k <= 8} {
        return [expr {$node == 0 ? "s1" : "r1_$node"}]
    }
    return [expr {$node == 0 ? "s2" : "r2_[expr {8 - $node}]"}]
}

proc resistor_ends {} {
    set ends {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} position $::resistor_positions {
        set low [expr {$k <= 8 ? $k - 1 : 16 - $k}]
        set nodes [list [resistor_node $k $low] [resistor_node $k [expr {$low + 1}]]]
        if {$low % 2} {
            set nodes [lreverse $nodes]
        }
        lappend ends RD$k $position {*}$nodes
    }
    return $ends
}

# Tracks for the nets with two ends on one side, first fit from the row out
proc resistor_tracks {side} {
    set spans {}
    foreach {name position top bottom} [resistor_ends] {
        dict lappend spans [expr {$side eq "top" ? $top : $bottom}] $position
    }
    set used {}
    set table {}
    foreach net [lsort [dict keys $spans]] {
        set positions [dict get $spans $net]
        if {[llength $positions] < 2 || $net eq "tail"} {
            continue
        }
        lassign [lsort -integer $positions] low high
        for {set track 0} {1} {incr track} {
            set clear 1
            foreach {other a b} $used {
                if {$other == $track && $low <= $b + 1 && $a - 1 <= $high} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
        }
        lappend used $track $low $high
        dict set table $net $track
    }
    return $table
}

proc resistor_x {position} {
    return [expr {$::resistor_centre + ($position - 7.5) * 3.0}]
}

# FLOORPLAN, BOTTOM TO TOP
# One p ring holds the resistor row, the tail row with the followers, and the two rows of
# output nMOS, and the well ring above it the pMOS row. The two sides of the pair move in
# opposite directions, so their lines are kept apart: nets that move together share
# neighbouring tracks and columns, and a static net or an empty track ("-") lies between
# the groups.
set left_spine {avdd 1.0 pbias 4.5 v1d 5.75 pd_hv_b 7.0 v2d 8.25 pd_hv 9.5 nbias 12.0
    x1 13.5 s2 14.5 tail 16.0 s1 17.5 x2 18.5}
set ring_left 20.5
set widths {}
foreach {row names} $rows {
    lappend widths [row_width $names]
}
set inner [expr {[tcl::mathfunc::max {*}$widths] + 6.0}]
set ring_right [expr {$ring_left + $inner}]
set centre [expr {($ring_left + $ring_right) / 2.0}]
proc row_left {row} {
    return [expr {$::centre - [row_width [dict get $::rows $row]] / 2.0}]
}

# Resistor row, with its bottom tracks and the avss track for the dummies below it
set p_bottom 1.5
set bottom_tracks [resistor_tracks bottom]
set top_tracks [resistor_tracks top]
set bottom_depth [tcl::mathfunc::max {*}[dict values $bottom_tracks]]
set top_depth [tcl::mathfunc::max {*}[dict values $top_tracks]]
set resistor_avss [expr {$p_bottom + 1.5}]
set half_height [expr {9.4 / 2.0 + 0.425}]
set resistor_y [expr {$resistor_avss + 0.8 * ($bottom_depth + 2) + $half_height}]
set resistor_centre $centre
set pad_y [expr {9.4 / 2.0 + 0.24}]

# Channel over the resistors: their joins first, then s1, s2 and the tail
set resistor_top [expr {$resistor_y + $half_height + 0.8}]
set over_resistors [channel resistor_top [expr {$resistor_top + 0.8 * ($top_depth + 1)}] {s2 tail s1}]

# A tap strip between the resistors' channel and the tail row's
set strip_y [expr {[channel_top $over_resistors] + 1.4}]

# Tail row, gates up: sources, drains and avss below it, v1d, v2d and nbias above
set tail_channel [channel tail_sd [expr {$strip_y + 1.4}] {s2 x1 - tail avss - x2 s1}]
set tail_edge [expr {[channel_top $tail_channel] + 0.9}]
set tail_gates [channel gates [expr {$tail_edge + 10.0 + 1.1}] \
    {v1d nbias v2d - da1 db1 dc1 - da2 db2 dc2}]

# Lower output row, gates down into the same channel, and the upper row over their shared
# drain channel. The upper row stands 0.6 um to the right, so that the two rows' stubs into
# the shared channel never meet.
set lower_edge [expr {[channel_top $tail_gates] + 1.1 + 2.5}]
set output_nets {ia_p ib_p ic_p - ia_n ib_n ic_n - da1 db1 dc1 - da2 db2 dc2}
set output_channel [channel output_sd [expr {$lower_edge + 0.9}] [list avss {*}$output_nets]]
set upper_edge [expr {[channel_top $output_channel] + 0.9}]
set upper_gates [channel upper_gates [expr {$upper_edge + 2.5 + 1.1}] {pd_hv da1 db1 dc1 - da2 db2 dc2}]
set p_top [expr {[channel_top $upper_gates] + 1.5}]

# Well ring: the pMOS row with its drains below and its gates above. The loads' tracks run
# to the left spine and the copies' to the right one, so they share heights. The outputs'
# pins leave beside the row, which stands clear of the gate channel to leave them room.
set n_bottom [expr {$p_top + 2.6}]
set pmos_channel [dict merge [channel pmos_sd [expr {$n_bottom + 1.5}] {x1 s2 - s1 x2}] \
    [channel pmos_sd [expr {$n_bottom + 1.5}] [list {*}[lreverse $output_nets] avdd]]]
set pmos_edge [expr {[channel_top $pmos_channel] + 0.9}]
set pmos_gates [channel pmos_gates [expr {$pmos_edge + 14.2}] {x1 pbias pd_hv_b x2}]
set n_top [expr {[channel_top $pmos_gates] + 1.5}]
set top_edge [expr {$n_top + 1.5}]

# DEVICE ROWS
draw_row tail [row_left tail] $tail_edge 1 $tail_gates $tail_channel avss
draw_row lower [row_left upper] $lower_edge -1 $tail_gates $output_channel avss
draw_row upper [expr {[row_left upper] + 0.6}] $upper_edge 1 $upper_gates $output_channel avss
draw_row pmos [row_left pmos] $pmos_edge 1 $pmos_gates $pmos_channel avdd

# RESISTORS
set cell [generated rppd w 2 l 9.4 bar 0 guard 0]
for {set position -2} {$position < 18} {incr position} {
    place $cell R_$position [resistor_x $position] $resistor_y
}
lappend extblock [list [expr {[resistor_x -2] - 1.2}] [expr {$resistor_y - 9.4 / 2.0 - 0.61}] \
    [expr {[resistor_x 17] + 1.2}] [expr {$resistor_y + 9.4 / 2.0 + 0.61}]]
set resistor_bottom [expr {$resistor_y - $half_height - 0.8}]
foreach {name position upper_net lower_net} [resistor_ends] {
    set x [resistor_x $position]
    foreach side {1 -1} net [list $upper_net $lower_net] {
        set pad [expr {$resistor_y + $side * $pad_y}]
        if {[dict exists $over_resistors $net]} {
            lassign [dict get $over_resistors $net] track y
        } elseif {$side > 0} {
            set track resistor_top_$net
            set y [expr {$resistor_top + 0.8 * [dict get $top_tracks $net]}]
        } else {
            set track resistor_bottom_$net
            set y [expr {$resistor_bottom - 0.8 * [dict get $bottom_tracks $net]}]
        }
        stub $track $x $pad $y
    }
}

# Dummies: both pads down to the avss track
foreach position {-2 -1 16 17} {
    set x [resistor_x $position]
    vwire m2 $x [expr {$resistor_avss - 0.2}] [expr {$resistor_y + $pad_y + 0.2}] 0.4
    via 2 $x $resistor_avss 0
    reach resistor_avss $x
}
set height(resistor_avss) $resistor_avss

# RINGS
ring $ring_left $p_bottom $ring_right $p_top p
ring $ring_left $n_bottom $ring_right $n_top n

# Tap strips across the rings keep every device within reach of a tie. They pass under the
# channels' tracks, where there is no Metal1.
proc tap_strip {kind y} {
    set diffusion [dict get {p hvpsd n hvnsd} $kind]
    set contact [dict get {p hvpsc n hvnsc} $kind]
    rect $diffusion $::ring_left [expr {$y - 0.25}] $::ring_right [expr {$y + 0.25}]
    rect m1 $::ring_left [expr {$y - 0.25}] $::ring_right [expr {$y + 0.25}]
    rect $contact [expr {$::ring_left + 0.5}] [expr {$y - 0.08}] [expr {$::ring_right - 0.5}] [expr {$y + 0.08}]
}
proc between {table first second} {
    return [expr {([lindex [dict get $table $first] 1] + [lindex [dict get $table $second] 1]) / 2.0}]
}
tap_strip p $strip_y
tap_strip p [between $tail_gates v2d da1]
tap_strip n [between $pmos_gates pbias pd_hv_b]

# Supply tracks stacked down to the ring on both sides
foreach track [list resistor_avss [lindex [dict get $tail_channel avss] 0] \
        [lindex [dict get $output_channel avss] 0] [lindex [dict get $pmos_channel avdd] 0]] {
    foreach x [list [expr {$ring_left + 0.25}] [expr {$ring_right - 0.25}]] {
        reach $track $x
        stack 1 3 $x $height($track)
    }
}

# LEFT SPINE
foreach {table nets} {
    over_resistors {tail s1 s2}
    tail_channel {tail s1 s2 x1 x2}
    tail_gates {v1d v2d nbias}
    upper_gates {pd_hv}
    pmos_channel {x1 x2 s1 s2}
    pmos_gates {pbias pd_hv_b x1 x2}
} {
    foreach net $nets {
        lassign [dict get [set $table] $net] track y
        joins $net $track $y
    }
}

# Ports at the bottom edge and the top edge
set bottom_via 1.0
foreach net {pbias pd_hv_b pd_hv nbias} {
    joins $net "" $bottom_via
}
set top_via [expr {$n_top + 0.5}]
foreach net {v1d v2d} {
    joins $net "" $top_via
}
foreach {net x} $left_spine {
    if {$net ne "avdd"} {
        draw_column $net $x
    }
}

# RIGHT SPINE
# The diode nets join the gates of both output rows to their drains, and the outputs run on to
# their pins on the right edge, beside the pMOS row.
set x [expr {$ring_right + 2.0}]
foreach net {da1 db1 dc1 - da2 db2 dc2 - ia_p ib_p ic_p - ia_n ib_n ic_n} {
    if {$net eq "-"} {
        set x [expr {$x + 1.0}]
        continue
    }
    foreach table {output_channel pmos_channel tail_gates upper_gates} {
        if {[dict exists [set $table] $net]} {
            lassign [dict get [set $table] $net] track y
            joins $net $track $y
        }
    }
    dict set column $net $x
    set x [expr {$x + 1.0}]
}
set right_edge [expr {$x + 1.0}]
set pin_heights {}
for {set k 5} {$k >= 0} {incr k -1} {
    lappend pin_heights [expr {$pmos_edge + 0.6 + 2.4 * $k}]
}
foreach net {ia_p ia_n ib_p ib_n ic_p ic_n} y $pin_heights {
    joins $net "" $y
    set pin_y($net) $y
}
dict for {net x} $column {
    draw_column $net $x
}

draw_tracks

# SUPPLIES
# avdd rises from its pin on a 2 um Metal2 column at the left edge and crosses to the well
# ring on Metal3 beside the pMOS row. avss leaves the p ring straight down on Metal3.
set avdd_x [dict get $left_spine avdd]
set strap_y [expr {$pmos_edge + 5.0}]
vwire m2 $avdd_x 0 [expr {$strap_y + 1.0}] 2.0
hwire m3 [expr {$avdd_x - 1.0}] [expr {$ring_left + 0.5}] $strap_y 2.0
vwire m3 $avdd_x 0 2.0 2.0
foreach dx {-0.7 0 0.7} {
    foreach dy {-0.7 0 0.7} {
        via 2 [expr {$avdd_x + $dx}] [expr {$strap_y + $dy}] 0
        via 2 [expr {$avdd_x + $dx}] [expr {1.0 + $dy}] 0
    }
    stack 1 3 [expr {$ring_left + 0.25}] [expr {$strap_y + $dx}]
}
pin avdd m3 $avdd_x 0.3

set avss_x [expr {$ring_left + 12.0}]
vwire m3 $avss_x 0 [expr {$p_bottom + 0.5}] 2.0
foreach dx {-0.7 0 0.7} {
    stack 1 3 [expr {$avss_x + $dx}] [expr {$p_bottom + 0.25}]
}
pin avss m3 $avss_x 0.3

# PINS
foreach net {pbias pd_hv_b pd_hv nbias} {
    set x [dict get $left_spine $net]
    via 2 $x $bottom_via 0.4
    vwire m3 $x 0 [expr {$bottom_via + 0.2}] 0.4
    pin $net m3 $x 0.3
}
foreach net {v1d v2d} {
    set x [dict get $left_spine $net]
    via 2 $x $top_via 0.4
    vwire m3 $x [expr {$top_via - 0.2}] $top_edge 0.4
    pin $net m3 $x [expr {$top_edge - 0.3}]
}
foreach net {ia_p ia_n ib_p ib_n ic_p ic_n} {
    set x [dict get $column $net]
    via 2 $x $pin_y($net) 0.4
    hwire m3 [expr {$x - 0.2}] $right_edge $pin_y($net) 0.4
    pin $net m3 [expr {$right_edge - 0.3}] $pin_y($net)
}

finish
quit -noprompt
