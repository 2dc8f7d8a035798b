source layout/geometry.tcl

# SIZES
# Devices of design/rectifier.sch as build/xschem/rectifier.spice gives them: w and l in um, ng fingers.
sizes {
    MR0   sg13_hv_pmos 4   2   1
    MNR   sg13_hv_nmos 128 1   32
    MPR   sg13_hv_pmos 256 1   32
    MPCN  sg13_hv_nmos 1   0.5 1
    MPCX  sg13_hv_nmos 1   0.5 1
    MNA1  sg13_hv_nmos 4   1   1
    MNA2  sg13_hv_nmos 4   1   1
    MNB1  sg13_hv_nmos 4   1   1
    MNB2  sg13_hv_nmos 4   1   1
    MPA1  sg13_hv_pmos 8   1   1
    MPA2  sg13_hv_pmos 8   1   1
    MPB1  sg13_hv_pmos 8   1   1
    MPB2  sg13_hv_pmos 8   1   1
    MDN   sg13_hv_nmos 20  4   2
    MHI   sg13_hv_nmos 20  4   2
    MDP   sg13_hv_pmos 40  2   4
    MLO   sg13_hv_pmos 40  2   4
    MPDD  sg13_hv_nmos 1   0.5 1
    MPUD  sg13_hv_pmos 1   0.5 1
    MIB1  sg13_hv_pmos 16  2   2
    MIB2  sg13_hv_pmos 16  2   2
    MI1   sg13_hv_nmos 20  2   2
    MI2   sg13_hv_nmos 20  2   2
    MI3A  sg13_hv_pmos 40  2   4
    MI3B  sg13_hv_pmos 40  2   4
    MIS   sg13_hv_nmos 28  2   7
    MIPU1 sg13_hv_pmos 1   0.5 1
    MIPU2 sg13_hv_pmos 1   0.5 1
    MI0H  sg13_hv_pmos 40  2   4
    MI0L  sg13_hv_pmos 40  2   4
    MIBH  sg13_hv_pmos 16  2   2
    MIBL  sg13_hv_pmos 16  2   2
    MDI   sg13_hv_nmos 20  8   2
    MSI   sg13_hv_nmos 20  8   2
    MPDI  sg13_hv_nmos 1   0.5 1
    MSW   sg13_hv_nmos 2   0.5 1
    RV    rppd         2   9.4 1
    RS    rppd         1   40  1
}

begin rectifier

# SPINE
# Every net that leaves a row runs on its own Metal2 line on the left. Each row's track of such
# a net runs out on Metal3 to the line. The four input lines come first, then the top and bottom
# pins taken in turn, the supplies (2 um wide) and the inner nets.
set spine {
    ia_p 1.0 ia_n 1.8 ib_p 2.6 ib_n 3.4
    vref 4.8 nbias 6.0 vc0 7.2 pbias 8.4 vc_hi 9.6 pd_hv 10.8 vc_lo 12.0 pd_hv_b 13.2
    avss 16.4 avdd 20.6
    gp 22.6 xr 23.4 gn 24.2 dn 25.0 dp 25.8 di 26.6 xi1 27.4 xi2 28.2 si1 29.0 si2 29.8
    vtap 30.6 tsw 31.4
}
set left_edge 33.0
set supplies {avss avdd}
set top_pins {vref vc0 vc_hi vc_lo}
set bottom_pins {nbias pbias pd_hv pd_hv_b avdd avss}
set left_pins {ia_p ia_n ib_p ib_n}

# Tracks of each spine net, filled as the rows are drawn
proc leaves {net track} {
    global outgoing
    if {[dict exists $::spine $net]} {
        lappend outgoing($net) $track
    }
}

# Tracks of a channel, one for each net, counted from the row out
proc tracks_of {row side nets first direction} {
    set table {}
    set k 0
    foreach net $nets {
        set name ${row}_${side}_$net
        set y [expr {$first + $direction * 0.8 * $k}]
        dict set table $net [list $name $y]
        set ::height($name) $y
        leaves $net $name
        incr k
    }
    return $table
}

