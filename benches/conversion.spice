* ----------------------------------------------------------------------------
* conversion.spice  RF and LO drive, IF tone at 1 GHz
* ----------------------------------------------------------------------------
* RF, -30 dBm available from 100 ohm
.param arf={sqrt(8*100*1e-6)/2}
vrf_p srf_p 0 sin(0 {arf} 60g)
vrf_n srf_n 0 sin(0 {-arf} 60g)
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* IF at 1 GHz by quadrature products
bif_i if_i 0 v=v(if_p,if_n)*cos(6.283185307e9*time)
bif_q if_q 0 v=v(if_p,if_n)*sin(6.283185307e9*time)

.option method=gear
.tran 0.4p 5n 0 0.4p
.save v(if_i) v(if_q)

.meas tran if_i_integ   integ v(if_i) from=2n to=5n
.meas tran if_q_integ   integ v(if_q) from=2n to=5n
.meas tran if_amplitude param='2/3n*sqrt(if_i_integ^2+if_q_integ^2)'
.meas tran conversion_gain_db param='20*log10(if_amplitude/arf)'
