source layout/geometry.tcl

# SIZES
# Devices of design/dda.sch as build/xschem/dda.spice gives them: w and l in um, ng fingers.
sizes {
    MA1  sg13_hv_nmos 100 1.5  10
    MA2  sg13_hv_nmos 100 1.5  10
    MB1  sg13_hv_nmos 100 1.5  10
    MB2  sg13_hv_nmos 100 1.5  10
    MTA  sg13_hv_nmos 60  2    15
    MTB  sg13_hv_nmos 60  2    15
    MP1  sg13_hv_pmos 40  2    4
    MP2  sg13_hv_pmos 40  2    4
    MPD1 sg13_hv_pmos 1   0.45 1
    MPD2 sg13_hv_pmos 1   0.45 1
    M5   sg13_hv_pmos 40  1    4
    M6   sg13_hv_nmos 120 2    30
    RZ   rppd         2   70   1
    CC   cap_cmim     26  26   1
    CL   cap_cmim     14  14   1
    R    rppd         1   48.5 1
}

begin dda

# INPUT PAIRS
# Two rows of units, the upper one the lower one turned about the centre, so that every
# device of pairs A and B has its centroid in the middle. The upper row sits 0.6 um to the
# right to keep its drain and source stubs clear of the lower row's in the shared channel.
proc draw_pairs {left bottom} {
    global pairs
    lassign [unit_split MA1] w count
    foreach name {MA2 MB1 MB2} {
        if {[unit_split $name] ne [list $w $count] || [size $name l] != [size MA1 l]} {
            error "pairs A and B need equal devices"
        }
    }
    set l [size MA1 l]
    set half [expr {$w / 2.0}]
    set pitch [expr {$l + 1.6}]
    set shift 0.6
    set x0 [expr {$left + 7.3}]
    set y0 [expr {$bottom + 1.5 + $half + 1.1 + 2.8}]
    set nets {MA1 {n1 vcd tail_a} MA2 {nd vref tail_a} MB1 {n1 vrep tail_b} MB2 {nd fb tail_b}}
    set cycle {MA1 MA2 MB1 MB2 MB2 MB1 MA2 MA1}

    set lower {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend lower [lindex $cycle [expr {$i % 8}]]
    }
    set upper [lreverse $lower]
    set y1 [expr {$y0 + 2 * $half + 3.8}]

    set gates_low {}
    set gates_high {}
    set channel {}
    foreach net {vcd vref vrep fb} k {0 1 2 3.5} {
        dict set gates_low $net [list pairs_low_$net [expr {$y0 - $half - 1.1 - 0.8 * $k}]]
        dict set gates_high $net [list pairs_high_$net [expr {$y1 + $half + 1.1 + 0.8 * $k}]]
    }
    foreach net {n1 tail_a nd tail_b} k {0 1 2 3} {
        dict set channel $net [list pairs_$net [expr {$y0 + $half + 0.9 + 0.8 * $k}]]
    }

    set last [expr {2 * $count + 1}]
    foreach row {lower upper} y [list $y0 $y1] side {-1 1} offset [list 0 $shift] gates [list $gates_low $gates_high] {
        set entries [list [list [expr {$x0 + $offset}] dummy]]
        set column 1
        foreach name [set $row] {
            lappend entries [list [expr {$x0 + $offset + $column * $pitch}] {*}[dict get $nets $name]]
            incr column
        }
        lappend entries [list [expr {$x0 + $offset + $last * $pitch}] dummy]
        unit_row [mos_cell sg13_hv_nmos $w $l 1 $side] pairs_${row}_ $w $l $y $side $entries $gates $channel
    }

    # Gate tracks of the two rows meet on the left.
    foreach net {vcd vref vrep fb} k {0 1 2 3.5} {
        set x [expr {$x0 - 3.0 - 0.8 * $k}]
        join_tracks $x pairs_low_$net [lindex [dict get $gates_low $net] 1] \
            pairs_high_$net [lindex [dict get $gates_high $net] 1]
        set pairs(join,$net) $x
    }

    # Guard ring, with the dummies' plates run out to it
    set right [expr {$x0 + $shift + $last * $pitch + $l / 2.0 + 2.34}]
    set top [expr {[lindex [dict get $gates_high fb] 1] + 1.5}]
    ring $left $bottom $right $top p
    set strip [expr {$l / 2.0 + 0.34}]
    foreach y [list $y0 $y1] side {-1 1} offset [list 0 $shift] {
        set y_a [expr {$y - $side * $half}]
        set y_b [expr {$y + $side * ($half + 0.4)}]
        rect m1 [expr {$left + 0.25}] $y_a [expr {$x0 + $offset}] $y_b
        rect m1 [expr {$x0 + $offset + $last * $pitch}] $y_a [expr {$right - 0.25}] $y_b
    }

    set pairs(box) [list $left $bottom $right $top]
}

