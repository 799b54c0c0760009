fogfree-downmixer conversion gain and supply power
* ----------------------------------------------------------------------------
* gain.sp  conversion gain at 60 GHz RF, 59 GHz LO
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

.include conversion.spice

* supply power and IF common mode
bif_c if_c 0 v=(v(if_p)+v(if_n))/2
.save v(if_c) i(vcc)
.meas tran vcc_current  avg   i(vcc)  from=2n to=5n
.meas tran if_common_v  avg   v(if_c) from=2n to=5n
.meas tran supply_power_mw    param='-vcc_current*vdd*1e3'
.end
