* ----------------------------------------------------------------------------
* coils.spice  RF port shunts, matching and degeneration coils
* ----------------------------------------------------------------------------
* The kit has no inductor model, so each coil is a lumped inductance with the
* series resistance that gives Q 15 at 60 GHz.
.subckt coils rf_p rf_n in_p in_n emit_p emit_n vss
* lb and le are tuned on the extracted core, whose base wiring lowers the
* input's real part to about 50 ohm differential.
.param lb=235p      $ with the port shunt, centres the match on 60 GHz at every corner
.param le=30p       $ real part near 50 ohm, 7.5 dB of gain on ss with fast passives
.param q=15         $ quality of the off-core coils
.param f0=60g       $ band centre, where Q is taken

* port shunts
* The shunt sits at the port, ahead of Lb. At the core's inputs it adds to
* the core's own capacitance and detunes the match.
xcs_p rf_p vss cap_cmim w=5.5u l=5.5u     $ 46 fF, shunt arm of the two-element match
xcs_n rf_n vss cap_cmim w=5.5u l=5.5u

* base coils
lb_p rf_p mb_p {lb}
rb_p mb_p in_p {6.2832*f0*lb/q}
lb_n rf_n mb_n {lb}
rb_n mb_n in_n {6.2832*f0*lb/q}

* emitter coils
le_p emit_p me_p {le}
re_p me_p vss {6.2832*f0*le/q}
le_n emit_n me_n {le}
re_n me_n vss {6.2832*f0*le/q}
.ends coils