proc add_unique {list_name args} {
    upvar $list_name list
    foreach item $args {
        if {$item ni $list} {
            lappend list $item
        }
    }
}

# RESISTOR ROWS
# Units from left to right with the nets of their top and bottom ends, two tied dummies at
# each end. Nets with two ends on a side, and spine nets, get a track there; a spine net's
# track runs to the left edge, and other nets share tracks where their spans leave room.
proc resistor_row {row unit x0 y0 units} {
    global extblock
    set w [size $unit w]
    set l [size $unit l]
    set count [expr {[llength $units] / 3}]
    set pitch [expr {$w + 1.0}]
    set cell [generated rppd w $w l $l bar 0 guard 0]
    set pad_half [expr {$w / 2.0 - 0.07}]
    set pad_y [expr {$l / 2.0 + 0.24}]
    set half_height [expr {$l / 2.0 + 0.425}]
    set column_x0 [expr {$x0 + 3.0 + 2 * $pitch}]

    # Track packing
    set position 0
    foreach {name top bottom} $units {
        dict lappend ends(top) $top $position
        dict lappend ends(bottom) $bottom $position
        incr position
    }
    foreach side {top bottom} {
        set spans {}
        dict for {net positions} $ends($side) {
            set high [tcl::mathfunc::max {*}$positions]
            if {[dict exists $::spine $net]} {
                lappend spans [list -100 $high $net]
            } elseif {[llength $positions] > 1} {
                lappend spans [list [tcl::mathfunc::min {*}$positions] $high $net]
            }
        }
        set used {}
        set tracks($side) {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high net
            for {set k 0} {1} {incr k} {
                set free 1
                foreach taken [expr {[dict exists $used $k] ? [dict get $used $k] : {}}] {
                    if {$low <= [lindex $taken 1] && [lindex $taken 0] <= $high} {
                        set free 0
                    }
                }
                if {$free} {
                    break
                }
            }
            dict lappend used $k [list $low $high]
            dict set tracks($side) $net $k
        }
        set depth($side) [expr {[dict size $used]}]
    }

    set yc [expr {$y0 + 1.5 + 0.8 * $depth(bottom) + $half_height}]
    set track_y(top) [expr {$yc + $half_height + 0.8}]
    set track_y(bottom) [expr {$yc - $half_height - 0.8}]
    set outward(top) 1
    set outward(bottom) -1

    for {set position -2} {$position < $count + 2} {incr position} {
        place $cell ${row}_$position [expr {$column_x0 + $position * $pitch}] $yc
    }
    set first [expr {$column_x0 - 2 * $pitch - $w / 2.0 - 0.2}]
    set last [expr {$column_x0 + ($count + 1) * $pitch + $w / 2.0 + 0.2}]
    lappend extblock [list $first [expr {$yc - $l / 2.0 - 0.61}] $last [expr {$yc + $l / 2.0 + 0.61}]]

    foreach side {top bottom} {
        dict for {net k} $tracks($side) {
            set name ${row}_${side}_$net
            set y [expr {$track_y($side) + $outward($side) * 0.8 * $k}]
            foreach position [dict get $ends($side) $net] {
                stub $name [expr {$column_x0 + $position * $pitch}] [expr {$yc + $outward($side) * $pad_y}] $y
            }
            leaves $net $name
        }
    }

    # Ring, the dummies tied to it, and its strap to the avss line
    set x2 [expr {$column_x0 + ($count + 1) * $pitch + 3.0}]
    set y2 [expr {$track_y(top) + 0.8 * ($depth(top) - 1) + 1.5}]
    ring $x0 $y0 $x2 $y2 p
    tie_dummies $x0 $x2 $yc $pad_y [expr {$column_x0 - $pitch + $pad_half}] \
        [expr {$column_x0 + $count * $pitch - $pad_half}]
    strap avss $x0 [expr {$y0 + 0.25}]
    return [list $x0 $y0 $x2 $y2]
}

