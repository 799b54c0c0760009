* ----------------------------------------------------------------------------
* comparator.spice  preamplifier and latch sensing the IF port
* ----------------------------------------------------------------------------

.subckt comparator in_p in_n strobe rst_n cmp nbias vcc vlogic vss

* ----------------------------------------------------------------------------
* Input switches and level shift
* ----------------------------------------------------------------------------

* While rst_n is low, gate_p is cut from in_p and tied to gate_n, so both
* followers see in_n. The port pair itself is never shorted, so the IF offset
* stays visible during reset. The in_n switch stays on and only matches the
* in_p path.
xpass_p   gate_p  run     in_p    vss     sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 2 kohm into the follower gate at 0.86 V input
xpass_n   gate_n  vcc     in_n    vss     sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; copy of xpass_p
xshort    gate_p  short   gate_n  vss     sg13_hv_nmos w=2u  l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; same as the pass switches

* rst_n to vcc levels
xrst_inv_n  rst_b  rst_n  vss     vss     sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u  ; standard-cell inverter
xrst_inv_p  rst_b  rst_n  vlogic  vlogic  sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u  ; standard-cell inverter
xshift_a    store  rst_n  vss     vss     sg13_hv_nmos w=4u  l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; overpowers xload_a at 1.08 V gate drive
xshift_b    run    rst_b  vss     vss     sg13_hv_nmos w=4u  l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; overpowers xload_b at 1.08 V gate drive
xload_a     store  run    vcc     vcc     sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak cross-coupled load
xload_b     run    store  vcc     vcc     sg13_hv_pmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; weak cross-coupled load

* On release, store falls first and opens the hold clamps, run then closes
* xpass_p, and short opens xshort last. gate_p is never left floating, so the
* charge from xshort cannot kick the preamplifier after the clamps open.
xdelay_n    short  run    vss     vss     sg13_hv_nmos w=1u  l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum inverter
xdelay_p    short  run    vcc     vcc     sg13_hv_pmos w=1u  l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum inverter

* ----------------------------------------------------------------------------
* Source followers
* ----------------------------------------------------------------------------

xfollow_p   vss     gate_p  shift_p shift_p sg13_hv_pmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; 0.75 to 0.96 V lift at 50 uA
xfollow_n   vss     gate_n  shift_n shift_n sg13_hv_pmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; 0.75 to 0.96 V lift at 50 uA
xsource_p   shift_p pbias   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; 50 uA, twice xpdiode
xsource_n   shift_n pbias   vcc     vcc     sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; 50 uA, twice xpdiode
xpdiode     pbias   pbias   vcc     vcc     sg13_hv_pmos w=5u  l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 25 uA reference
xpmirror    pbias   nbias   vss     vss     sg13_hv_nmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; quarter of the 100 uA diode

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

xpair_p   coll_p  shift_p tail    vss     npn13G2 Nx=1  ; 100 uA, far below peak fT current
xpair_n   coll_n  shift_n tail    vss     npn13G2 Nx=1  ; 100 uA, far below peak fT current
xtail     tail    nbias   vss     vss     sg13_hv_nmos w=20u l=1u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u  ; 200 uA, twice the nbias diode
xload_p   vcc     coll_p  vss     rsil    w=0.5u l=174u  ; 2.4 kohm, gain near 8, recovers from overload within a clock
xload_n   vcc     coll_n  vss     rsil    w=0.5u l=174u  ; 2.4 kohm, gain near 8, recovers from overload within a clock

* Swing clamp. A large input would otherwise saturate the on side, pull its
* follower down with base current and lift the off side past 1.5 V.
xlimit_p  coll_p  coll_p  coll_n  vss     npn13G2 Nx=1  ; off within 0.3 V of balance
xlimit_n  coll_n  coll_n  coll_p  vss     npn13G2 Nx=1  ; off within 0.3 V of balance

* ----------------------------------------------------------------------------
* Offset storage
* ----------------------------------------------------------------------------

xstore_p  coll_p  hold_p  cap_cmim w=11.5u l=11.5u  ; 200 fF, passes 0.94 of the swing to the latch
xstore_n  coll_n  hold_n  cap_cmim w=11.5u l=11.5u  ; 200 fF, passes 0.94 of the swing to the latch

* The clamps are hv devices gated at vcc levels. At full preamplifier swing a
* hold node rises above vlogic, where an lv clamp would leak and the stored
* offset would drift after a large input.
xclamp_p  hold_p  store   clamp   vss     sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; settles 250 fF within 1 ns
xclamp_n  hold_n  store   clamp   vss     sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; settles 250 fF within 1 ns

* Clamp level at 0.7 vlogic
xdivide_top  vlogic  clamp  vss   rppd w=0.5u l=29u  ; 15 kohm
xdivide_bot  clamp   vss    vss   rppd w=0.5u l=67u  ; 35 kohm, 24 uA from vlogic
xclamp_cap   clamp   vss    cap_cmim w=10u l=10u  ; 150 fF

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* hold_n rises when in_p is above in_n, so side a wins and out_a falls.
xsa_tail    sa_tail   strobe  vss      vss     sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; fires within 1 ns at slow_cold
xsa_in_a    drain_a   hold_n  sa_tail  vss     sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 2.8 mV sigma pair, a sixteenth at the input
xsa_in_b    drain_b   hold_p  sa_tail  vss     sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 2.8 mV sigma pair, a sixteenth at the input
xsa_nx_a    out_a     out_b   drain_a  vss     sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; regeneration
xsa_nx_b    out_b     out_a   drain_b  vss     sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; regeneration
xsa_px_a    out_a     out_b   vlogic   vlogic  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; regeneration
xsa_px_b    out_b     out_a   vlogic   vlogic  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; regeneration
xsa_rst_a   out_a     strobe  vlogic   vlogic  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharge in 2.5 ns
xsa_rst_b   out_b     strobe  vlogic   vlogic  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharge in 2.5 ns
xsa_rst_c   drain_a   strobe  vlogic   vlogic  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharge in 2.5 ns
xsa_rst_d   drain_b   strobe  vlogic   vlogic  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; precharge in 2.5 ns

* Equal loads on out_a and out_b
xbuf_a_n    set       out_a     vss     vss     sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives its NOR inputs and 13 fF of wiring
xbuf_a_p    set       out_a     vlogic  vlogic  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives its NOR inputs and 13 fF of wiring
xbuf_b_n    reset     out_b     vss     vss     sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives its NOR inputs and 13 fF of wiring
xbuf_b_p    reset     out_b     vlogic  vlogic  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives its NOR inputs and 13 fF of wiring

* NOR SR latch, holds while strobe is low
xsr_q_pa    q_mid     reset     vlogic  vlogic  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; series pair, twice the nmos width
xsr_q_pb    decision  decision_b q_mid  vlogic  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; series pair, twice the nmos width
xsr_q_na    decision  reset     vss     vss     sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives 30 fF of wiring
xsr_q_nb    decision  decision_b vss    vss     sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives 30 fF of wiring
xsr_qb_pa   qb_mid    set       vlogic  vlogic  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; series pair, twice the nmos width
xsr_qb_pb   decision_b decision qb_mid  vlogic  sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; series pair, twice the nmos width
xsr_qb_na   decision_b set      vss     vss     sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives 30 fF of wiring
xsr_qb_nb   decision_b decision vss     vss     sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives 30 fF of wiring

* Output buffer
xout_n       cmp       decision_b vss    vss     sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; drives a gate input and the wire to the logic
xout_p       cmp       decision_b vlogic vlogic  sg13_lv_pmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u  ; drives a gate input and the wire to the logic

.ends comparator
