* ----------------------------------------------------------------------------
* iq_core_fixture.spice  pair's core with coils, bias and IF loads
* ----------------------------------------------------------------------------
vcc    vcc    0 {vdd}
iref   vcc    iref 100u
rref   vcc    iref 1meg

xbias iref vbp lo_cm nbias helper helper vcc 0 bias_mirror
xcoil rf_p rf_n in_p in_n emit_p emit_n 0 coils
xcore in_p in_n emit_p emit_n lo_p lo_n lo_cm c_i_p c_i_n c_q_p c_q_n
+     if_i_p if_i_n if_q_p if_q_n vbp nbias vcc 0 iq_core

* IF loads
rif_i if_i_p if_i_n 2k
cif_i if_i_p if_i_n 1p
rif_q if_q_p if_q_n 2k
cif_q if_q_p if_q_n 1p
