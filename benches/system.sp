fogfree-downmixer whole circuit: calibration, then conversion
* ----------------------------------------------------------------------------
* system.sp  whole circuit with its logic by d_cosim
* ----------------------------------------------------------------------------
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice
.include ../cells/comparator.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice
.include ../cells/downmixer.spice
.include sar_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* reset released at 6 ns
.subckt reset_drive rst_n
vrst   rst_n  0 pwl(0 0 5.99n 0 6.01n {vlogic})
.ends reset_drive

* RF, terminated during calibration, -30 dBm at 60 GHz from 52 ns
.param arf={sqrt(8*100*1e-6)/2} rf_start=52n

.include system_fixture.spice

* IF at 1 GHz by quadrature products
bif_i if_i 0 v=v(if_p,if_n)*cos(6.283185307e9*time)
bif_q if_q 0 v=v(if_p,if_n)*sin(6.283185307e9*time)
bif_d if_d 0 v=v(if_p,if_n)

* comparator preamplifier output
bcoll_d coll_d 0 v=v(xdut.xcmp.coll_n,xdut.xcmp.coll_p)

* A relative tolerance of 1e-3 halves the time points of this 57 ns run. The
* gain bench, at 1e-4, checks the conversion figure that it gives. With the
* time-step tolerance kept at 7 (set xtrtol=7), the error control takes steps
* of about 0.6 ps at 60 GHz, 28 a LO period. The trapezoidal rule at 0.6 ps
* stopped with a time step too small at a clock edge in the first fast_hot
* draw once every block was drawn. Gear's rule at 0.6 ps ran that draw past
* the edge in the CPU time that the trapezoidal rule took to reach it, and on the first tt draw it gave the same code, an
* offset 0.02 mV apart and a gain 0.19 dB lower than the trapezoidal rule,
* which damps the 60 GHz signals less. Gear's rule at 0.6 ps had read the
* gain 0.12 dB lower than at 0.4 ps.
.option method=gear reltol=1e-3
.tran 0.6p 57n 0 0.6p
.save v(if_d) v(if_i) v(if_q) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+     v(strobe) v(coll_d)

* offset at mid-scale under reset, and after the search
.meas tran offset_before     avg v(if_d) from=3n to=6n
.meas tran offset_after      avg v(if_d) from=49.5n to=52n
.meas tran offset_before_mv  param='abs(offset_before)*1e3'
.meas tran offset_after_mv   param='abs(offset_after)*1e3'

* code held after the search
.meas tran done_at    when v(done)='vlogic/2' rise=1
.meas tran done_ns    param='done_at*1e9'
.meas tran trim0_v    find v(trim0) at=50n
.meas tran trim1_v    find v(trim1) at=50n
.meas tran trim2_v    find v(trim2) at=50n
.meas tran trim3_v    find v(trim3) at=50n
.meas tran trim4_v    find v(trim4) at=50n
.meas tran trim5_v    find v(trim5) at=50n
.meas tran final_code param='(trim0_v>vlogic/2)+2*(trim1_v>vlogic/2)+4*(trim2_v>vlogic/2)+8*(trim3_v>vlogic/2)+16*(trim4_v>vlogic/2)+32*(trim5_v>vlogic/2)'

* ----------------------------------------------------------------------------
* Comparator settling at each decision
* ----------------------------------------------------------------------------
* Settled value: the collector difference when strobe falls, the code held 5 ns.
* Between strobes the latch input follows the collectors through the storage
* divider, but while strobe is high the latch kicks it, so the driven
* collectors are read instead. The IF is referred by the collector gain from
* the last search code to the held code.
.meas tran coll_strobe1  find v(coll_d) when v(strobe)='vlogic/2' rise=1
.meas tran coll_strobe2  find v(coll_d) when v(strobe)='vlogic/2' rise=2
.meas tran coll_strobe3  find v(coll_d) when v(strobe)='vlogic/2' rise=3
.meas tran coll_strobe4  find v(coll_d) when v(strobe)='vlogic/2' rise=4
.meas tran coll_strobe5  find v(coll_d) when v(strobe)='vlogic/2' rise=5
.meas tran coll_strobe6  find v(coll_d) when v(strobe)='vlogic/2' rise=6
.meas tran coll_settled1 find v(coll_d) when v(strobe)='vlogic/2' fall=1
.meas tran coll_settled2 find v(coll_d) when v(strobe)='vlogic/2' fall=2
.meas tran coll_settled3 find v(coll_d) when v(strobe)='vlogic/2' fall=3
.meas tran coll_settled4 find v(coll_d) when v(strobe)='vlogic/2' fall=4
.meas tran coll_settled5 find v(coll_d) when v(strobe)='vlogic/2' fall=5
.meas tran coll_settled6 find v(coll_d) when v(strobe)='vlogic/2' fall=6

.meas tran coll_last     avg v(coll_d) from=47n to=47.5n
.meas tran coll_held     avg v(coll_d) from=50.5n to=52n
.meas tran if_last       avg v(if_d) from=47n to=47.5n
.meas tran if_held       avg v(if_d) from=50.5n to=52n
.meas tran coll_gain     param='(coll_held - coll_last)/(if_held - if_last)'

.meas tran residue1_mv   param='(coll_strobe1 - coll_settled1)/coll_gain*1e3'
.meas tran residue2_mv   param='(coll_strobe2 - coll_settled2)/coll_gain*1e3'
.meas tran residue3_mv   param='(coll_strobe3 - coll_settled3)/coll_gain*1e3'
.meas tran residue4_mv   param='(coll_strobe4 - coll_settled4)/coll_gain*1e3'
.meas tran residue5_mv   param='(coll_strobe5 - coll_settled5)/coll_gain*1e3'
.meas tran residue6_mv   param='(coll_strobe6 - coll_settled6)/coll_gain*1e3'
.meas tran residue_last_mv param='max(abs(residue4_mv), max(abs(residue5_mv), abs(residue6_mv)))'

* conversion once calibrated
.meas tran if_i_integ   integ v(if_i) from=54n to=57n
.meas tran if_q_integ   integ v(if_q) from=54n to=57n
.meas tran if_amplitude param='2/3n*sqrt(if_i_integ^2+if_q_integ^2)'
.meas tran conversion_gain_db param='20*log10(if_amplitude/arf)'
.end
