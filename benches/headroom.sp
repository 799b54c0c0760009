fogfree-downmixer HBT headroom
* ----------------------------------------------------------------------------
* headroom.sp  peak collector-emitter voltage of every HBT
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
* Inner nets of the core carry the extracted netlist's flat names. A name
* that is not in the netlist would be a new floating node at 0 V, so the
* follower collectors are checked before their figure counts.
bvce_pair pair_vce 0 v=max(max(v(xdut.xcore.tail_p,xdut.xcore.xgm_e_p1),v(xdut.xcore.tail_p,xdut.xcore.xgm_e_p2)),
+                          max(v(xdut.xcore.tail_n,xdut.xcore.xgm_e_n1),v(xdut.xcore.tail_n,xdut.xcore.xgm_e_n2)))
bvce_quad quad_vce 0 v=max(max(v(xdut.c_p,xdut.xcore.tail_p),v(xdut.c_n,xdut.xcore.tail_p)),
+                          max(v(xdut.c_p,xdut.xcore.tail_n),v(xdut.c_n,xdut.xcore.tail_n)))
bvce_foll follower_vce 0 v=max(v(xdut.xcore.xld_col_p,if_p),v(xdut.xcore.xld_col_n,if_n))
bcol_min collector_min 0 v=min(v(xdut.xcore.xld_col_p),v(xdut.xcore.xld_col_n))
bvce_bias bias_vce 0 v=max(max(v(xdut.xbias.col_r,xdut.xbias.emit_r),v(xdut.xbias.helper_col,xdut.helper)),
+                          max(v(xdut.xbias.col,xdut.xbias.col_r),v(xdut.xbias.lo_ref,xdut.xbias.lo_mid)))
bvce_comp comparator_vce 0 v=max(v(xdut.xcmp.coll_p,xdut.xcmp.tail),v(xdut.xcmp.coll_n,xdut.xcmp.tail))

.option method=gear
.tran 0.4p 3n 0 0.4p
.save v(pair_vce) v(quad_vce) v(follower_vce) v(collector_min) v(bias_vce) v(comparator_vce)

.meas tran pair_vce_max       max v(pair_vce)       from=1n to=3n
.meas tran quad_vce_max       max v(quad_vce)       from=1n to=3n
.meas tran follower_vce_max   max v(follower_vce)   from=1n to=3n
.meas tran bias_vce_max       max v(bias_vce)       from=1n to=3n
.meas tran comparator_vce_max max v(comparator_vce) from=1n to=3n
.meas tran follower_collector_min_v min v(collector_min) from=1n to=3n
.meas tran vce_found_v param='max(max(max(pair_vce_max,quad_vce_max),max(follower_vce_max,bias_vce_max)),comparator_vce_max)'
.meas tran vce_max_v param='follower_collector_min_v > 1 ? vce_found_v : 99'
.end
