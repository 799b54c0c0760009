fogfree-downmixer supply ripple rejection
* ----------------------------------------------------------------------------
* ripple.sp  10 mV at 100 MHz on vcc to the differential IF
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice
.include ../cells/downmixer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply with ripple of either sign
.param ripple=10m
.param polarity=1
vcc    vcc    0 sin({vdd} {polarity*ripple} 100meg)

.include fixture.spice

* RF source, terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* 100 MHz in the differential IF
bif_i if_i 0 v=v(if_p,if_n)*cos(6.283185307e8*time)
bif_q if_q 0 v=v(if_p,if_n)*sin(6.283185307e8*time)

* The 100 MHz ripple needs no finer step than the LO's own 17 ps period
* allows, so each 12 ns run takes 1 ps steps by the trapezoidal rule at a
* relative tolerance of 1e-3. Against Gear's rule at 0.8 ps on the same 20
* draws and tt, it read within 0.15 dB in every draw under 55 dB, the
* worst 0.05 dB lower, in two thirds of the CPU time. Above 59 dB the two
* differ by up to 0.52 dB, and in one draw by 8.5 dB (69.3 and 60.8 dB),
* where the IF ripple of a few microvolts meets the run's numerical floor;
* Gear's rule at 1 ps also read 60.8 dB there.
.option method=trap reltol=1e-3

* The IF offset still settles inside the window after the LO starts. Both
* runs keep the same mismatch draw, so half the difference of their 100 MHz
* phasors holds only what follows the ripple's sign.
.control
save v(if_i) v(if_q)

* positive ripple
alterparam polarity=1
reset
tran 1p 12n 0 1p
meas tran if_i_integ integ v(if_i) from=2n to=12n
meas tran if_q_integ integ v(if_q) from=2n to=12n
let sine = @vcc[sin]
let ripple_v = abs(sine[1])

* negative ripple
alterparam polarity=-1
reset
tran 1p 12n 0 1p
meas tran if_i_integ integ v(if_i) from=2n to=12n
meas tran if_q_integ integ v(if_q) from=2n to=12n

* figures
let if_i_half = (tran1.if_i_integ - tran2.if_i_integ)/2
let if_q_half = (tran1.if_q_integ - tran2.if_q_integ)/2
let if_ripple_mv = 2/10n*sqrt(if_i_half^2 + if_q_half^2)*1e3
print if_ripple_mv
let ripple_rejection_db = 20*log10(tran1.ripple_v*1e3/if_ripple_mv)
print ripple_rejection_db
.endc
.end
