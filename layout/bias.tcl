source layout/geometry.tcl

# SIZES
# Devices of design/bias.sch as build/xschem/bias.spice gives them: w and l in um, ng fingers.
sizes {
    MSW   sg13_hv_nmos 10 0.45 2
    MD    sg13_hv_nmos 20 2    5
    MNP   sg13_hv_nmos 20 2    5
    MPD   sg13_hv_pmos 40 2    5
    MCL   sg13_hv_pmos 4  0.45 1
    MNOFF sg13_hv_nmos 2  0.45 1
    MPOFF sg13_hv_pmos 4  0.45 1
}

begin bias

# One unit of a device in a row, with its stubs to the row's tracks.
proc unit {name model w l x y side nets gates channels} {
    unit_row [mos_cell $model $w $l 1 $side] ${name}_ $w $l $y $side [list [list $x {*}$nets]] $gates $channels
}

# NMOS
# MD and MNP in two rows of units, the upper row the lower one reversed, so that both devices
# have their centroid in the middle. The series switch and the nbias clamp stand to the right of
# the lower row, their tops level with it, so that they share its channel.
proc draw_nmos {left bottom} {
    global nmos
    lassign [unit_split MD] w count
    if {[unit_split MNP] ne [list $w $count] || [size MNP l] != [size MD l]} {
        error "MD and MNP need equal units"
    }
    set l [size MD l]
    set half [expr {$w / 2.0}]
    set pitch [expr {$l + 1.6}]
    set shift 0.6
    set strip [expr {$l / 2.0 + 0.19}]
    set x0 [expr {$left + 4.5}]
    set y0 [expr {$bottom + 3.6 + $half}]
    set y1 [expr {$y0 + 2 * $half + 3.6}]

    set gates_low [dict create nbias [list nmos_low_nbias [expr {$y0 - $half - 1.1}]] \
        pd_hv [list nmos_pd_hv [expr {$y0 - $half - 1.1}]] \
        pd_hv_b [list nmos_pd_hv_b [expr {$y0 - $half - 1.9}]]]
    set gates_high [dict create nbias [list nmos_high_nbias [expr {$y1 + $half + 1.1}]]]
    set channel {}
    foreach net {nbias pbias avss ibias} k {0 1 2 3} {
        dict set channel $net [list nmos_$net [expr {$y0 + $half + 0.9 + 0.8 * $k}]]
    }

    set nets {MD {nbias nbias avss} MNP {pbias nbias avss}}
    set lower {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lower [lindex {MD MNP MNP MD} [expr {$i % 4}]]
    }
    set upper [lreverse $lower]
    set last [expr {$count + 1}]
    foreach row {lower upper} y [list $y0 $y1] side {-1 1} offset [list 0 $shift] gates [list $gates_low $gates_high] {
        set entries [list [list [expr {$x0 + $offset}] dummy]]
        set column 1
        foreach name [set $row] {
            lappend entries [list [expr {$x0 + $offset + $column * $pitch}] {*}[dict get $nets $name]]
            incr column
        }
        lappend entries [list [expr {$x0 + $offset + $last * $pitch}] dummy]
        unit_row [mos_cell sg13_hv_nmos $w $l 1 $side] array_${row}_ $w $l $y $side $entries $gates $channel

        # Dummies tie to avss through their source strips
        foreach column [list 0 $last] {
            set x [expr {$x0 + $offset + $column * $pitch + $strip}]
            stub nmos_avss $x [expr {$y - $side * ($half - 0.1)}] [lindex [dict get $channel avss] 1]
        }
    }

    # Diode: both gate tracks and the nbias channel track meet on the left
    set x [expr {$x0 - 3.0}]
    set low [lindex [dict get $gates_low nbias] 1]
    set high [lindex [dict get $gates_high nbias] 1]
    vwire m2 $x [expr {$low - 0.15}] [expr {$high + 0.15}] 0.2
    foreach y [list $low $high [lindex [dict get $channel nbias] 1]] {
        via 2 $x $y 0
    }
    reach nmos_low_nbias $x
    reach nmos_high_nbias $x
    reach nmos_nbias $x

    # Switch and clamp, split into units of the array's height or less
    set top [expr {$y0 + $half}]
    set x [expr {$x0 + $last * $pitch + $l / 2.0 + 2.4}]
    lassign [fingers MSW 2] switch_w
    set sections [expr {int(ceil($switch_w / 2.5))}]
    set switch_w [expr {$switch_w / $sections}]
    set switch_l [size MSW l]
    for {set i 0} {$i < 2 * $sections} {incr i} {
        unit MSW$i sg13_hv_nmos $switch_w $switch_l $x [expr {$top - $switch_w / 2.0}] -1 \
            {ibias pd_hv_b nbias} $gates_low $channel
        set x [expr {$x + $switch_l + 1.6}]
    }
    set clamp_w [size MNOFF w]
    set clamp_l [size MNOFF l]
    unit MNOFF sg13_hv_nmos $clamp_w $clamp_l $x [expr {$top - $clamp_w / 2.0}] -1 \
        {nbias pd_hv avss} $gates_low $channel

    # Guard ring, with the sources' track stacked down to it on the left
    set right [expr {$x + $clamp_l / 2.0 + 2.2}]
    set top [expr {$y1 + $half + 2.3}]
    ring $left $bottom $right $top p
    set x [expr {$left + 0.25}]
    reach nmos_avss $x
    stack 1 3 $x [lindex [dict get $channel avss] 1]

    set nmos(box) [list $left $bottom $right $top]
}

