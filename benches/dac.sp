fogfree-downmixer trim DAC code sweep
* ----------------------------------------------------------------------------
* dac.sp  trim DAC range, steps, settling and headroom
* ----------------------------------------------------------------------------
* vdd and vlogic are the corner's, set by the run's header
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/gm_pair.spice
.include ../cells/switching_quad.spice
.include ../cells/load_follower.spice
.include ../cells/bias_mirror.spice
.include ../cells/trim_dac.spice
.include ../cells/coils.spice
.include ../cells/mixer_core.spice

.option method=gear reltol=1e-4
.param tw=4n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vvcc     vcc      0        {vdd}
vvlogic  vlogic   0        {vlogic}

iref     vcc      iref     100u
rref     vcc      iref     1meg

* ----------------------------------------------------------------------------
* Loads: the core, its bias and the IF load, LO and RF terminated
* ----------------------------------------------------------------------------
xcoil    rf_p rf_n in_p in_n emit_p emit_n 0 coils
xcore    in_p in_n emit_p emit_n lo_p lo_n lo_cm out_p out_n if_p if_n vbp nbias vcc 0 mixer_core
xbias    iref vbp lo_cm nbias helper helper vcc 0 bias_mirror
rrf_p    rf_p 0 50
rrf_n    rf_n 0 50
rlo_p    lo_p 0 50
rlo_n    lo_n 0 50
rif      if_p if_n 2k
cif      if_p if_n 1p

* Operating-point start, as in the fixtures' start_nodes.spice, on the
* nets that the drawn and the schematic core both name
.nodeset v(nbias)={1.06}
.nodeset v(vbp)={0.89}
.nodeset v(helper)={0.89}
.nodeset v(lo_cm)={1.93}
.nodeset v(xbias.pgate)={1.31*vdd - 1.86}
.nodeset v(xbias.col)={1.67}
.nodeset v(xbias.col_r)={0.91}
.nodeset v(xbias.emit_r)={0.03}
.nodeset v(xbias.base_r)={0.89}
.nodeset v(xbias.helper_col)={1.22*vdd - 1.12}
.nodeset v(xbias.cascode_base)={1.76}
.nodeset v(xbias.lo_ref)={1.93}
.nodeset v(xbias.lo_mid)={0.26*vdd + 0.49}
.nodeset v(xbias.lo_tap)={0.21*vdd + 0.45}
.nodeset v(emit_p)={0.002}
.nodeset v(emit_n)={0.002}
.nodeset v(xcore.tail_p)={1.07}
.nodeset v(xcore.tail_n)={1.07}
.nodeset v(out_p)={0.79*vdd + 0.10}
.nodeset v(out_n)={0.79*vdd + 0.10}
.nodeset v(if_p)={vdd - 1.34}
.nodeset v(if_n)={vdd - 1.34}
.nodeset v(xdac.unit_bias)={1.05}
.nodeset v(xdac.pbias)={1.21*vdd - 1.79}

* ----------------------------------------------------------------------------
* Code sweep
* ----------------------------------------------------------------------------
* Window k (tw long) holds code k for k = 0 to 63 with done low. Window 64 is
* mid-scale again, done rises in window 65 and falls in window 66.
vcode0   code0    0  pulse(0 {vlogic} {1*tw}  20p 20p {1*tw-20p}  {2*tw}  32)
vcode1   code1    0  pulse(0 {vlogic} {2*tw}  20p 20p {2*tw-20p}  {4*tw}  16)
vcode2   code2    0  pulse(0 {vlogic} {4*tw}  20p 20p {4*tw-20p}  {8*tw}  8)
vcode3   code3    0  pulse(0 {vlogic} {8*tw}  20p 20p {8*tw-20p}  {16*tw} 4)
vcode4   code4    0  pulse(0 {vlogic} {16*tw} 20p 20p {16*tw-20p} {32*tw} 2)
vcode5   code5    0  pwl(0 0 {32*tw} 0 {32*tw+20p} {vlogic})
vdone    done_in  0  pwl(0 0 {65*tw} 0 {65*tw+20p} {vlogic} {66*tw} {vlogic} {66*tw+20p} 0)

xbuf0    trim0    code0    vlogic  0  sg13g2_buf_2
xbuf1    trim1    code1    vlogic  0  sg13g2_buf_2
xbuf2    trim2    code2    vlogic  0  sg13g2_buf_2
xbuf3    trim3    code3    vlogic  0  sg13g2_buf_2
xbuf4    trim4    code4    vlogic  0  sg13g2_buf_2
xbuf5    trim5    code5    vlogic  0  sg13g2_buf_2
xbuf_d   done     done_in  vlogic  0  sg13g2_buf_2

xdac trim0 trim1 trim2 trim3 trim4 trim5 done out_p out_n nbias vcc vlogic 0 trim_dac

* ----------------------------------------------------------------------------
* Source replicas
* ----------------------------------------------------------------------------
* Extraction renumbers the DAC's devices, so their operating points cannot
* be probed. Each replica copies one bit's finger at its own gate and drain
* voltages, read through buffers that load neither net, so its current and
* saturation voltage are those of the source that it copies.
egate    rep_gate   0  xdac.unit_bias  0  1
edrain0  rep_d0     0  xdac.tail0      0  1
edrain1  rep_d1     0  xdac.tail1      0  1
edrain2  rep_d2     0  xdac.tail2      0  1
edrain3  rep_d3     0  xdac.tail3      0  1
edrain4  rep_d4     0  xdac.tail4      0  1
edrain5  rep_d5     0  xdac.tail5      0  1
edrainh  rep_dh     0  xdac.tail_half  0  1

