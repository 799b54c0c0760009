* ----------------------------------------------------------------------------
* coils.spice  off-core matching and degeneration coils, Q 15
* ----------------------------------------------------------------------------
* The kit has no inductor model, so each coil is a lumped inductance with the
* series resistance that gives Q 15 at 60 GHz.
.subckt coils rf_p rf_n in_p in_n emit_p emit_n vss
* lb and le are tuned on the extracted core, whose base wiring lowers the
* input's real part to about 50 ohm differential.
.param lb=175p le=50p q=15 f0=60g
lb_p rf_p mb_p {lb}
rb_p mb_p in_p {6.2832*f0*lb/q}
lb_n rf_n mb_n {lb}
rb_n mb_n in_n {6.2832*f0*lb/q}
le_p emit_p me_p {le}
re_p me_p vss {6.2832*f0*le/q}
le_n emit_n me_n {le}
re_n me_n vss {6.2832*f0*le/q}
.ends coils
