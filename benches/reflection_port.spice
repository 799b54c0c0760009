* ----------------------------------------------------------------------------
* reflection_port.spice  RF port in AC and its reflection, LO terminated
* ----------------------------------------------------------------------------
* RF port, differential EMF of 2 V in AC
vrf_p srf_p 0 dc 0 ac 1
vrf_n srf_n 0 dc 0 ac -1
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO terminated, quad DC-balanced
rlo_p lo_p 0 50
rlo_n lo_n 0 50

* reflection, 2 v(rf_p,rf_n) / EMF - 1
egam gam_plus 0 rf_p rf_n 1
vgam gam_plus gam dc 0 ac 1