xrep0    rep_d0  rep_gate  0  0  sg13_hv_nmos  w=4.4u    l=4u  ng=1  ad=1.496p  as=1.496p  pd=9.48u   ps=9.48u
xrep1    rep_d1  rep_gate  0  0  sg13_hv_nmos  w=8.8u    l=4u  ng=1  ad=2.992p  as=2.992p  pd=18.28u  ps=18.28u
xrep2    rep_d2  rep_gate  0  0  sg13_hv_nmos  w=17.6u   l=4u  ng=1  ad=5.984p  as=5.984p  pd=35.88u  ps=35.88u
xrep3    rep_d3  rep_gate  0  0  sg13_hv_nmos  w=35.2u   l=4u  ng=1  ad=11.97p  as=11.97p  pd=71.08u  ps=71.08u
xrep4    rep_d4  rep_gate  0  0  sg13_hv_nmos  w=70.4u   l=4u  ng=1  ad=23.94p  as=23.94p  pd=141.5u  ps=141.5u
xrep5    rep_d5  rep_gate  0  0  sg13_hv_nmos  w=140.8u  l=4u  ng=2  ad=47.87p  as=47.87p  pd=283u    ps=283u
xreph    rep_dh  rep_gate  0  0  sg13_hv_nmos  w=2.2u    l=4u  ng=1  ad=0.748p  as=0.748p  pd=5.08u   ps=5.08u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save if_p if_n xdac.tail0 xdac.tail1 xdac.tail2 xdac.tail3 xdac.tail4 xdac.tail5 xdac.tail_half

* unit current and the largest source vdsat, from the replicas
op
let unit = @n.xrep0.nsg13_hv_nmos[ids]
let vdsat = @n.xrep0.nsg13_hv_nmos[vdss]
let vdsat = (vdsat + @n.xrep1.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xrep1.nsg13_hv_nmos[vdss])) / 2
let vdsat = (vdsat + @n.xrep2.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xrep2.nsg13_hv_nmos[vdss])) / 2
let vdsat = (vdsat + @n.xrep3.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xrep3.nsg13_hv_nmos[vdss])) / 2
let vdsat = (vdsat + @n.xrep4.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xrep4.nsg13_hv_nmos[vdss])) / 2
let vdsat = (vdsat + @n.xrep5.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xrep5.nsg13_hv_nmos[vdss])) / 2
let vdsat = (vdsat + @n.xreph.nsg13_hv_nmos[vdss] + abs(vdsat - @n.xreph.nsg13_hv_nmos[vdss])) / 2

* sweep on a 20 ps grid
tran 20p 268n 0 100p
linearize if_p if_n xdac.tail0 xdac.tail1 xdac.tail2 xdac.tail3 xdac.tail4 xdac.tail5 xdac.tail_half

* lowest tail over the whole sweep
let tail = v(xdac.tail0)
foreach name tail1 tail2 tail3 tail4 tail5 tail_half
  let tail = (tail + v(xdac.$name) - abs(tail - v(xdac.$name))) / 2
end

* The grid puts 200 points in a 4 ns window, so window k is read 2.5 ns
* after its edge at point 200 k + 125 and at its end at point 200 k + 197.
* Both numbers follow tw.
let diff = v(if_p) - v(if_n)
let level = vector(67)
let settle = 0
let k = 0
while k < 67
  let early = diff[200 * k + 125]
  let late = diff[200 * k + 197]
  let level[k] = early
  let settle = (settle + abs(late - early) + abs(settle - abs(late - early))) / 2
  let k = k + 1
end

* figures
let step = level[0,62] - level[1,63]
let dac_range_pos_mv = 1000 * abs(level[0] - level[32])
let dac_range_neg_mv = 1000 * abs(level[63] - level[32])
let dac_lsb_max_mv = 1000 * vecmax(step)
let dac_lsb_min_mv = 1000 * vecmin(step)
let dac_half_step_mv = 1000 * (level[64] - level[65])
let dac_half_return_mv = 1000 * (level[66] - level[65])
let dac_repeat_mv = 1000 * abs(level[64] - level[32])
let dac_settle_mv = 1000 * settle
let dac_vds_min_mv = 1000 * vecmin(tail)
let dac_vdsat_mv = 1000 * op1.vdsat
let dac_vds_margin_mv = dac_vds_min_mv - dac_vdsat_mv
let dac_unit_ua = 1e6 * op1.unit
echo "dac_range_pos_mv = $&dac_range_pos_mv"
echo "dac_range_neg_mv = $&dac_range_neg_mv"
echo "dac_lsb_max_mv = $&dac_lsb_max_mv"
echo "dac_lsb_min_mv = $&dac_lsb_min_mv"
echo "dac_half_step_mv = $&dac_half_step_mv"
echo "dac_half_return_mv = $&dac_half_return_mv"
echo "dac_repeat_mv = $&dac_repeat_mv"
echo "dac_settle_mv = $&dac_settle_mv"
echo "dac_vds_min_mv = $&dac_vds_min_mv"
echo "dac_vdsat_mv = $&dac_vdsat_mv"
echo "dac_vds_margin_mv = $&dac_vds_margin_mv"
echo "dac_unit_ua = $&dac_unit_ua"
.endc

.end
