* ----------------------------------------------------------------------------
* bias_mirror.spice  reference mirror, beta helper and LO common mode
* ----------------------------------------------------------------------------
* helper_out and ref_base are one net in the level above. They are separate
* ports so that the bias_loop bench can open the beta-helper loop there.
.subckt bias_mirror iref vbp lo_cm nbias helper_out ref_base vcc vss

* reference diode
xmn0 iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u      $ 100 uA, the unit of every MOS sink
xrn iref nbias vss rppd w=0.5u l=19u            $ 10 kohm, carries no DC
* The IF sinks' gate-drain capacitance carries the IF's common-mode supply
* ripple into nbias, and follower mismatch turns the sinks' current ripple
* into differential IF. 8 pF here holds nbias to a third of that at 1 pF.
xcn nbias vss cap_cmim w=73u l=73u              $ 8 pF, filters the sinks' gates

* copy to the PMOS mirror
xmn1 pgate nbias vss vss sg13_hv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u    $ 100 uA
xmp0 pgate pgate vcc vcc sg13_hv_pmos w=120u l=3u ng=1 ad=40.8p as=40.8p pd=240.68u ps=240.68u     $ low VSG leaves room under vcc
xmp1 col pgate vcc vcc sg13_hv_pmos w=780u l=3u ng=2 ad=265.2p as=265.2p pd=1561.36u ps=1561.36u     $ 6.5 times, 0.67 mA into the reference at tt
xmp2 lo_ref pgate vcc vcc sg13_hv_pmos w=120u l=3u ng=1 ad=40.8p as=40.8p pd=240.68u ps=240.68u       $ 100 uA into the lo_cm diode, whose VBE sets the quad's VCE
xmp3 cascode_base pgate vcc vcc sg13_hv_pmos w=60u l=3u ng=1 ad=20.4p as=20.4p pd=120.68u ps=120.68u     $ 50 uA into the cascode's diode and on into the divider's tap

* HBT reference and its cascode
* One Nx=1 device at 0.75 mA matches the pair's 0.75 mA per emitter unit.
xqc col cascode_base col_r vss npn13G2 Nx=1     $ base one VBE over the tap, so the reference sees the pair's VCE less 0.16 V at tt
* The shunt gives col_r a DC path while the cascode is off. Without it the
* operating point of the analog top was lost at 85 C and 2.75 V (gmin and
* source stepping failed), though the circuit has one operating point. Its
* current lands in col_r as the cascode's does, so the reference still takes
* the whole mirror current; it only lowers the cascode's output resistance.
xrsh col col_r vss rppd w=1u l=19u              $ 5 kohm, 90 to 160 uA against 0.67 mA
xqr col_r base_r emit_r vss npn13G2 Nx=1
xrer emit_r vss vss rsil w=1u l=5.05u           $ 44 ohm, twice the pair instance's emitter path with its internal re
xrbr ref_base base_r vss rppd w=1u l=22.9u      $ 6 kohm, four times the pair's base path
xccol col vss cap_cmim w=52u l=52u              $ 4 pF, dominant pole of the helper loop

* beta helper
xqh helper_col col helper_out vss npn13G2 Nx=1  $ supplies every base current of the pair
xrh vcc helper_col vss rppd w=0.5u l=19u        $ 10 kohm, holds the helper under 1.5 V at 2.75 V
xmh helper_out nbias vss vss sg13_hv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ 50 uA keeps the helper on

* base filter
xrf helper_out vbp vss rppd w=2u l=1.66u        $ 250 ohm
xcf vbp vss cap_cmim w=36u l=36u                $ 2 pF, corner near 300 MHz
* Supply ripple reaches vbp through the helper loop, and the pair's mismatch
* turns its current ripple into differential IF. The second capacitor filters
* vbp at 100 MHz. In hand runs the worst draw then (11) rose from 43.6 to
* 52.9 dB, and the worst of all 20 draws is now 49.7 dB.
xcf2 vbp vss cap_cmim w=73u l=73u               $ 8 pF more, corner near 60 MHz

* LO common mode, vcc/3 + VBE + 0.31 V (100 uA into lo_mid and 50 uA into the tap)
xql lo_ref lo_ref lo_mid vss npn13G2 Nx=1       $ adds one VBE that tracks the quad's
xrd1 vcc lo_mid vss rppd w=1u l=23.8u           $ 6.2 kohm
xrd2 lo_mid lo_tap vss rppd w=1u l=1.62u        $ 470 ohm, 150 mV at tt over the tap for the cascode's diode
xrd3 lo_tap vss vss rppd w=1u l=10.22u          $ 2.69 kohm, with xrd2 one third of vcc at lo_mid as 3.1 kohm gave
xcl lo_ref vss cap_cmim w=52u l=52u             $ 4 pF, LO common-mode ground
xrl lo_ref lo_cm vss rsil w=2u l=4u             $ isolates the bypass from the LO termination node

* cascode base
* The cascode's base has a diode of its own and is not taken from lo_cm. On
* lo_cm, which the quad's bases load, the operating point of the whole
* analog top failed in gmin and source stepping, though the circuit has one
* operating point. The diode sits on the divider's tap, 140 to 160 mV under
* lo_mid: on lo_mid the cascode had only 0.38 to 0.43 V across it at 85 C
* and 2.75 V, its base-collector junction forward by 0.37 V, and the
* whole-circuit transient failed there with too small a time step.
xqb cascode_base cascode_base lo_tap vss npn13G2 Nx=1   $ half xql's current, on the tap, so the cascode keeps 0.54 V or more
xcb cascode_base vss cap_cmim w=26u l=26u       $ 1 pF, the cascode's base is an AC ground as lo_ref is
.ends bias_mirror
