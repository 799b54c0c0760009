* ----------------------------------------------------------------------------
* fixture.spice  analog top with static logic and its IF load
* ----------------------------------------------------------------------------
vlog   vlogic 0 {vlogic}
iref   vcc    iref 100u
rref   vcc    iref 1meg

* logic held by tie cells: code 32, done, latch idle
xhi  logic_hi  vlogic 0 sg13g2_tiehi
xlo  logic_lo  vlogic 0 sg13g2_tielo
xdut rf_p rf_n lo_p lo_n if_p if_n iref logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi
+     logic_hi logic_lo logic_hi cmp vcc vlogic 0 downmixer
ccmp cmp 0 5f

* The comparator's SR latch holds either state at rest, so its output is
* given a start for the operating point, which otherwise can fail to settle.
.nodeset v(xdut.xcmp.decision)=0
.include start_nodes.spice

* IF load
rif if_p if_n 2k
cif if_p if_n 1p
