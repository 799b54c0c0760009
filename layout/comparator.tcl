# ----------------------------------------------------------------------------
# comparator.tcl  drawn comparator: followers, preamplifier and latch
# ----------------------------------------------------------------------------
# Coordinates are in um. The input axis is x = 0, and right-hand parts are
# the mirror images (x -> -x) of the left. Every device row sends its pins
# down into the channel below it, where a net has one Metal3 track, and
# Metal4 trunks join the tracks of a net in different channels.

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach device {cmp_hvn_pass cmp_hvn_shift cmp_hvn_small cmp_hvn_mirror
                cmp_hvn_tail cmp_hvp_load cmp_hvp_delay cmp_hvp_follow
                cmp_hvp_source cmp_hvp_diode cmp_lvn_inv cmp_lvn_tail
                cmp_lvn_input cmp_lvn_cross cmp_lvn_buffer cmp_lvn_nor
                cmp_lvn_out cmp_lvp_inv cmp_lvp_cross cmp_lvp_reset
                cmp_lvp_buffer cmp_lvp_nor cmp_lvp_out cmp_rsil_load cmp_rppd_top
                cmp_rppd_bottom cmp_cmim_store cmp_cmim_clamp} {
    gds read $device.gds
}
load comparator
select top cell

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] procs drawing.tcl]

# This cell's wires and label pads are narrower than the shared default
set wire_width 0.32
set tag_size   0.3

