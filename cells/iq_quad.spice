* ----------------------------------------------------------------------------
* iq_quad.spice  switching quad of one channel, LO from a buffer
* ----------------------------------------------------------------------------
.subckt iq_quad e_p e_n lo_p lo_n lo_cm out_p out_n vss

* LO coupling
xcl_p lo_p base_p cap_cmim w=14u l=14u          $ 0.3 pF, 9 ohm at 59 GHz
xcl_n lo_n base_n cap_cmim w=14u l=14u

* bias feeds
* rppd and not rsil: 1 kohm of rsil is 140 squares, whose area loads the
* base at 59 GHz, while rppd needs under four.
xrb_p base_p lo_cm vss rppd w=1u l=3.6u         $ 1 kohm, light on the buffer's 62 ohm
xrb_n base_n lo_cm vss rppd w=1u l=3.6u

* quad
* Each emitter node has one device on each LO phase, so the LO cancels there.
xq1 out_p base_p e_p vss npn13G2 Nx=1            $ 0.75 mA, as each instance of the single quad
xq2 out_n base_n e_p vss npn13G2 Nx=1
xq3 out_p base_n e_n vss npn13G2 Nx=1
xq4 out_n base_p e_n vss npn13G2 Nx=1

* wire loads
xwb_p base_p vss    cparasitic c=12f
xwb_n base_n vss    cparasitic c=12f
xwb   base_p base_n cparasitic c=5f
xwo_p out_p  vss    cparasitic c=5f
xwo_n out_n  vss    cparasitic c=5f
.ends iq_quad