# A ring's corner stacked up to Metal3 and run out to a supply line
proc strap {net x y} {
    stack 1 3 [expr {$x + 0.25}] $y
    set name strap_${net}_$y
    set ::height($name) $y
    reach $name [expr {$x + 0.25}]
    leaves $net $name
}

# A via from a device's Metal3 bus down to a Metal2 line
proc bus_via {x y} {
    via 2 $x $y 0
    vwire m2 $x [expr {$y - 0.15}] [expr {$y + 0.15}] 0.2
}

# MOS ROWS
# Every entry is one of
#   unit NAME l drain gate source      one unit of w
#   dummy l                             a unit tied to the row's supply
#   small NAME drain gate source        a device of its own size, centred on the row
#   well NAME drain gate source         a pMOS unit in its own ring, tied to its source
#   fingered NAME sections drain gate source [ring]
# from left to right. Gate tracks lie on the contact side, drain and source tracks on the
# other, and the row's ring (p for kind n, n for kind p) reaches its supply through that
# supply's track.
proc mos_row {row kind model x0 y0 w side entries {margin 0}} {
    global bus
    set supply [dict get {n avss p avdd} $kind]
    set gate_nets {}
    set channel_nets [list $supply]
    foreach entry $entries {
        switch [lindex $entry 0] {
            unit {
                lassign $entry - - - drain gate source
            }
            dummy {
                continue
            }
            fingered {
                lassign $entry - - - drain gate source
            }
            default {
                lassign $entry - - drain gate source
            }
        }
        add_unique gate_nets $gate
        add_unique channel_nets $drain $source
    }
    set gate_count [llength $gate_nets]
    set channel_count [llength $channel_nets]
    set outer_gate [expr {max(1.1 + 0.8 * ($gate_count - 1) + 1.0, $margin)}]
    set outer_channel [expr {max(1.1 + 0.8 * ($channel_count - 1) + 1.0, $margin)}]
    set near [expr {$side > 0 ? $outer_channel : $outer_gate}]
    set y [expr {$y0 + 0.5 + $near + $w / 2.0}]
    set gates [tracks_of $row gate $gate_nets [expr {$y + $side * ($w / 2.0 + 1.1)}] $side]
    set channels [tracks_of $row channel $channel_nets [expr {$y - $side * ($w / 2.0 + 1.1)}] [expr {-$side}]]

    set cursor [expr {$x0 + 2.0}]
    set n 0
    foreach entry $entries {
        set type [lindex $entry 0]
        switch $type {
            unit - dummy {
                if {$type eq "unit"} {
                    lassign $entry - name l drain gate source
                    set nets [list $drain $gate $source]
                } else {
                    set name dummy
                    set l [lindex $entry 1]
                    set nets dummy
                }
                set x [expr {$cursor + $l / 2.0 + 0.5}]
                unit_row [mos_cell $model $w $l 1 $side] ${row}_${name}_$n $w $l $y $side \
                    [list [list $x {*}$nets]] $gates $channels
                if {$type eq "dummy"} {
                    lassign [dict get $channels $supply] track track_y
                    stub $track [expr {$x + $l / 2.0 + 0.19}] [expr {$y - $side * ($w / 2.0 - 0.1)}] $track_y
                }
                set cursor [expr {$x + $l / 2.0 + 1.1}]
            }
            small {
                lassign $entry - name drain gate source
                set l [size $name l]
                set x [expr {$cursor + $l / 2.0 + 0.5}]
                unit_row [mos_cell $model [size $name w] $l 1 $side] ${row}_$name [size $name w] $l $y $side \
                    [list [list $x $drain $gate $source]] $gates $channels
                set cursor [expr {$x + $l / 2.0 + 1.1}]
            }
            well {
                lassign $entry - name drain gate source
                set l [size $name l]
                set unit_w [size $name w]
                set reach_x [expr {$l / 2.0 + 0.34 + 2.0}]
                set x [expr {$cursor + 1.4 + $reach_x}]
                unit_row [mos_cell $model $unit_w $l 1 $side] ${row}_$name $unit_w $l $y $side \
                    [list [list $x $drain $gate $source]] $gates $channels
                set x1 [expr {$x - $reach_x}]
                set x2 [expr {$x + $reach_x}]
                set y1 [expr {$y - $unit_w / 2.0 - 1.9}]
                set y2 [expr {$y + $unit_w / 2.0 + 2.4}]
                if {$side < 0} {
                    lassign [list [expr {2 * $y - $y2}] [expr {2 * $y - $y1}]] y1 y2
                }
                ring $x1 $y1 $x2 $y2 n
                rect m1 [expr {$x + $l / 2.0 + 0.19}] [expr {$y - 1.0}] [expr {$x2 - 0.25}] [expr {$y + 1.0}]
                set cursor [expr {$x2 + 1.4 + 0.6}]
            }
            fingered {
                lassign $entry - name sections drain gate source ring
                lassign [fingers $name $sections] finger_w nf sections
                set l [size $name l]
                set cell [mos_cell $model $finger_w $l $nf $side]
                set length [expr {$nf * ($l + 0.38) + 0.3}]
                set inset [expr {$ring eq "" ? 1.2 : 3.4}]
                set start [expr {$cursor + $inset}]
                for {set i 0} {$i < $sections} {incr i} {
                    set x [expr {$start + $length / 2.0 + $i * ($length + 2.5)}]
                    fingered $cell ${name}_$i $x $y $finger_w $l $nf $side
                    if {$i == 0} {
                        continue
                    }
                    foreach part {gate drain source} {
                        lassign $bus(${name}_[expr {$i - 1}],$part) - right bus_y
                        lassign $bus(${name}_$i,$part) left
                        hwire m3 $right $left $bus_y [expr {$part eq "gate" ? 0.29 : 0.3 * $finger_w}]
                    }
                }
                set last [expr {$sections - 1}]
                lassign $bus(${name}_0,gate) gate_left - gate_y
                lassign $bus(${name}_0,drain) left - drain_y
                lassign $bus(${name}_$last,source) - right source_y

                # Gate and drain leave at the left end, the source at the right
                set x_left [expr {$left - 0.9}]
                set x_right [expr {$right + 0.9}]
                hwire m3 [expr {$x_left - 0.15}] $gate_left $gate_y 0.29
                hwire m3 [expr {$x_left - 0.15}] $left $drain_y [expr {0.3 * $finger_w}]
                hwire m3 $right [expr {$x_right + 0.15}] $source_y [expr {0.3 * $finger_w}]
                lassign [dict get $gates $gate] track track_y
                bus_via $x_left $gate_y
                stub $track $x_left $gate_y $track_y
                bus_via $x_left $drain_y
                if {$drain eq $gate} {
                    vwire m2 $x_left [expr {$drain_y - 0.15}] $gate_y 0.2
                } else {
                    lassign [dict get $channels $drain] track track_y
                    stub $track $x_left $drain_y $track_y
                }
                lassign [dict get $channels $source] track track_y
                bus_via $x_right $source_y
                stub $track $x_right $source_y $track_y

                # A well of its own on the source, its ring tied through the source bus
                set x2 [expr {$x_right + 1.7}]
                if {$ring ne ""} {
                    set x1 [expr {$start - 2.0}]
                    set y1 [expr {$y - $finger_w / 2.0 - 1.9}]
                    set y2 [expr {$y + $finger_w / 2.0 + 2.4}]
                    if {$side < 0} {
                        lassign [list [expr {2 * $y - $y2}] [expr {2 * $y - $y1}]] y1 y2
                    }
                    ring $x1 $y1 $x2 $y2 n
                    lassign $bus(${name}_0,source) left
                    hwire m3 [expr {$x1 + 0.05}] $left $source_y [expr {0.3 * $finger_w}]
                    stack 1 3 [expr {$x1 + 0.25}] $source_y
                    set x2 [expr {$x2 + 1.4}]
                }
                set cursor [expr {$x2 + 0.6}]
            }
        }
        incr n
    }

    # Ring, reached by the supply track
    set x2 [expr {$cursor + 1.5}]
    set y1 $y0
    set y2 [expr {$y + $w / 2.0 + ($side > 0 ? $outer_gate : $outer_channel) + 0.5}]
    ring $x0 $y1 $x2 $y2 [expr {$kind eq "n" ? "p" : "n"}]
    lassign [dict get $channels $supply] track track_y
    reach $track [expr {$x0 + 0.25}]
    stack 1 3 [expr {$x0 + 0.25}] $track_y
    return [list $x0 $y1 $x2 $y2 $y]
}

