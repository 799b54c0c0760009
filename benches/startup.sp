fogfree-downmixer HBT headroom at power-up
* ----------------------------------------------------------------------------
* startup.sp  peak collector-emitter voltage through the supply ramp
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

* The ramp is the shortest that the datasheet allows. A faster ramp lifts the
* quad's collectors while its tail current still lags: on ss transistors at
* 2.75 V and 85 C the quad peaked at 1.63 V with a 1.5 us ramp and at
* 2.02 V with 1 us.
.param ramp=5u
.param settle=1u

* supplies and reference, ramped together from zero
vcc    vcc    0 pwl(0 0 {ramp} {vdd})
vlog   vlogic 0 pwl(0 0 {ramp} {vlogic})
iref   vcc    iref pwl(0 0 {ramp} 100u)
rref   vcc    iref 1meg

* logic held by tie cells: code 32, done low, latch idle
xhi  logic_hi  vlogic 0 sg13g2_tiehi
xlo  logic_lo  vlogic 0 sg13g2_tielo
xdut rf_p rf_n lo_p lo_n if_p if_n iref logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi
+     logic_lo logic_lo logic_hi cmp vcc vlogic 0 downmixer
ccmp cmp 0 5f

* RF and LO terminated, no source
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* IF load
rif if_p if_n 2k
cif if_p if_n 1p

* collector-emitter voltages
* Inner nets of the core carry the extracted netlist's flat names. A name
* that is not in the netlist would be a new floating node at 0 V, so the
* follower collectors are checked at the end of the run before any figure
* counts.
bvce_pair pair_vce 0 v=max(max(v(xdut.xcore.tail_p,xdut.xcore.xgm_e_p1),v(xdut.xcore.tail_p,xdut.xcore.xgm_e_p2)),
+                          max(v(xdut.xcore.tail_n,xdut.xcore.xgm_e_n1),v(xdut.xcore.tail_n,xdut.xcore.xgm_e_n2)))
bvce_quad quad_vce 0 v=max(max(v(xdut.c_p,xdut.xcore.tail_p),v(xdut.c_n,xdut.xcore.tail_p)),
+                          max(v(xdut.c_p,xdut.xcore.tail_n),v(xdut.c_n,xdut.xcore.tail_n)))
bvce_foll follower_vce 0 v=max(v(xdut.xcore.xld_col_p,if_p),v(xdut.xcore.xld_col_n,if_n))
bcol_min collector_min 0 v=min(v(xdut.xcore.xld_col_p),v(xdut.xcore.xld_col_n))
bvce_bias bias_vce 0 v=max(max(max(v(xdut.xbias.col_r,xdut.xbias.emit_r),v(xdut.xbias.helper_col,xdut.helper)),
+                          max(v(xdut.xbias.col,xdut.xbias.col_r),v(xdut.xbias.lo_ref,xdut.xbias.lo_mid))),
+                          v(xdut.xbias.cascode_base,xdut.xbias.lo_tap))
bvce_comp comparator_vce 0 v=max(max(v(xdut.xcmp.coll_p,xdut.xcmp.tail),v(xdut.xcmp.coll_n,xdut.xcmp.tail)),
+                          abs(v(xdut.xcmp.coll_p,xdut.xcmp.coll_n)))

* The run starts from zero supplies with uic. An operating point at zero
* supplies sends the HBT thermal nodes to NaN in the first Newton step, and
* only gmin stepping recovers it. The 2 ns step limit at reltol 1e-3 gave
* the peaks of a 1 us ramp within 1.5 mV of a 0.2 ns limit at 1e-4.
.option method=gear reltol=1e-3
.tran 2n {ramp+settle} 0 2n uic
.save v(pair_vce) v(quad_vce) v(follower_vce) v(collector_min) v(bias_vce) v(comparator_vce)

* peaks over the whole run
.meas tran pair_vce_max       max v(pair_vce)
.meas tran quad_vce_max       max v(quad_vce)
.meas tran follower_vce_max   max v(follower_vce)
.meas tran bias_vce_max       max v(bias_vce)
.meas tran comparator_vce_max max v(comparator_vce)

* settled, last 100 ns
.meas tran quad_vce_end_v           avg v(quad_vce)      from={ramp+0.9*settle}
.meas tran follower_collector_end_v min v(collector_min) from={ramp+0.9*settle}

.meas tran vce_found_v param='max(max(max(pair_vce_max,quad_vce_max),max(follower_vce_max,bias_vce_max)),comparator_vce_max)'
.meas tran vce_max_v param='follower_collector_end_v > 1 ? vce_found_v : 99'
.end
