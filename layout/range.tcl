source layout/geometry.tcl

# SIZES
# Devices of design/range.sch as build/xschem/range.spice gives them: w and l in um, ng fingers.
# RI, RS and RG stand for their strings of equal units.
sizes {
    MR0   sg13_hv_pmos 4   2    1
    MNR   sg13_hv_nmos 128 1    32
    MPR   sg13_hv_pmos 256 1    32
    MPCN  sg13_hv_nmos 1   0.5  1
    MPCX  sg13_hv_nmos 1   0.5  1
    MNC1  sg13_hv_nmos 4   1    1
    MPC1  sg13_hv_pmos 8   1    1
    MNC2  sg13_hv_nmos 4   1    1
    MPC2  sg13_hv_pmos 8   1    1
    MDC   sg13_hv_nmos 40  8    4
    MCC   sg13_hv_nmos 40  8    4
    MPDD  sg13_hv_nmos 1   0.5  1
    MR3   sg13_hv_pmos 20  2    2
    MRB   sg13_hv_pmos 8   2    1
    MRH   sg13_hv_pmos 1   2    1
    MSW   sg13_hv_pmos 1   0.5  1
    MPUC  sg13_hv_pmos 1   0.5  1
    MI1P  sg13_hv_pmos 1   2    1
    MI1N  sg13_hv_nmos 1   2    1
    MI2P  sg13_hv_pmos 2   0.45 1
    MI2N  sg13_hv_nmos 1   0.45 1
    MI3P  sg13_hv_pmos 2   0.45 1
    MI3N  sg13_hv_nmos 1   0.45 1
    MIB1  sg13_hv_pmos 16  2    2
    MIB2  sg13_hv_pmos 16  2    2
    MI1   sg13_hv_nmos 20  2    2
    MI2   sg13_hv_nmos 20  2    2
    MI3A  sg13_hv_pmos 40  2    4
    MI3B  sg13_hv_pmos 40  2    4
    MIS   sg13_hv_nmos 48  2    12
    MIPU1 sg13_hv_pmos 1   0.5  1
    MIPU2 sg13_hv_pmos 1   0.5  1
    MSWS  sg13_hv_nmos 2   0.5  1
    MPM   sg13_hv_pmos 4   2    1
    MNM   sg13_hv_nmos 2   2    1
    MPUM  sg13_hv_pmos 1   0.5  1
    RI    rppd         2   9.4  16
    RS    rppd         1   80   64
    RG    rppd         0.5 80   48
}

# Drain, gate and source of every transistor
set terminals {
    MR0 {gn pmode avdd} MPM {pmode pmode avdd} MPUM {pmode pd_hv_b avdd}
    MIB1 {xi1 pmode avdd} MIB2 {xi2 pmode avdd} MRB {cmp pmode avdd}
    MI3A {si1 xi1 avdd} MI3B {si2 xi2 avdd} MR3 {cmp xi1 avdd}
    MRH {hs xi1 avdd} MSW {cmp alarm hs} MPUC {cmp pd_hv_b avdd}
    MIPU1 {xi1 pd_hv_b avdd} MIPU2 {xi2 pd_hv_b avdd}
    MI1P {alarm cmp avdd} MI2P {alarm_b alarm avdd} MI3P {range_hv alarm_b avdd}
    MPC1 {dc gp ic_p} MPC2 {dc gp ic_n} MPR {avss gp xr}
    MNC1 {avdd gn ic_p} MNC2 {avdd gn ic_n}
    MPCN {gn pd_hv vref} MPCX {xr pd_hv vref} MPDD {dc pd_hv avss}
    MSWS {tsw pd_hv_b avss} MNM {pmode nbias avss}
    MI1N {alarm cmp avss} MI2N {alarm_b alarm avss} MI3N {range_hv alarm_b avss}
    MI1 {xi1 vref si1} MI2 {xi2 vtap si2} MIS {si2 nbias avss}
    MDC {dc dc avss} MCC {cmp dc avss} MNR {gn gn xr}
}

begin range

# TRACKS
# Tracks of a channel from the row outwards, named row.net, so that the bus can find every
# track of a net. A dash leaves a track empty.
proc channel {row nets first step} {
    set table {}
    set k 0
    foreach net $nets {
        set y [expr {$first + $step * $k}]
        if {$net eq "-"} {
            incr k
            continue
        }
        dict set table $net [list $row.$net $y]
        set ::height($row.$net) $y
        incr k
    }
    return $table
}

