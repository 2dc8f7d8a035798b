source layout/geometry.tcl

# BLOCKS
# Each block comes in read-only from its own GDS, so that Magic streams it out unchanged
# with its marker cells.
set blocks {divider dda fdta rectifier window range selftest lshift_dn lshift_up bias}
gds readonly true
foreach block $blocks {
    gds read [file normalize build/layout/$block.gds]
}

begin checker_core

# DROP POINTS
# Places on each block's port metal, in the block's own um, where a via stack can rise to
# Metal5 (or to TopMetal2 for the rails) without meeting the block's own Metal2 to Metal5.
# A port may have more than one.
set drops(divider) {
    v1    2 7.0   88.5
    v2    2 37.0  88.5
    vref  2 19.0  88.5
    v1d   2 31.0  88.5
    v2d   2 13.0  88.5
    vcd   2 22.0  88.5
    avss  1 4.0   0.25
}
set drops(dda) {
    vcd     4 76.0  -1.2
    vref    4 77.2  10.0
    vrep    2 20.97 101.67
    tap_g2  2 8.0   101.5
    tap_g4  2 20.0  99.5
    vw      2 36.0  99.5
    tap_g8  2 22.0  41.5
    fb      2 52.5  28.6
    nbias   3 60.0  6.12
    pbias   3 47.0  2.0
    pd_hv   3 47.0  3.5
    pd_hv_b 3 151.0 50.9
    avdd    1 111.0 51.7
    avss    1 52.0  0.25
}
set drops(window) {
    vw      3 95.0  37.7
    vrep    3 110.0 36.9
    vc_hi   3 92.0  112.94
    vc_lo   3 111.2 112.94
    vc0     3 99.4  112.14
    hi_hv   3 95.3  3.1
    lo_hv   3 105.5 2.3
    pd_hv   3 99.9  14.4
    pd_hv_b 3 153.6 11.2
    nbias   3 20.2  122.26
    pbias   3 4.5   94.04
    avdd    1 11.5  94.0
    avss    1 34.0  32.5
}
set drops(bias) {
    ibias   3 59.0  25.4
    pbias   3 50.0  24.6
    nbias   3 59.0  6.5
    pd_hv   3 59.0  2.5
    pd_hv_b 3 50.0  1.7
    avdd    1 44.3  17.1
    avss    1 20.0  0.3
}
set drops(lshift_dn) {
    in_hv   3 1.0   6.2
    out     3 13.4  2.0
    avdd    2 3.0   14.0
    avss    2 3.0   -0.5
    dvdd    1 8.0   12.9
    dvss    1 2.5   0.5
}
set drops(lshift_up) {
    pd_b    3 1.0   11.0
    pd_hv   3 26.4  21.1
    pd_hv_b 3 19.0  20.3
    avdd    1 26.7  18.0
    avss    1 26.7  6.0
    dvdd    1 1.0   18.0
    dvss    1 2.5   2.8
}

