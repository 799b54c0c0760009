fogfree-downmixer quadrature pair: HBT headroom
* ----------------------------------------------------------------------------
* iq_headroom.sp  peak collector-emitter voltage of the pair's HBTs
* ----------------------------------------------------------------------------
.include ../cells/iq_gm_pair.spice
.include ../cells/lo_quadrature.spice
.include ../cells/iq_quad.spice
.include ../cells/iq_load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac_half.spice
.include ../cells/coils.spice
.include ../cells/iq_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include iq_core_fixture.spice

* DACs at mid-scale with done, which add their share of current to the
* loads and so lower the quads' collector-emitter voltage
vlog   vlogic 0 {vlogic}
xhi    logic_hi vlogic 0 sg13g2_tiehi
xlo    logic_lo vlogic 0 sg13g2_tielo
xdac_i logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi logic_hi c_i_p c_i_n nbias vcc vlogic 0 trim_dac_half
xdac_q logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi logic_hi c_q_p c_q_n nbias vcc vlogic 0 trim_dac_half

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
bvce_pair pair_vce 0 v=max(max(max(v(xcore.tail_i_p,xcore.xgm.e_p1),v(xcore.tail_q_p,xcore.xgm.e_p2)),
+                              max(v(xcore.tail_q_p,xcore.xgm.e_p3),v(xcore.tail_i_p,xcore.xgm.e_p4))),
+                          max(max(v(xcore.tail_i_n,xcore.xgm.e_n1),v(xcore.tail_q_n,xcore.xgm.e_n2)),
+                              max(v(xcore.tail_q_n,xcore.xgm.e_n3),v(xcore.tail_i_n,xcore.xgm.e_n4))))
bvce_quad quad_vce 0 v=max(max(max(v(c_i_p,xcore.tail_i_p),v(c_i_n,xcore.tail_i_p)),
+                              max(v(c_i_p,xcore.tail_i_n),v(c_i_n,xcore.tail_i_n))),
+                          max(max(v(c_q_p,xcore.tail_q_p),v(c_q_n,xcore.tail_q_p)),
+                              max(v(c_q_p,xcore.tail_q_n),v(c_q_n,xcore.tail_q_n))))
bvce_foll follower_vce 0 v=max(max(v(xcore.xld_i.col_p,if_i_p),v(xcore.xld_i.col_n,if_i_n)),
+                              max(v(xcore.xld_q.col_p,if_q_p),v(xcore.xld_q.col_n,if_q_n)))
bvce_lo   buffer_vce 0 v=max(max(v(xcore.lo_i_p,xcore.xlo.tail_i),v(xcore.lo_i_n,xcore.xlo.tail_i)),
+                            max(v(xcore.lo_q_p,xcore.xlo.tail_q),v(xcore.lo_q_n,xcore.xlo.tail_q)))
bvce_bias bias_vce 0 v=max(max(v(xbias.col_r,xbias.emit_r),v(xbias.helper_col,helper)),
+                          max(v(xbias.col,xbias.col_r),v(xbias.lo_ref,xbias.lo_mid)))

.option method=gear
.tran 0.4p 3n 0 0.4p
.save v(pair_vce) v(quad_vce) v(follower_vce) v(buffer_vce) v(bias_vce)

.meas tran pair_vce_max     max v(pair_vce)     from=1n to=3n
.meas tran quad_vce_max     max v(quad_vce)     from=1n to=3n
.meas tran follower_vce_max max v(follower_vce) from=1n to=3n
.meas tran buffer_vce_max   max v(buffer_vce)   from=1n to=3n
.meas tran bias_vce_max     max v(bias_vce)     from=1n to=3n
.meas tran vce_max_v param='max(max(max(pair_vce_max,quad_vce_max),max(follower_vce_max,buffer_vce_max)),bias_vce_max)'
.end