# PMOS
# The mirror's diode MPD in units, with the ibias and pbias clamps beside it in the same well.
proc draw_pmos {left bottom} {
    global pmos
    lassign [fingers MPD 1] w
    set count [expr {int(ceil($w / 4.0))}]
    set w [expr {$w / $count}]
    set count [expr {$count * [size MPD ng]}]
    set l [size MPD l]
    set half [expr {$w / 2.0}]
    set pitch [expr {$l + 1.6}]
    set x0 [expr {$left + 4.5}]
    set y0 [expr {$bottom + 3.6 + $half}]

    set gates [dict create pbias [list pmos_gate_pbias [expr {$y0 - $half - 1.1}]] \
        pd_hv_b [list pmos_pd_hv_b [expr {$y0 - $half - 1.9}]]]
    set channel {}
    foreach net {pbias ibias avdd} k {0 1 2} {
        dict set channel $net [list pmos_$net [expr {$y0 + $half + 0.9 + 0.8 * $k}]]
    }

    set entries {}
    for {set i 0} {$i < $count} {incr i} {
        lappend entries [list [expr {$x0 + $i * $pitch}] pbias pbias avdd]
    }
    unit_row [mos_cell sg13_hv_pmos $w $l 1 -1] diode_ $w $l $y0 -1 $entries $gates $channel

    # Diode: the gate track joins the pbias channel track on the left
    join_tracks [expr {$x0 - $l / 2.0 - 1.4}] pmos_gate_pbias [lindex [dict get $gates pbias] 1] \
        pmos_pbias [lindex [dict get $channel pbias] 1]

    # Clamps, their tops level with the diode's
    set x [expr {$x0 + ($count - 1) * $pitch + $l / 2.0 + 2.0}]
    foreach name {MCL MPOFF} nets {{ibias pd_hv_b avdd} {pbias pd_hv_b avdd}} {
        set clamp_w [size $name w]
        set clamp_l [size $name l]
        set x [expr {$x + $clamp_l / 2.0}]
        unit $name sg13_hv_pmos $clamp_w $clamp_l $x [expr {$y0 + $half - $clamp_w / 2.0}] -1 $nets $gates $channel
        set x [expr {$x + $clamp_l / 2.0 + 1.6}]
    }

    # Well ring, with the sources' track stacked down to it on the right
    set right [expr {$x + 0.6}]
    set top [expr {[lindex [dict get $channel avdd] 1] + 1.0}]
    ring $left $bottom $right $top n
    set x [expr {$right - 0.25}]
    reach pmos_avdd $x
    stack 1 3 $x [lindex [dict get $channel avdd] 1]

    set pmos(box) [list $left $bottom $right $top]
}

# FLOORPLAN
# The nMOS ring along the bottom, the pMOS well above it.
draw_nmos 0 0
lassign $nmos(box) - - nmos_right nmos_top
draw_pmos 0 [expr {$nmos_top + 2.6}]
lassign $pmos(box) - pmos_bottom pmos_right pmos_top
set right [expr {max($nmos_right, $pmos_right)}]

# Lines between the two rings rise on Metal4 beside the pMOS well
set x [expr {$pmos_right + 1.0}]
foreach {from to} {nmos_pd_hv_b pmos_pd_hv_b nmos_ibias pmos_ibias nmos_pbias pmos_gate_pbias} {
    set x [free_x $x $height($from) $height($to)]
    riser $x $height($from) $height($to)
    reach $from $x
    reach $to $x
    set x [expr {$x + 1.2}]
}

# PINS
# Every line runs out to the right edge for the wiring of the core.
set edge [expr {$right + 1.0}]
foreach {net track} {nbias nmos_nbias pd_hv nmos_pd_hv pd_hv_b nmos_pd_hv_b ibias pmos_ibias pbias pmos_pbias} {
    reach $track $edge
    pin $net m3 [expr {$edge - 0.1}] $height($track)
}
draw_tracks
pin avss m1 [expr {$nmos_right - 0.25}] 2.0
pin avdd m1 [expr {$pmos_right - 0.25}] [expr {$pmos_bottom + 2.0}]

finish
quit -noprompt
