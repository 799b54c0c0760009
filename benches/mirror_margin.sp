fogfree-downmixer bias mirror headroom
* ----------------------------------------------------------------------------
* mirror_margin.sp  PMOS mirror output headroom and bias nets
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice

.include core_fixture.spice

* LO and RF terminated
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50

.control
op

* output device of the PMOS mirror
let mirror_vds_mv   = 1000*abs(@n.xbias.xmp1.nsg13_hv_pmos[vds])
let mirror_vdsat_mv = 1000*abs(@n.xbias.xmp1.nsg13_hv_pmos[vdss])
let vds_margin_mv   = mirror_vds_mv - mirror_vdsat_mv
let reference_ma    = 1000*abs(@n.xbias.xmp1.nsg13_hv_pmos[ids])

* bias nets
let vbp_v           = v(vbp)
let nbias_v         = v(nbias)
let lo_cm_v         = v(lo_cm)
let reference_vce_v = v(xbias.col_r) - v(xbias.emit_r)
let cascode_vce_v   = v(xbias.col) - v(xbias.col_r)
let pair_side_ma    = 500*(l.xcoil.le_p#branch + l.xcoil.le_n#branch)

print mirror_vds_mv mirror_vdsat_mv vds_margin_mv reference_ma
print vbp_v nbias_v lo_cm_v reference_vce_v cascode_vce_v pair_side_ma
.endc
.end
