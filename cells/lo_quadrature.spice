* ----------------------------------------------------------------------------
* lo_quadrature.spice  LO polyphase filter and the I and Q buffers
* ----------------------------------------------------------------------------
.subckt lo_quadrature lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n nbias vcc vss

* AC coupling
xca_p lo_p in_p cap_cmim w=14u l=14u            $ 0.3 pF, 9 ohm at 59 GHz
xca_n lo_n in_n cap_cmim w=14u l=14u

* base bias feed
xrb_p bias in_p vss rppd w=1u l=3.6u            $ 1 kohm, carries only the buffers' base current
xrb_n bias in_n vss rppd w=1u l=3.6u

* ----------------------------------------------------------------------------
* Polyphase filter
* ----------------------------------------------------------------------------
* rppd, not rsil, because rsil's 3100 ppm/K widens the RC span. Each resistor
* is 23 % head resistance, which has no process spread.

* first stage, pole near 55 GHz
* The tied inputs make mid_i_p and mid_i_n copies of the input through R and C
* in parallel, so only the Q side is phase-shifted here.
xr1_ip in_p mid_i_p vss rppd w=2u l=0.887u      $ 150 ohm
xr1_qp in_p mid_q_p vss rppd w=2u l=0.887u
xr1_in in_n mid_i_n vss rppd w=2u l=0.887u
xr1_qn in_n mid_q_n vss rppd w=2u l=0.887u
xc1_ip in_p mid_i_p cap_cmim w=3.53u l=3.53u    $ 19.3 fF
xc1_qp in_n mid_q_p cap_cmim w=3.53u l=3.53u
xc1_in in_n mid_i_n cap_cmim w=3.53u l=3.53u
xc1_qn in_p mid_q_n cap_cmim w=3.53u l=3.53u

* second stage, pole near 63 GHz
xr2_ip mid_i_p base_i_p vss rppd w=2u l=0.887u  $ 150 ohm
xr2_qp mid_q_p base_q_p vss rppd w=2u l=0.887u
xr2_in mid_i_n base_i_n vss rppd w=2u l=0.887u
xr2_qn mid_q_n base_q_n vss rppd w=2u l=0.887u
xc2_ip mid_q_p base_i_p cap_cmim w=3.29u l=3.29u   $ 16.8 fF
xc2_qp mid_i_n base_q_p cap_cmim w=3.29u l=3.29u
xc2_in mid_q_n base_i_n cap_cmim w=3.29u l=3.29u
xc2_qn mid_i_p base_q_n cap_cmim w=3.29u l=3.29u

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
* At 59 GHz the buffers' output is set by their base drive and fT more than
* by the tail, so 5.5 mA gives 7 % less LO than 8 mA and a narrower spread
* over the corners.
*
* Each load is four short rppd segments in series, so that 35 % of it is head
* resistance, which has no process spread and falls by 950 ppm/K. That trims
* the spread of the LO amplitude at the quads' bases between the two
* crossings to within 0.14 to 0.18 V.

* buffer I
xqi_p lo_i_n base_i_p tail_i vss npn13G2 Nx=4     $ 2.75 mA each at balance
xqi_n lo_i_p base_i_n tail_i vss npn13G2 Nx=4
xrli_p0 vcc     lo_i_p1 vss rppd w=6.4u l=0.5u    $ 125 ohm in four segments
xrli_p1 lo_i_p1 lo_i_p2 vss rppd w=6.4u l=0.5u
xrli_p2 lo_i_p2 lo_i_p3 vss rppd w=6.4u l=0.5u
xrli_p3 lo_i_p3 lo_i_p  vss rppd w=6.4u l=0.5u
xrli_n0 vcc     lo_i_n1 vss rppd w=6.4u l=0.5u
xrli_n1 lo_i_n1 lo_i_n2 vss rppd w=6.4u l=0.5u
xrli_n2 lo_i_n2 lo_i_n3 vss rppd w=6.4u l=0.5u
xrli_n3 lo_i_n3 lo_i_n  vss rppd w=6.4u l=0.5u
xmi tail_i nbias vss vss sg13_hv_nmos w=550u l=1u ng=10 ad=104.5p as=118.8p pd=553.8u ps=664.32u   $ 5.5 mA, few long fingers as the IF sinks

* buffer Q
xqq_p lo_q_n base_q_p tail_q vss npn13G2 Nx=4
xqq_n lo_q_p base_q_n tail_q vss npn13G2 Nx=4
xrlq_p0 vcc     lo_q_p1 vss rppd w=6.4u l=0.5u
xrlq_p1 lo_q_p1 lo_q_p2 vss rppd w=6.4u l=0.5u
xrlq_p2 lo_q_p2 lo_q_p3 vss rppd w=6.4u l=0.5u
xrlq_p3 lo_q_p3 lo_q_p  vss rppd w=6.4u l=0.5u
xrlq_n0 vcc     lo_q_n1 vss rppd w=6.4u l=0.5u
xrlq_n1 lo_q_n1 lo_q_n2 vss rppd w=6.4u l=0.5u
xrlq_n2 lo_q_n2 lo_q_n3 vss rppd w=6.4u l=0.5u
xrlq_n3 lo_q_n3 lo_q_n  vss rppd w=6.4u l=0.5u
xmq tail_q nbias vss vss sg13_hv_nmos w=550u l=1u ng=10 ad=104.5p as=118.8p pd=553.8u ps=664.32u

* ----------------------------------------------------------------------------
* Base bias from a replica of the load drop
* ----------------------------------------------------------------------------
* The bases sit one replica load drop and about 0.3 V under vcc (0.67 V at
* tt), so the device that is off peaks at 1.43 V collector-emitter or less at
* 2.75 V and 85 C on every corner, while the device that is on keeps its
* base-collector junction reversed by 0.09 V or more. The buffers' base
* current also flows in the replica, which lowers the bases by a few tens of
* millivolts more on slow transistors.
xrr0 vcc     replica1 vss rppd w=0.64u l=0.5u   $ ten loads at a twentieth of the tail current
xrr1 replica1 replica2 vss rppd w=0.64u l=0.5u
xrr2 replica2 replica3 vss rppd w=0.64u l=0.5u
xrr3 replica3 replica  vss rppd w=0.64u l=0.5u
xro replica bias vss rppd w=1u l=3.792u         $ 1.05 kohm
xmr bias nbias vss vss sg13_hv_nmos w=27.5u l=1u ng=2 ad=5.23p as=9.9p pd=28.26u ps=56.44u   $ 0.28 mA
xcb bias vcc cap_cmim w=36u l=36u               $ 2 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimated until the pair's core is drawn. The buffer outputs run to quads
* on either side of the RF axis, so they carry the longest wires.
xwi_p  in_p     vss cparasitic c=2f
xwi_n  in_n     vss cparasitic c=2f
xwm_ip mid_i_p  vss cparasitic c=2f
xwm_in mid_i_n  vss cparasitic c=2f
xwm_qp mid_q_p  vss cparasitic c=2f
xwm_qn mid_q_n  vss cparasitic c=2f
xwb_ip base_i_p vss cparasitic c=3f
xwb_in base_i_n vss cparasitic c=3f
xwb_qp base_q_p vss cparasitic c=3f
xwb_qn base_q_n vss cparasitic c=3f
xwo_ip lo_i_p   vss cparasitic c=10f
xwo_in lo_i_n   vss cparasitic c=10f
xwo_qp lo_q_p   vss cparasitic c=10f
xwo_qn lo_q_n   vss cparasitic c=10f
.ends lo_quadrature