# ROWS
# Dummies close every matched group. Mirrored sequences keep the common centroid of each
# group: the I0 core's pMOS with their vc_hi and vc_lo copies, the pbias copies, the vc_hi and
# vc_lo mirrors, the I0 pair, and the stage A and B diodes about the middle of their rows.
proc repeated {pattern count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list {*}$pattern
    }
    return $list
}
proc matched {l sequence nets} {
    set list [list [list dummy $l]]
    foreach name $sequence {
        lappend list [list unit $name $l {*}[dict get $nets $name]]
    }
    lappend list [list dummy $l]
    return $list
}

set gap 2.6
set y 3.5

# Clamps on the left, where their nets leave, then the stage diodes' nMOS and the I0 tail
set box(low) [mos_row low n sg13_hv_nmos $left_edge $y 4 1 [list \
    {small MPDD dn pd_hv avss} {small MPDI di pd_hv avss} {small MSW tsw pd_hv_b avss} \
    {small MPCN gn pd_hv vref} {small MPCX xr pd_hv vref} \
    [list fingered MNR 2 gn gn xr] \
    {*}[matched 1 {MNA1 MNB1 MNB2 MNA2} {MNA1 {avdd gn ia_p} MNB1 {dp gn ib_p} MNB2 {dp gn ib_n} MNA2 {avdd gn ia_n}}] \
    {*}[matched 2 [repeated MIS 7] {MIS {si2 nbias avss}}]]]

