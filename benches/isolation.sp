fogfree-downmixer LO-to-RF isolation
* ----------------------------------------------------------------------------
* isolation.sp  59 GHz power reaching the RF source
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice
.include ../cells/downmixer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vcc    vcc    0 {vdd}

.include fixture.spice

* RF source, terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* 59 GHz at each RF terminal
* The isolation is the differential power into the 100 ohm source. The common
* mode, which a balun or the LNA's own rejection turns away, is reported apart.
brf_pi rf_pi 0 v=v(rf_p)*cos(6.283185307e9*59*time)
brf_pq rf_pq 0 v=v(rf_p)*sin(6.283185307e9*59*time)
brf_ni rf_ni 0 v=v(rf_n)*cos(6.283185307e9*59*time)
brf_nq rf_nq 0 v=v(rf_n)*sin(6.283185307e9*59*time)

.option method=gear
* One nanosecond of settling is enough. Draw 27 at tt, the worst of 30, read
* 54.29 dB from 1 to 2 ns and 54.32 dB from 1 to 3 ns.
.tran 0.4p 2n 0 0.4p
.save v(rf_pi) v(rf_pq) v(rf_ni) v(rf_nq)

.meas tran rf_pi_integ integ v(rf_pi) from=1n to=2n
.meas tran rf_pq_integ integ v(rf_pq) from=1n to=2n
.meas tran rf_ni_integ integ v(rf_ni) from=1n to=2n
.meas tran rf_nq_integ integ v(rf_nq) from=1n to=2n
.meas tran rf_diff_mw  param='((rf_pi_integ-rf_ni_integ)^2+(rf_pq_integ-rf_nq_integ)^2)/0.25e-18/200*1e3'
.meas tran rf_common_mw param='((rf_pi_integ+rf_ni_integ)^2+(rf_pq_integ+rf_nq_integ)^2)/4/0.25e-18/50*1e3'
.meas tran lo_rf_isolation_db    param='10*log10(1/rf_diff_mw)'
.meas tran lo_rf_common_mode_db  param='10*log10(1/rf_common_mw)'
.end
