# ----------------------------------------------------------------------------
# trim_dac.tcl  drawn trim DAC: sources, steering and shifters
# ----------------------------------------------------------------------------
# Coordinates are in um. The array's centre line is x = 0. The source row
# sits at the bottom with its tracks above it, then the bias row and one row
# a bit, each with its own tracks on top. Devices stand with their width
# along y, gates joined at the bottom and source and drain stripes carried
# up to horizontal Metal3 tracks.

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
gds readonly true
foreach device {dac_src_2u2 dac_src_4u4 dac_src_8u8 dac_src_17u6 dac_src_22u
                dac_src_35u2 dac_src_70u4 dac_copy dac_n_0u3 dac_n_0u6
                dac_n_1u2 dac_n_2u4 dac_n_4u dac_n_8u dac_n_12u dac_n_4u8
                dac_n_9u6 dac_p_0u3 dac_p_0u45 dac_p_0u6 dac_p_1u2 dac_p_2u4
                dac_p_10u
                dac_rppd_steer dac_cmim_steer} {
    gds read $device.gds
}
load trim_dac
select top cell

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] procs drawing.tcl]

# Via stack from metal `from` up to metal `to`, one 0.4 um cut area a level
proc cut_stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# N-well tie with its contact cut 0.15 um inside the diffusion
proc ntap_inset {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Poly contact with its pad, centred on (x, y)
proc gate_contact {x y} {
    rect poly [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect pc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------
# Each channel holds one Metal3 track a net. A stub from a diffusion stripe
# climbs on Metal1 and a stub from a gate on Metal2, and each ends on its own
# track through its vias, so stubs only ever cross other tracks. A track is
# drawn last, only as far as its outermost stub.
proc track {channel net y} {
    global track
    set track($channel,$net) $y
}

proc reach {channel net x} {
    global reach_low reach_high
    set key $channel,$net
    if {![info exists reach_low($key)] || $x < $reach_low($key)} { set reach_low($key) $x }
    if {![info exists reach_high($key)] || $x > $reach_high($key)} { set reach_high($key) $x }
}

proc draw_tracks {} {
    global track reach_low reach_high
    foreach key [array names track] {
        if {![info exists reach_low($key)]} {
            error "track $key has no stub"
        }
        hwire metal3 $track($key) [expr {$reach_low($key) - 0.5}] [expr {$reach_high($key) + 0.5}] 0.4
    }
}

proc track_y {channel net} {
    global track
    if {![info exists track($channel,$net)]} {
        error "no track for $net in channel $channel"
    }
    return $track($channel,$net)
}

proc stripe_stub {channel net x y1 {width 0.3}} {
    set y [track_y $channel $net]
    vwire metal1 $x $y1 [expr {$y + 0.2}] $width
    cut_stack 1 3 $x $y
    reach $channel $net $x
}

proc gate_stub {channel net x y1} {
    set y [track_y $channel $net]
    vwire metal2 $x $y1 [expr {$y + 0.2}] 0.4
    cut_stack 2 3 $x $y
    reach $channel $net $x
}

# ----------------------------------------------------------------------------
# Source row
# ----------------------------------------------------------------------------
# One finger a slot, 7 um apart, bottoms on y = 0. Bit 5's two fingers sit
# at slots -4 and 4, so its centroid is on the centre line, and the single
# fingers fill the slots between them with the largest in the middle. The
# outer slots hold dummies. Ties run up every gap, so no N+ area is more than
# 2 um from one.
set source_pitch   7.0
set source_length  4.0
set source_active  [expr {$source_length + 0.68}]
set channel_a_vss  81.0

# slot, cell, name, drain net
set source_slots {
    {-5 dac_src_70u4 xdummy_l     vss}
    {-4 dac_src_70u4 xsource5a    tail5}
    {-3 dac_src_4u4  xsource0     tail0}
    {-2 dac_src_17u6 xsource2     tail2}
    {-1 dac_src_22u  xunit_ref    unit_bias}
    { 0 dac_src_70u4 xsource4     tail4}
    { 1 dac_src_35u2 xsource3     tail3}
    { 2 dac_src_8u8  xsource1     tail1}
    { 3 dac_src_2u2  xsource_half tail_half}
    { 4 dac_src_70u4 xsource5b    tail5}
    { 5 dac_src_70u4 xdummy_r     vss}
}

# channel A tracks
foreach net {tail_half tail0 tail1 tail2 tail3 tail4 tail5 unit_bias} y {72.5 73.5 74.5 75.5 76.5 77.5 78.5 79.5} {
    track A $net $y
}

foreach slot $source_slots {
    lassign $slot index cell name drain
    set centre [expr {$index * $source_pitch}]
    set x [expr {$centre - $source_active / 2.0}]
    set gate_x1 [expr {$x + 0.34}]
    set gate_x2 [expr {$gate_x1 + $source_length}]

    # A dummy is the poly of a 70.4 um finger over field, tied to vss. With
    # no active under it, extraction finds no device, so the dummies cost no
    # simulation time.
    if {$drain eq "vss"} {
        rect poly $gate_x1 -1.0 $gate_x2 70.58
        continue
    }
    place $cell $name $x 0.0

    # The drain is the stripe nearer the centre line.
    set left  [expr {$x + 0.15}]
    set right [expr {$x + $source_active - 0.15}]
    if {$index < 0} {
        set drain_x $right; set source_x $left
    } else {
        set drain_x $left; set source_x $right
    }
    vwire metal1 $source_x 0.0 $channel_a_vss 0.3
    stripe_stub A $drain $drain_x 0.0

    # gate down to the bias line
    rect poly $gate_x1 -0.18 $gate_x2 -1.0
}

# unit_bias line under the active fingers, up to its track on Metal2
rect poly [expr {-4 * $source_pitch - 2.0}] -1.7 [expr {4 * $source_pitch + 2.0}] -0.9
gate_contact -7.0 -1.3
rect metal1 -7.35 -2.6 -6.65 -1.3
cut_stack 1 2 -7.0 -2.3
gate_stub A unit_bias -7.0 -2.5

# dummies: gates to the outer ties
foreach sign {-1 1} {
    set outer [expr {$sign * 5.5 * $source_pitch}]
    set gate_end [expr {$sign * (5 * $source_pitch - 2.0)}]
    rect poly $gate_end -1.7 $outer -0.9
    gate_contact $outer -1.3
    rect metal1 [expr {$outer - 0.3}] -1.65 [expr {$outer + 0.3}] 0.0
}

# ties in every gap, up to the strip along the top of the row
for {set gap -6} {$gap <= 5} {incr gap} {
    set tie [expr {($gap + 0.5) * $source_pitch}]
    ptap [expr {$tie - 0.3}] 0.0 [expr {$tie + 0.3}] 70.4
    vwire metal1 $tie 0.0 $channel_a_vss
}

# ----------------------------------------------------------------------------
# Bias and bit rows
# ----------------------------------------------------------------------------
# Above the source row sit the bias row and one row a bit, MSB lowest. Each
# row is the mirror image of itself about the centre line, with its own
# tracks on top, so the shifter's cross-coupled nets and the steering gates
# stay within the row. Every device has one finger. Its gate leaves at the
# bottom through a poly contact beside the active, on the side named by
# `side` (1 on the left), and its near stripe is the one beside that contact.
proc mos {cell name x length width side gate near far} {
    global row_y channel
    set active [expr {$length + 0.68}]
    if {$side == 1} {
        set gate_x [expr {$x - 1.0}]
        set near_x [expr {$x + 0.15}]
        set far_x  [expr {$x + $active - 0.15}]
    } else {
        set gate_x [expr {$x + $active + 1.0}]
        set near_x [expr {$x + $active - 0.15}]
        set far_x  [expr {$x + 0.15}]
    }
    place $cell $name $x $row_y

    set gate_x1 [expr {$x + 0.34}]
    set gate_x2 [expr {$gate_x1 + $length}]
    rect poly $gate_x1 [expr {$row_y - 0.18}] $gate_x2 [expr {$row_y - 1.0}]
    if {$side == 1} {
        rect poly $gate_x [expr {$row_y - 1.4}] $gate_x2 [expr {$row_y - 0.6}]
    } else {
        rect poly $gate_x1 [expr {$row_y - 1.4}] $gate_x [expr {$row_y - 0.6}]
    }
    gate_contact $gate_x [expr {$row_y - 1.0}]
    rect metal1 [expr {$gate_x - 0.35}] [expr {$row_y - 2.6}] [expr {$gate_x + 0.35}] [expr {$row_y - 1.0}]
    cut_stack 1 2 $gate_x [expr {$row_y - 2.3}]
    gate_stub $channel $gate $gate_x [expr {$row_y - 2.5}]

    stripe_stub $channel $near $near_x $row_y 0.2
    stripe_stub $channel $far $far_x $row_y 0.2
    return [expr {$x + $active}]
}

# Mirrored pair: the first device at x on the right, its twin at -x on the
# left, of the same length. The twin may be of another width (left_cell), as
# the hold pairs of bits 5 and 4 are. Returns the right device's active edge
# away from the centre line.
proc mpair {cell length width x right left {left_cell ""}} {
    set active [expr {$length + 0.68}]
    lassign $right name gate near far
    set end [mos $cell $name $x $length $width 1 $gate $near $far]
    if {$left_cell eq ""} { set left_cell $cell }
    lassign $left name gate near far
    mos $left_cell $name [expr {-$x - $active}] $length $width -1 $gate $near $far
    return $end
}

# Well of a PMOS group, mirrored, with its tie to vcc at the outer end
proc mwell {x1 x2 height} {
    global row_y channel
    set tie1 [expr {$x2 + 1.3}]
    set tie2 [expr {$tie1 + 0.8}]
    set edge [expr {$tie2 + 0.4}]
    set inner [expr {$x1 - 1.6}]
    if {$inner < 0.62} { set inner [expr {-$edge}] }
    mrect nwell $inner [expr {$row_y - 1.0}] $edge [expr {$row_y + $height + 1.0}]
    foreach sign {1 -1} {
        ntap_inset [expr {$sign * $tie1}] $row_y [expr {$sign * $tie2}] [expr {$row_y + 2.0}]
        stripe_stub $channel vcc [expr {$sign * ($tie1 + $tie2) / 2.0}] [expr {$row_y + 1.0}]
    }
    return $edge
}

# Start a row above the last: tie strip, gate contacts, devices, then tracks
set row_base $channel_a_vss
proc start_row {name tallest nets} {
    global row_y row_base channel row_tie track_pitch
    set channel $name
    if {$row_base != $::channel_a_vss} {
        set row_base [expr {$row_base + 0.4}]
    }
    set row_tie($name) $row_base
    set row_y [expr {$row_base + 3.5}]
    set y [expr {$row_y + $tallest + 1.5}]
    foreach net $nets {
        if {[llength $net] == 2} {
            track $name [lindex $net 0] $y
            track $name [lindex $net 1] $y
        } else {
            track $name $net $y
        }
        set y [expr {$y + 1.0}]
    }
    set row_base [expr {$y + 0.5}]
}

# ----------------------------------------------------------------------------
# Bias row
# ----------------------------------------------------------------------------
# xcopy takes nbias and feeds the PMOS mirror, whose output is the diode
# xunit_ref in the source row.
start_row bias 10.0 {vss nbias pbias unit_bias vcc}
mos dac_copy xcopy -0.84 1.0 5.6 1 nbias vss pbias
set end [mpair dac_p_10u 1.0 10.0 4.5 \
    {xpcopy pbias vcc unit_bias} {xpdiode pbias vcc pbias}]
set edge [mwell 4.5 $end 10.0]
set row_edge(bias) $edge

# ----------------------------------------------------------------------------
# Bit rows
# ----------------------------------------------------------------------------
# From the centre out: the well with the shifter's hold pair and the pull-up
# drivers, then the shifter's pull pair, the pull-down drivers and the
# steering pair. The right half holds shift and drives steer_n, the left
# half is its mirror image on shift_n and steer_p.
#
# The hold pair sits at the centre and the shift tracks lowest, because the
# hold devices are weak and every femtofarad on shift and shift_n slows the
# shifter. Supply tracks separate shift, shift_n and the steering gates.
set bits {5 4 3 2 1 0 _half}
array set steer_cell {5 dac_n_9u6 4 dac_n_4u8 3 dac_n_2u4 2 dac_n_1u2 1 dac_n_0u6 0 dac_n_0u3 _half dac_n_0u3}
array set fall_cell  {5 dac_n_1u2 4 dac_n_0u6 3 dac_n_0u3 2 dac_n_0u3 1 dac_n_0u3 0 dac_n_0u3 _half dac_n_0u3}
array set rise_cell  {5 dac_p_2u4 4 dac_p_1u2 3 dac_p_0u6 2 dac_p_0u3 1 dac_p_0u3 0 dac_p_0u3 _half dac_p_0u3}
array set hold_cell  {5 dac_p_0u45 4 dac_p_0u6 3 dac_p_0u3 2 dac_p_0u3 1 dac_p_0u3 0 dac_p_0u3 _half dac_p_0u3}
array set hold_n_cell {5 dac_p_1u2 4 dac_p_1u2 3 dac_p_0u3 2 dac_p_0u3 1 dac_p_0u3 0 dac_p_0u3 _half dac_p_0u3}
array set pull_cell  {5 dac_n_12u 4 dac_n_8u 3 dac_n_4u 2 dac_n_4u 1 dac_n_4u 0 dac_n_4u _half dac_n_4u}
array set cell_width {
    dac_n_0u3 0.3 dac_n_0u6 0.6 dac_n_1u2 1.2 dac_n_2u4 2.4 dac_n_4u 4.0
    dac_n_8u 8.0 dac_n_12u 12.0 dac_n_4u8 4.8 dac_n_9u6 9.6 dac_p_0u3 0.3 dac_p_0u45 0.45 dac_p_0u6 0.6
    dac_p_1u2 1.2 dac_p_2u4 2.4
}

foreach bit $bits {
    set input [expr {$bit eq "_half" ? "done" : "trim$bit"}]
    set tallest 0.0
    foreach kind {steer fall rise hold hold_n pull} {
        set tallest [expr {max($tallest, $cell_width([set ${kind}_cell($bit)]))}]
    }
    start_row bit$bit $tallest [list shift$bit vss shift_n$bit vcc vsteer [list steer_p$bit steer_n$bit] \
        vlogic $input tail$bit out_p out_n]

    set well_x 1.8
    set end [mpair $hold_cell($bit) 0.4 $cell_width($hold_cell($bit)) $well_x \
        [list xhold_p$bit shift_n$bit vcc shift$bit] \
        [list xhold_n$bit shift$bit vcc shift_n$bit] $hold_n_cell($bit)]

    set x [expr {$end + 2.2}]
    set end [mpair $rise_cell($bit) 0.4 $cell_width($rise_cell($bit)) $x \
        [list xrise_n$bit shift$bit vsteer steer_n$bit] \
        [list xrise_p$bit shift_n$bit vsteer steer_p$bit]]
    set edge [mwell $well_x $end $tallest]

    set x [expr {$edge + 1.8}]
    set end [mpair $pull_cell($bit) 0.45 $cell_width($pull_cell($bit)) $x \
        [list xpull_p$bit vlogic $input shift$bit] \
        [list xpull_n$bit $input vss shift_n$bit]]

    set x [expr {$end + 1.8}]
    set end [mpair $fall_cell($bit) 0.45 $cell_width($fall_cell($bit)) $x \
        [list xfall_n$bit shift$bit vss steer_n$bit] \
        [list xfall_p$bit shift_n$bit vss steer_p$bit]]

    set x [expr {$end + 1.8}]
    set row_edge(bit$bit) [mpair $steer_cell($bit) 0.45 $cell_width($steer_cell($bit)) $x \
        [list xsteer_n$bit steer_n$bit tail$bit out_n] \
        [list xsteer_p$bit steer_p$bit tail$bit out_p]]
}

# ----------------------------------------------------------------------------
# Steering supply filter
# ----------------------------------------------------------------------------
# xcsteer sits above the last row, xrsteer on its right. Each is fed from the
# last row's tracks: vsteer through TopMetal1 to the top plate, vss on Metal5
# to the bottom plate, and vcc to the resistor's upper terminal.
set filter_y [expr {$row_base + 3.0}]
set top_row bit_half
place dac_cmim_steer xcsteer -26.0 $filter_y
place dac_rppd_steer xrsteer 32.5 $filter_y

set vsteer_y [track_y $top_row vsteer]
set lower_y  [expr {$filter_y - 0.28}]
vwire metal1 33.0 $vsteer_y $lower_y 0.4
cut_stack 1 3 33.0 $vsteer_y
reach $top_row vsteer 33.0

cut_stack 3 5 29.5 $vsteer_y
rect via5 29.15 [expr {$vsteer_y - 0.35}] 29.85 [expr {$vsteer_y + 0.35}]
rect metal6 28.6 [expr {$vsteer_y - 0.9}] 30.4 [expr {$filter_y + 10.0}]
rect metal6 24.0 [expr {$filter_y + 8.2}] 30.4 [expr {$filter_y + 10.0}]
reach $top_row vsteer 29.5

set vcc_y   [track_y $top_row vcc]
set upper_y [expr {$filter_y + 9.6 + 0.28}]
hwire metal1 $upper_y 33.0 35.5 0.5
cut_stack 1 2 35.5 $upper_y
vwire metal2 35.5 $vcc_y $upper_y 0.4
cut_stack 2 3 35.5 $vcc_y
reach $top_row vcc 35.5

set vss_y [track_y $top_row vss]
cut_stack 3 5 -29.5 $vss_y
reach $top_row vss -29.5
vwire metal5 -29.5 $vss_y [expr {$filter_y + 10.0}] 0.6
rect metal5 -29.8 [expr {$filter_y + 9.0}] -26.0 [expr {$filter_y + 11.0}]

# ----------------------------------------------------------------------------
# Tie strips under the rows
# ----------------------------------------------------------------------------
# The first strip is the source row's top, and it joins the vss column.
set vss_column -13.0
foreach row [array names row_tie] {
    set half [expr {max($row_edge($row) + 1.5, abs($vss_column) + 1.0)}]
    if {$row eq "bias"} { set half [expr {max($half, 39.0)}] }
    ptap [expr {-$half}] [expr {$row_tie($row) - 0.4}] $half [expr {$row_tie($row) + 0.4}]
    cut_stack 1 4 $vss_column $row_tie($row)
}

# ----------------------------------------------------------------------------
# Columns on Metal4
# ----------------------------------------------------------------------------
# Each shared net climbs on its own column and drops a via onto its track in
# every channel that has one. out_p and out_n run as mirror images between
# vss columns on either side, because the outputs are the loads' high-
# impedance nodes: a column of vcc beside one of them alone carried 3.8 fF
# of supply ripple into out_n and none into out_p.
set columns {
    vss       -13.0
    vss        13.0
    out_p     -15.0
    out_n      15.0
    vss       -17.0
    vss        17.0
    vcc       -19.0
    vcc        19.0
    vlogic    -21.0
    vlogic     21.0
    vsteer    -23.0
    vsteer     23.0
    tail5     -4.5
    tail4     -3.0
    tail3     -1.5
    tail2      0.0
    tail1      1.5
    tail0      3.0
    tail_half  4.5
    unit_bias  6.0
}
set rows [concat A bias [lmap bit $bits {set bit bit$bit}]]
foreach {net x} $columns {
    set low {}
    set high {}
    foreach row $rows {
        if {[info exists track($row,$net)]} {
            set y $track($row,$net)
            cut_stack 3 4 $x $y
            reach $row $net $x
            if {$low eq "" || $y < $low} { set low $y }
            if {$high eq "" || $y > $high} { set high $y }
        }
    }
    if {$net eq "vss"} { set low $channel_a_vss }
    vwire metal4 $x $low $high
}
draw_tracks

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------
foreach {net row} {trim0 bit0 trim1 bit1 trim2 bit2 trim3 bit3 trim4 bit4 trim5 bit5
                   done bit_half out_p bit5 out_n bit5 nbias bias vcc bias vlogic bit5
                   vss bias tail0 A tail1 A tail2 A tail3 A tail4 A tail5 A tail_half A
                   unit_bias A pbias bias vsteer bit_half} {
    tag $net metal3 $reach_low($row,$net) [track_y $row $net]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "trim_dac bbox [box values]"
gds write trim_dac.gds
quit -noprompt
