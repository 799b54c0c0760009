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

.include core_fixture.spice

.include reflection.spice
.end
