* ----------------------------------------------------------------------------
* trim_dac.spice  6-bit offset trim DAC with half-step centring
* ----------------------------------------------------------------------------
* Typed out by trim_dac_gen.py beside it; change the script, not this file.

.subckt trim_dac trim0 trim1 trim2 trim3 trim4 trim5 done out_p out_n nbias vcc vlogic vss

* ----------------------------------------------------------------------------
* Unit bias
* ----------------------------------------------------------------------------
* The sources are not mirrored from nbias directly. A narrow finger carries
* more current per width than the 5 um fingers of the nbias diode, and the
* excess depends on corner and temperature (30 to 65 % for 1.1 um).
* The copy is therefore turned round in a PMOS mirror into a diode built
* from the same fingers as the sources.
xcopy         pbias      nbias        vss       vss  sg13_hv_nmos  w=5.6u    l=1u     ng=1   ad=1.904p  as=1.904p  pd=11.88u  ps=11.88u  $ one finger near the nbias diode's 5 um, 56 uA
xpdiode       pbias      pbias        vcc       vcc  sg13_hv_pmos  w=10u     l=1u     ng=1   ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  $ low overdrive for 2.25 V
xpcopy        unit_bias  pbias        vcc       vcc  sg13_hv_pmos  w=10u     l=1u     ng=1   ad=3.4p    as=3.4p    pd=20.68u  ps=20.68u  $ 1:1 with xpdiode
xunit_ref     unit_bias  unit_bias    vss       vss  sg13_hv_nmos  w=22u     l=4u     ng=1   ad=7.48p   as=7.48p   pd=44.68u  ps=44.68u  $ one 22 um finger, 3.3 % more current a um than 4.4 um

* ----------------------------------------------------------------------------
* Binary-weighted sources
* ----------------------------------------------------------------------------
* Each bit is one finger of 4 um length and binary width, and bit 5 is two
* fingers of 70.4 um drawn apart about the centre line. Current per width
* rises with finger width, by 1.8 % at 8.8 um and 3.0 to 3.7 % from 17.6 um
* up against a 4.4 um finger, so the upper bits match xunit_ref and the
* lowest bits run a few percent light. The MSB step is then near 1.05 LSB.
xsource0      tail0      unit_bias    vss       vss  sg13_hv_nmos  w=4.4u    l=4u     ng=1   ad=1.496p  as=1.496p  pd=9.48u   ps=9.48u   $ 1 unit
xsource1      tail1      unit_bias    vss       vss  sg13_hv_nmos  w=8.8u    l=4u     ng=1   ad=2.992p  as=2.992p  pd=18.28u  ps=18.28u  $ 2 units
xsource2      tail2      unit_bias    vss       vss  sg13_hv_nmos  w=17.6u   l=4u     ng=1   ad=5.984p  as=5.984p  pd=35.88u  ps=35.88u  $ 4 units
xsource3      tail3      unit_bias    vss       vss  sg13_hv_nmos  w=35.2u   l=4u     ng=1   ad=11.97p  as=11.97p  pd=71.08u  ps=71.08u  $ 8 units
xsource4      tail4      unit_bias    vss       vss  sg13_hv_nmos  w=70.4u   l=4u     ng=1   ad=23.94p  as=23.94p  pd=141.5u  ps=141.5u  $ 16 units
xsource5      tail5      unit_bias    vss       vss  sg13_hv_nmos  w=140.8u  l=4u     ng=2   ad=47.87p  as=47.87p  pd=283u    ps=283u    $ 32 units, two fingers apart
xsource_half  tail_half  unit_bias    vss       vss  sg13_hv_nmos  w=2.2u    l=4u     ng=1   ad=0.748p  as=0.748p  pd=5.08u   ps=5.08u   $ half unit, 2.4 % light

* ----------------------------------------------------------------------------
* Steering pairs
* ----------------------------------------------------------------------------
* Steering width in proportion to each bit's current holds all tails at one
* voltage, so the sources' output conductance adds no DNL.
xsteer_p0     out_p      steer_p0     tail0     vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ 0.3 um a unit, one finger
xsteer_n0     out_n      steer_n0     tail0     vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xsteer_p0
xsteer_p1     out_p      steer_p1     tail1     vss  sg13_hv_nmos  w=0.6u    l=0.45u  ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ 0.3 um a unit, one finger
xsteer_n1     out_n      steer_n1     tail1     vss  sg13_hv_nmos  w=0.6u    l=0.45u  ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ as xsteer_p1
xsteer_p2     out_p      steer_p2     tail2     vss  sg13_hv_nmos  w=1.2u    l=0.45u  ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ 0.3 um a unit, one finger
xsteer_n2     out_n      steer_n2     tail2     vss  sg13_hv_nmos  w=1.2u    l=0.45u  ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ as xsteer_p2
xsteer_p3     out_p      steer_p3     tail3     vss  sg13_hv_nmos  w=2.4u    l=0.45u  ng=1   ad=0.816p  as=0.816p  pd=5.48u   ps=5.48u   $ 0.3 um a unit, one finger
xsteer_n3     out_n      steer_n3     tail3     vss  sg13_hv_nmos  w=2.4u    l=0.45u  ng=1   ad=0.816p  as=0.816p  pd=5.48u   ps=5.48u   $ as xsteer_p3
xsteer_p4     out_p      steer_p4     tail4     vss  sg13_hv_nmos  w=4.8u    l=0.45u  ng=1   ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u  $ 0.3 um a unit, one finger
xsteer_n4     out_n      steer_n4     tail4     vss  sg13_hv_nmos  w=4.8u    l=0.45u  ng=1   ad=1.632p  as=1.632p  pd=10.28u  ps=10.28u  $ as xsteer_p4
xsteer_p5     out_p      steer_p5     tail5     vss  sg13_hv_nmos  w=9.6u    l=0.45u  ng=1   ad=3.264p  as=3.264p  pd=19.88u  ps=19.88u  $ 0.3 um a unit, one finger
xsteer_n5     out_n      steer_n5     tail5     vss  sg13_hv_nmos  w=9.6u    l=0.45u  ng=1   ad=3.264p  as=3.264p  pd=19.88u  ps=19.88u  $ as xsteer_p5
xsteer_p_half out_p      steer_p_half tail_half vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xsteer_n_half out_n      steer_n_half tail_half vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum

