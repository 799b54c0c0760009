* ----------------------------------------------------------------------------
* mixer_core.spice  drawn core: pair, quad, loads and followers
* ----------------------------------------------------------------------------
.subckt mixer_core in_p in_n emit_p emit_n lo_p lo_n lo_cm c_p c_n if_p if_n vbp nbias vcc vss
xgm in_p in_n emit_p emit_n tail_p tail_n vbp vss gm_pair
xsw tail_p tail_n lo_p lo_n lo_cm c_p c_n vss switching_quad
xld c_p c_n if_p if_n nbias vcc vss load_follower
.ends mixer_core
