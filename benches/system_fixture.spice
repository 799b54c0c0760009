* ----------------------------------------------------------------------------
* system_fixture.spice  whole circuit with its logic, sources and IF load
* ----------------------------------------------------------------------------
* The deck defines the subcircuit reset_drive, which drives rst_n, and the
* parameters arf and rf_start, and includes the cells, because signoff swaps
* cell includes. Keep the devices in the order of the system deck, because
* the mismatch draws of a seed follow that order.

* supplies and reference
vcc    vcc    0 {vdd}
vlog   vlogic 0 {vlogic}
iref   vcc    iref 100u
rref   vcc    iref 1meg

* clock, 200 MHz rising at 2.5 ns + 5 ns k, and reset from the deck
vclk   clk    0 pulse(0 {vlogic} 2.49n 20p 20p 2.48n 5n)
xreset rst_n  reset_drive

* logic and analog top
xlogic clk rst_n cmp trim0 trim1 trim2 trim3 trim4 trim5 strobe done cal_rst_n vlogic 0 sar_logic
xdut rf_p rf_n lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 trim4 trim5
+     done strobe cal_rst_n cmp vcc vlogic 0 downmixer

* The comparator's SR latch holds either state at rest, so its output is
* given a start for the operating point, which otherwise can fail to settle.
.nodeset v(xdut.xcmp.decision)=0
.include start_nodes.spice

* RF at 60 GHz from rf_start, terminated before
vrf_p srf_p 0 sin(0 {arf} 60g {rf_start})
vrf_n srf_n 0 sin(0 {-arf} 60g {rf_start})
rrf_p srf_p rf_p 50
rrf_n srf_n rf_n 50

* LO, 0 dBm available from 100 ohm
.param alo={sqrt(8*100*1e-3)/2}
vlo_p slo_p 0 sin(0 {alo} 59g)
vlo_n slo_n 0 sin(0 {-alo} 59g)
rlo_p slo_p lo_p 50
rlo_n slo_n lo_n 50

* IF load
rif if_p if_n 2k
cif if_p if_n 1p