* ----------------------------------------------------------------------------
* Level shifters and steering drivers
* ----------------------------------------------------------------------------
* A steering gate at 1.08 V leaves the sources near 0.1 V at -40 C, so every
* steering gate swings to vcc. xpull_p has its gate on vlogic and its source
* on the input, so it conducts while the input is low and no inverter is
* needed. The input buffer sinks its current.
*
* Each shifter output falls fast and rises slowly, so behind the drivers the
* steering gate that rises leads the one that falls and both sides conduct
* for a moment. A tail that collapsed between the two would kick unit_bias
* through the source overlap, and unit_bias takes tens of ns to recover.
*
* Bits 5 and 4 move most charge, and their steering gates are the largest.
* Their hold devices are sized apart. xhold_n, which raises shift_n when
* the input falls, is 1.2 um, so the p side lets go of its current sooner.
* In bit 5, xpull_p5 is 12 um against a 0.45 um xhold_p5, so shift5 falls
* sooner when trim5 falls.
*
* The pulls are twice the widths at which the shifters first switched
* cleanly, because the routed search leaves the DAC, the IF and the
* comparator's preamplifier about 2.2 ns from a code change to the next
* strobe. At ss, 2.25 V and 85 C the drawn DAC then moves the IF halfway
* 1.1 ns after a trim input, against 1.5 ns at the former widths, and
* three or four times the width gains nothing more.
xpull_n0      shift_n0   trim0        vss       vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ beats xhold at 1.08 V, -40 C
xpull_p0      shift0     vlogic       trim0     vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ as xpull_n0
xhold_n0      shift_n0   shift0       vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ weak, loses to xpull
xhold_p0      shift0     shift_n0     vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xhold_n0
xrise_p0      steer_p0   shift_n0     vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xfall_p0      steer_p0   shift_n0     vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xrise_n0      steer_n0   shift0       vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xrise_p0
xfall_n0      steer_n0   shift0       vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xfall_p0

xpull_n1      shift_n1   trim1        vss       vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ beats xhold at 1.08 V, -40 C
xpull_p1      shift1     vlogic       trim1     vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ as xpull_n1
xhold_n1      shift_n1   shift1       vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ weak, loses to xpull
xhold_p1      shift1     shift_n1     vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xhold_n1
xrise_p1      steer_p1   shift_n1     vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xfall_p1      steer_p1   shift_n1     vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xrise_n1      steer_n1   shift1       vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xrise_p1
xfall_n1      steer_n1   shift1       vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xfall_p1

xpull_n2      shift_n2   trim2        vss       vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ beats xhold at 1.08 V, -40 C
xpull_p2      shift2     vlogic       trim2     vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ as xpull_n2
xhold_n2      shift_n2   shift2       vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ weak, loses to xpull
xhold_p2      shift2     shift_n2     vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xhold_n2
xrise_p2      steer_p2   shift_n2     vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xfall_p2      steer_p2   shift_n2     vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xrise_n2      steer_n2   shift2       vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xrise_p2
xfall_n2      steer_n2   shift2       vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xfall_p2

xpull_n3      shift_n3   trim3        vss       vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ beats xhold at 1.08 V, -40 C
xpull_p3      shift3     vlogic       trim3     vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ as xpull_n3
xhold_n3      shift_n3   shift3       vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ weak, loses to xpull
xhold_p3      shift3     shift_n3     vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xhold_n3
xrise_p3      steer_p3   shift_n3     vsteer    vcc  sg13_hv_pmos  w=0.6u    l=0.4u   ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ scaled with the steering gate
xfall_p3      steer_p3   shift_n3     vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xrise_n3      steer_n3   shift3       vsteer    vcc  sg13_hv_pmos  w=0.6u    l=0.4u   ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ as xrise_p3
xfall_n3      steer_n3   shift3       vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xfall_p3