# UNITS
# Each entry of a sequence is one unit of the device named, a finger wide, its channel-side
# edge on edge. Units stand 1.8 um apart between their channels. Metal2 runs from each strip's
# middle to the stub's end, since the generator's contacts on a narrow strip stop short of it.
proc unit_sequence {x sequence edge side gates channels} {
    global terminals
    set previous {}
    foreach name $sequence {
        set w [expr {[size $name w] / double([size $name ng])}]
        set l [size $name l]
        if {$previous ne ""} {
            set x [expr {$x + [size $previous l] / 2.0 + 1.8 + $l / 2.0}]
        }
        if {![info exists ::count($name)]} {
            set ::count($name) 0
        }
        set y [expr {$edge + $side * $w / 2.0}]
        set strip [expr {$l / 2.0 + 0.19}]
        set cell [mos_cell [size $name model] $w $l 1 $side]
        unit_row $cell ${name}_$::count($name)_ $w $l $y $side \
            [list [list $x {*}[dict get $terminals $name]]] $gates $channels
        foreach end {-1 1} {
            vwire m2 [expr {$x + $end * $strip}] $y [expr {$y - $side * ($w / 2.0 - 0.1)}] 0.2
        }
        incr ::count($name)
        set previous $name
    }
    return $x
}

# A fingered device whose buses run out on Metal2 jogs right of it to the tracks of its row.
proc fingered_device {name x edge side gates channels} {
    global terminals bus
    set nf [size $name ng]
    set w [expr {[size $name w] / double($nf)}]
    set l [size $name l]
    set y [expr {$edge + $side * $w / 2.0}]
    fingered [mos_cell [size $name model] $w $l $nf $side] $name $x $y $w $l $nf $side
    lassign [dict get $terminals $name] drain gate source
    set right [lindex $bus($name,drain) 1]
    foreach part {drain source gate} net [list $drain $source $gate] offset {0.7 1.3 1.9} {
        set table [expr {$part eq "gate" ? $gates : $channels}]
        lassign [dict get $table $net] track track_y
        set bus_y [lindex $bus($name,$part) 2]
        set jog_x [expr {$right + $offset}]
        hwire m3 [lindex $bus($name,$part) 1] [expr {$jog_x + 0.15}] $bus_y 0.3
        via 2 $jog_x $bus_y 0
        stub $track $jog_x [expr {$bus_y + ($track_y > $bus_y ? -0.15 : 0.15)}] $track_y
    }
    return [expr {$right + 1.9}]
}

# A well ring tied to the net of one of the row's channel tracks
proc tied_ring {x1 y1 x2 y2 kind track} {
    ring $x1 $y1 $x2 $y2 $kind
    set x [expr {$x1 + 0.25}]
    reach $track $x
    stack 1 3 $x $::height($track)
}

# RESISTOR STRINGS
# A string of count equal units in a row between two dummies at each end, joined top and
# bottom in turn. Node k lies between units k and k + 1, and the even nodes are on top. taps
# maps a node to its track.
proc resistor_string {name left y1 y2 yc taps} {
    global extblock
    set count [size $name ng]
    set w [size $name w]
    set l [size $name l]
    set pitch [expr {$w + 1.0}]
    set cell [generated rppd w $w l $l bar 0 guard 0]
    set pad_y [expr {$l / 2.0 + 0.24}]
    set pad_half [expr {$w / 2.0 - 0.07}]
    set first [expr {$left + 3.0}]
    for {set column 0} {$column < $count + 4} {incr column} {
        place $cell ${name}_$column [expr {$first + $column * $pitch}] $yc
    }
    set last [expr {$first + ($count + 3) * $pitch}]
    lappend extblock [list [expr {$first - $w / 2.0 - 0.2}] [expr {$yc - $l / 2.0 - 0.61}] \
        [expr {$last + $w / 2.0 + 0.2}] [expr {$yc + $l / 2.0 + 0.61}]]

    # Unit k stands in column k + 1
    for {set node 1} {$node < $count} {incr node} {
        set side [expr {$node % 2 ? -1 : 1}]
        hwire m2 [expr {$first + ($node + 1) * $pitch}] [expr {$first + ($node + 2) * $pitch}] \
            [expr {$yc + $side * $pad_y}] 0.3
    }
    dict for {node track} $taps {
        set x [expr {$first + ($node == 0 ? 2 : $node + 1) * $pitch}]
        stub $track $x [expr {$yc + $pad_y}] $::height($track)
    }

    # Ring, and the dummies tied to it
    set x2 [expr {$last + $w / 2.0 + 3.0}]
    ring $left $y1 $x2 $y2 p
    tie_dummies $left $x2 $yc $pad_y [expr {$first + $pitch + $pad_half}] \
        [expr {$first + ($count + 2) * $pitch - $pad_half}]
    return $x2
}

