fogfree-downmixer comparator trip after offset storage
* ----------------------------------------------------------------------------
* comparator_trip.sp  trip offset of the comparator alone after storage
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/comparator.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and nbias
* ----------------------------------------------------------------------------
vvcc     vcc      0        {vdd}
vvlogic  vlogic   0        {vlogic}

* 100 uA into a diode, filtered as in the bias mirror
inbias   vcc      ndiode   100u
xndiode  ndiode   ndiode   0        0    sg13_hv_nmos w=10u l=1u ng=2 ad=1.35p as=2.7p pd=11.4u ps=22.8u
xnfilter ndiode   nbias    0        rppd w=0.5u l=19u
xncap    nbias    0        cap_cmim w=73u l=73u

* ----------------------------------------------------------------------------
* IF port: follower source impedance, common mode and load
* ----------------------------------------------------------------------------
* Level k stands from 6.5 ns + 5 ns k, and the first from time zero, as in
* the trim bench. A run sets base and step by alterparam.
.param base=-1.875m step=0.25m
.param ramp=0.1n
.func stair(k) {base + k*step}
.func stair_time(k) {6.5n + 5n*k}

vif_p    src_p    0  pwl(0 {if_cm+stair(0)/2}
+  {stair_time(1)} {if_cm+stair(0)/2}   {stair_time(1)+ramp} {if_cm+stair(1)/2}
+  {stair_time(2)} {if_cm+stair(1)/2}   {stair_time(2)+ramp} {if_cm+stair(2)/2}
+  {stair_time(3)} {if_cm+stair(2)/2}   {stair_time(3)+ramp} {if_cm+stair(3)/2}
+  {stair_time(4)} {if_cm+stair(3)/2}   {stair_time(4)+ramp} {if_cm+stair(4)/2}
+  {stair_time(5)} {if_cm+stair(4)/2}   {stair_time(5)+ramp} {if_cm+stair(5)/2}
+  {stair_time(6)} {if_cm+stair(5)/2}   {stair_time(6)+ramp} {if_cm+stair(6)/2}
+  {stair_time(7)} {if_cm+stair(6)/2}   {stair_time(7)+ramp} {if_cm+stair(7)/2}
+  {stair_time(8)} {if_cm+stair(7)/2}   {stair_time(8)+ramp} {if_cm+stair(8)/2}
+  {stair_time(9)} {if_cm+stair(8)/2}   {stair_time(9)+ramp} {if_cm+stair(9)/2}
+  {stair_time(10)} {if_cm+stair(9)/2}  {stair_time(10)+ramp} {if_cm+stair(10)/2}
+  {stair_time(11)} {if_cm+stair(10)/2} {stair_time(11)+ramp} {if_cm+stair(11)/2}
+  {stair_time(12)} {if_cm+stair(11)/2} {stair_time(12)+ramp} {if_cm+stair(12)/2}
+  {stair_time(13)} {if_cm+stair(12)/2} {stair_time(13)+ramp} {if_cm+stair(13)/2}
+  {stair_time(14)} {if_cm+stair(13)/2} {stair_time(14)+ramp} {if_cm+stair(14)/2}
+  {stair_time(15)} {if_cm+stair(14)/2} {stair_time(15)+ramp} {if_cm+stair(15)/2})
vif_n    src_n    0  pwl(0 {if_cm-stair(0)/2}
+  {stair_time(1)} {if_cm-stair(0)/2}   {stair_time(1)+ramp} {if_cm-stair(1)/2}
+  {stair_time(2)} {if_cm-stair(1)/2}   {stair_time(2)+ramp} {if_cm-stair(2)/2}
+  {stair_time(3)} {if_cm-stair(2)/2}   {stair_time(3)+ramp} {if_cm-stair(3)/2}
+  {stair_time(4)} {if_cm-stair(3)/2}   {stair_time(4)+ramp} {if_cm-stair(4)/2}
+  {stair_time(5)} {if_cm-stair(4)/2}   {stair_time(5)+ramp} {if_cm-stair(5)/2}
+  {stair_time(6)} {if_cm-stair(5)/2}   {stair_time(6)+ramp} {if_cm-stair(6)/2}
+  {stair_time(7)} {if_cm-stair(6)/2}   {stair_time(7)+ramp} {if_cm-stair(7)/2}
+  {stair_time(8)} {if_cm-stair(7)/2}   {stair_time(8)+ramp} {if_cm-stair(8)/2}
+  {stair_time(9)} {if_cm-stair(8)/2}   {stair_time(9)+ramp} {if_cm-stair(9)/2}
+  {stair_time(10)} {if_cm-stair(9)/2}  {stair_time(10)+ramp} {if_cm-stair(10)/2}
+  {stair_time(11)} {if_cm-stair(10)/2} {stair_time(11)+ramp} {if_cm-stair(11)/2}
+  {stair_time(12)} {if_cm-stair(11)/2} {stair_time(12)+ramp} {if_cm-stair(12)/2}
+  {stair_time(13)} {if_cm-stair(12)/2} {stair_time(13)+ramp} {if_cm-stair(13)/2}
+  {stair_time(14)} {if_cm-stair(13)/2} {stair_time(14)+ramp} {if_cm-stair(14)/2}
+  {stair_time(15)} {if_cm-stair(14)/2} {stair_time(15)+ramp} {if_cm-stair(15)/2})