xpull_n4      shift_n4   trim4        vss       vss  sg13_hv_nmos  w=8u      l=0.45u  ng=1   ad=2.72p   as=2.72p   pd=16.68u  ps=16.68u  $ drives the larger driver gates
xpull_p4      shift4     vlogic       trim4     vss  sg13_hv_nmos  w=8u      l=0.45u  ng=1   ad=2.72p   as=2.72p   pd=16.68u  ps=16.68u  $ as xpull_n4
xhold_n4      shift_n4   shift4       vcc       vcc  sg13_hv_pmos  w=1.2u    l=0.4u   ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ raises shift_n4 fast, still loses to xpull_n4
xhold_p4      shift4     shift_n4     vcc       vcc  sg13_hv_pmos  w=0.6u    l=0.4u   ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ ratio to xpull_p4 as in bit 0
xrise_p4      steer_p4   shift_n4     vsteer    vcc  sg13_hv_pmos  w=1.2u    l=0.4u   ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ scaled with the steering gate
xfall_p4      steer_p4   shift_n4     vss       vss  sg13_hv_nmos  w=0.6u    l=0.45u  ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ half of xrise
xrise_n4      steer_n4   shift4       vsteer    vcc  sg13_hv_pmos  w=1.2u    l=0.4u   ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ as xrise_p4
xfall_n4      steer_n4   shift4       vss       vss  sg13_hv_nmos  w=0.6u    l=0.45u  ng=1   ad=0.204p  as=0.204p  pd=1.88u   ps=1.88u   $ as xfall_p4

xpull_n5      shift_n5   trim5        vss       vss  sg13_hv_nmos  w=12u     l=0.45u  ng=1   ad=4.08p   as=4.08p   pd=24.68u  ps=24.68u  $ drives the larger driver gates
xpull_p5      shift5     vlogic       trim5     vss  sg13_hv_nmos  w=12u     l=0.45u  ng=1   ad=4.08p   as=4.08p   pd=24.68u  ps=24.68u  $ as xpull_n5
xhold_n5      shift_n5   shift5       vcc       vcc  sg13_hv_pmos  w=1.2u    l=0.4u   ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ raises shift_n5 fast, still loses to xpull_n5
xhold_p5      shift5     shift_n5     vcc       vcc  sg13_hv_pmos  w=0.45u   l=0.4u   ng=1   ad=0.153p  as=0.153p  pd=1.58u   ps=1.58u   $ ratio to xpull_p5 twice bit 0's, wins sooner
xrise_p5      steer_p5   shift_n5     vsteer    vcc  sg13_hv_pmos  w=2.4u    l=0.4u   ng=1   ad=0.816p  as=0.816p  pd=5.48u   ps=5.48u   $ scaled with the steering gate
xfall_p5      steer_p5   shift_n5     vss       vss  sg13_hv_nmos  w=1.2u    l=0.45u  ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ half of xrise
xrise_n5      steer_n5   shift5       vsteer    vcc  sg13_hv_pmos  w=2.4u    l=0.4u   ng=1   ad=0.816p  as=0.816p  pd=5.48u   ps=5.48u   $ as xrise_p5
xfall_n5      steer_n5   shift5       vss       vss  sg13_hv_nmos  w=1.2u    l=0.45u  ng=1   ad=0.408p  as=0.408p  pd=3.08u   ps=3.08u   $ as xfall_p5

xpull_n_half  shift_n_half done         vss       vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ beats xhold at 1.08 V, -40 C
xpull_p_half  shift_half vlogic       done      vss  sg13_hv_nmos  w=4u      l=0.45u  ng=1   ad=1.36p   as=1.36p   pd=8.68u   ps=8.68u   $ as xpull_n_half
xhold_n_half  shift_n_half shift_half   vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ weak, loses to xpull
xhold_p_half  shift_half shift_n_half vcc       vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xhold_n_half
xrise_p_half  steer_p_half shift_n_half vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xfall_p_half  steer_p_half shift_n_half vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ minimum
xrise_n_half  steer_n_half shift_half   vsteer    vcc  sg13_hv_pmos  w=0.3u    l=0.4u   ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xrise_p_half
xfall_n_half  steer_n_half shift_half   vss       vss  sg13_hv_nmos  w=0.3u    l=0.45u  ng=1   ad=0.102p  as=0.102p  pd=1.28u   ps=1.28u   $ as xfall_p_half

* ----------------------------------------------------------------------------
* Steering supply
* ----------------------------------------------------------------------------
* The rise drivers take vsteer, a low-passed vcc, so the steering gates that
* are on do not carry supply ripple to their tails. Each tail's wiring adds
* 25 to 36 fF that does not scale with the bit, so at mid-scale a rippling
* tail set moved 20 uV of 100 MHz ripple into the differential IF.
xrsteer       vcc        vsteer       vss       rppd      w=1u     l=9.6u    $ 2.5 kohm, 16 MHz with xcsteer
xcsteer       vsteer     vss          cap_cmim  w=52u    l=52u     $ 4 pF, holds vsteer within 25 mV as a steering gate rises

.ends trim_dac
