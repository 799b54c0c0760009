fogfree-downmixer input reflection of the drawn core
* ----------------------------------------------------------------------------
* core_match.sp  core, coils and bias mirror, S11 from 57 to 64 GHz
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice

* supply and reference
vcc    vcc    0 {vdd}
iref   vcc    iref 100u
rref   vcc    iref 1meg

xbias iref vbp lo_cm nbias helper helper vcc 0 bias_mirror
xcoil rf_p rf_n in_p in_n emit_p emit_n 0 coils
xcore in_p in_n emit_p emit_n lo_p lo_n lo_cm c_p c_n if_p if_n vbp nbias vcc 0 mixer_core

* IF load
rif if_p if_n 2k
cif if_p if_n 1p

.include reflection.spice
.end
