* ----------------------------------------------------------------------------
* iq_downmixer.spice  analog top of the calibrated quadrature pair
* ----------------------------------------------------------------------------
.subckt iq_downmixer rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ done strobe rst_n cmp_i cmp_q vcc vlogic vss
xcoil  rf_p rf_n in_p in_n emit_p emit_n vss coils
xcore  in_p in_n emit_p emit_n lo_p lo_n lo_cm c_i_p c_i_n c_q_p c_q_n
+      if_i_p if_i_n if_q_p if_q_n vbp nbias vcc vss iq_core
xbias  iref vbp lo_cm nbias helper helper vcc vss bias_mirror
xdac_i trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 done c_i_p c_i_n nbias vcc vlogic vss trim_dac_half
xdac_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 done c_q_p c_q_n nbias vcc vlogic vss trim_dac_half
xcmp_i if_i_p if_i_n strobe rst_n cmp_i nbias vcc vlogic vss comparator
xcmp_q if_q_p if_q_n strobe rst_n cmp_q nbias vcc vlogic vss comparator
.ends iq_downmixer