# The blocks drawn with their ports on their edges get a Metal3 stub from the pin (the
# second and third numbers of the level) out to the drop point. On the bottom edges every
# net has its own height below the row, so that each bias line, control and rail runs as
# one bus under the row.
set drops(fdta) {
    avdd      {3 1.00 0.00} 1.00 -20.50
    avss      {3 32.50 0.00} 32.50 -16.00
    ia_n      {3 191.86 104.95} 193.86 104.95
    ia_p      {3 191.86 107.35} 193.86 107.35
    ib_n      {3 191.86 100.15} 193.86 100.15
    ib_p      {3 191.86 102.55} 193.86 102.55
    ic_n      {3 191.86 95.35} 193.86 95.35
    ic_p      {3 191.86 97.75} 193.86 97.75
    nbias     {3 12.00 0.00} 12.00 -2.00
    pbias     {3 4.50 0.00} 4.50 -3.40
    pd_hv     {3 9.50 0.00} 9.50 -4.80
    pd_hv_b   {3 7.00 0.00} 7.00 -6.20
    v1d       {3 5.75 114.35} 5.75 116.35
    v2d       {3 8.25 114.35} 8.25 117.75
}
set drops(rectifier) {
    avdd      {3 20.60 0.00} 20.60 -20.50
    avss      {3 16.40 0.00} 16.40 -16.00
    ia_n      {3 0.00 38.50} -2.00 38.50
    ia_p      {3 0.00 36.50} -2.00 36.50
    ib_n      {3 0.00 42.50} -2.00 42.50
    ib_p      {3 0.00 40.50} -2.00 40.50
    nbias     {3 6.00 0.00} 6.00 -2.00
    pbias     {3 8.40 0.00} 8.40 -3.40
    pd_hv     {3 10.80 0.00} 10.80 -4.80
    pd_hv_b   {3 13.20 0.00} 13.20 -6.20
    vc0       {3 7.20 194.50} 7.20 197.90
    vc_hi     {3 9.60 194.50} 9.60 199.30
    vc_lo     {3 12.00 194.50} 12.00 200.70
    vref      {3 4.80 194.50} 4.80 196.50
}
set drops(range) {
    avdd      {3 256.54 0.00} 256.54 -20.50
    avss      {3 242.74 0.00} 242.74 -16.00
    ic_n      {3 0.00 3.40} -2.00 3.40
    ic_p      {3 0.00 6.60} -2.00 6.60
    nbias     {3 246.03 0.00} 246.03 -2.00
    pd_hv     {3 250.84 0.00} 250.84 -4.80
    pd_hv_b   {3 253.24 0.00} 253.24 -6.20
    pmode     {3 248.44 0.00} 248.44 -7.60
    range_hv  {3 235.44 168.27} 235.44 170.27
    vref      {3 254.84 168.27} 254.84 171.67
}
set drops(selftest) {
    avdd      {3 43.10 0.00} 43.10 -20.50
    avss      {3 18.70 0.00} 18.70 -16.00
    down_hv   {3 5.10 0.00} 5.10 -11.80
    down_hv_b {3 7.50 0.00} 7.50 -13.20
    nbias     {3 9.90 0.00} 9.90 -2.00
    pmode     {3 12.30 0.00} 12.30 -7.60
    up_hv     {3 0.30 0.00} 0.30 -9.00
    up_hv_b   {3 2.70 0.00} 2.70 -10.40
    vcd       {3 45.10 36.42} 45.10 38.42
}

# Metal5 and TopMetal1 that the blocks hold themselves (MIM plates), in the block's own um.
set keepout(dda) {
    m5 60.89 52.21 61.51 52.83
    m5 63.7  54.34 93.71 81.54
    m5 93.09 89.83 93.71 90.45
    m5 67.39 82.54 84.9  97.74
    m6 60.38 51.7  90.1  80.74
    m6 70.5  83.34 94.22 96.94
}
set keepout(lshift_dn) {
    m5 5.69 5.89 6.31 6.51
    m5 7.0  2.99 10.8 8.1
    m6 5.18 5.1  10.0 7.3
}

# INSTANCES
# Each instance with its block and the core net on each port, as in design/checker_core.spice.
set instances {
    xdivider     divider   {v1 v1 v2 v2 vref vref v1d v1d v2d v2d vcd vcd avss avss}
    xdda         dda       {vcd vcd vref vref fb fb vrep vrep vw vw tap_g2 tap_g2 tap_g4 tap_g4
                            tap_g8 tap_g8 nbias nbias pbias pbias pd_hv pd_hv pd_hv_b pd_hv_b
                            avdd avdd avss avss}
    xfdta        fdta      {v1d v1d v2d v2d ia_p ia_p ia_n ia_n ib_p ib_p ib_n ib_n ic_p ic_p
                            ic_n ic_n nbias nbias pbias pbias pd_hv pd_hv pd_hv_b pd_hv_b
                            avdd avdd avss avss}
    xrectifier   rectifier {ia_p ia_p ia_n ia_n ib_p ib_p ib_n ib_n vref vref vc0 vc0
                            vc_hi vc_hi vc_lo vc_lo nbias nbias pbias pbias pd_hv pd_hv
                            pd_hv_b pd_hv_b avdd avdd avss avss}
    xwindow      window    {vw vw vc_hi vc_hi vc_lo vc_lo vc0 vc0 vrep vrep hi_hv hi_hv
                            lo_hv lo_hv nbias nbias pbias pbias pd_hv pd_hv pd_hv_b pd_hv_b
                            avdd avdd avss avss}
    xrange       range     {ic_p ic_p ic_n ic_n vref vref range_hv range_hv nbias nbias
                            pmode pmode pd_hv pd_hv pd_hv_b pd_hv_b avdd avdd avss avss}
    xselftest    selftest  {vcd vcd up_hv up_hv up_hv_b up_hv_b down_hv down_hv
                            down_hv_b down_hv_b nbias nbias pmode pmode avdd avdd avss avss}
    xshift_hi    lshift_dn {in_hv hi_hv out hi avdd avdd avss avss dvdd dvdd dvss dvss}
    xshift_lo    lshift_dn {in_hv lo_hv out lo avdd avdd avss avss dvdd dvdd dvss dvss}
    xshift_range lshift_dn {in_hv range_hv out range avdd avdd avss avss dvdd dvdd dvss dvss}
    xshift_pd    lshift_up {pd_b pd_b pd_hv pd_hv pd_hv_b pd_hv_b avdd avdd avss avss
                            dvdd dvdd dvss dvss}
    xshift_up    lshift_up {pd_b test_up pd_hv up_hv_b pd_hv_b up_hv avdd avdd avss avss
                            dvdd dvdd dvss dvss}
    xshift_down  lshift_up {pd_b test_down pd_hv down_hv_b pd_hv_b down_hv avdd avdd avss avss
                            dvdd dvdd dvss dvss}
    xbias        bias      {ibias ibias nbias nbias pbias pbias pd_hv pd_hv pd_hv_b pd_hv_b
                            avdd avdd avss avss}
}

