* ----------------------------------------------------------------------------
* gm_pair.spice  RF transconductance pair, emitters to off-core coils
* ----------------------------------------------------------------------------
.subckt gm_pair in_p in_n emit_p emit_n out_p out_n vbp vss

* DC blocks
xcb_p base_p in_p cap_cmim w=18u l=18u         $ 0.49 pF, 5 ohm at 60 GHz
xcb_n base_n in_n cap_cmim w=18u l=18u

* bias feed
xrb_p vbp base_p vss rppd w=1u l=3.6u           $ 1 kohm, shunts the base little at 60 GHz
xrb_n vbp base_n vss rppd w=1u l=3.6u

* pair, two instances a side
* Two Nx=2 devices of about 1.4 mA each run near the reference's current
* density and average two mismatch draws a side.
xq_p1 out_p base_p e_p1 vss npn13G2 Nx=2         $ 0.7 mA per emitter unit, fT near 290 GHz
xq_p2 out_p base_p e_p2 vss npn13G2 Nx=2
xq_n1 out_n base_n e_n1 vss npn13G2 Nx=2
xq_n2 out_n base_n e_n2 vss npn13G2 Nx=2

* neutralisation
xcx_p out_p base_n cap_cmim w=1.6u l=1.6u      $ 4 fF, about the Cbc of one side
xcx_n out_n base_p cap_cmim w=1.6u l=1.6u

* emitter ballast
xre_p1 e_p1 emit_p vss rsil w=2u l=4.5u         $ 20 ohm, 28 mV at 1.4 mA, halves mismatch
xre_p2 e_p2 emit_p vss rsil w=2u l=4.5u
xre_n1 e_n1 emit_n vss rsil w=2u l=4.5u
xre_n2 e_n2 emit_n vss rsil w=2u l=4.5u
.ends gm_pair
