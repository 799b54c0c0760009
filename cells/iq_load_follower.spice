* ----------------------------------------------------------------------------
* iq_load_follower.spice  one channel's loads and IF followers
* ----------------------------------------------------------------------------
.subckt iq_load_follower c_p c_n if_p if_n nbias vcc vss

* loads
xrl_p vcc c_p vss rsil w=3u l=119.1u            $ 280 ohm, 0.42 V at 1.5 mA and 27 C
xrl_n vcc c_n vss rsil w=3u l=119.1u

* LO and RF filter
xcf_p c_p vcc cap_cmim w=9.9u l=9.9u            $ 0.15 pF, pole near 3.8 GHz with RL
xcf_n c_n vcc cap_cmim w=9.9u l=9.9u

* followers
xqf_p col_p c_p if_p vss npn13G2 Nx=2           $ 3 mA, 1.5 mA per unit
xqf_n col_n c_n if_n vss npn13G2 Nx=2

* follower collector resistors
* They hold the follower VCE near 0.8 V, so the followers stay under 1.5 V on
* slow resistors at 2.75 V and 85 C. The capacitors must hold the collector
* still at the 1 GHz IF, because its swing adds to the emitter's.
xrc_p vcc col_p vss rsil w=3u l=71.8u           $ 170 ohm, 0.51 V at 3 mA
xrc_n vcc col_n vss rsil w=3u l=71.8u
xcc_p col_p vss cap_cmim w=33u l=40.3u          $ 2 pF, corner at 0.47 GHz with the 170 ohm
xcc_n col_n vss cap_cmim w=33u l=40.3u

* sinks
xms_p if_p nbias vss vss sg13_hv_nmos w=300u l=1u ng=6 ad=57p as=72p pd=302.28u ps=402.88u   $ 30 times the 100 uA reference
xms_n if_n nbias vss vss sg13_hv_nmos w=300u l=1u ng=6 ad=57p as=72p pd=302.28u ps=402.88u

* wire loads
xwc_p  c_p   vss cparasitic c=10f
xwc_n  c_n   vss cparasitic c=10f
xwc    c_p   c_n cparasitic c=9f
xwk_p  col_p vss cparasitic c=10f
xwk_n  col_n vss cparasitic c=10f
xwi_p  if_p  vss cparasitic c=12f
xwi_n  if_n  vss cparasitic c=12f
.ends iq_load_follower
