# ----------------------------------------------------------------------------
# bias_mirror.tcl  drawn reference mirror, beta helper and LO common mode
# ----------------------------------------------------------------------------
# Coordinates are in um, origin at the lower left. The small devices sit in
# a row at the bottom and a channel of Metal2 tracks runs above them. The
# PMOS mirror and, to its right, the column of filter capacitors stand over
# the channel. Device terminals rise to the channel on Metal3.

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach device {pmos_mirror_out pmos_mirror_ref pmos_mirror_half nmos_mirror_unit
                cmim_8p cmim_4p cmim_2p cmim_1p rppd_10k rppd_shunt rppd_base
                rppd_filter rppd_upper rppd_middle rppd_lower rsil_emitter
                rsil_isolate} {
    gds read $device.gds
}
load bias_mirror
select top cell

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] procs drawing.tcl]

proc poly_contact {x y} {
    rect poly [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect pc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# One Metal2 track a net. Every drop onto a track widens the track's extent,
# and the tracks are painted last.
set channel_y 36.0
set track_nets {vss iref nbias pgate helper_out ref_base emit_r col_r col
                vbp lo_cm lo_ref lo_mid lo_tap cascode_base vcc}
set index 0
foreach net $track_nets {
    set track_y($net) [expr {$channel_y + 1.2 * $index}]
    set track_x0($net) 1e9
    set track_x1($net) -1e9
    incr index
}

proc reach {net x} {
    global track_x0 track_x1
    set track_x0($net) [expr {min($track_x0($net), $x - 0.3)}]
    set track_x1($net) [expr {max($track_x1($net), $x + 0.3)}]
}

# Metal3 from a Metal1 terminal up (or down) to the net's track
proc rise {net x y} {
    global track_y
    stack 1 3 $x $y
    vwire metal3 $x $y $track_y($net) 0.4
    stack 2 3 $x $track_y($net)
    reach $net $x
}

# Metal3 from a Metal2 bus down to the net's track
proc drop {net x y} {
    global track_y
    stack 2 3 $x $y
    vwire metal3 $x $y $track_y($net) 0.4
    stack 2 3 $x $track_y($net)
    reach $net $x
}

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
ptap 0.0 0.0 101.0 1.0
ptap 0.0 0.0 1.0 [expr {$channel_y + 2.0}]
stack 1 2 0.5 $track_y(vss)
reach vss 0.5

# ----------------------------------------------------------------------------
# NMOS reference and copy, common-centroid
# ----------------------------------------------------------------------------
# xmn0 xmn1 xmn1 xmn0, then the helper's sink. Every finger has its source on
# the left, tied down to the bottom strip. The pitch keeps the thick-oxide
# areas 0.86 um apart (TGO.e).
set nmos_y 8.0
set nmos_top [expr {$nmos_y + 5.0}]
set nmos_x {3.0 6.1 9.2 12.3 16.0}
foreach x $nmos_x name {xmn0a xmn1a xmn1b xmn0b xmh} {
    place nmos_mirror_unit $name $x $nmos_y
    vwire metal1 [expr {$x + 0.15}] 0.5 $nmos_top 0.16
}

# xmn0 gates joined below, each finger's drain contacting them
foreach x {3.0 12.3} {
    rect poly [expr {$x + 0.34}] [expr {$nmos_y - 0.18}] [expr {$x + 1.34}] [expr {$nmos_y - 0.6}]
    vwire metal1 [expr {$x + 1.53}] [expr {$nmos_y - 1.2}] $nmos_y 0.16
    poly_contact [expr {$x + 1.53}] [expr {$nmos_y - 1.0}]
}
rect poly 3.34 [expr {$nmos_y - 0.6}] 14.23 [expr {$nmos_y - 1.4}]

# xmn1 and xmh gates joined above, on nbias
foreach x {6.1 9.2 16.0} {
    rect poly [expr {$x + 0.34}] [expr {$nmos_top + 0.18}] [expr {$x + 1.34}] [expr {$nmos_top + 0.6}]
}
rect poly 6.44 [expr {$nmos_top + 0.6}] 17.34 [expr {$nmos_top + 1.4}]
poly_contact 15.0 [expr {$nmos_top + 1.0}]
vwire metal1 15.0 [expr {$nmos_top + 1.0}] [expr {$nmos_top + 3.5}] 0.3
rise nbias 15.0 [expr {$nmos_top + 3.5}]

# drains up to the channel
foreach x {3.0 6.1 9.2 16.0} net {iref pgate pgate helper_out} {
    set drain [expr {$x + 1.53}]
    vwire metal1 $drain $nmos_top [expr {$nmos_top + 3.5}] 0.16
    rise $net $drain [expr {$nmos_top + 3.5}]
}

# ----------------------------------------------------------------------------
# HBT reference, cascode, helper and diodes
# ----------------------------------------------------------------------------
# Base to the left, emitter in the middle, collector to the right. xqr's
# base, xqh's collector and xqh's emitter have their resistors beside them,
# because wiring on those nets sits inside the helper loop. Run through the
# channel it cost the loop 3 degrees of phase margin, 2 of them on base_r.
set hbt_y 12.0
foreach x {26.0 37.0 48.0 56.0 64.0} name {xqh xqc xqr xqb xql} \
        base {col cascode_base base_r cascode_base lo_ref} \
        emitter {helper_out col_r emit_r lo_tap lo_mid} \
        collector {helper_col col col_r cascode_base lo_ref} {
    place npn13G2 $name $x $hbt_y
    if {$base ne "base_r"} {
        hwire metal1 [expr {$hbt_y - 1.14}] [expr {$x - 2.2}] $x 0.24
        rise $base [expr {$x - 2.2}] [expr {$hbt_y - 1.14}]
    }
    stack 2 3 $x $hbt_y
    vwire metal3 $x $hbt_y $track_y($emitter) 0.4
    stack 2 3 $x $track_y($emitter)
    reach $emitter $x
    if {$collector ne "helper_col"} {
        hwire metal1 [expr {$hbt_y + 1.13}] $x [expr {$x + 2.2}] 0.24
        rise $collector [expr {$x + 2.2}] [expr {$hbt_y + 1.13}]
    }
}

# xrf between the sinks and xqh, its two terminals rising side by side
set filter_x 19.0
place rppd_filter xrf $filter_x 6.0
rise helper_out [expr {$filter_x + 0.4}] [expr {6.0 - 0.28}]
rise vbp [expr {$filter_x + 1.6}] [expr {6.0 + 1.66 + 0.28}]

# xrh stands on xqh's collector
set collector_y [expr {$hbt_y + 1.13}]
set helper_x 30.0
place rppd_10k xrh $helper_x [expr {$collector_y + 0.28}]
hwire metal1 $collector_y 26.0 [expr {$helper_x + 0.25}] 0.24
tag helper_col metal1 28.0 $collector_y 0.5
rise vcc [expr {$helper_x + 0.25}] [expr {$collector_y + 0.56 + 19.0}]

# xrbr stands on its base_r terminal, level with xqr's base
set base_x 43.0
set base_y [expr {$hbt_y - 1.14}]
place rppd_base xrbr $base_x [expr {$base_y + 0.28}]
hwire metal1 $base_y [expr {$base_x + 0.5}] 48.0 0.24
tag base_r metal1 45.5 $base_y 0.5
rise ref_base [expr {$base_x + 0.5}] [expr {$base_y + 0.56 + 22.9}]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Each stands on its lower terminal. The lower terminal rises on the left of
# the body and the upper one straight above it.
set resistor_y 6.0
set x 73.0
foreach {name cell width length lower upper} {
    xrsh rppd_shunt   1.0 19.0  col        col_r
    xrer rsil_emitter 1.0 5.05  emit_r     vss
    xrn  rppd_10k     0.5 19.0  iref       nbias
    xrd1 rppd_upper   1.0 23.8  vcc        lo_mid
    xrd2 rppd_middle  1.0 1.62  lo_mid     lo_tap
    xrd3 rppd_lower   1.0 10.22 lo_tap     vss
    xrl  rsil_isolate 2.0 4.0   lo_ref     lo_cm
} {
    place $cell $name $x $resistor_y
    if {[string match rsil* $cell]} { set offset 0.2 } else { set offset 0.28 }
    set middle [expr {$x + $width / 2.0}]
    set bottom [expr {$resistor_y - $offset}]
    hwire metal1 $bottom [expr {$x - 1.2}] $middle 0.3
    rise $lower [expr {$x - 1.2}] $bottom
    rise $upper $middle [expr {$resistor_y + $length + $offset}]
    set x [expr {$x + $width + 3.0}]
}

# ----------------------------------------------------------------------------
# PMOS mirror
# ----------------------------------------------------------------------------
# xmp1 is two fingers of 390 um on either side of xmp2, xmp0 and xmp3, so
# its centroid is on xmp0. Each finger is one more MOS in every extracted
# run, and four fingers took CI too close to its CPU budget, so xmp2 and
# xmp3 sit beside xmp0 rather than between xmp1 fingers.
# An n-well tie stands in every gap, because LU.a allows 20 um from any part
# of a finger to a tie and the fingers are up to 390 um long.
set pmos_y [expr {$channel_y + 31.0}]
set pmos_pitch 7.0
set pmos_x0 5.0
set fingers {
    pmos_mirror_out  xmp1a 390.0 col
    pmos_mirror_ref  xmp2  120.0 lo_ref
    pmos_mirror_ref  xmp0  120.0 pgate
    pmos_mirror_half xmp3  60.0  cascode_base
    pmos_mirror_out  xmp1b 390.0 col
}
set bus_y(pgate)        [expr {$pmos_y - 7.0}]
set bus_y(cascode_base) [expr {$pmos_y - 5.8}]
set bus_y(lo_ref)       [expr {$pmos_y - 4.6}]
set bus_y(col)          [expr {$pmos_y - 3.4}]
set poly_y0             [expr {$pmos_y - 2.0}]
set poly_y1             [expr {$pmos_y - 0.8}]
set pmos_top            [expr {$pmos_y + 390.0}]
set vcc_y0              [expr {$pmos_top + 1.5}]
set vcc_y1              [expr {$pmos_top + 5.5}]

set pmos_x1 [expr {$pmos_x0 + 4 * $pmos_pitch + 3.68}]
rect nwell [expr {$pmos_x0 - 3.0}] [expr {$pmos_y - 1.0}] [expr {$pmos_x1 + 3.0}] [expr {$vcc_y1 + 0.9}]
ntap $pmos_x0 [expr {$vcc_y1 - 1.0}] $pmos_x1 $vcc_y1
rect metal1 [expr {$pmos_x0 - 2.5}] $vcc_y0 [expr {$pmos_x1 + 2.5}] $vcc_y1
for {set gap 0} {$gap <= 5} {incr gap} {
    set tie [expr {$pmos_x0 + $pmos_pitch * $gap - 1.66}]
    ntap [expr {$tie - 0.5}] $pmos_y [expr {$tie + 0.5}] $pmos_top
    rect metal1 [expr {$tie - 0.5}] $pmos_top [expr {$tie + 0.5}] $vcc_y0
}

set finger 0
foreach {cell name width net} $fingers {
    set x [expr {$pmos_x0 + $pmos_pitch * $finger}]
    place $cell $name $x $pmos_y

    # source up to the vcc bus, widened
    rect metal1 [expr {$x - 0.1}] $pmos_y [expr {$x + 0.4}] $vcc_y0

    # drain widened and down to its bus
    set drain [expr {$x + 3.53}]
    rect metal1 [expr {$drain - 0.25}] $bus_y($net) [expr {$drain + 0.25}] [expr {$pmos_y + $width}]
    stack 1 2 $drain $bus_y($net)
    set bus_x0($net) [expr {[info exists bus_x0($net)] ? min($bus_x0($net), $drain - 0.3) : $drain - 0.3}]

    # gate down to the poly bus
    rect poly [expr {$x + 0.34}] [expr {$pmos_y - 0.18}] [expr {$x + 3.34}] $poly_y1
    incr finger
}
rect poly [expr {$pmos_x0 + 0.34}] $poly_y0 [expr {$pmos_x0 + 4 * $pmos_pitch + 3.34}] $poly_y1

# xmp0's drain takes the gates
poly_contact [expr {$pmos_x0 + 2 * $pmos_pitch + 3.53}] [expr {($poly_y0 + $poly_y1) / 2.0}]

# buses out to their drops beside the channel
foreach net {col lo_ref cascode_base pgate} drop_x {101.0 103.0 105.0 107.0} {
    hwire metal2 $bus_y($net) $bus_x0($net) [expr {$drop_x + 0.3}] 0.5
    drop $net $drop_x $bus_y($net)
}

# vcc down from the outer well tie
set vcc_x [expr {$pmos_x0 - 1.66}]
set vcc_y [expr {($vcc_y0 + $vcc_y1) / 2.0}]
vwire metal1 $vcc_x $track_y(vcc) $pmos_y 1.0
stack 1 2 $vcc_x $track_y(vcc)
reach vcc $vcc_x

# ----------------------------------------------------------------------------
# Filter capacitors
# ----------------------------------------------------------------------------
# The column stands beside the PMOS mirror, col's capacitor nearest the
# drain buses. Top plates are fed on Metal4 along the right of the column,
# bottom plates go to the tie strip on the left.
set cap_x 60.0
set tie_x 56.5
ptap [expr {$tie_x - 0.5}] [expr {$pmos_y - 8.5}] [expr {$tie_x + 0.5}] 396.0
vwire metal1 $tie_x $track_y(vss) [expr {$pmos_y - 8.5}] 1.0
stack 1 2 $tie_x $track_y(vss)
reach vss $tie_x

foreach {name cell size y net feed_x} {
    xccol cmim_4p 52.0 67.0  col          136.0
    xcl   cmim_4p 52.0 121.4 lo_ref       137.5
    xcb   cmim_1p 26.0 175.8 cascode_base 139.0
    xcf   cmim_2p 36.0 204.2 vbp          140.5
    xcn   cmim_8p 73.0 242.6 nbias        142.0
    xcf2  cmim_8p 73.0 320.0 vbp          140.5
} {
    place $cell $name $cap_x $y
    set tab_y [expr {$y + $size / 2.0}]
    stack 2 4 $feed_x $track_y($net)
    reach $net $feed_x
    vwire metal4 $feed_x $track_y($net) $tab_y 0.4
    stack 4 6 $feed_x $tab_y
    rect metal6 [expr {$cap_x + $size - 2.0}] [expr {$tab_y - 0.9}] [expr {$feed_x + 0.9}] [expr {$tab_y + 0.9}]

    rect metal5 [expr {$tie_x - 0.5}] [expr {$tab_y - 1.0}] [expr {$cap_x - 0.1}] [expr {$tab_y + 1.0}]
    stack 1 5 $tie_x $tab_y
}

# ----------------------------------------------------------------------------
# Tracks and labels
# ----------------------------------------------------------------------------
foreach net $track_nets {
    if {$track_x1($net) < $track_x0($net)} { error "track $net has no drop" }
    hwire metal2 $track_y($net) $track_x0($net) $track_x1($net) 0.5
}
foreach net {iref vbp lo_cm nbias helper_out ref_base vss col col_r emit_r
             lo_ref lo_mid lo_tap cascode_base pgate} {
    tag $net metal2 [expr {$track_x0($net) + 0.3}] $track_y($net) 0.5
}
tag vcc metal1 20.0 $vcc_y 1.0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "bias_mirror bbox [box values]"
gds write bias_mirror.gds
quit -noprompt