# MIRROR
# One row in common centroid (P1 P2 P2 P1) between dummies, with the power-down clamps
# beside it in the same well.
proc draw_mirror {left bottom} {
    global mirror
    lassign [unit_split MP1] w count
    if {[unit_split MP2] ne [list $w $count] || [size MP2 l] != [size MP1 l]} {
        error "the mirror needs equal devices"
    }
    set l [size MP1 l]
    set half [expr {$w / 2.0}]
    set pitch [expr {$l + 1.6}]
    set x0 [expr {$left + 1.5 + $l / 2.0 + 1.2}]
    set y0 [expr {$bottom + $half + 3.1}]
    set nets {MP1 {nd nd avdd} MP2 {n1 nd avdd} MPD1 {n1 pd_hv_b avdd} MPD2 {nd pd_hv_b avdd}}

    set gates [dict create nd [list mirror_gate_nd [expr {$y0 - $half - 1.1}]] \
        pd_hv_b [list mirror_pd_hv_b [expr {$y0 - $half - 1.9}]]]
    set channel {}
    foreach net {nd n1 avdd} k {0 1 2} {
        dict set channel $net [list mirror_$net [expr {$y0 + $half + 0.9 + 0.8 * $k}]]
    }

    set entries [list [list $x0 dummy]]
    set column 1
    for {set i 0} {$i < $count / 2} {incr i} {
        foreach name {MP1 MP2 MP2 MP1} {
            lappend entries [list [expr {$x0 + $column * $pitch}] {*}[dict get $nets $name]]
            incr column
        }
    }
    set last [expr {$x0 + $column * $pitch}]
    lappend entries [list $last dummy]
    unit_row [mos_cell sg13_hv_pmos $w $l 1 -1] mirror_ $w $l $y0 -1 $entries $gates $channel

    # Clamps
    set clamp_w [size MPD1 w]
    set clamp_l [size MPD1 l]
    set first [expr {$last + $l / 2.0 + $clamp_l / 2.0 + 2.2}]
    set clamps {}
    foreach name {MPD1 MPD2} k {0 1} {
        lappend clamps [list [expr {$first + $k * ($clamp_l + 1.6)}] {*}[dict get $nets $name]]
    }
    unit_row [mos_cell sg13_hv_pmos $clamp_w $clamp_l 1 -1] clamp_ $clamp_w $clamp_l $y0 -1 $clamps $gates $channel

    # The gate track joins the drain track on the left
    join_tracks [expr {$x0 - $l / 2.0 - 1.2}] mirror_gate_nd [lindex [dict get $gates nd] 1] \
        mirror_nd [lindex [dict get $channel nd] 1]

    # Well ring, with the dummies' plates run down to it
    set right [expr {$first + $clamp_l + 1.6 + $clamp_l / 2.0 + 2.0}]
    set top [expr {[lindex [dict get $channel avdd] 1] + 1.2}]
    ring $left $bottom $right $top n
    foreach x [list $x0 $last] {
        rect m1 [expr {$x - $l / 2.0 - 0.34}] [expr {$bottom + 0.25}] [expr {$x + $l / 2.0 + 0.34}] [expr {$y0 - $half}]
    }

    # Sources reach the ring through the avdd track
    set x [expr {$right - 0.25}]
    reach mirror_avdd $x
    stack 1 3 $x [lindex [dict get $channel avdd] 1]

    set mirror(box) [list $left $bottom $right $top]
}


