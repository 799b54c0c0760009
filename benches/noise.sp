fogfree-downmixer noise figure estimate
* ----------------------------------------------------------------------------
* noise.sp  DSB noise figure estimated from .noise at 60 GHz
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis. The front end is analysed as a
* linear stage at 60 GHz with the quad DC-balanced, from the RF source to the
* differential current of the pair's collectors (sensed across the quad's
* emitter nodes). A hard-switched quad passes that noise while it passes
* 2/pi of the signal into each of two sidebands, so the DSB figure adds
* 10 log(pi^2/8). The quad's switching noise and the IF stage are not in it.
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
vrf_p srf_p 0 dc 0 ac 1
erf_n srf_n 0 srf_p 0 -1
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO terminated, quad DC-balanced
rlo_p lo_p 0 50
rlo_n lo_n 0 50

btemp celsius 0 v=temper
.control
op
let celsius_op = v(celsius)
noise v(xdut.xcore.tail_p,xdut.xcore.tail_n) vrf_p lin 1 60g 60g
setplot noise1
let kelvin = op1.celsius_op + 273.15
let source_density = 4*1.380649e-23*kelvin*25
let nf_front_db = 10*log10(inoise_spectrum^2/source_density)
let nf_dsb_db = nf_front_db + 10*log10(pi^2/8)
print nf_front_db nf_dsb_db
.endc
.end