* The core's followers run at 3 mA, so each side looks like 9 ohm.
rif_p    src_p    in_p     9
rif_n    src_n    in_n     9
rif      in_p     in_n     2k
cif      in_p     in_n     1p

* ----------------------------------------------------------------------------
* Release and strobe through standard cells, decision into a gate input
* ----------------------------------------------------------------------------
* rst_n rises at 1 ns and the first strobe comes 7.5 ns later, high for the
* 200 MHz clock's low half.
vrst     rst_in    0  pwl(0 0 1n 0 1.02n {vlogic})
vstrobe  strobe_in 0  pulse(0 {vlogic} 8.5n 20p 20p 2.48n 5n)
xbuf_rst rst_n     rst_in    vlogic 0 sg13g2_buf_2
xbuf_stb strobe    strobe_in vlogic 0 sg13g2_buf_2
xload    cmp_b     cmp       vlogic 0 sg13g2_inv_1

xdut in_p in_n strobe rst_n cmp nbias vcc vlogic 0 comparator

* The SR latch holds either state at rest, so it is given a start.
.nodeset v(xdut.decision)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* A coarse staircase of 0.25 mV finds the trip, and a fine one of 16 levels
* over 0.5 mV about it refines it. The input is read at the ports 0.1 ns
* ahead of each strobe, and the decision 1.5 ns after it. Near the trip the
* decision can flip back once, because the latch's kickback leaves a memory
* of some 20 uV on the hold nodes, and a level within a few microvolts of it
* can still be undecided. The trip is therefore taken from the count of 0
* decisions, an undecided one counting half, which for a clean rise puts it
* midway between the last 0 and the first 1. The coarse run must decide
* every level.
.control
save v(in_p) v(in_n) v(cmp) v(vlogic)
let runs = 0
let found = 0

while runs < 2
  reset
  tran 10p 86.5n 0 50p
  linearize v(in_p) v(in_n) v(cmp) v(vlogic)
  let diff = v(in_p) - v(in_n)
  let decision = v(cmp)
  let rail = v(vlogic)
  let half = rail[0] / 2
  let inputs = vector(16)
  let ones = vector(16)
  let undecided = 0
  let zeros = 0
  let k = 0
  while k < 16
    let rise = 850 + 500 * k
    let inputs[k] = diff[rise - 10]
    let level = decision[rise + 150]
    if abs(level - half) < half / 2
      let undecided = undecided + 1
      let ones[k] = 0.5
      let zeros = zeros + 0.5
    else
      if level > half
        let ones[k] = 1
      else
        let ones[k] = 0
        let zeros = zeros + 1
      end
    end
    let k = k + 1
  end
  print ones

  if (undecided > 0 & runs = 0) | ones[0] <> 0 | ones[15] <> 1
    echo "comparator_trip: run $&runs does not rise from 0 to 1 over its staircase"
    let found = 0
    break
  end
  let resolution = (inputs[15] - inputs[0]) / 15
  let trip = inputs[0] + (zeros - 0.5) * resolution
  let found = 1

  let base_v = trip - 0.25e-3
  let step_v = 0.5e-3 / 15
  alterparam base = $&base_v
  alterparam step = $&step_v
  let runs = runs + 1
end

if found = 1
  let trip_mv = trip * 1e3
  let trip_offset_mv = abs(trip) * 1e3
  let trip_resolution_mv = resolution * 1e3
  echo "trip_offset_mv = $&trip_offset_mv"
  echo "trip_mv = $&trip_mv"
  echo "trip_resolution_mv = $&trip_resolution_mv"
end
.endc

.end