set y [expr {[lindex $box(low) 3] + $gap}]

# Stage diodes' pMOS: the stage units each in a well on its own source, then MPR in a well on xr
set box(stage) [mos_row stage n sg13_hv_pmos $left_edge $y 8 1 [list \
    {well MPA1 dn gp ia_p} {well MPB1 avss gp ib_p} {well MPB2 avss gp ib_n} {well MPA2 dn gp ia_n} \
    [list fingered MPR 2 avss gp xr ring]] 6.6]
set y [expr {[lindex $box(stage) 3] + $gap}]

# The input pins leave level with the stage units, where no track lies
set pins_y [expr {[lindex $box(stage) 4] - 3.0}]

# Mirrors onto vc_hi and dp, and the I0 input pair
set mirror_nets {MDN {dn dn avss} MHI {vc_hi dn avss} MDI {di di avss} MSI {dp di avss}
    MI1 {xi1 vref si1} MI2 {xi2 vtap si2}}
set box(mirror) [mos_row mirror n sg13_hv_nmos $left_edge $y 10 1 [list \
    {*}[matched 4 {MDN MHI MHI MDN} $mirror_nets] \
    {*}[matched 8 {MDI MSI MSI MDI} $mirror_nets] \
    {*}[matched 2 {MI1 MI2 MI2 MI1} $mirror_nets]]]
set y [expr {[lindex $box(mirror) 3] + $gap}]

# pMOS clamps, then the pbias copies
set copy_nets {MIB1 {xi1 pbias avdd} MIB2 {xi2 pbias avdd} MIBH {dn pbias avdd} MIBL {di pbias avdd}
    MR0 {gn pbias avdd}}
set box(copy) [mos_row copy p sg13_hv_pmos $left_edge $y 4 1 [list \
    {small MPUD dp pd_hv_b avdd} {small MIPU1 xi1 pd_hv_b avdd} {small MIPU2 xi2 pd_hv_b avdd} \
    {*}[matched 2 [list {*}[repeated {MIB1 MIB2 MIBH MIBL MIBL MIBH MIB2 MIB1} 2] MR0] $copy_nets]]]
