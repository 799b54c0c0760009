fogfree-downmixer quadrature pair: calibration of both channels, then conversion
* ----------------------------------------------------------------------------
* iq_system.sp  whole pair with its two-channel search by d_cosim
* ----------------------------------------------------------------------------
.include ../cells/iq_gm_pair.spice
.include ../cells/lo_quadrature.spice
.include ../cells/iq_quad.spice
.include ../cells/iq_load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac_half.spice
.include ../cells/comparator.spice
.include ../cells/coils.spice
.include ../cells/iq_core.spice
.include ../cells/iq_downmixer.spice
.include sar_iq_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reset released at 6 ns
.subckt reset_drive rst_n
vrst   rst_n  0 pwl(0 0 5.99n 0 6.01n {vlogic})
.ends reset_drive

* RF, terminated during calibration, -30 dBm at 60 GHz from 52 ns
.param arf={sqrt(8*100*1e-6)/2} rf_start=52n

.include iq_system_fixture.spice

* IF of each channel at 1 GHz by quadrature products
bif_ii if_ii 0 v=v(if_i_p,if_i_n)*cos(6.283185307e9*time)
bif_iq if_iq 0 v=v(if_i_p,if_i_n)*sin(6.283185307e9*time)
bif_qi if_qi 0 v=v(if_q_p,if_q_n)*cos(6.283185307e9*time)
bif_qq if_qq 0 v=v(if_q_p,if_q_n)*sin(6.283185307e9*time)
bif_id if_id 0 v=v(if_i_p,if_i_n)
bif_qd if_qd 0 v=v(if_q_p,if_q_n)

* Steps and rule as in the single mixer's whole-circuit deck
.option method=gear reltol=1e-3
.tran 0.6p 57n 0 0.6p
.save v(if_ii) v(if_iq) v(if_qi) v(if_qq) v(if_id) v(if_qd) v(done) i(vcc)
+     v(trim_i0) v(trim_i1) v(trim_i2) v(trim_i3) v(trim_i4) v(trim_i5)
+     v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5)

* offsets at mid-scale under reset, and after the search
.meas tran offset_before_i     avg v(if_id) from=3n to=6n
.meas tran offset_before_q     avg v(if_qd) from=3n to=6n
.meas tran offset_after_i      avg v(if_id) from=49n to=52n
.meas tran offset_after_q      avg v(if_qd) from=49n to=52n
.meas tran offset_before_i_mv  param='abs(offset_before_i)*1e3'
.meas tran offset_before_q_mv  param='abs(offset_before_q)*1e3'
.meas tran offset_after_i_mv   param='abs(offset_after_i)*1e3'
.meas tran offset_after_q_mv   param='abs(offset_after_q)*1e3'
.meas tran offset_after_mv     param='max(offset_after_i_mv,offset_after_q_mv)'

* codes held after the search
.meas tran done_at    when v(done)='vlogic/2' rise=1
.meas tran done_ns    param='done_at*1e9'
.meas tran trim_i0_v  find v(trim_i0) at=50n
.meas tran trim_i1_v  find v(trim_i1) at=50n
.meas tran trim_i2_v  find v(trim_i2) at=50n
.meas tran trim_i3_v  find v(trim_i3) at=50n
.meas tran trim_i4_v  find v(trim_i4) at=50n
.meas tran trim_i5_v  find v(trim_i5) at=50n
.meas tran trim_q0_v  find v(trim_q0) at=50n
.meas tran trim_q1_v  find v(trim_q1) at=50n
.meas tran trim_q2_v  find v(trim_q2) at=50n
.meas tran trim_q3_v  find v(trim_q3) at=50n
.meas tran trim_q4_v  find v(trim_q4) at=50n
.meas tran trim_q5_v  find v(trim_q5) at=50n
.meas tran final_code_i param='(trim_i0_v>vlogic/2)+2*(trim_i1_v>vlogic/2)+4*(trim_i2_v>vlogic/2)+8*(trim_i3_v>vlogic/2)+16*(trim_i4_v>vlogic/2)+32*(trim_i5_v>vlogic/2)'
.meas tran final_code_q param='(trim_q0_v>vlogic/2)+2*(trim_q1_v>vlogic/2)+4*(trim_q2_v>vlogic/2)+8*(trim_q3_v>vlogic/2)+16*(trim_q4_v>vlogic/2)+32*(trim_q5_v>vlogic/2)'

* conversion once calibrated
.meas tran if_ii_integ  integ v(if_ii) from=54n to=57n
.meas tran if_iq_integ  integ v(if_iq) from=54n to=57n
.meas tran if_qi_integ  integ v(if_qi) from=54n to=57n
.meas tran if_qq_integ  integ v(if_qq) from=54n to=57n
.meas tran conversion_gain_i_db param='20*log10(2/3n*sqrt(if_ii_integ^2+if_iq_integ^2)/arf)'
.meas tran conversion_gain_q_db param='20*log10(2/3n*sqrt(if_qi_integ^2+if_qq_integ^2)/arf)'
.meas tran conversion_gain_db   param='min(conversion_gain_i_db,conversion_gain_q_db)'

* supply power while converting, whole IF periods
.meas tran vcc_current     avg i(vcc) from=54n to=57n
.meas tran supply_power_mw param='-vcc_current*vdd*1e3'
.end