# FLOORPLAN
# Lower left corners in the core's um. The signal runs left to right in the upper row from
# the divider by the input pins to the shifters by the logic pins. The self-test source sits
# under the divider, the FDTA, rectifier and range block in the row below, and the bias at
# the bottom edge, with the buses of the lower row between.
set lower 74
set upper 290
set placement [list \
    xdivider     [list 24  $upper] \
    xdda         [list 84  $upper] \
    xwindow      [list 282 $upper] \
    xshift_hi    [list 505 [expr {$upper + 10}]] \
    xshift_lo    [list 505 [expr {$upper + 45}]] \
    xshift_range [list 505 [expr {$upper + 80}]] \
    xshift_pd    [list 540 [expr {$upper + 10}]] \
    xshift_up    [list 540 [expr {$upper + 45}]] \
    xshift_down  [list 540 [expr {$upper + 80}]] \
    xselftest    [list 20  $lower] \
    xfdta        [list 70  $lower] \
    xrectifier   [list 300 $lower] \
    xrange       [list 470 $lower] \
    xbias        [list 24  22] \
]
set core_width  750
set core_height 440

# ROUTING
# Signals run on Metal5 across and on TopMetal1 up and down, over the blocks where they
# must; the rails run on TopMetal2. Every shape is checked against the others' nets.
set rules {m3 0.25 m5 0.25 m6 1.7 m7 2.1}
set shapes {}

proc claim {layer net x1 y1 x2 y2} {
    global shapes rules
    set gap [dict get $rules $layer]
    foreach {other_layer other_net a1 b1 a2 b2} $shapes {
        if {$other_layer ne $layer || $other_net eq $net} {
            continue
        }
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            error "$net on $layer at ($x1 $y1 $x2 $y2) is too near $other_net"
        }
    }
    lappend shapes $layer $net $x1 $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 $y2
}

