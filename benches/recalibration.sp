fogfree-downmixer whole circuit: calibration, reset pulse, recalibration
* ----------------------------------------------------------------------------
* recalibration.sp  second calibration after a short reset pulse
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
.include sar_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reset released at 6 ns, then pulsed low once the first search is done
* The pulse ends 100 ps ahead of the clk edge at 67.5 ns, which the
* synchroniser takes at once, so cal_rst_n is low for the least time that
* a pulse of this width can give.
.param reset_pulse=10n release=67.4n
.subckt reset_drive rst_n
vrst   rst_n  0 pwl(0 0 5.99n 0 6.01n {vlogic}
+                   {release-reset_pulse-10p} {vlogic} {release-reset_pulse+10p} 0
+                   {release-10p} 0 {release+10p} {vlogic})
.ends reset_drive

* RF terminated throughout
.param arf=0 rf_start=0

.include system_fixture.spice

* IF and the preamplifier output that the comparator stores
bif_d   if_d   0 v=v(if_p,if_n)
bstored stored 0 v=v(xdut.xcmp.coll_p,xdut.xcmp.coll_n)

.option method=gear reltol=1e-3
.tran 0.4p 112n 0 0.4p
.save v(if_d) v(stored) v(done) v(cal_rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* offsets at mid-scale and after each search
.meas tran offset_before        avg v(if_d) from=3n to=6n
.meas tran offset_first         avg v(if_d) from=49n to=52n
.meas tran offset_second        avg v(if_d) from=109n to=112n
.meas tran offset_before_mv     param='abs(offset_before)*1e3'
.meas tran offset_first_mv      param='abs(offset_first)*1e3'
.meas tran offset_second_mv     param='abs(offset_second)*1e3'

* stored preamplifier output just before each release of the clamps
.meas tran stored_first         avg v(stored) from=12.0n to=12.4n
.meas tran stored_second        avg v(stored) from=72.0n to=72.4n
.meas tran stored_shift_mv      param='abs(stored_second-stored_first)*1e3'

* done and cal_rst_n
.meas tran done_first_at        when v(done)='vlogic/2' rise=1
.meas tran done_clear_at        when v(done)='vlogic/2' fall=1
.meas tran done_second_at       when v(done)='vlogic/2' rise=2
.meas tran cal_low_at           when v(cal_rst_n)='vlogic/2' fall=1
.meas tran cal_high_at          when v(cal_rst_n)='vlogic/2' rise=2
.meas tran done_first_ns        param='done_first_at*1e9'
.meas tran done_clear_ns        param='done_clear_at*1e9'
.meas tran done_second_ns       param='done_second_at*1e9'
.meas tran cal_low_ns           param='(cal_high_at-cal_low_at)*1e9'

* codes after each search, the second read twice to show that it holds
.meas tran first0  find v(trim0) at=50n
.meas tran first1  find v(trim1) at=50n
.meas tran first2  find v(trim2) at=50n
.meas tran first3  find v(trim3) at=50n
.meas tran first4  find v(trim4) at=50n
.meas tran first5  find v(trim5) at=50n
.meas tran second0 find v(trim0) at=109n
.meas tran second1 find v(trim1) at=109n
.meas tran second2 find v(trim2) at=109n
.meas tran second3 find v(trim3) at=109n
.meas tran second4 find v(trim4) at=109n
.meas tran second5 find v(trim5) at=109n
.meas tran held0   find v(trim0) at=112n
.meas tran held1   find v(trim1) at=112n
.meas tran held2   find v(trim2) at=112n
.meas tran held3   find v(trim3) at=112n
.meas tran held4   find v(trim4) at=112n
.meas tran held5   find v(trim5) at=112n
.meas tran code_first  param='(first0>vlogic/2)+2*(first1>vlogic/2)+4*(first2>vlogic/2)+8*(first3>vlogic/2)+16*(first4>vlogic/2)+32*(first5>vlogic/2)'
.meas tran code_second param='(second0>vlogic/2)+2*(second1>vlogic/2)+4*(second2>vlogic/2)+8*(second3>vlogic/2)+16*(second4>vlogic/2)+32*(second5>vlogic/2)'
.meas tran code_held   param='(held0>vlogic/2)+2*(held1>vlogic/2)+4*(held2>vlogic/2)+8*(held3>vlogic/2)+16*(held4>vlogic/2)+32*(held5>vlogic/2)'
.meas tran code_moved  param='abs(code_held-code_second)'
.end
