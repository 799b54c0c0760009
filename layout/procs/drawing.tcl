# ----------------------------------------------------------------------------
# drawing.tcl  drawing procedures shared by every layout script
# ----------------------------------------------------------------------------
# Sourced by each layout/*.tcl after it loads its top cell. Coordinates are
# in um. Wires and label pads take their default width from wire_width and
# tag_size, which a script may set narrower after sourcing this file.

set wire_width 0.6
set tag_size   0.6

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Rectangle and its mirror image about x = 0
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc hwire {layer y x1 x2 {width {}}} {
    if {$width eq {}} { set width $::wire_width }
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width {}}} {
    if {$width eq {}} { set width $::wire_width }
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Wires and their mirror images about x = 0
proc mhwire {layer y x1 x2 {width {}}} {
    hwire $layer $y $x1 $x2 $width
    hwire $layer $y [expr {-$x1}] [expr {-$x2}] $width
}

proc mvwire {layer x y1 y2 {width {}}} {
    vwire $layer $x $y1 $y2 $width
    vwire $layer [expr {-$x}] $y1 $y2 $width
}

# Via stack from metal `from` up to metal `to` (1 to 7, 6 and 7 the top metals)
# Magic cuts TopVia1 only 0.1 um inside its area, so the TopMetal1 pad is
# painted apart to reach the 0.42 um enclosure of TV1.d.
proc stack {from to x y} {
    array set size {1 0.6 2 0.6 3 0.6 4 0.6 5 0.7 6 2.2}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$size($level) / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] \
                       [expr {$x + $half}] [expr {$y + $half}]
        if {$level == 5} {
            rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        }
    }
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $name
}

# Label on a pad of the top cell, so that extraction names the net. Inner
# nets take the flat name (xgm_e_p1), because Magic writes no GDS label that
# holds a slash.
proc tag {name layer x y {size {}}} {
    if {$size eq {}} { set size $::tag_size }
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
    box $x $y $x $y
    label $name c $layer
}

# Substrate and well ties, contact cut 0.1 um inside the diffusion
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}
