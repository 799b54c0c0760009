* ----------------------------------------------------------------------------
* iq_system_fixture.spice  pair with its logic, sources and IF loads
* ----------------------------------------------------------------------------
* The deck defines reset_drive, arf and rf_start and includes the cells.

* supplies and reference
vcc    vcc    0 {vdd}
vlog   vlogic 0 {vlogic}
iref   vcc    iref 100u
rref   vcc    iref 1meg

* clock, 200 MHz rising at 2.5 ns + 5 ns k, and reset from the deck
vclk   clk    0 pulse(0 {vlogic} 2.49n 20p 20p 2.48n 5n)
xreset rst_n  reset_drive

* logic and analog top
xlogic clk rst_n cmp_i cmp_q trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+      trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 strobe done cal_rst_n vlogic 0 sar_iq_logic
xdut   rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref
+      trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+      trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+      done strobe cal_rst_n cmp_i cmp_q vcc vlogic 0 iq_downmixer

* The comparators' SR latches hold either state at rest, so their outputs
* are given a start for the operating point.
.nodeset v(xdut.xcmp_i.decision)=0
.nodeset v(xdut.xcmp_q.decision)=0

* RF at 60 GHz from rf_start, terminated before
vrf_p srf_p 0 sin(0 {arf} 60g {rf_start})
vrf_n srf_n 0 sin(0 {-arf} 60g {rf_start})
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* IF loads
rif_i if_i_p if_i_n 2k
cif_i if_i_p if_i_n 1p
rif_q if_q_p if_q_n 2k
cif_q if_q_p if_q_n 1p