set y [expr {[lindex $box(copy) 3] + $gap}]

# I0 core pMOS with the vc_hi copy and the di copy, then the dp mirror onto vc_lo
set core_nets {MI3A {si1 xi1 avdd} MI3B {si2 xi2 avdd} MI0H {dn xi1 avdd} MI0L {di xi1 avdd}
    MDP {dp dp avdd} MLO {vc_lo dp avdd}}
set box(core) [mos_row core p sg13_hv_pmos $left_edge $y 10 1 [list \
    {*}[matched 2 [repeated {MI3A MI3B MI0H MI0L MI0L MI0H MI3B MI3A} 2] $core_nets] \
    {*}[matched 2 [repeated {MDP MLO MLO MDP} 2] $core_nets]]]
set y [expr {[lindex $box(core) 3] + $gap}]

# Rv strings and the I0 string in one row: Rv halves at both ends, RI in the middle
proc string_units {prefix count start stop} {
    set list {}
    for {set k 1} {$k <= $count} {incr k} {
        set from [expr {$k == 1 ? $start : "${prefix}_[expr {$k - 1}]"}]
        set to [expr {$k == $count ? $stop : "${prefix}_$k"}]
        lappend list [expr {$k % 2 ? [list $from $to] : [list $to $from]}]
    }
    return $list
}
set high [string_units vc_hi 8 vc0 vc_hi]
set low [string_units vc_lo 8 vc0 vc_lo]
set core [string_units ri 16 si1 si2]
set units {}
foreach half {0 1} {
    if {$half} {
        foreach ends $core {
            lappend units RI {*}$ends
        }
    }
    foreach kind {H L L H H L L H} {
        if {$kind eq "H"} {
            set high [lassign $high ends]
        } else {
            set low [lassign $low ends]
        }
        lappend units RV {*}$ends
    }
}
set box(rv) [resistor_row rv RV $left_edge $y $units]
set y [expr {[lindex $box(rv) 3] + $gap}]

# The tap string, vref to tsw through vtap and gp
set units {}
foreach ends [string_units t 32 vref tsw] {
    lappend units RS {*}[lmap net $ends {expr {$net eq "t_3" ? "vtap" : $net eq "t_16" ? "gp" : $net}}]
}
set box(tap) [resistor_row tap RS $left_edge $y $units]

# SPINE LINES AND PINS
set top_y [expr {[lindex $box(tap) 3] + 3.0}]
foreach {net x} $spine {
    set ys {}
    foreach track $outgoing($net) {
        reach $track $x
        via 2 $x $height($track) 0
        lappend ys $height($track)
    }
    set width [expr {$net in $supplies ? 2.0 : 0.2}]
    if {$net in $top_pins} {
        lappend ys [expr {$top_y - 1.6}]
        via 2 $x [expr {$top_y - 1.6}] 0
        vwire m3 $x [expr {$top_y - 1.75}] $top_y 0.3
        pin $net m3 $x [expr {$top_y - 0.3}]
    }
    if {$net in $bottom_pins} {
        lappend ys 1.6
        if {$net in $supplies} {
            foreach dx {-0.6 0 0.6} {
                via 2 [expr {$x + $dx}] 1.6 0
            }
        } else {
            via 2 $x 1.6 0
        }
        vwire m3 $x 0 1.75 [expr {$net in $supplies ? 2.0 : 0.3}]
        pin $net m3 $x 0.3
    }
    if {$net in $left_pins} {
        set pin_y [expr {$pins_y + 2.0 * [lsearch $left_pins $net]}]
        lappend ys $pin_y
        via 2 $x $pin_y 0
        hwire m3 0 [expr {$x + 0.15}] $pin_y 0.3
        pin $net m3 0.3 $pin_y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    vwire m2 $x $low $high $width
}
draw_tracks

finish
quit -noprompt
