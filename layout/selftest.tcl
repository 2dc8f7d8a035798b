source layout/geometry.tcl

# SIZES
# Devices of design/selftest.sch as build/xschem/selftest.spice gives them: w and l in um, ng fingers.
sizes {
    MPS    sg13_hv_pmos 15 2 2
    MPON   sg13_hv_pmos 2  1 1
    MPIN   sg13_hv_pmos 2  1 1
    MPOFF  sg13_hv_pmos 1  2 1
    MPOFFD sg13_hv_pmos 1  2 1
    MNS    sg13_hv_nmos 8  2 2
    MNON   sg13_hv_nmos 1  2 1
    MNIN   sg13_hv_nmos 1  2 1
    MNOFF  sg13_hv_nmos 1  2 1
    MNOFFU sg13_hv_nmos 1  2 1
}

begin selftest

# UNITS
# One unit a finger, each with its channel-side edge on edge, so that a row of different
# widths shares its channel tracks. Metal2 runs from each strip's middle to the stub's end,
# since the generator's contacts on a narrow strip stop short of it.
proc device_units {name xs edge side nets gates channels} {
    set count [llength $xs]
    if {$count != [size $name ng]} {
        error "$name needs one unit a finger"
    }
    set w [expr {[size $name w] / double($count)}]
    set l [size $name l]
    set y [expr {$edge + $side * $w / 2.0}]
    set strip [expr {$l / 2.0 + 0.19}]
    set cell [mos_cell [size $name model] $w $l 1 $side]
    set n 0
    foreach x $xs {
        unit_row $cell ${name}_${n}_ $w $l $y $side [list [list $x {*}$nets]] $gates $channels
        foreach end {-1 1} {
            vwire m2 [expr {$x + $end * $strip}] $y [expr {$y - $side * ($w / 2.0 - 0.1)}] 0.2
        }
        incr n
    }
}

# FLOORPLAN
# nMOS along the bottom with their gate contacts up, pMOS above with theirs down, and the
# gate tracks of both in the gap. Drain and source tracks lie beyond each row. The gate pins
# drop on Metal2 left of the rings, the nets shared by both rows rise right of them.
set pin_pitch 2.4
set gate_pins {up_hv up_hv_b down_hv down_hv_b nbias pmode}
set left [expr {0.3 + [llength $gate_pins] * $pin_pitch}]
set pitch 3.6
set right [expr {$left + 6 * $pitch + 3.8}]

set n_bottom 2.0
set n_edge 7.8
set n_top [expr {$n_edge + 4.0 + 1.8}]
set gates {}
foreach net {nbias down_hv up_hv_b up_hv down_hv_b pmode} k {0 1 2 3 4 5} {
    dict set gates $net [list gate_$net [expr {$n_top + 0.8 + 0.8 * $k}]]
}
set p_bottom [expr {$n_top + 0.8 + 0.8 * 5 + 1.0}]
set p_edge [expr {$p_bottom + 0.5 + 1.3 + 0.22 + [size MPS w] / 2.0}]
set p_top [expr {$p_edge + 0.9 + 0.8 * 4 + 1.4}]
set lower {}
set upper {}
foreach net {ns nm vcd avdd avss} k {0 1 2 3 4} {
    dict set lower $net [list low_$net [expr {$n_edge - 0.9 - 0.8 * $k}]]
}
foreach net {ps pm vcd avss avdd} k {0 1 2 3 4} {
    dict set upper $net [list high_$net [expr {$p_edge + 0.9 + 0.8 * $k}]]
}

# SINK
proc n_slot {k} {
    return [expr {$::left + 3.0 + $k * $::pitch}]
}
device_units MNOFF  [n_slot 0] $n_edge 1 {avdd down_hv_b ns} $gates $lower
device_units MNON   [n_slot 1] $n_edge 1 {nm down_hv ns} $gates $lower
device_units MNS    [list [n_slot 2] [n_slot 3]] $n_edge 1 {ns nbias avss} $gates $lower
device_units MNIN   [n_slot 4] $n_edge 1 {vcd up_hv_b nm} $gates $lower
device_units MNOFFU [n_slot 5] $n_edge 1 {avdd up_hv ns} $gates $lower
ring $left $n_bottom $right $n_top p
set x [expr {$left + 0.25}]
reach low_avss $x
stack 1 3 $x $height(low_avss)

# SOURCE
# Half a slot off the sink's columns, so that no gate stubs of the two rows share a column.
proc p_slot {k} {
    return [expr {$::left + 4.8 + $k * $::pitch}]
}
device_units MPOFF  [p_slot 0] $p_edge -1 {avss up_hv ps} $gates $upper
device_units MPON   [p_slot 1] $p_edge -1 {pm up_hv_b ps} $gates $upper
device_units MPS    [list [p_slot 2] [p_slot 3]] $p_edge -1 {ps pmode avdd} $gates $upper
device_units MPIN   [p_slot 4] $p_edge -1 {vcd down_hv pm} $gates $upper
device_units MPOFFD [p_slot 5] $p_edge -1 {avss down_hv_b ps} $gates $upper
ring $left $p_bottom $right $p_top n
set x [expr {$left + 0.25}]
reach high_avdd $x
stack 1 3 $x $height(high_avdd)

# RISERS
# avss up to the source's off switches, avdd from the bottom pin to both rows, vcd from the
# sink to the source and out at the top.
set x_avss [expr {$right + 1.0}]
set x_avdd [expr {$right + 3.0}]
set x_vcd [expr {$right + 5.0}]
set block_top [expr {$p_top + 2.0}]

join_tracks $x_avss low_avss $height(low_avss) high_avss $height(high_avss)

vwire m2 $x_avdd 0.3 [expr {$height(high_avdd) + 0.5}] 2.0
foreach track {low_avdd high_avdd} {
    via 2 $x_avdd $height($track) 0
    reach $track $x_avdd
}

vwire m2 $x_vcd [expr {$height(low_vcd) - 0.15}] [expr {$block_top - 0.75}] 0.2
foreach track {low_vcd high_vcd} {
    via 2 $x_vcd $height($track) 0
    reach $track $x_vcd
}

# PINS
# Gate pins drop from the gate tracks to stubs on the bottom edge.
set k 0
foreach net $gate_pins {
    set x [expr {0.3 + $k * $pin_pitch}]
    set y $height(gate_$net)
    vwire m2 $x 0.75 [expr {$y + 0.15}] 0.2
    via 2 $x $y 0
    reach gate_$net $x
    via 2 $x 0.9 0
    vwire m3 $x 0 1.2 0.3
    pin $net m3 $x 0.1
    incr k
}

vwire m3 $x_vcd [expr {$block_top - 1.2}] $block_top 0.3
via 2 $x_vcd [expr {$block_top - 0.9}] 0
pin vcd m3 $x_vcd [expr {$block_top - 0.1}]

# Supply straps, 2 um of Metal3 down to the bottom edge
set x_avss_pin [expr {$left + 4.0}]
vwire m3 $x_avss_pin 0 [expr {$n_bottom + 0.5}] 2.0
foreach dx {-0.7 0 0.7} {
    stack 1 3 [expr {$x_avss_pin + $dx}] [expr {$n_bottom + 0.25}]
}
pin avss m3 $x_avss_pin 0.1

vwire m3 $x_avdd 0 1.8 2.0
foreach dx {-0.6 0 0.6} {
    foreach y {0.6 1.2} {
        via 2 [expr {$x_avdd + $dx}] $y 0
    }
}
pin avdd m3 $x_avdd 0.1

draw_tracks
finish
quit -noprompt
