fogfree-downmixer beta-helper loop stability
* ----------------------------------------------------------------------------
* bias_loop.sp  loop gain of the beta-helper loop, opened at the base
* ----------------------------------------------------------------------------
* The loop is opened between the helper's emitter, a low impedance, and the
* reference's base resistor, several kohm, so one voltage injection gives the
* return ratio within a fraction of a percent.
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice

* supplies and reference
vcc    vcc    0 {vdd}
iref   vcc    iref 100u
rref   vcc    iref 1meg

xbias iref vbp lo_cm nbias helper_out ref_base vcc 0 bias_mirror
vinject ref_base helper_out dc 0 ac 1

* real loads: the core with its coils, LO and RF terminated
xcoil rf_p rf_n in_p in_n emit_p emit_n 0 coils
xcore in_p in_n emit_p emit_n lo_p lo_n lo_cm c_p c_n if_p if_n vbp nbias vcc 0 mixer_core
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rif if_p if_n 2k
cif if_p if_n 1p

.ac dec 40 1meg 100g
.control
run
let return_ratio = -v(helper_out)/v(ref_base)
let loop_db = db(return_ratio)
let loop_deg = 180/pi*cph(return_ratio)
meas ac unity_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg at=unity_hz
meas ac dc_loop_gain_db find loop_db at=1meg
let phase_margin_deg = 180 + loop_phase_deg
let unity_ghz = unity_hz/1e9
print phase_margin_deg unity_ghz dc_loop_gain_db
.endc
.end