# FLOORPLAN, BOTTOM TO TOP
# The nMOS row with its drain and source tracks below it and its gate tracks above, the gate
# tracks of the pMOS row, the pMOS row with its drain and source tracks above it, and the
# band of the long strings. Every net that leaves a row rises on Metal2 in the bus at the
# right, which also takes the pins of the bottom and top edges. ic_p and ic_n leave on
# their nMOS tracks at the left edge, three tracks apart. The channels keep cmp between
# quiet tracks or beside alarm_b, which moves with it.
set left 4.0
set n_bottom 2.0
set n_nets {gn xr vref dc si2 xi1 si1 xi2 pmode tsw - cmp alarm_b avdd ic_p range_hv alarm avss ic_n}
set n_edge [expr {3.4 + 0.8 * [llength $n_nets] - 0.8 + 0.9}]
set n_top [expr {$n_edge + 10.0 + 1.8}]
set n_gate_nets {gn dc nbias vref vtap pd_hv alarm pd_hv_b - cmp alarm_b}
set p_gate_nets {gp xi1 xi2 pmode alarm pd_hv_b - cmp alarm_b}
set p_bottom [expr {$n_top + 0.8 * ([llength $n_gate_nets] + [llength $p_gate_nets]) + 1.0}]
set p_edge [expr {$p_bottom + 0.5 + 1.3 + 0.22 + 10.0}]
set p_nets {xr avss dc ic_p ic_n si1 si2 xi1 xi2 hs - cmp - gn alarm range_hv alarm_b avdd pmode}
set p_top [expr {$p_edge + 0.9 + 0.8 * [llength $p_nets] - 0.8 + 1.4}]
set r_bottom [expr {$p_top + 2.5}]
set r_yc [expr {$r_bottom + 0.5 + 1.5 + [size RS l] / 2.0 + 0.425}]
set r_nets {vref vtap gp tsw}
set r_top [expr {$r_yc + [size RS l] / 2.0 + 0.425 + 0.8 * [llength $r_nets] + 1.5}]
set block_top [expr {$r_top + 2.0}]

set n_channel [channel nc $n_nets [expr {$n_edge - 0.9}] -0.8]
set n_gates [channel ng $n_gate_nets [expr {$n_top + 0.8}] 0.8]
set p_gates [channel pg $p_gate_nets [expr {$n_top + 0.8 * ([llength $n_gate_nets] + 1)}] 0.8]
set p_channel [channel pc $p_nets [expr {$p_edge + 0.9}] 0.8]
set r_channel [channel rt $r_nets [expr {$r_yc + [size RS l] / 2.0 + 0.425 + 0.8}] 0.8]

# NMOS ROW
# The switches, the input pair of the V-to-I copy in common centroid with the sink next to it,
# the class-AB nMOS pair side by side, the replica's nMOS fingered, the comparator's mirror in
# common centroid and the inverters. The comparator's nodes are kept next to the bus, since
# their wiring adds to the trip delay.
set sequence {MPCN MPCX MSWS MNM MI1 MI2 MI2 MI1}
lappend sequence {*}[lrepeat 12 MIS] MNC1 MNC2
set x [unit_sequence [expr {$left + 3.0}] $sequence $n_edge 1 $n_gates $n_channel]
set x [expr {$x + [size MNC2 l] / 2.0 + 2.0 + 16 * ([size MNR l] + 0.38)}]
set x [fingered_device MNR $x $n_edge 1 $n_gates $n_channel]
set sequence {MPDD MDC MCC MCC MDC MDC MCC MCC MDC MI1N MI2N MI3N}
set x [unit_sequence [expr {$x + 2.0}] $sequence $n_edge 1 $n_gates $n_channel]
set n_right [expr {$x + 2.5}]
ring $left $n_bottom $n_right $n_top p
set x [expr {$left + 0.25}]
reach nc.avss $x
stack 1 3 $x $height(nc.avss)

# PMOS ROW
# From the left, the degeneration string with its top on the row's edge, the replica's pMOS
# and the class-AB pMOS pair in wells of their own, on their sources, and the avdd well. That
# holds the small devices, the V-to-I copy's sources in common centroid with MR3, and the pmode
# copies in common centroid with MRB, so that the comparator's devices are next to the bus.
set ri_yc [expr {$p_edge - [size RI l] / 2.0 - 0.24}]
set x [resistor_string RI $left $p_bottom $p_top $ri_yc {0 pc.si1 16 pc.si2}]
reach pc.avss [expr {$left + 0.25}]
stack 1 3 [expr {$left + 0.25}] $height(pc.avss)

set x1 [expr {$x + 3.5}]
set x [expr {$x1 + 2.5 + 16 * ([size MPR l] + 0.38)}]
set x [fingered_device MPR $x $p_edge -1 $p_gates $p_channel]
set x [expr {$x + 1.6}]
tied_ring $x1 $p_bottom $x $p_top n pc.xr