# TAIL CURRENT SOURCES
proc draw_tails {x0 bottom} {
    global bus tails
    lassign [fingers MTA 1] w nf
    set l [size MTA l]
    if {[lrange [fingers MTB 1] 0 1] ne [list $w $nf] || [size MTB l] != $l} {
        error "the tails need equal devices"
    }
    set cell [mos_cell sg13_hv_nmos $w $l $nf 1]
    set y0 [expr {$bottom + $w / 2.0 + 1.9}]
    set length [expr {$nf * ($l + 0.38) + 0.3}]
    set xa [expr {$x0 + 2.0 + $length / 2.0}]
    set xb [expr {$xa + $length + 2.5}]
    fingered $cell MTA $xa $y0 $w $l $nf 1
    fingered $cell MTB $xb $y0 $w $l $nf 1

    # Shared gate and source buses
    lassign $bus(MTA,gate) - right gate_y
    lassign $bus(MTB,gate) left
    hwire m3 $right $left $gate_y 0.29
    lassign $bus(MTA,source) - right source_y
    lassign $bus(MTB,source) left
    hwire m3 $right $left $source_y [expr {0.3 * $w}]

    set tails(box) [enclose $x0 $xb $length $y0 $w p MTA]
}

# OUTPUT STAGE
# The nMOS sink in sections side by side, and the pMOS driver in its own well.
proc draw_sink {x0 bottom} {
    global bus sink
    lassign [fingers M6 2] w nf sections
    set l [size M6 l]
    set cell [mos_cell sg13_hv_nmos $w $l $nf 1]
    set y0 [expr {$bottom + $w / 2.0 + 1.9}]
    set length [expr {$nf * ($l + 0.38) + 0.3}]
    for {set i 0} {$i < $sections} {incr i} {
        set x [expr {$x0 + 2.0 + $length / 2.0 + $i * ($length + 2.5)}]
        fingered $cell M6_$i $x $y0 $w $l $nf 1
        if {$i == 0} {
            continue
        }
        foreach part {gate drain source} {
            lassign $bus(M6_[expr {$i - 1}],$part) - right y
            lassign $bus(M6_$i,$part) left
            hwire m3 $right $left $y [expr {$part eq "gate" ? 0.29 : 0.3 * $w}]
        }
    }

    set sink(box) [enclose $x0 $x $length $y0 $w p M6_0]
    foreach part {gate drain} {
        lassign $bus(M6_0,$part) left - y
        lassign $bus(M6_[expr {$sections - 1}],$part) - right
        set sink($part) [list $left $right $y]
    }
}

proc draw_driver {x0 bottom} {
    global bus driver
    lassign [fingers M5 1] w nf
    set l [size M5 l]
    set y0 [expr {$bottom + $w / 2.0 + 1.9}]
    set length [expr {$nf * ($l + 0.38) + 0.3}]
    set x [expr {$x0 + 2.0 + $length / 2.0}]
    fingered [mos_cell sg13_hv_pmos $w $l $nf 1] M5 $x $y0 $w $l $nf 1
    set driver(box) [enclose $x0 $x $length $y0 $w n M5]
}

# FEEDBACK STRING
# Unit k runs from node k - 1 to node k, node 0 being vrep and node 16 vo. Each unit
# has its even node at the top, so that the chain alternates between the two channels.
# The order spreads every section of the string about the middle of the row.
set string_order {5 6 7 8 13 14 3 1 2 4 15 16 9 10 11 12}
set string_nodes {0 vrep 1 tap_g8 2 tap_g4 4 tap_g2 12 vw 16 vo}

# Track of each node in its channel, counted from the row out. Nets that share a track
# never overlap along it.
set string_tracks {
    top    {6 0 8 0 10 0 4 1 12 2 14 3 2 4}
    bottom {5 0 7 0 13 0 3 0 15 0 9 0 11 0 1 1}
}

# Nets that leave the channels, with the gap between units (after position n) that their
# exit uses. Nodes 0 and 16 leave straight up from their own units.
set string_exits {2 6 4 0 12 14 1 7}

proc node_net {node} {
    if {[dict exists $::string_nodes $node]} {
        return [dict get $::string_nodes $node]
    }
    return s$node
}

proc column {position} {
    return [expr {$::string_left + ($position + 2) * $::string_pitch}]
}

proc string_width {} {
    return [expr {6.0 + 19 * ([size R w] + 1.0)}]
}

