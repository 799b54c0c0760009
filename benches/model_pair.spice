* ----------------------------------------------------------------------------
* model_pair.spice  drawn core under RF tones and the LO
* ----------------------------------------------------------------------------
* The model bench sets the tones' EMF and the LO frequency, probes the pair's
* collector currents by their extracted names and the IF port, and runs the
* transients. The single-tone sweep leaves the second tone at zero.
.include ../cells/coils.spice
.include core_fixture.spice

* RF tones in series, from the 100 ohm source
vrf_p  srf_p mrf_p sin(0 10m 60g)
vrf_n  srf_n mrf_n sin(0 -10m 60g)
vrf2_p mrf_p 0     sin(0 0 59.9g)
vrf2_n mrf_n 0     sin(0 0 59.9g)
rrf_p  srf_p rf_p  50
rrf_n  srf_n rf_n  50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

.option method=gear
