fogfree-downmixer HBT headroom of the drawn core
* ----------------------------------------------------------------------------
* core_headroom.sp  peak collector-emitter voltage of the core and its bias
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include core_fixture.spice

* DAC at mid-scale with done, which adds its share of current to the loads
* and so lowers the quad's collector-emitter voltage
vlog   vlogic 0 {vlogic}
xhi    logic_hi vlogic 0 sg13g2_tiehi
xlo    logic_lo vlogic 0 sg13g2_tielo
xdac   logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi logic_hi c_p c_n nbias vcc vlogic 0 trim_dac

* RF, -10 dBm available from 100 ohm
.param arf={sqrt(8*100*1e-4)/2}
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

* collector-emitter voltages
bvce_pair pair_vce 0 v=max(max(v(xcore.tail_p,xcore.xgm.e_p1),v(xcore.tail_p,xcore.xgm.e_p2)),
+                          max(v(xcore.tail_n,xcore.xgm.e_n1),v(xcore.tail_n,xcore.xgm.e_n2)))
bvce_quad quad_vce 0 v=max(max(v(c_p,xcore.tail_p),v(c_n,xcore.tail_p)),
+                          max(v(c_p,xcore.tail_n),v(c_n,xcore.tail_n)))
bvce_foll follower_vce 0 v=max(v(xcore.xld.col_p,if_p),v(xcore.xld.col_n,if_n))
bvce_bias bias_vce 0 v=max(max(v(xbias.col_r,xbias.emit_r),v(xbias.helper_col,helper)),
+                          max(v(xbias.col,xbias.col_r),v(xbias.lo_ref,xbias.lo_mid)))

.option method=gear
.tran 0.4p 3n 0 0.4p
.save v(pair_vce) v(quad_vce) v(follower_vce) v(bias_vce)

.meas tran pair_vce_max     max v(pair_vce)     from=1n to=3n
.meas tran quad_vce_max     max v(quad_vce)     from=1n to=3n
.meas tran follower_vce_max max v(follower_vce) from=1n to=3n
.meas tran bias_vce_max     max v(bias_vce)     from=1n to=3n
.meas tran vce_max_v param='max(max(pair_vce_max,quad_vce_max),max(follower_vce_max,bias_vce_max))'
.end
