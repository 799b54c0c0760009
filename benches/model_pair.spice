* ----------------------------------------------------------------------------
* model_pair.spice  pair and quad under a 60 GHz tone and the LO
* ----------------------------------------------------------------------------
* The model bench sets the tone's EMF, probes the pair's and the quad's
* collector currents by their extracted names, and runs the transients.
.include ../cells/coils.spice
.include core_fixture.spice

* RF at 60 GHz from the 100 ohm source
vrf_p srf_p 0 sin(0 10m 60g)
vrf_n srf_n 0 sin(0 -10m 60g)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

.option method=gear
