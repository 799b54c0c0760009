* ----------------------------------------------------------------------------
* core_fixture.spice  drawn core with its coils, bias and IF load
* ----------------------------------------------------------------------------
vcc    vcc    0 {vdd}
iref   vcc    iref 100u
rref   vcc    iref 1meg

xbias iref vbp lo_cm nbias helper helper vcc 0 bias_mirror
xcoil rf_p rf_n in_p in_n emit_p emit_n 0 coils
xcore in_p in_n emit_p emit_n lo_p lo_n lo_cm c_p c_n if_p if_n vbp nbias vcc 0 mixer_core

* IF load
rif if_p if_n 2k
cif if_p if_n 1p
