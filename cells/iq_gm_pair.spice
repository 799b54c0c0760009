* ----------------------------------------------------------------------------
* iq_gm_pair.spice  RF pair with collectors split between I and Q
* ----------------------------------------------------------------------------
.subckt iq_gm_pair in_p in_n emit_p emit_n out_i_p out_i_n out_q_p out_q_n vbp vss

* DC blocks
xcb_p base_p in_p cap_cmim w=18u l=18u         $ 0.49 pF, 5 ohm at 60 GHz
xcb_n base_n in_n cap_cmim w=18u l=18u

* bias feed
xrb_p vbp base_p vss rppd w=1u l=3.6u           $ 1 kohm, shunts the base little at 60 GHz
xrb_n vbp base_n vss rppd w=1u l=3.6u

* pair, four instances a side in I, Q, Q, I order
* Two Nx=1 devices a channel and side average two mismatch draws, and the
* I, Q, Q, I order gives both channels one centroid.
xq_p1 out_i_p base_p e_p1 vss npn13G2 Nx=1      $ 0.7 mA, the reference's density
xq_p2 out_q_p base_p e_p2 vss npn13G2 Nx=1
xq_p3 out_q_p base_p e_p3 vss npn13G2 Nx=1
xq_p4 out_i_p base_p e_p4 vss npn13G2 Nx=1
xq_n1 out_i_n base_n e_n1 vss npn13G2 Nx=1
xq_n2 out_q_n base_n e_n2 vss npn13G2 Nx=1
xq_n3 out_q_n base_n e_n3 vss npn13G2 Nx=1
xq_n4 out_i_n base_n e_n4 vss npn13G2 Nx=1

* neutralisation
* One capacitor a channel and side, because each channel's collectors are a
* node of their own and carry their own Cbc. Half the single pair's 4 fF is
* near the smallest cmim.
xcx_ip out_i_p base_n cap_cmim w=1.14u l=1.14u  $ 2.1 fF, the Cbc of one channel's side
xcx_in out_i_n base_p cap_cmim w=1.14u l=1.14u
xcx_qp out_q_p base_n cap_cmim w=1.14u l=1.14u
xcx_qn out_q_n base_p cap_cmim w=1.14u l=1.14u

* emitter ballast
xre_p1 e_p1 emit_p vss rsil w=2u l=10.3u        $ 40 ohm, twice the single pair's at half the current, 27 mV
xre_p2 e_p2 emit_p vss rsil w=2u l=10.3u
xre_p3 e_p3 emit_p vss rsil w=2u l=10.3u
xre_p4 e_p4 emit_p vss rsil w=2u l=10.3u
xre_n1 e_n1 emit_n vss rsil w=2u l=10.3u
xre_n2 e_n2 emit_n vss rsil w=2u l=10.3u
xre_n3 e_n3 emit_n vss rsil w=2u l=10.3u
xre_n4 e_n4 emit_n vss rsil w=2u l=10.3u

* wire loads
* Estimated from the drawn single core's extraction until the pair's core is
* drawn. Each channel's collectors run to their own quad.
xwi_p  in_p    vss cparasitic c=5f
xwi_n  in_n    vss cparasitic c=5f
xwb_p  base_p  vss cparasitic c=9f
xwb_n  base_n  vss cparasitic c=9f
xwo_ip out_i_p vss cparasitic c=9f
xwo_in out_i_n vss cparasitic c=9f
xwo_qp out_q_p vss cparasitic c=9f
xwo_qn out_q_n vss cparasitic c=9f
xwe_p  emit_p  vss cparasitic c=4f
xwe_n  emit_n  vss cparasitic c=4f
xwe_p1 e_p1    vss cparasitic c=1.5f
xwe_p2 e_p2    vss cparasitic c=1.5f
xwe_p3 e_p3    vss cparasitic c=1.5f
xwe_p4 e_p4    vss cparasitic c=1.5f
xwe_n1 e_n1    vss cparasitic c=1.5f
xwe_n2 e_n2    vss cparasitic c=1.5f
xwe_n3 e_n3    vss cparasitic c=1.5f
xwe_n4 e_n4    vss cparasitic c=1.5f
.ends iq_gm_pair