# The string hangs from top, so that its channels meet the routes above the other blocks.
proc draw_string {x0 top} {
    global string_order string_tracks string_exits string extblock
    set w [size R w]
    set l [size R l]
    set pitch [expr {$w + 1.0}]
    set cell [generated rppd w $w l $l bar 0 guard 0]
    set pad_half [expr {$w / 2.0 - 0.07}]

    foreach {side table} $string_tracks {
        set depth($side) [tcl::mathfunc::max {*}[dict values $table]]
    }
    set bottom_pad [expr {$l / 2.0 + 0.425}]
    set height [expr {0.5 + 1.0 + 0.8 * ($depth(bottom) + 1) + 2 * $bottom_pad + 0.8 * ($depth(top) + 1) + 1.5}]
    set y0 [expr {max(0.0, $top - $height)}]
    set yc [expr {$y0 + 0.5 + 1.0 + 0.8 * ($depth(bottom) + 1) + $bottom_pad}]
    set top_edge [expr {$yc + $bottom_pad}]
    set bottom_edge [expr {$yc - $bottom_pad}]
    set pad_y [expr {$l / 2.0 + 0.24}]

    set ::string_left [expr {$x0 + 3.0}]
    set ::string_pitch $pitch

    # Units and dummies
    for {set position -2} {$position < 18} {incr position} {
        place $cell R_$position [column $position] $yc
    }
    lappend extblock [list [expr {[column -2] - $w / 2.0 - 0.2}] [expr {$yc - $l / 2.0 - 0.61}] \
        [expr {[column 17] + $w / 2.0 + 0.2}] [expr {$yc + $l / 2.0 + 0.61}]]

    # Pads of each node
    set position 0
    foreach unit $string_order {
        set low [expr {$unit - 1}]
        set even [expr {$low % 2 ? $unit : $low}]
        set odd [expr {$low % 2 ? $low : $unit}]
        dict lappend ends $even [list top $position]
        dict lappend ends $odd [list bottom $position]
        incr position
    }

    # Channels
    set track_y(top) [expr {$top_edge + 0.8}]
    set track_y(bottom) [expr {$bottom_edge - 0.8}]
    set outward(top) 1
    set outward(bottom) -1
    set taken {}
    foreach {side table} $string_tracks {
        foreach {node track} $table {
            set y [expr {$track_y($side) + $outward($side) * 0.8 * $track}]
            set name string_${side}_n$node
            set positions {}
            foreach end [dict get $ends $node] {
                lassign $end where position
                if {$where ne $side} {
                    error "string node $node has an end in the other channel"
                }
                stub $name [column $position] [expr {$yc + $outward($side) * $pad_y}] $y
                lappend positions $position
            }
            set interval [list [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions]]
            set lane ${side}_$track
            foreach used [dict get [dict merge [dict create $lane {}] $taken] $lane] {
                if {[lindex $interval 0] <= [lindex $used 1] && [lindex $used 0] <= [lindex $interval 1]} {
                    error "string nets overlap on track $track of the $side channel"
                }
            }
            dict lappend taken $lane $interval
            set segment($node) [list $name $y $interval]
        }
    }

    # Ring, and the dummies tied to it
    set x1 $x0
    set x2 [expr {[column 17] + 3.0}]
    set y1 $y0
    set y2 [expr {$track_y(top) + 0.8 * $depth(top) + 1.0 + 0.5}]
    ring $x1 $y1 $x2 $y2 p
    tie_dummies $x1 $x2 $yc $pad_y [expr {[column -1] + $pad_half}] [expr {[column 16] - $pad_half}]

    # Exits above and below the ring
    set above [expr {$y2 + 1.0}]
    set below [expr {$y1 - 1.0}]
    foreach {node gap} $string_exits {
        lassign $segment($node) name y
        set x [expr {[column $gap] + $pitch / 2.0}]
        set edge [expr {$y > $yc ? $above : $below}]
        vwire m2 $x [expr {$y > $yc ? $y - 0.15 : $y + 0.15}] $edge 0.2
        via 2 $x $y 0
        reach $name $x
        set string(exit,[node_net $node]) [list $x $edge [expr {$y > $yc ? 1 : -1}]]
    }
    set position 0
    foreach unit $string_order {
        if {$unit == 1 || $unit == 16} {
            set x [column $position]
            vwire m2 $x [expr {$yc + $pad_y}] $above 0.2
            set string(exit,[node_net [expr {$unit == 1 ? 0 : 16}]]) [list $x $above 1]
        }
        incr position
    }
    set string(box) [list $x1 $y1 $x2 $y2]
}

