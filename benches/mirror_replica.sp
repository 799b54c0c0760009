fogfree-downmixer drawn bias mirror output headroom
* ----------------------------------------------------------------------------
* mirror_replica.sp  PMOS mirror output headroom by a bench replica
* ----------------------------------------------------------------------------
* Extraction renumbers the mirror's fingers, so a replica of one xmp1 finger
* is biased at the bench level from the labelled nets pgate and col. The
* B-sources only read those nets and load nothing in the mirror.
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

* replica of one xmp1 finger
bgate    replica_gate  0 v=v(xbias.pgate)
bdrain   replica_drain 0 v=v(xbias.col)
xreplica replica_drain replica_gate vcc vcc sg13_hv_pmos w=390u l=3u ng=1 ad=132.6p as=132.6p pd=780.68u ps=780.68u

.control
op

let mirror_vds_mv   = 1000*abs(@n.xreplica.nsg13_hv_pmos[vds])
let mirror_vdsat_mv = 1000*abs(@n.xreplica.nsg13_hv_pmos[vdss])
let vds_margin_mv   = mirror_vds_mv - mirror_vdsat_mv
let reference_ma    = 2000*abs(@n.xreplica.nsg13_hv_pmos[ids])

let col_v           = v(xbias.col)
let pgate_v         = v(xbias.pgate)
let reference_vce_v = v(xbias.col_r) - v(xbias.emit_r)
let cascode_vce_v   = v(xbias.col) - v(xbias.col_r)
let pair_side_ma    = 500*(l.xcoil.le_p#branch + l.xcoil.le_n#branch)

print mirror_vds_mv mirror_vdsat_mv vds_margin_mv reference_ma
print col_v pgate_v reference_vce_v cascode_vce_v pair_side_ma
.endc
.end