# Single cut between two metals, the metals drawn at its own 0.32 um
proc via {level x y} {
    rect via$level [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Pad on a metal that only passes a via on, large enough for M2.d to M5.d
proc pad {layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Channels, tracks and trunks
# ----------------------------------------------------------------------------
# Nets joined by a bar share one track, on opposite sides of the axis. A
# pair written a/b takes two tracks and swaps them at the axis, a above b on
# the right and b above a on the left, so that each half of the pair's
# wiring is the mirror image of the other.
proc channel {name top groups} {
    set index 0
    foreach group $groups {
        set y [expr {$top - 0.8 * $index}]
        if {[string match */* $group]} {
            lassign [split $group /] upper lower
            set below [expr {$y - 0.8}]
            set ::track($name,$upper,R) $y
            set ::track($name,$lower,L) $y
            set ::track($name,$lower,R) $below
            set ::track($name,$upper,L) $below
            lappend ::crossings [list $name $upper $lower $y $below]
            incr index 2
            continue
        }
        foreach net [split $group |] {
            set ::track($name,$net) $y
        }
        incr index
    }
}

# Track key of a net at x in a channel
proc lane {channel net x} {
    if {[info exists ::track($channel,$net,R)]} {
        return "$channel,$net,[expr {$x < 0 ? {L} : {R}}]"
    }
    if {![info exists ::track($channel,$net)]} {
        error "comparator.tcl: no track for $net in $channel"
    }
    return "$channel,$net"
}

proc track_at {channel net x} {
    return $::track([lane $channel $net $x])
}

proc reach {channel net x} {
    lappend ::reach([lane $channel $net $x]) $x
}

# Metal2 from a pad at (x, y) down to the net's track
proc drop {channel net x y} {
    reach $channel $net $x
    set track [track_at $channel $net $x]
    vwire metal2 $x $track $y
    via 2 $x $track
}

proc tie {channel net x y} {
    via 1 $x $y
    drop $channel $net $x $y
}

# Metal4 joining a net's tracks, and any further heights (ends of passives)
proc trunk {net x channels {heights {}}} {
    set ys $heights
    foreach channel $channels {
        reach $channel $net $x
        set y [track_at $channel $net $x]
        via 3 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vwire metal4 $x [lindex $ys 0] [lindex $ys end]
}

# The upper net of a crossed pair changes track on Metal2 at the axis, the
# lower one over it on Metal5.
proc crossings {} {
    foreach crossing $::crossings {
        lassign $crossing channel upper lower high low
        lappend ::reach($channel,$upper,R) 0.0
        lappend ::reach($channel,$upper,L) 0.0
        via 2 0.0 $high
        via 2 0.0 $low
        vwire metal2 0.0 $low $high
        lappend ::reach($channel,$lower,R) 0.8
        lappend ::reach($channel,$lower,L) -0.8
        foreach x {0.8 -0.8} y [list $low $high] {
            via 3 $x $y
            via 4 $x $y
            pad metal4 $x $y
        }
        vwire metal5 0.8 $low $high
        hwire metal5 $high -0.8 0.8
    }
}

# Tracks run over every x that their net reaches in the channel.
proc buses {} {
    foreach key [array names ::reach] {
        set net [lindex [split $key ,] 1]
        set xs [lsort -real $::reach($key)]
        set width [expr {$net in {vss vcc vlogic} ? 0.6 : 0.32}]
        hwire metal3 $::track($key) [expr {[lindex $xs 0] - 0.16}] \
                                    [expr {[lindex $xs end] + 0.16}] $width
    }
}

# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
# The PCell's Activ starts at its origin, with one contact stripe each side
# of the gate. Stripes jog outward on Metal1 to their vias, and the gate is
# contacted on poly below the device, so that the three drops are at least
# 0.55 um apart.
proc stripe {x y pad channel net} {
    set pad_y [expr {$y - 0.6}]
    rect metal1 [expr {$x - 0.08}] [expr {$pad_y - 0.16}] [expr {$x + 0.08}] [expr {$y + 0.2}]
    rect metal1 [expr {min($x, $pad) - 0.16}] [expr {$pad_y - 0.16}] \
                [expr {max($x, $pad) + 0.16}] [expr {$pad_y + 0.16}]
    via 1 $pad $pad_y
    drop $channel $net $pad $pad_y
}

proc gate {x y l channel net} {
    set half [expr {max(0.4, $l / 2.0)}]
    rect poly [expr {$x - $l / 2.0}] [expr {$y - 1.2}] [expr {$x + $l / 2.0}] [expr {$y - 0.1}]
    rect poly [expr {$x - $half}] [expr {$y - 2.0}] [expr {$x + $half}] [expr {$y - 1.2}]
    rect pc [expr {$x - 0.25}] [expr {$y - 1.85}] [expr {$x + 0.25}] [expr {$y - 1.35}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 1.95}] [expr {$x + 0.35}] [expr {$y - 1.25}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 2.72}] [expr {$x + 0.16}] [expr {$y - 1.9}]
    via 1 $x [expr {$y - 2.56}]
    drop $channel $net $x [expr {$y - 2.56}]
}

# Nets in the order left stripe, gate, right stripe
proc device {cell name x y l channel left gate_net right} {
    place $cell $name $x $y
    stripe [expr {$x + 0.15}] $y [expr {$x - 0.15}] $channel $left
    stripe [expr {$x + 0.53 + $l}] $y [expr {$x + 0.83 + $l}] $channel $right
    gate [expr {$x + 0.34 + $l / 2.0}] $y $l $channel $gate_net
}

# Mirrored pair, nets of each side as {outer gate inner}
proc pair {cell left right x y l channel left_nets right_nets} {
    lassign $left_nets outer gate_net inner
    device $cell $left $x $y $l $channel $outer $gate_net $inner
    lassign $right_nets outer gate_net inner
    device $cell $right [expr {-$x - 0.68 - $l}] $y $l $channel $inner $gate_net $outer
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: hv NMOS, hv PMOS, preamplifier, lv NMOS, lv PMOS
set row1 16.0
set row2 31.5
set row3 62.0
set row4 98.0
set row5 121.0

set crossings {}
channel ch1 [expr {$row1 - 4.4}] {rst_n rst_b vss gate_p|gate_n run vcc short store
                                  clamp pbias nbias in_p|in_n hold_p|hold_n}
channel ch2 [expr {$row2 - 4.4}] {vcc shift_p|shift_n pbias vss gate_p|gate_n run
                                  store short}
channel ch3 [expr {$row3 - 4.4}] {vss tail nbias shift_p|shift_n coll_n/coll_p}
channel ch4 [expr {$row4 - 4.4}] {vss hold_p|hold_n sa_tail strobe drain_b|drain_a
                                  out_a/out_b reset|set decision_b/decision cmp
                                  rst_n rst_b}
channel ch5 [expr {$row5 - 4.4}] {vlogic strobe drain_b|drain_a out_a/out_b reset|set
                                  decision_b/decision q_mid|qb_mid cmp rst_n rst_b}

# ----------------------------------------------------------------------------
# Input switches and level shift (hv NMOS)
# ----------------------------------------------------------------------------
device cmp_hvn_pass   xshort    -0.565 $row1 0.45 ch1 gate_p short gate_n
pair   cmp_hvn_shift  xshift_a  xshift_b  -5.0  $row1 0.45 ch1 {vss rst_n store} {vss rst_b run}
pair   cmp_hvn_small  xclamp_p  xclamp_n  -9.0  $row1 0.45 ch1 {clamp store hold_p} {clamp store hold_n}
pair   cmp_hvn_pass   xpass_p   xpass_n   -13.0 $row1 0.45 ch1 {in_p run gate_p} {in_n vcc gate_n}
device cmp_hvn_small  xdelay_n  -17.0 $row1 0.45 ch1 vss run short
device cmp_hvn_mirror xpmirror  15.5  $row1 1.0  ch1 pbias nbias vss

ptap -21.5 [expr {$row1 - 3.9}] 21.5 [expr {$row1 - 3.1}]
foreach x {-19.0 -14.45 -10.45 -6.45 -2.3 2.3 6.45 10.45 14.45 19.0} {
    tie ch1 vss $x [expr {$row1 - 3.5}]
}

# ----------------------------------------------------------------------------
# Source followers, their sources and the level-shift loads (hv PMOS)
# ----------------------------------------------------------------------------
# Each follower sits in a well of its own, tied to its source as in the
# schematic. The rest share the vcc well on each side.
pair   cmp_hvp_follow xfollow_p xfollow_n -3.5  $row2 0.45 ch2 {vss gate_p shift_p} {vss gate_n shift_n}
pair   cmp_hvp_source xsource_p xsource_n -9.68 $row2 1.0  ch2 {vcc pbias shift_p} {vcc pbias shift_n}
device cmp_hvp_diode  xpdiode   -13.5 $row2 1.0  ch2 vcc pbias pbias
pair   cmp_hvp_load   xload_a   xload_b   -17.0 $row2 0.45 ch2 {vcc run store} {vcc store run}
device cmp_hvp_delay  xdelay_p  -20.5 $row2 0.45 ch2 vcc run short

set well_bottom [expr {$row2 - 4.5}]
mrect nwell -5.2 $well_bottom -1.5 [expr {$row2 + 20.7}]
rect  nwell -21.6 $well_bottom -7.2 [expr {$row2 + 10.8}]
rect  nwell 7.2 $well_bottom 18.5 [expr {$row2 + 10.8}]
set tap_bottom [expr {$row2 - 4.1}]
set tap_top    [expr {$row2 - 3.1}]
ntap -4.8 $tap_bottom -1.9 $tap_top
ntap 1.9 $tap_bottom 4.8 $tap_top

# The followers are 20 um tall, so their ties also run up one side for LU.a.
ntap -4.9 $tap_bottom -4.4 [expr {$row2 + 20.0}]
ntap 4.4 $tap_bottom 4.9 [expr {$row2 + 20.0}]
ntap -21.2 $tap_bottom -7.6 $tap_top
ntap 7.6 $tap_bottom 18.1 $tap_top
tie ch2 shift_p -4.5 [expr {$row2 - 3.6}]
tie ch2 shift_n 4.5 [expr {$row2 - 3.6}]
foreach x {-18.3 -14.6 -10.8 10.8 14.6} {
    tie ch2 vcc $x [expr {$row2 - 3.6}]
}

# ----------------------------------------------------------------------------
# Preamplifier: tail, pair, clamp pair and storage capacitors
# ----------------------------------------------------------------------------
device cmp_hvn_tail xtail -0.84 $row3 1.0 ch3 tail nbias vss

# The tail is 20 um tall, so ties run up both its sides for LU.b.
ptap -19.0 [expr {$row3 - 3.9}] 19.0 [expr {$row3 - 3.1}]
ptap -2.6 [expr {$row3 - 3.9}] -2.0 [expr {$row3 + 20.0}]
ptap 2.0 [expr {$row3 - 3.9}] 2.6 [expr {$row3 + 20.0}]
foreach x {-18.0 -12.0 -3.5 3.5 12.0 18.0} {
    tie ch3 vss $x [expr {$row3 - 3.5}]
}

# npn13G2 pins: emitter on Metal2 at the centre, base bar 1.14 um below,
# collector bar 1.13 um above, both on Metal1.
set npn_y [expr {$row3 + 8.0}]
set base_y [expr {$npn_y - 1.14}]
set collector_y [expr {$npn_y + 1.13}]

proc npn_pair {left right x} {
    place npn13G2 $left $x $::npn_y
    place npn13G2 $right [expr {-$x}] $::npn_y
}

# pair: base out to the side, collector toward the axis, emitter at the centre
npn_pair xpair_p xpair_n -6.5
mhwire metal1 $base_y -6.5 -8.1 0.24
foreach x {-8.1 8.1} net {shift_p shift_n} {
    via 1 $x $base_y
    drop ch3 $net $x $base_y
}
mhwire metal1 $collector_y -6.5 -4.9 0.24
foreach x {-4.9 4.9} net {coll_p coll_n} {
    via 1 $x $collector_y
    via 2 $x $collector_y
    via 3 $x $collector_y
    pad metal2 $x $collector_y
    pad metal3 $x $collector_y
    vwire metal4 $x [track_at ch3 $net $x] $collector_y
    via 3 $x [track_at ch3 $net $x]
    reach ch3 $net $x
}
foreach x {-6.5 6.5} {
    via 2 $x $npn_y
    via 3 $x $npn_y
    pad metal3 $x $npn_y
    vwire metal4 $x [track_at ch3 tail $x] $npn_y
    via 3 $x [track_at ch3 tail $x]
    reach ch3 tail $x
}

# clamp pair: base and collector strapped on Metal1, emitter to the other side
npn_pair xlimit_p xlimit_n -15.5
mhwire metal1 $base_y -15.5 -17.1 0.24
mhwire metal1 $collector_y -15.5 -17.1 0.24
foreach x {-17.1 17.1} net {coll_p coll_n} {
    vwire metal1 $x $base_y $collector_y
    via 1 $x $npn_y
    via 2 $x $npn_y
    via 3 $x $npn_y
    pad metal2 $x $npn_y
    pad metal3 $x $npn_y
    vwire metal4 $x [track_at ch3 $net $x] $npn_y
    via 3 $x [track_at ch3 $net $x]
    reach ch3 $net $x
}
foreach x {-15.5 15.5} net {coll_n coll_p} {
    via 2 $x $npn_y
    via 3 $x $npn_y
    pad metal3 $x $npn_y
    vwire metal4 $x [track_at ch3 $net $x] $npn_y
    via 3 $x [track_at ch3 $net $x]
    reach ch3 $net $x
}

# storage capacitors: top plate to the collector, bottom plate to the latch
place cmp_cmim_store xstore_p -32.0 [expr {$row3 + 1.0}]
place cmp_cmim_store xstore_n 20.5 [expr {$row3 + 1.0}]
foreach x {-26.2 26.2} net {coll_p coll_n} {
    set y [track_at ch3 $net $x]
    rect metal6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$row3 + 2.0}]
    stack 3 6 $x $y
    reach ch3 $net $x
}
mhwire metal5 [expr {$row3 + 6.0}] -34.0 -32.0 0.6
foreach x {-34.0 34.0} { stack 4 5 $x [expr {$row3 + 6.0}] }

# ----------------------------------------------------------------------------
# Collector loads
# ----------------------------------------------------------------------------
# Each load is two 87 um rsil segments in series, joined on Metal1 at the
# top, so both ends of the chain are at the bottom.
set load_y 30.0
set load_bottom [expr {$load_y - 0.2}]
set load_top [expr {$load_y + 87.2}]
foreach x {-40.5 -42.0} index {1 2} {
    place cmp_rsil_load xload_p$index $x $load_y
    place cmp_rsil_load xload_n$index [expr {-$x - 0.5}] $load_y
}
mhwire metal1 $load_top -40.25 -41.75 0.26

foreach x {-40.25 40.25} net {coll_p coll_n} {
    via 1 $x $load_bottom
    drop ch3 $net $x $load_bottom
}
foreach x {-41.75 41.75} trunk_x {-36.0 36.0} {
    via 1 $x $load_bottom
    via 2 $x $load_bottom
    pad metal2 $x $load_bottom
    hwire metal3 $load_bottom $x $trunk_x
    via 3 $trunk_x $load_bottom
}

# ----------------------------------------------------------------------------
# Clamp level divider and its capacitor
# ----------------------------------------------------------------------------
place cmp_cmim_clamp  xclamp_cap   -50.5 2.0
place cmp_rppd_bottom xdivide_bot  -47.0 14.0
place cmp_rppd_top    xdivide_top  -49.0 52.0

# divider tap, clamp capacitor top plate
hwire metal1 81.28 -48.75 -38.0
stack 1 4 -38.0 81.28
rect metal6 -41.0 6.1 -37.1 7.9
stack 4 6 -38.0 7.0

# vss end, capacitor bottom plate
hwire metal1 13.72 -46.75 -35.0
stack 1 4 -35.0 13.72
hwire metal5 3.0 -40.2 -35.0 0.6
stack 4 5 -35.0 3.0

# vlogic end
hwire metal1 51.72 -48.75 -39.0
stack 1 4 -39.0 51.72

# ----------------------------------------------------------------------------
# Latch, SR latch and buffers (lv NMOS)
# ----------------------------------------------------------------------------
# Side a of the latch is on the right, because hold_n drives it. Each hold
# node then stays on its own side from the clamp to the latch, and the two
# see mirrored neighbours.
device cmp_lvn_tail   xsa_tail  -0.405 $row4 0.13 ch4 sa_tail strobe vss
pair   cmp_lvn_input  xsa_in_b  xsa_in_a  -3.0  $row4 0.5  ch4 {drain_b hold_p sa_tail} {drain_a hold_n sa_tail}
pair   cmp_lvn_cross  xsa_nx_b  xsa_nx_a  -6.0  $row4 0.13 ch4 {out_b out_a drain_b} {out_a out_b drain_a}
pair   cmp_lvn_buffer xbuf_b_n  xbuf_a_n  -9.0  $row4 0.13 ch4 {vss out_b reset} {vss out_a set}
pair   cmp_lvn_nor    xsr_q_na  xsr_qb_na -12.0 $row4 0.13 ch4 {vss reset decision} {vss set decision_b}
pair   cmp_lvn_nor    xsr_q_nb  xsr_qb_nb -15.0 $row4 0.13 ch4 {decision decision_b vss} {decision_b decision vss}
device cmp_lvn_inv    xrst_inv_n -18.0 $row4 0.13 ch4 vss rst_n rst_b
device cmp_lvn_out    xout_n    17.19 $row4 0.13 ch4 cmp decision_b vss

ptap -20.0 [expr {$row4 - 3.9}] 20.0 [expr {$row4 - 3.1}]
foreach x {-19.0 -16.1 -13.1 -10.1 -7.1 -4.3 4.3 7.1 10.1 13.1 16.1 19.2} {
    tie ch4 vss $x [expr {$row4 - 3.5}]
}

# ----------------------------------------------------------------------------
# Latch precharge, SR latch and buffers (lv PMOS on vlogic)
# ----------------------------------------------------------------------------
pair   cmp_lvp_reset  xsa_rst_d xsa_rst_c -2.5  $row5 0.13 ch5 {vlogic strobe drain_b} {vlogic strobe drain_a}
pair   cmp_lvp_cross  xsa_px_b  xsa_px_a  -5.5  $row5 0.13 ch5 {vlogic out_a out_b} {vlogic out_b out_a}
pair   cmp_lvp_reset  xsa_rst_b xsa_rst_a -8.5  $row5 0.13 ch5 {vlogic strobe out_b} {vlogic strobe out_a}
pair   cmp_lvp_buffer xbuf_b_p  xbuf_a_p  -11.5 $row5 0.13 ch5 {vlogic out_b reset} {vlogic out_a set}
pair   cmp_lvp_nor    xsr_q_pa  xsr_qb_pa -14.5 $row5 0.13 ch5 {vlogic reset q_mid} {vlogic set qb_mid}
pair   cmp_lvp_nor    xsr_q_pb  xsr_qb_pb -17.5 $row5 0.13 ch5 {decision decision_b q_mid} {decision_b decision qb_mid}
device cmp_lvp_inv    xrst_inv_p -20.5 $row5 0.13 ch5 vlogic rst_n rst_b
device cmp_lvp_out    xout_p    19.69 $row5 0.13 ch5 cmp decision_b vlogic

rect nwell -22.2 [expr {$row5 - 4.5}] 22.2 [expr {$row5 + 6.6}]
ntap -21.8 [expr {$row5 - 4.1}] 21.8 [expr {$row5 - 3.1}]
foreach x {-18.6 -15.6 -12.6 -9.6 -6.6 -3.6 0.0 3.6 6.6 9.6 12.6 15.6 18.6} {
    tie ch5 vlogic $x [expr {$row5 - 3.6}]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
# outer columns, left and right
# The reset lines run outside everything else, because rst_n and rst_b swing
# in opposite directions just as the clamps open, and 0.34 fF from each to a
# hold trunk 3 um away left 0.2 mV of offset.
trunk hold_p  -34.0 {ch1 ch4} [list [expr {$row3 + 6.0}]]
trunk hold_n   34.0 {ch1 ch4} [list [expr {$row3 + 6.0}]]
trunk vss     -35.0 {ch1 ch2 ch3 ch4} {3.0 13.72}
trunk vss      35.0 {ch1 ch2 ch3 ch4}
trunk vcc     -36.0 {ch1 ch2} [list $load_bottom]
trunk vcc      36.0 {ch1 ch2} [list $load_bottom]
trunk rst_n   -52.0 {ch1 ch4 ch5}
trunk rst_b    52.0 {ch1 ch4 ch5}
trunk clamp   -38.0 {ch1} {7.0 81.28}
trunk nbias    38.0 {ch1 ch3}
trunk vlogic  -39.0 {ch5} {51.72}

# across the hv NMOS row
trunk gate_p  -2.0  {ch1 ch2}
trunk gate_n   2.0  {ch1 ch2}
trunk run     -7.0  {ch1 ch2}
trunk store    7.0  {ch1 ch2}
trunk short   -19.5 {ch1 ch2}
trunk pbias    19.5 {ch1 ch2}

# across the hv PMOS row
trunk shift_p -7.8  {ch2 ch3}
trunk shift_n  7.8  {ch2 ch3}

# across the lv NMOS row
trunk strobe      0.0  {ch4 ch5}
trunk drain_b    -2.0  {ch4 ch5}
trunk drain_a     2.0  {ch4 ch5}
trunk out_b      -4.0  {ch4 ch5}
trunk out_a       4.0  {ch4 ch5}
trunk reset      -10.0 {ch4 ch5}
trunk set         10.0 {ch4 ch5}
trunk decision   -13.5 {ch4 ch5}
trunk decision_b  13.5 {ch4 ch5}
trunk cmp         21.0 {ch4 ch5}

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------
reach ch1 in_p -21.0
reach ch1 in_n 21.0
# Both reset lines cross every hold conductor that either crosses, so the
# charge of their opposite edges cancels on each hold node.
foreach channel {ch1 ch4} {
    reach $channel rst_n 52.0
    reach $channel rst_b -52.0
}
reach ch4 strobe -0.3
reach ch4 strobe 0.3
reach ch5 cmp 23.0
crossings
buses

tag in_p   metal3 -21.0 [track_at ch1 in_p -21.0]
tag in_n   metal3 21.0  [track_at ch1 in_n 21.0]
tag strobe metal3 0.0   [track_at ch4 strobe 0.0]
tag rst_n  metal3 -20.0 [track_at ch1 rst_n -20.0]
tag cmp    metal3 23.0  [track_at ch5 cmp 23.0]
tag nbias  metal3 30.0  [track_at ch1 nbias 30.0]
tag vcc    metal3 0.0   [track_at ch1 vcc 0.0] 0.6
tag vlogic metal3 0.0   [track_at ch5 vlogic 0.0] 0.6
tag vss    metal3 0.0   [track_at ch1 vss 0.0] 0.6

tag coll_p   metal3 -10.0 [track_at ch3 coll_p -10.0]
tag coll_n   metal3 10.0  [track_at ch3 coll_n 10.0]
tag tail     metal3 3.0   [track_at ch3 tail 3.0]
tag shift_p  metal3 -7.95 [track_at ch3 shift_p -7.95]
tag shift_n  metal3 7.95  [track_at ch3 shift_n 7.95]
tag hold_p   metal3 -30.0 [track_at ch1 hold_p -30.0]
tag hold_n   metal3 30.0  [track_at ch1 hold_n 30.0]
tag decision metal3 -12.5 [track_at ch4 decision -12.5]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "comparator bbox [box values]"
gds write comparator.gds
quit -noprompt
