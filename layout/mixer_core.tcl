# ----------------------------------------------------------------------------
# mixer_core.tcl  drawn core: pair, quad, loads and followers
# ----------------------------------------------------------------------------
# Coordinates are in um. The RF axis is x = 0, and the cell grows upward from
# the RF inputs. Right-hand parts are the mirror images (x -> -x) of the left.

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The kit's Nx=1 npn13G2 and the KLayout PCells keep their own GDS, because
# Magic's npn generator writes shapes that the DRC deck refuses.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach device {npn_nx2 cmim_18 cmim_14 cmim_hold cmim_1p6 rppd_bias
                rsil_ballast rsil_term rsil_load rsil_coll nmos_sink} {
    gds read $device.gds
}
load mixer_core
select top cell

# ----------------------------------------------------------------------------
# Drawing procedures
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] procs drawing.tcl]

proc mstack {from to x y} {
    stack $from $to $x $y
    stack $from $to [expr {-$x}] $y
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set columns {-18 -6 6 18}
set pair_y   30.0
set quad_y0  44.0
set quad_y1  56.0

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# A ring and full-width strips keep every N+ area within LU.b's 20 um.
ptap -50.0 -1.0 50.0 0.0
ptap -50.0 209.5 50.0 210.5
ptap -50.0 -1.0 -49.0 210.5
ptap 49.0 -1.0 50.0 210.5
foreach y {38.6 60.6 85.0} {
    ptap -49.0 $y 49.0 [expr {$y + 0.8}]
}
ptap -36.0 134.5 36.0 135.5
mstack 1 2 -35.7 135.0
mhwire metal2 135.0 -35.7 -49.5
mstack 1 2 -49.5 135.0

# ----------------------------------------------------------------------------
# RF inputs: DC blocks, bias resistors, ballast resistors
# ----------------------------------------------------------------------------
# The base takes the top plate, because the bottom plate's substrate
# capacitance costs less gain on the coil side than at the base.
place cmim_18 xcb_p -47.0 12.0
place cmim_18 xcb_n 29.0 12.0
mrect metal5 -47.0 20.0 -48.6 22.0
tag in_p metal5 -48.0 21.0 1.2
tag in_n metal5 48.0 21.0 1.2

place rppd_bias xrb_p -26.5 16.0
place rppd_bias xrb_n 25.5 16.0
mstack 1 2 -26.0 19.88
vwire metal2 -26.0 19.88 27.3
vwire metal2 26.0 19.88 20.8
mstack 1 4 -26.0 15.72
hwire metal4 15.72 -26.3 26.3
tag vbp metal4 0.0 15.72

foreach x $columns name {p1 n1 n2 p2} {
    place rsil_ballast xre_$name [expr {$x - 1.0}] 14.0
    rect via1 [expr {$x - 0.8}] 18.5 [expr {$x + 0.8}] 18.9
    rect via2 [expr {$x - 0.8}] 18.5 [expr {$x + 0.8}] 18.9
    vwire metal3 $x 18.5 30.3 1.0
    stack 2 3 $x 30.0
    rect via1 [expr {$x - 0.8}] 13.6 [expr {$x + 0.8}] 14.0
    tag xgm_e_$name metal3 $x 21.0
}
foreach x {-18 18} {
    vwire metal2 $x 9.2 14.0
    stack 2 3 $x 9.5
}
foreach x {-6 6} {
    vwire metal2 $x 11.2 14.0
}
hwire metal3 9.5 -18.3 18.3
hwire metal2 11.5 -6.3 6.3
tag emit_p metal3 0.0 9.5
tag emit_n metal2 0.0 11.5

# ----------------------------------------------------------------------------
# Pair, p n n p about the axis
# ----------------------------------------------------------------------------
foreach x $columns name {p1 n1 n2 p2} {
    place npn_nx2 xq_$name [expr {$x - 0.925}] $pair_y
    rect via1 [expr {$x - 1.2}] 31.07 [expr {$x + 1.2}] 31.41
}

# bases: p outer, n joined across the axis
mhwire metal1 28.86 -18.0 -24.3 0.24
mstack 1 2 -24.0 28.86
mvwire metal2 -24.0 27.0 29.16
hwire metal1 28.86 -6.0 6.0 0.24
stack 1 3 0.0 28.86
vwire metal3 0.0 20.5 29.16
stack 3 5 0.0 20.5

# base buses, mirror images but for their track
# They run on Metal5, which has the least capacitance to the substrate below
# TopMetal1, and 6.5 um apart, because their mutual capacitance counts twice
# for the differential signal.
hwire metal5 27.0 -27.3 25.3
hwire metal5 20.5 -25.3 27.3
stack 5 6 -27.3 27.0
hwire metal6 27.0 -29.6 -27.3 1.8
stack 5 6 27.3 20.5
hwire metal6 20.5 27.3 29.6 1.8
stack 2 5 -26.0 27.0
stack 2 5 26.0 20.5
mstack 2 5 -24.0 27.0
tag xgm_base_p metal5 -12.0 27.0
tag xgm_base_n metal5 12.0 20.5

# ----------------------------------------------------------------------------
# Neutralisation and tails
# ----------------------------------------------------------------------------
# The 1.6 um MIM's own top plate is narrower than TM1.a allows, so a 1.8 um
# TopMetal1 plate is drawn over it.
place cmim_1p6 xcx_p -31.0 35.0
place cmim_1p6 xcx_n 29.4 35.0

# base_n to xcx_p, base_p to xcx_n
stack 4 5 -25.0 20.5
vwire metal4 -25.0 20.5 33.8
hwire metal4 33.5 -30.3 -24.7
stack 4 5 25.0 27.0
vwire metal4 25.0 27.0 33.8
hwire metal4 33.5 24.7 30.3
mrect metal5 -30.3 33.0 -29.7 34.6
mstack 4 5 -30.0 33.5

# tails: each column's emitter strip runs from the pair collector to the quad
foreach x $columns {
    vwire metal2 $x 31.07 56.77 1.8
}
# The tail buses are 3.8 um apart for the same reason as the base buses, and
# step back to their caps' tracks at the ends.
hwire metal3 34.0 -24.0 18.3
hwire metal3 37.8 -18.3 24.0
vwire metal3 -24.0 34.0 35.5
vwire metal3 24.0 37.0 37.8
hwire metal3 35.5 -26.5 -24.0
hwire metal3 37.0 24.0 26.5
foreach x {-18 18} { stack 2 3 $x 34.0 }
foreach x {-6 6} { stack 2 3 $x 37.8 }
stack 3 6 -26.5 35.5
stack 3 6 26.5 37.0
rect metal6 -31.1 34.6 -25.6 36.5
rect metal6 25.6 34.6 31.1 37.9
tag tail_p metal3 -12.0 34.0
tag tail_n metal3 12.0 37.8

# ----------------------------------------------------------------------------
# Quad, checkerboard of LO phases, a and b of each device point-symmetric
# ----------------------------------------------------------------------------
# row 1: q1a q3a | q4a q2a     row 0: q2b q4b | q3b q1b
# Columns 0 and 3 carry tail_p, columns 1 and 2 tail_n.
foreach x $columns top {xq1a xq3a xq4a xq2a} bottom {xq2b xq4b xq3b xq1b} {
    place npn13G2 $top $x $quad_y1
    place npn13G2 $bottom $x $quad_y0
}

# LO lines: the nearer line feeds row 1, the outer one row 0
proc lo_line {x device_x y header} {
    hwire metal1 $y $device_x $x 0.24
    stack 1 3 $x $y
    vwire metal3 $x $y $header 0.4
    stack 3 4 $x $header
}
set header_low  64.5
set header_high 66.0
lo_line -22.5 -18.0 [expr {$quad_y1 - 1.14}] $header_low
lo_line -23.7 -18.0 [expr {$quad_y0 - 1.14}] $header_high
lo_line -10.5 -6.0  [expr {$quad_y1 - 1.14}] $header_high
lo_line -11.7 -6.0  [expr {$quad_y0 - 1.14}] $header_low
lo_line 10.5  6.0   [expr {$quad_y1 - 1.14}] $header_high
lo_line 11.7  6.0   [expr {$quad_y0 - 1.14}] $header_low
lo_line 22.5  18.0  [expr {$quad_y1 - 1.14}] $header_low
lo_line 23.7  18.0  [expr {$quad_y0 - 1.14}] $header_high

# collectors: row 0 on two tracks, row 1 on one, then the c_p and c_n risers
proc collector {x device_x y track} {
    hwire metal1 $y $device_x $x 0.24
    stack 1 4 $x $y
    vwire metal4 $x $y $track
}
set row0_c_n 49.0
set row0_c_p 50.5
set row1     58.4
foreach x {-13.7 -2.0} device_x {-18.0 -6.0} {
    collector $x $device_x [expr {$quad_y0 + 1.13}] $row0_c_n
    collector [expr {-$x}] [expr {-$device_x}] [expr {$quad_y0 + 1.13}] $row0_c_p
    collector $x $device_x [expr {$quad_y1 + 1.13}] $row1
    collector [expr {-$x}] [expr {-$device_x}] [expr {$quad_y1 + 1.13}] $row1
}
hwire metal4 $row0_c_n -14.0 0.9
hwire metal4 $row0_c_p -0.9 14.0
mhwire metal4 $row1 -14.0 -0.3
stack 4 5 0.6 $row0_c_n
stack 4 5 -0.6 $row0_c_p
mstack 4 5 -0.6 $row1
vwire metal5 -0.6 $row0_c_p 150.8
vwire metal5 0.6 $row0_c_n 150.8

# ----------------------------------------------------------------------------
# LO coupling and terminations
# ----------------------------------------------------------------------------
# The headers are the only LO wires that cross the axis. They swap tracks
# there, lo_p on Metal4 and lo_n through Metal3, so that each half of the LO
# wiring is the mirror image of the other.
hwire metal4 $header_low -27.6 0.3
vwire metal4 0.0 $header_low $header_high
hwire metal4 $header_high -0.3 23.9
hwire metal4 $header_high -23.9 -1.5
stack 3 4 -1.5 $header_high
vwire metal3 -1.5 65.05 $header_high 0.4
hwire metal3 65.25 -1.5 1.5 0.4
vwire metal3 1.5 $header_low 65.45 0.4
stack 3 4 1.5 $header_low
hwire metal4 $header_low 1.5 27.6
tag xsw_base_p metal4 -16.0 $header_low
tag xsw_base_n metal4 16.0 $header_low

place cmim_14 xcl_p -44.0 68.0
place cmim_14 xcl_n 30.0 68.0
tag lo_p metal6 -37.0 75.0 2.0
tag lo_n metal6 37.0 75.0 2.0
mstack 4 5 -27.3 $header_low
mrect metal5 -30.0 64.2 -27.0 68.0

place rsil_term xrt_p -26.0 69.0
place rsil_term xrt_n 24.0 69.0
mstack 1 4 -25.0 68.8
mvwire metal4 -25.0 $header_low 68.8
mstack 1 2 -25.0 82.3
mvwire metal2 -25.0 82.3 84.5
hwire metal2 84.5 -25.3 25.3
tag lo_cm metal2 0.0 84.5

# ----------------------------------------------------------------------------
# Loads, filter caps and followers
# ----------------------------------------------------------------------------
place rsil_coll xrc_p -46.0 88.0
place rsil_coll xrc_n 43.0 88.0
place rsil_load xrl_p -41.0 88.0
place rsil_load xrl_n 38.0 88.0
place cmim_hold xcc_p -36.0 92.0
place cmim_hold xcc_n 3.0 92.0
place cmim_14 xcf_p -34.0 138.5
place cmim_14 xcf_n 20.0 138.5
place npn_nx2 xqf_p -12.925 145.5
place npn_nx2 xqf_n 11.075 145.5

# c_p to the load, the follower base and the filter cap top plate
mstack 4 5 -0.6 86.0
mhwire metal4 86.0 -0.9 -39.8
mstack 1 4 -39.5 87.8
mvwire metal4 -39.5 86.0 87.8
mhwire metal1 144.36 -12.0 -5.0 0.24
mstack 1 5 -5.0 144.36
mhwire metal5 144.36 -5.0 -0.6
mhwire metal5 150.5 -0.9 -18.0
mstack 5 6 -18.0 150.5
mrect metal6 -20.3 149.6 -17.1 151.4
tag c_p metal5 -0.6 110.0
tag c_n metal5 0.6 110.0

# col_p: follower collector, collector resistor, hold cap top plate
mhwire metal1 146.74 -12.0 -16.5 0.44
mstack 1 6 -16.5 146.74
mrect metal6 -17.4 147.6 -15.6 131.0
mstack 1 6 -44.5 87.8
mrect metal6 -45.4 86.9 -25.0 88.7
mrect metal6 -27.0 86.9 -25.0 93.0
tag xld_col_p metal6 -16.5 139.0 1.8
tag xld_col_n metal6 16.5 139.0 1.8

# hold cap bottom plate to the tie strip
mrect metal5 -30.3 132.4 -29.7 135.3
mstack 1 5 -30.0 135.0

# if_p: follower emitter up to the sink drains
mvwire metal2 -12.0 145.0 152.35 1.0

# ----------------------------------------------------------------------------
# Sinks
# ----------------------------------------------------------------------------
# The PCell leaves its gates and diffusion stripes unconnected. Gates are
# joined by poly above, sources run up to the tie ring and drains down to
# Metal2. Each stripe carries up to 1 mA along 50 um, so its Metal1 is
# widened to 0.5 um over the PCell's 0.16 um.
set sink_fingers 6
set sink_pitch   1.38
set sink_length  50.0
set sink_width   [expr {$sink_fingers * $sink_pitch + 0.3}]
set sink_x       [expr {-2.3 - $sink_width}]
set sink_y       152.5
set sink_top     [expr {$sink_y + $sink_length}]
place nmos_sink xms_p $sink_x $sink_y
place nmos_sink xms_n [expr {-$sink_x - $sink_width}] $sink_y

# gates
for {set finger 0} {$finger < $sink_fingers} {incr finger} {
    set gate [expr {$sink_x + 0.34 + $sink_pitch * $finger}]
    mrect poly $gate [expr {$sink_top + 0.18}] [expr {$gate + 1.0}] [expr {$sink_top + 1.0}]
}
mrect poly [expr {$sink_x + 0.34}] [expr {$sink_top + 1.0}] -1.3 [expr {$sink_top + 1.5}]
mrect poly -1.95 [expr {$sink_top + 0.85}] -1.15 [expr {$sink_top + 1.65}]
mrect pc -1.8 [expr {$sink_top + 1.0}] -1.3 [expr {$sink_top + 1.5}]
mrect metal1 -1.9 [expr {$sink_top + 0.9}] -1.2 [expr {$sink_top + 1.6}]
rect metal1 -1.8 [expr {$sink_top + 1.0}] 1.8 [expr {$sink_top + 1.5}]
tag nbias metal1 0.0 [expr {$sink_top + 1.25}] 0.5

# sources up, drains down
for {set stripe 0} {$stripe <= $sink_fingers} {incr stripe} {
    set x [expr {$sink_x + 0.15 + $sink_pitch * $stripe}]
    if {$stripe % 2 == 0} {
        mrect metal1 [expr {$x - 0.25}] $sink_y [expr {$x + 0.25}] 210.0
    } else {
        mrect metal1 [expr {$x - 0.25}] [expr {$sink_y - 1.0}] [expr {$x + 0.25}] $sink_top
        mrect via1 [expr {$x - 0.16}] [expr {$sink_y - 0.85}] [expr {$x + 0.16}] [expr {$sink_y - 0.45}]
    }
}
mhwire metal2 [expr {$sink_y - 0.65}] -12.5 [expr {$sink_x + 0.15 + $sink_pitch * ($sink_fingers - 1) + 0.25}] 1.0
tag if_p metal2 -8.0 [expr {$sink_y - 0.65}]
tag if_n metal2 8.0 [expr {$sink_y - 0.65}]

# ties beside the sinks, joined to the ring and the outer strips
set tie_x [expr {$sink_x - 2.8}]
ptap [expr {$tie_x - 1.0}] [expr {$sink_y - 1.0}] $tie_x 210.0
ptap [expr {-$tie_x}] [expr {$sink_y - 1.0}] [expr {-$tie_x + 1.0}] 210.0
ptap -49.0 178.5 $tie_x 179.7
ptap [expr {-$tie_x}] 178.5 49.0 179.7

# ----------------------------------------------------------------------------
# Supplies on the top metals
# ----------------------------------------------------------------------------
hwire metal7 201.3 -49.0 49.0 2.4
mstack 1 7 -39.5 147.2
mvwire metal7 -39.5 146.1 202.5 2.2
mstack 1 7 -44.5 160.0
mvwire metal7 -44.5 158.9 202.5 2.2
mrect metal5 -33.0 152.5 -31.0 157.1
mstack 5 7 -32.0 156.0
mvwire metal7 -32.0 154.9 202.5 2.2
tag vcc metal7 0.0 201.3 2.2

hwire metal7 210.0 -49.0 49.0 2.4
foreach x {-45.0 0.0 45.0} { stack 1 7 $x 210.0 }
tag vss metal7 0.0 210.0 2.2

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "mixer_core bbox [box values]"
gds write mixer_core.gds
quit -noprompt
