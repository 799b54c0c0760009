fogfree-downmixer noise figure estimate
* ----------------------------------------------------------------------------
* noise.sp  DSB noise figure estimated from .noise
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the estimate has two parts.
*
* RF band: the front end is analysed as a linear stage at 60 GHz with the
* quad DC-balanced, from the RF source to the differential current of the
* pair's collectors (sensed across the quad's emitter nodes). A hard-switched
* quad passes that noise while it passes 2/pi of the signal into each of two
* sidebands, so the DSB figure adds 10 log(pi^2/8). This part holds the RF
* source, the coils and the pair.
*
* Baseband: .noise at the IF port at 1 GHz with the quad frozen at 16 LO
* phases over one period, averaged over the phases. Each phase is set by DC
* currents into the two quad base nets, because DC on the LO port does not
* pass the coupling capacitors. It holds every device but the RF source, the
* coils and the pair, whose 1 GHz noise a balanced quad moves away from the
* IF. It is referred to the input through the conversion gain of a short
* transient in the same deck.
*
* Left out: noise folded from the LO harmonics other than the first, the
* cyclostationary correlation between phases, and any noise of the LO
* source other than its 50 ohm terminations. The pair's ballast and bias
* resistors are counted in the baseband part as well, because extraction
* numbers them afresh and no name picks them out, so the estimate is
* pessimistic by their share.
*
* Names of the core's inner nets and transistors are the extracted netlist's.
* A base resistance far from 50 ohm means a phase current found no base net,
* and counts as a failed phase.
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

* supply
vcc    vcc    0 {vdd}

.include fixture.spice

* RF source, one generator with its image on the n side
.param arf={sqrt(8*100*1e-6)/2}
vrf_p srf_p 0 dc 0 ac 1 sin(0 {arf} 60g)
erf_n srf_n 0 srf_p 0 -1
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm, silent in .noise
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* LO phase currents into the quad bases, zero but in the phase sweep
ilo_p 0 xdut.xcore.xsw_base_p dc 0
ilo_n 0 xdut.xcore.xsw_base_n dc 0

* IF at 1 GHz and LO at the quad bases, by quadrature products
bif_i if_i 0 v=v(if_p,if_n)*cos(6.283185307e9*time)
bif_q if_q 0 v=v(if_p,if_n)*sin(6.283185307e9*time)
blo_i lo_i 0 v=v(xdut.xcore.xsw_base_p,xdut.xcore.xsw_base_n)*cos(6.283185307e9*59*time)
blo_q lo_q 0 v=v(xdut.xcore.xsw_base_p,xdut.xcore.xsw_base_n)*sin(6.283185307e9*59*time)

btemp celsius 0 v=temper
.option method=gear
.control
set excluded = ( rrf_p rrf_n r.xdut.xcoil.rb_p r.xdut.xcoil.rb_n r.xdut.xcoil.re_p r.xdut.xcoil.re_n
+ q.xdut.xcore.xgm_xq_p1.qnpn13g2 q.xdut.xcore.xgm_xq_p2.qnpn13g2 q.xdut.xcore.xgm_xq_n1.qnpn13g2 q.xdut.xcore.xgm_xq_n2.qnpn13g2 )

* Vectors that outlive the analyses are made in the constants plot first,
* because a let with a plot prefix does not create one.
let arf = sqrt(8*100*1e-6)/2
let phases = 16
let kelvin = 0
let f_front_dsb = 0
let gain = 0
let lo_base = 0
let bb_density = 0
let phase_error_max = 0
let k = 0
let iphase = 0
let iphase_n = 0
let ohms = 50

* RF-band part
op
let const.kelvin = v(celsius) + 273.15
noise v(xdut.xcore.tail_p,xdut.xcore.tail_n) vrf_p lin 1 60g 60g
setplot noise1
let source_density = 4*1.380649e-23*kelvin*25
let nf_front_db = 10*log10(inoise_spectrum^2/source_density)
let const.f_front_dsb = inoise_spectrum^2/source_density*pi^2/8
print nf_front_db
destroy all

* conversion gain and LO amplitude at the bases
save if_i if_q lo_i lo_q
tran 0.4p 5n 0 0.4p
meas tran if_i_integ integ v(if_i) from=2n to=5n
meas tran if_q_integ integ v(if_q) from=2n to=5n
meas tran lo_i_integ integ v(lo_i) from=2n to=5n
meas tran lo_q_integ integ v(lo_q) from=2n to=5n
let const.gain = 2/3n*sqrt(if_i_integ^2+if_q_integ^2)/arf
let const.lo_base = 2/3n*sqrt(lo_i_integ^2+lo_q_integ^2)
let conversion_gain_db = 20*log10(gain)
let lo_base_mv = lo_base*1e3
print conversion_gain_db lo_base_mv
destroy all
delete all
save all

* base resistance that the phase currents see, from the peak phase
let const.iphase = lo_base/2/ohms
let const.iphase_n = -iphase
alter ilo_p dc = $&iphase
alter ilo_n dc = $&iphase_n
op
let const.ohms = ohms*(v(xdut.xcore.xsw_base_p) - v(xdut.xcore.xsw_base_n))/lo_base
let base_ohms = ohms
print base_ohms
if abs(ohms - 50) > 25
  let const.phase_error_max = 1
end
destroy all

* baseband part over the LO phases
while k < phases
  let vdiff = lo_base*cos(2*pi*k/phases)
  let const.iphase = vdiff/2/ohms
  let const.iphase_n = -iphase
  alter ilo_p dc = $&iphase
  alter ilo_n dc = $&iphase_n
  op
  let base_diff = v(xdut.xcore.xsw_base_p) - v(xdut.xcore.xsw_base_n)
  let phase_error = abs(base_diff - vdiff)/lo_base
  if phase_error > phase_error_max
    let const.phase_error_max = phase_error
  end
  let base_mv = base_diff*1e3
  print k base_mv
  noise v(if_p,if_n) vrf_p lin 1 1g 1g 1
  setplot noise1
  let excluded_density = 0
  foreach device $excluded
    let excluded_density = excluded_density + onoise_{$device}^2
  end
  let const.bb_density = bb_density + (onoise_spectrum^2 - excluded_density)/phases
  destroy all
  let const.k = k + 1
end

* DSB figure
let baseband_nv = sqrt(bb_density)*1e9
let source_out = 2*gain^2*1.380649e-23*kelvin*100
let f_dsb = f_front_dsb + bb_density/source_out
let nf_front_dsb_db = 10*log10(f_front_dsb)
let nf_dsb_db = 10*log10(f_dsb)
let phase_error_pct = phase_error_max*100
print baseband_nv nf_front_dsb_db nf_dsb_db phase_error_pct
.endc
.end