proc top_via {net x y} {
    claim m5 $net [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    claim m6 $net [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Magic makes a TopVia2 cut only where via6 is painted with its 0.5 um enclosures.
proc second_top_via {net x y} {
    claim m6 $net [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    claim m7 $net [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Terminals of each net, from the drop points of the placed blocks.
foreach {instance block ports} $instances {
    lassign [dict get $placement $instance] x0 y0
    place $block $instance $x0 $y0
    if {[info exists keepout($block)]} {
        foreach {layer x1 y1 x2 y2} $keepout($block) {
            lappend shapes $layer $instance [expr {$x0 + $x1}] [expr {$y0 + $y1}] \
                [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        }
    }
    foreach {port level x y} $drops($block) {
        if {![dict exists $ports $port]} {
            continue
        }
        set net [dict get $ports $port]
        unset -nocomplain sx
        if {[llength $level] > 1} {
            lassign $level level sx sy
            set half [expr {$net in {avdd avss} ? 1.0 : 0.15}]
            claim m3 $net [expr {$x0 + min($sx, $x) - $half}] [expr {$y0 + min($sy, $y) - $half}] \
                [expr {$x0 + max($sx, $x) + $half}] [expr {$y0 + max($sy, $y) + $half}]
        }
        set x [expr {$x0 + $x}]
        set y [expr {$y0 + $y}]
        if {$net in {avdd avss} && [info exists sx]} {
            for {set cut $level} {$cut < 5} {incr cut} {
                rect m$cut [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
                rect via$cut [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
            }
            claim m5 $net [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
        } else {
            for {set cut $level} {$cut < 5} {incr cut} {
                via $cut $x $y
            }
            claim m5 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        lappend terminal($net) [list $x $y]
    }
}

# SIGNAL NETS
# A net is a TopMetal1 trunk at x, with a Metal5 branch from each terminal, and its pins at
# the core's edge: "left y" or "right y" on Metal5, "top" or "bottom" on the trunk.
proc net {name x args} {
    global terminal core_width core_height
    set ends $terminal($name)
    foreach pin $args {
        lassign $pin side at
        switch $side {
            left   {lappend ends [list 0 $at]; set label($side) [list m5 0.1 $at]}
            right  {lappend ends [list $core_width $at]; set label($side) [list m5 [expr {$core_width - 0.1}] $at]}
            top    {lappend ends [list $x $core_height]; set label($side) [list m6 $x [expr {$core_height - 0.1}]]}
            bottom {lappend ends [list $x 0]; set label($side) [list m6 $x 0.1]}
        }
    }
    set ys {}
    foreach end $ends {
        lassign $end ex ey
        lappend ys $ey
        if {$ey == 0 || $ey == $core_height} {
            continue
        }
        if {abs($ex - $x) > 0.01} {
            claim m5 $name [expr {min($ex, $x) - 0.2}] [expr {$ey - 0.2}] [expr {max($ex, $x) + 0.2}] [expr {$ey + 0.2}]
        }
        top_via $name $x $ey
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high > $low} {
        claim m6 $name [expr {$x - 0.82}] [expr {$low - 0.82 * ($low > 0)}] [expr {$x + 0.82}] [expr {$high + 0.82 * ($high < $core_height)}]
    }
    foreach side [array names label] {
        lassign $label($side) layer lx ly
        pin $name $layer $lx $ly
    }
}

# RAILS
# avdd is the outer ring and avss the inner one, each with TopMetal1 sides and TopMetal2
# top and bottom. Each block's rail rises to TopMetal2 and runs out to the nearer side.
set rings {avdd 3.0 avss 11.0}

proc rings {} {
    global rings core_width core_height
    foreach {name inset} $rings {
        set x1 $inset
        set x2 [expr {$core_width - $inset}]
        set y1 $inset
        set y2 [expr {$core_height - $inset}]
        foreach x [list $x1 $x2] {
            claim m6 $name [expr {$x - 2.0}] [expr {$y1 - 2.0}] [expr {$x + 2.0}] [expr {$y2 + 2.0}]
        }
        foreach y [list $y1 $y2] {
            claim m7 $name [expr {$x1 - 2.0}] [expr {$y - 2.0}] [expr {$x2 + 2.0}] [expr {$y + 2.0}]
        }
        foreach x [list $x1 $x2] {
            foreach y [list $y1 $y2] {
                rect via6 [expr {$x - 2.0}] [expr {$y - 2.0}] [expr {$x + 2.0}] [expr {$y + 2.0}]
            }
        }
    }
}

proc rail {name} {
    global terminal rings core_width
    set inset [dict get $rings $name]
    foreach end $terminal($name) {
        lassign $end x y
        set edge [expr {$x < $core_width / 2.0 ? $inset : $core_width - $inset}]
        top_via $name $x $y
        second_top_via $name $x $y
        claim m7 $name [expr {min($x, $edge) - 1.0}] [expr {$y - 1.0}] [expr {max($x, $edge) + 1.0}] [expr {$y + 1.0}]
        rect via6 [expr {$edge - 1.0}] [expr {$y - 1.0}] [expr {$edge + 1.0}] [expr {$y + 1.0}]
    }
}

# NETS
# Trunk x in the core's um, then the pins at the edge.
net v1        31    {left 378.5}
net v2        61    {left 416}
net v2d       37
net vref      41    {left 260}
net vcd       46
net v1d       55
net tap_g2    92    {left 420}
net tap_g4    98    {left 424}
net tap_g8    106   {left 331.5}
net fb        136.5 {left 318.6}
net ibias     83    {left 47.4}
net nbias     266
net pbias     269.5
net pd_hv     273
net pd_hv_b   276.5
net vw        280
net vrep      283.5
net ia_p      287
net ia_n      290.5
net ib_p      294
net ib_n      297.5
net vc_hi     325
net vc0       329
net vc_lo     400
net ic_p      455
net ic_n      458.5
net hi_hv     492
net lo_hv     496
net range_hv  500
net dvss      533   {right 276}
net dvdd      529   {right 280}
net hi        518.4 {right 302}
net lo        518.4 {right 337}
net range     518.4 {right 372}
net pd_b      541   {right 311}
net test_up   541   {right 346}
net test_down 541   {right 381}
net up_hv     590
net up_hv_b   593.5
net down_hv   597
net down_hv_b 600.5
net pmode     32.3

rings
rail avdd
rail avss
pin avdd m6 3.0 [expr {$core_height / 2.0}]
pin avss m6 11.0 [expr {$core_height / 2.0}]

finish
quit -noprompt
