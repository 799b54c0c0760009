fogfree-downmixer quadrature pair: RF and LO input reflection
* ----------------------------------------------------------------------------
* iq_match.sp  differential S11 at the RF and LO ports
* ----------------------------------------------------------------------------
.include ../cells/iq_gm_pair.spice
.include ../cells/lo_quadrature.spice
.include ../cells/iq_quad.spice
.include ../cells/iq_load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/iq_core.spice

.include iq_core_fixture.spice

* RF and LO ports, each a differential EMF of 2 V in AC when driven
vrf_p srf_p 0 dc 0 ac 1
vrf_n srf_n 0 dc 0 ac -1
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50
vlo_p slo_p 0 dc 0 ac 0
vlo_n slo_n 0 dc 0 ac 0
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* reflections, 2 v(port) / EMF - 1
egam_rf gam_rf_plus 0 rf_p rf_n 1
vgam_rf gam_rf_plus gam_rf dc 0 ac 1
egam_lo gam_lo_plus 0 lo_p lo_n 1
vgam_lo gam_lo_plus gam_lo dc 0 ac 1

* The operating point is solved once before the sweeps because .ac alone
* gives up on it after gmin stepping, which op then completes. The LO port
* is driven in a second sweep with the RF port's source at zero.
.control
op
ac lin 29 57g 64g
meas ac s11_worst_db max vdb(gam_rf) from=57g to=64g
alter @vrf_p[acmag] = 0
alter @vrf_n[acmag] = 0
alter @vlo_p[acmag] = 1
alter @vlo_n[acmag] = 1
alter @vlo_n[acphase] = 180
alter @vgam_rf[acmag] = 0
alter @vgam_lo[acmag] = 1
ac lin 17 57g 61g
meas ac lo_s11_worst_db max vdb(gam_lo) from=57g to=61g
.endc
.end
