fogfree-downmixer comparator decision time
* ----------------------------------------------------------------------------
* comparator_decision.sp  strobe to cmp for decisions of alternating sign
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bias_mirror.spice
.include ../cells/comparator.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc     vcc      0        {vdd}
vvlogic  vlogic   0        {vlogic}
iref     vcc      iref     100u
xbias    iref vbp lo_cm nbias helper helper vcc 0 bias_mirror

* ----------------------------------------------------------------------------
* IF port
* ----------------------------------------------------------------------------
* The input changes sign 1.5 ns before each strobe, as the routed search's
* code leaves its port 0.9 ns after the rising edge. The DAC's own delay is
* left out, so the preamplifier has more time here than in the whole circuit.
.param step=40m
vif_p    src_p    0  pulse({if_cm-step/2} {if_cm+step/2} 3.5n 50p 50p 4.95n 10n)
vif_n    src_n    0  pulse({if_cm+step/2} {if_cm-step/2} 3.5n 50p 50p 4.95n 10n)
rif_p    src_p    in_p     30
rif_n    src_n    in_n     30
rif      in_p     in_n     2k
cif      in_p     in_n     1p

* ----------------------------------------------------------------------------
* Release and strobe through standard cells, decision into a gate input
* ----------------------------------------------------------------------------
* Offset storage ends at 1 ns. The strobe is high from 5 ns + 5 ns k for the
* clock's low half.
vrst     rst_in    0  pwl(0 0 1n 0 1.02n {vlogic})
vstrobe  strobe_in 0  pulse(0 {vlogic} 5n 20p 20p 2.48n 5n)
xbuf_rst rst_n     rst_in    vlogic 0 sg13g2_buf_2
xbuf_stb strobe    strobe_in vlogic 0 sg13g2_buf_2
xload    cmp_out   cmp       vlogic 0 sg13g2_buf_1

xdut in_p in_n strobe rst_n cmp nbias vcc vlogic 0 comparator

* The SR latch holds either state at rest, so it is given a start.
.nodeset v(xdut.decision)=0

.tran 5p 43n 0 20p
.save v(strobe) v(cmp)

* ----------------------------------------------------------------------------
* Decisions 7 (rising) and 8 (falling), each after one of the other sign
* ----------------------------------------------------------------------------
* A decision later than the strobe's high half is no decision, so the
* figure then reads over 2.5 ns.
.meas tran strobe7_at when v(strobe)='vlogic/2' rise=7
.meas tran strobe8_at when v(strobe)='vlogic/2' rise=8
.meas tran cmp_up_at  when v(cmp)='vlogic/2' rise=1 td=35n
.meas tran cmp_down_at when v(cmp)='vlogic/2' fall=1 td=40n
.meas tran decision_up_ns   param='(cmp_up_at - strobe7_at)*1e9'
.meas tran decision_down_ns param='(cmp_down_at - strobe8_at)*1e9'
.meas tran decision_ns      param='max(decision_up_ns, decision_down_ns)'
.end
