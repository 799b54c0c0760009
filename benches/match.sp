fogfree-downmixer input reflection
* ----------------------------------------------------------------------------
* match.sp  differential S11 at the RF port, 57 to 64 GHz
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

.include reflection.spice
.end
