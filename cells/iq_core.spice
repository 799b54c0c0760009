* ----------------------------------------------------------------------------
* iq_core.spice  quadrature core: split pair, LO chain, quads, loads
* ----------------------------------------------------------------------------
.subckt iq_core in_p in_n emit_p emit_n lo_p lo_n lo_cm c_i_p c_i_n c_q_p c_q_n
+ if_i_p if_i_n if_q_p if_q_n vbp nbias vcc vss
xgm   in_p in_n emit_p emit_n tail_i_p tail_i_n tail_q_p tail_q_n vbp vss iq_gm_pair
xlo   lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n nbias vcc vss lo_quadrature
xsw_i tail_i_p tail_i_n lo_i_p lo_i_n lo_cm c_i_p c_i_n vss iq_quad
xsw_q tail_q_p tail_q_n lo_q_p lo_q_n lo_cm c_q_p c_q_n vss iq_quad
xld_i c_i_p c_i_n if_i_p if_i_n nbias vcc vss iq_load_follower
xld_q c_q_p c_q_n if_q_p if_q_n nbias vcc vss iq_load_follower
.ends iq_core