# COMPENSATION
# RZ is drawn as two series halves joined at the top. CC is an array of equal MIM units
# under 30 um a side, its plates joined across the columns. CL sits above CC.
proc draw_compensation {x0 y0} {
    global compensation extblock
    set w [size RZ w]
    set half_l [expr {[size RZ l] / 2.0}]
    set resistor [generated rppd w $w l $half_l bar 0 guard 0]
    set pad_y [expr {$half_l / 2.0 + 0.24}]
    set pad_half [expr {$w / 2.0 - 0.07}]

    set bar_y [expr {$y0 + 0.5 + 1.5 + 0.82}]
    set left_x [expr {$x0 + 2.5 + $w / 2.0 + 0.2}]
    set right_x [expr {$left_x + $w + 2.0}]
    set resistor_y [expr {$bar_y + $pad_y}]
    place $resistor RZa $left_x $resistor_y
    place $resistor RZb $right_x $resistor_y
    hwire m2 [expr {$left_x - $pad_half}] [expr {$right_x + $pad_half}] [expr {$resistor_y + $pad_y}] 0.37
    lappend extblock [list [expr {$left_x - $w / 2.0 - 0.2}] [expr {$resistor_y - $half_l / 2.0 - 0.61}] \
        [expr {$right_x + $w / 2.0 + 0.2}] [expr {$resistor_y + $half_l / 2.0 + 0.61}]]

    # CC array
    set count [expr {int(ceil(max([size CC w], [size CC l]) / 30.0))}]
    set unit_w [expr {[size CC w] / double($count)}]
    set unit_l [expr {[size CC l] / double($count)}]
    set cc [generated cap_cmim w $unit_w l $unit_l nx $count ny $count]
    set pitch_x [expr {$unit_w + 1.8}]
    set pitch_y [expr {$unit_l + 1.8}]
    set extent_x [expr {($count * $pitch_x - 0.6) / 2.0}]
    set extent_y [expr {($count * $pitch_y - 0.6) / 2.0}]
    set cc_x [expr {$right_x + $w / 2.0 + 4.0 + $extent_x}]
    set cc_y [expr {$bar_y + 0.82 + 1.8 - 1.1 + $count * $pitch_y / 2.0}]
    place $cc CC $cc_x $cc_y
    for {set i 1} {$i < $count} {incr i} {
        set x [expr {$cc_x - $count * $pitch_x / 2.0 + $i * $pitch_x}]
        rect m5 [expr {$x - 0.3}] [expr {$cc_y - $extent_y}] [expr {$x + 0.3}] [expr {$cc_y + $extent_y}]
    }

    # Top plates: the columns' lower tabs run down to a TopMetal1 bar, which carries nc
    # over to the landing beside RZ. The bar keeps 1.8 um from the plates (TM1.b).
    set first [expr {$cc_x - ($count - 1) * $pitch_x / 2.0}]
    set last [expr {$cc_x + ($count - 1) * $pitch_x / 2.0}]
    set landing [expr {$right_x + $w / 2.0 + 1.5}]
    rect m6 [expr {$landing - 0.82}] [expr {$bar_y - 0.82}] [expr {$last + 0.82}] [expr {$bar_y + 0.82}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + $i * $pitch_x}]
        rect m6 [expr {$x - 0.82}] $bar_y [expr {$x + 0.82}] [expr {$cc_y - $count * $pitch_y / 2.0 + 1.3}]
    }
    stack 2 6 $landing $bar_y
    hwire m2 [expr {$right_x - $pad_half}] $landing [expr {$resistor_y - $pad_y}] 0.37

    # vo spine: CC's bottom plate, then CL's top plate
    set spine [expr {$cc_x + $extent_x + 2.5}]
    rect m5 [expr {$cc_x + $extent_x - 0.2}] [expr {$cc_y - 0.5}] [expr {$spine + 0.31}] [expr {$cc_y + 0.5}]
    via 4 $spine $cc_y

    if {max([size CL w], [size CL l]) > 30} {
        error "CL is drawn as one MIM unit, which the kit limits to 30 um a side"
    }
    set cl [generated cap_cmim w [size CL w] l [size CL l]]
    set cl_x $cc_x
    set cl_y [expr {$cc_y + $extent_y + 1.0 + [size CL l] / 2.0 + 0.6}]
    place $cl CL $cl_x $cl_y
    rect m6 [expr {$cl_x + [size CL w] / 2.0 - 0.5}] [expr {$cl_y - 0.82}] $spine [expr {$cl_y + 0.82}]
    stack 4 6 $spine $cl_y
    vwire m4 $spine $cc_y $cl_y 0.4

    # tap_g2 leaves CL's bottom plate on the left
    set plate [expr {[size CL w] / 2.0 + 0.6}]
    set tap [expr {$cl_x - $plate - 2.0}]
    rect m5 [expr {$tap - 0.31}] [expr {$cl_y - 0.5}] [expr {$cl_x - $plate + 0.2}] [expr {$cl_y + 0.5}]
    via 4 $tap $cl_y

    set x2 [expr {$spine + 2.0}]
    set y2 [expr {$cl_y + $plate + 2.0}]
    ring $x0 $y0 $x2 $y2 p
    set compensation(box) [list $x0 $y0 $x2 $y2]
    set compensation(n1) [list $left_x [expr {$resistor_y - $pad_y}]]
    set compensation(vo) [list $spine $cl_y]
    set compensation(tap_g2) [list $tap $cl_y]
}