foreach name {MPC1 MPC2} net {ic_p ic_n} {
    set x1 [expr {$x + 3.5}]
    set x [unit_sequence [expr {$x1 + 2.5}] $name $p_edge -1 $p_gates $p_channel]
    set x [expr {$x + 2.7}]
    tied_ring $x1 $p_bottom $x $p_top n pc.$net
}

set x1 [expr {$x + 3.5}]
set sequence {MR0 MPM MPUM MIPU1 MIPU2}
lappend sequence MI3A MI3B MI3B MI3A MR3 MR3 MI3A MI3B MI3B MI3A
lappend sequence MIB1 MIB2 MRB MIB2 MIB1 MRH MSW MPUC MI1P MI2P MI3P
set x [unit_sequence [expr {$x1 + 3.0}] $sequence $p_edge -1 $p_gates $p_channel]
set p_right [expr {$x + 2.2}]
tied_ring $x1 $p_bottom $p_right $p_top n pc.avdd

# LONG STRINGS
# RS and RG in rows of their own, their rings sharing a side
set x [resistor_string RS $left $r_bottom $r_top $r_yc {0 rt.vref 14 rt.vtap 64 rt.tsw}]
set r_right [resistor_string RG [expr {$x - 0.5}] $r_bottom $r_top $r_yc {0 rt.vref 24 rt.gp 48 rt.tsw}]

# BUS
# One Metal2 riser a net, at 0.8 um, with two risers between neighbouring pins. avss and avdd
# are 2 um wide. The rings of the nMOS row and of the strings reach avss on Metal1, the avdd
# well reaches avdd. cmp never runs beside dc or alarm, whose swings oppose its own, since
# their coupling is multiplied by the gain between them. Each femtofarad on cmp costs about
# 1.3 ns of trip delay at tt.
set bus_order {
    range_hv 0.2 alarm 0.2 si1 0.2 - 0.2 cmp 0.2 alarm_b 0.2 xi1 0.2 dc 0.2 avss 2.0 gn 0.2 xr 0.2
    nbias 0.2 gp 0.2 vtap 0.2 pmode 0.2 tsw 0.2 si2 0.2 pd_hv 0.2 ic_p 0.2 xi2 0.2 pd_hv_b 0.2
    ic_n 0.2 vref 0.2 avdd 2.0
}
set bottom_pins {nbias pmode pd_hv pd_hv_b avss avdd}
set top_pins {vref range_hv}
set x [expr {max($n_right, $p_right, $r_right) + 1.5}]
set previous 0
foreach {net width} $bus_order {
    set x [expr {$x + $previous / 2.0 + 0.6 + $width / 2.0}]
    set previous $width
    if {$net eq "-"} {
        continue
    }
    set riser($net) $x
    set tracks [lsort [array names height *.$net]]
    set ys [lmap track $tracks {set height($track)}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$net in $bottom_pins} {
        set low [expr {$width > 1 ? 0.3 : 0.75}]
    }
    if {$net in $top_pins} {
        set high [expr {$block_top - 0.75}]
    }
    if {$net eq "avss"} {
        set high [expr {$r_bottom + 1.5}]
    }
    vwire m2 $x $low $high $width
    foreach track $tracks {
        via 2 $x $height($track) 0
        reach $track $x
    }
}
set right [expr {$x + $previous / 2.0}]

foreach {x2 y net} [list $n_right [expr {$n_bottom + 0.5}] avss $p_right [expr {$p_bottom + 0.5}] avdd \
        $r_right [expr {$r_bottom + 0.5}] avss] {
    hwire m1 [expr {$x2 - 0.5}] [expr {$riser($net) + 1.0}] $y 1.0
    foreach dx {-0.6 0 0.6} {
        via 1 [expr {$riser($net) + $dx}] $y 0
    }
}

# Every net on more than one track must have its riser.
foreach track [array names height] {
    set net [lindex [split $track .] 1]
    if {[llength [array names height *.$net]] > 1 && ![info exists riser($net)]} {
        error "$net has no riser"
    }
}

# PINS
foreach net $bottom_pins {
    set x $riser($net)
    if {$net in {avss avdd}} {
        vwire m3 $x 0 1.8 2.0
        foreach dx {-0.6 0 0.6} {
            foreach y {0.6 1.2} {
                via 2 [expr {$x + $dx}] $y 0
            }
        }
    } else {
        via 2 $x 0.9 0
        vwire m3 $x 0 1.2 0.3
    }
    pin $net m3 $x 0.1
}
foreach net $top_pins {
    set x $riser($net)
    via 2 $x [expr {$block_top - 0.9}] 0
    vwire m3 $x [expr {$block_top - 1.2}] $block_top 0.3
    pin $net m3 $x [expr {$block_top - 0.1}]
}
foreach net {ic_p ic_n} {
    reach nc.$net 0.3
    pin $net m3 0.1 $height(nc.$net)
}

draw_tracks
finish
quit -noprompt
