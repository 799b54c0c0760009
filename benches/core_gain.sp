fogfree-downmixer conversion gain of the drawn core
* ----------------------------------------------------------------------------
* core_gain.sp  core, coils and bias mirror at 60 GHz RF, 59 GHz LO
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice

.include core_fixture.spice

.include conversion.spice
.end