# FLOORPLAN
# The tails lie along the bottom with the pairs above them, and the compensation, the
# driver, the mirror and the sink sit above the pairs. The string stands on the left,
# with vo's end at the top beside the compensation.
set string_right [string_width]
draw_tails [expr {$string_right + 6.0}] 0
lassign $tails(box) tails_left - tails_right tails_top

draw_pairs [expr {$tails_left + 1.0}] [expr {$tails_top + 3.0}]
lassign $pairs(box) pairs_left pairs_bottom pairs_right pairs_top

draw_compensation $pairs_left [expr {$pairs_top + 3.8}]
lassign $compensation(box) - comp_bottom comp_right comp_top
draw_driver [expr {$comp_right + 2.5}] $comp_bottom
lassign $driver(box) driver_left driver_bottom driver_right driver_top
draw_mirror [expr {$driver_right + 3.0}] $comp_bottom
lassign $mirror(box) mirror_left mirror_bottom mirror_right mirror_top
draw_sink $driver_left [expr {max($mirror_top, $driver_top) + 3.0}]
lassign $sink(box) sink_left sink_bottom sink_right sink_top
draw_string 0 [expr {max($comp_top, $sink_top)}]
lassign $string(box) - string_bottom string_right string_top


# vo: CC and CL, then down through the sink to the driver. The driver's drain sets its column.
lassign $bus(M5,drain) left right driver_drain
set vo_x [expr {($left + $right) / 2.0}]
lassign $string(exit,vrep) - edge
set roof [expr {max($edge, $comp_top, $sink_top, $mirror_top, $driver_top) + 1.0}]
set over(vrep) [expr {$roof + 0.6}]
set over(tap_g2) [expr {$roof + 1.4}]
set over(vo) [expr {$roof + 2.2}]
riser $vo_x $driver_drain $over(vo)
lassign $sink(drain) - - y
via 3 $vo_x $y

# n1 over to the driver's gate, in the gap beside the mirror
set x [expr {$mirror_left - 1.5}]
lassign $bus(M5,gate) - right y
reach mirror_n1 $x
riser $x $y $height(mirror_n1)
hwire m3 $right $x $y 0.29

# String nets run above every block
foreach net {vrep tap_g2 vo} {
    lassign $string(exit,$net) x
    vwire m2 $x $edge [expr {$over($net) + 0.15}] 0.2
    via 2 $x $over($net)
    set from($net) $x
}

# vrep down the gap between the string and the pairs, to pair B's upper gate track
set x [expr {$string_right + 2.0}]
hwire m3 $from(vrep) $x $over(vrep) 0.4
riser $x $height(pairs_high_vrep) $over(vrep)
reach pairs_high_vrep $x

# tap_g2 to CL's bottom plate
lassign $compensation(tap_g2) x y
hwire m3 $from(tap_g2) $x $over(tap_g2) 0.4
vertical $x $y $over(tap_g2)
via 3 $x $over(tap_g2)

# vo along the top to CC and CL, and to the driver's column
lassign $compensation(vo) spine y
hwire m3 $from(vo) $vo_x $over(vo) 0.4
vertical $spine $y $over(vo)
via 3 $spine $over(vo)

