fogfree-downmixer quadrature pair: gains, image rejection, LO and leakage
* ----------------------------------------------------------------------------
* iq_core.sp  core and LO chain at 60 GHz RF, 59 GHz LO, one window
* ----------------------------------------------------------------------------
.include ../cells/iq_gm_pair.spice
.include ../cells/lo_quadrature.spice
.include ../cells/iq_quad.spice
.include ../cells/iq_load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/iq_core.spice

.include iq_core_fixture.spice

* RF, -30 dBm available from 100 ohm
.param arf={sqrt(8*100*1e-6)/2}
vrf_p srf_p 0 sin(0 {arf} 60g)
vrf_n srf_n 0 sin(0 {-arf} 60g)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* Tone products
* RF at 60 GHz, LO at 59 GHz and IF at 1 GHz each make a whole number of
* periods in the 1 ns window, so one window gives every phasor, and the RF
* drive adds nothing to the 59 GHz phasor at the RF port.
.param w_if={6.283185307e9} w_lo={6.283185307e9*59}
bif_ic if_ic 0 v=v(if_i_p,if_i_n)*cos(w_if*time)
bif_is if_is 0 v=v(if_i_p,if_i_n)*sin(w_if*time)
bif_qc if_qc 0 v=v(if_q_p,if_q_n)*cos(w_if*time)
bif_qs if_qs 0 v=v(if_q_p,if_q_n)*sin(w_if*time)
blo_ic lo_ic 0 v=v(xcore.xsw_i.base_p,xcore.xsw_i.base_n)*cos(w_lo*time)
blo_is lo_is 0 v=v(xcore.xsw_i.base_p,xcore.xsw_i.base_n)*sin(w_lo*time)
blo_qc lo_qc 0 v=v(xcore.xsw_q.base_p,xcore.xsw_q.base_n)*cos(w_lo*time)
blo_qs lo_qs 0 v=v(xcore.xsw_q.base_p,xcore.xsw_q.base_n)*sin(w_lo*time)
brf_c  rf_c  0 v=v(rf_p,rf_n)*cos(w_lo*time)
brf_s  rf_s  0 v=v(rf_p,rf_n)*sin(w_lo*time)

.option method=gear
.tran 0.4p 3n 0 0.4p
.save v(if_ic) v(if_is) v(if_qc) v(if_qs) v(lo_ic) v(lo_is) v(lo_qc) v(lo_qs) v(rf_c) v(rf_s)

* Phasors over 2 to 3 ns
* A tone A cos(w t + p) integrates to cosine part A cos(p) and sine part
* -A sin(p), each times half the window.
.meas tran if_ic_integ integ v(if_ic) from=2n to=3n
.meas tran if_is_integ integ v(if_is) from=2n to=3n
.meas tran if_qc_integ integ v(if_qc) from=2n to=3n
.meas tran if_qs_integ integ v(if_qs) from=2n to=3n
.meas tran lo_ic_integ integ v(lo_ic) from=2n to=3n
.meas tran lo_is_integ integ v(lo_is) from=2n to=3n
.meas tran lo_qc_integ integ v(lo_qc) from=2n to=3n
.meas tran lo_qs_integ integ v(lo_qs) from=2n to=3n
.meas tran rf_c_integ  integ v(rf_c)  from=2n to=3n
.meas tran rf_s_integ  integ v(rf_s)  from=2n to=3n

* Gains
.meas tran if_i_amplitude param='2/1n*sqrt(if_ic_integ^2+if_is_integ^2)'
.meas tran if_q_amplitude param='2/1n*sqrt(if_qc_integ^2+if_qs_integ^2)'
.meas tran conversion_gain_i_db param='20*log10(if_i_amplitude/arf)'
.meas tran conversion_gain_q_db param='20*log10(if_q_amplitude/arf)'
.meas tran conversion_gain_db   param='min(conversion_gain_i_db,conversion_gain_q_db)'
.meas tran gain_imbalance_db    param='conversion_gain_q_db-conversion_gain_i_db'

* Image rejection
* With the Q LO a quarter period behind the I LO, an RF tone above the LO
* gives a Q IF a quarter period ahead of the I IF. With phasors I and Q, the
* wanted sideband is I - jQ and the image I + jQ.
.meas tran wanted_power param='(if_ic_integ-if_qs_integ)^2+(if_qc_integ+if_is_integ)^2'
.meas tran image_power  param='(if_ic_integ+if_qs_integ)^2+(if_qc_integ-if_is_integ)^2'
.meas tran image_rejection_db param='10*log10(wanted_power/image_power)'
.meas tran if_phase_error_deg param='-asin((if_ic_integ*if_qc_integ+if_is_integ*if_qs_integ)/sqrt((if_ic_integ^2+if_is_integ^2)*(if_qc_integ^2+if_qs_integ^2)))*57.29578'

* LO at the quad bases, peak a side, and its quadrature error
.meas tran lo_i_amplitude_v param='1/1n*sqrt(lo_ic_integ^2+lo_is_integ^2)'
.meas tran lo_q_amplitude_v param='1/1n*sqrt(lo_qc_integ^2+lo_qs_integ^2)'
.meas tran lo_quadrature_error_deg param='asin((lo_ic_integ*lo_qc_integ+lo_is_integ*lo_qs_integ)/sqrt((lo_ic_integ^2+lo_is_integ^2)*(lo_qc_integ^2+lo_qs_integ^2)))*57.29578'

* LO at the shared RF port, differential power into the 100 ohm source
.meas tran rf_lo_mw param='(rf_c_integ^2+rf_s_integ^2)/0.25e-18/200*1e3'
.meas tran lo_rf_isolation_db param='10*log10(1/rf_lo_mw)'
.end