# n1 to RZ
lassign $compensation(n1) x y
stack 2 4 $x $y
riser $x $height(pairs_n1) $y
reach pairs_n1 $x

# Tail currents
foreach {device track} {MTA pairs_tail_a MTB pairs_tail_b} {
    lassign $bus($device,drain) left right y
    set x [free_x [expr {($left + $right) / 2.0}] $y $height($track)]
    if {$x > $right} {
        error "no room for the $device drain riser"
    }
    riser $x $y $height($track)
    reach $track $x
}

# Bias: out to the pin on the left, and up to the sink
lassign $bus(MTA,gate) left - tails_gate
hwire m3 [expr {$tails_left - 1.5}] $left $tails_gate 0.29
pin nbias m3 [expr {$tails_left - 1.2}] $tails_gate
lassign $sink(gate) sink_gate_left sink_gate_right sink_gate
lassign $bus(MTB,gate) - right
set x [free_x [expr {max($mirror_left, $sink_gate_left) + 3.0}] $tails_gate $sink_gate]
if {$x > $right} {
    hwire m3 $right $x $tails_gate 0.29
}
riser $x $tails_gate $sink_gate

# n1 and nd from the pairs up to the mirror
foreach net {n1 nd} {
    set x [free_x [expr {$mirror_left + 6.0}] $height(pairs_$net) $height(mirror_$net)]
    riser $x $height(pairs_$net) $height(mirror_$net)
    reach pairs_$net $x
    reach mirror_$net $x
}

# Inputs of pair A leave downwards. fb, the loop's most sensitive node, keeps its pin on
# its own join between the rows.
lassign $bus(MTA,drain) left right
foreach net {vcd vref} {
    set y $height(pairs_low_$net)
    set x [free_x [expr {($left + $right) / 2.0 + 6.0}] -1.5 $y]
    vertical $x -1.5 $y
    via 3 $x $y
    reach pairs_low_$net $x
    pin $net m4 $x -1.2
}

# Supplies: the rings of each rail are strapped together on Metal1
set y [expr {$string_bottom + 0.25}]
if {$y < $tails_top} {
    hwire m1 [expr {$string_right - 0.25}] [expr {$tails_left + 0.25}] $y 0.5
} elseif {$y > $pairs_bottom && $y < $comp_top} {
    hwire m1 [expr {$string_right - 0.25}] [expr {$pairs_left + 0.25}] $y 0.5
} else {
    error "the string's ring has no neighbour to strap to"
}
vwire m1 [expr {$pairs_left + 0.25}] [expr {$tails_top - 0.25}] [expr {$pairs_bottom + 0.25}] 0.5
vwire m1 [expr {$pairs_left + 0.25}] [expr {$pairs_top - 0.25}] [expr {$comp_bottom + 0.25}] 0.5
hwire m1 [expr {$comp_right - 0.25}] [expr {$sink_left + 0.25}] [expr {$sink_bottom + 0.25}] 0.5
hwire m1 [expr {$driver_right - 0.25}] [expr {$mirror_left + 0.25}] [expr {$mirror_bottom + 0.25}] 0.5

draw_tracks

# PINS
pin vrep m2 $from(vrep) [expr {$edge - 0.3}]
pin vo m2 $from(vo) [expr {$edge - 0.3}]
pin tap_g2 m2 $from(tap_g2) [expr {$edge - 0.3}]
foreach net {tap_g4 vw tap_g8} {
    lassign $string(exit,$net) x y direction
    pin $net m2 $x [expr {$y - 0.3 * $direction}]
}
pin fb m2 $pairs(join,fb) [expr {($height(pairs_low_fb) + $height(pairs_high_fb)) / 2.0}]
pin pd_hv_b m3 [lindex $span(mirror_pd_hv_b) 0] $height(mirror_pd_hv_b)
pin avdd m1 [expr {$mirror_left + 0.25}] [expr {$mirror_bottom + 2.0}]
pin avss m1 [expr {$tails_left + 2.0}] 0.25

# pbias and pd_hv reach no device of the DDA; they keep pins of their own.
foreach net {pbias pd_hv} y {2.0 3.5} {
    set x [expr {$string_right + 3.0}]
    hwire m3 [expr {$x - 0.5}] [expr {$x + 0.5}] $y 0.4
    pin $net m3 $x $y
}

finish
quit -noprompt
