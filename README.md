# fogfree-downmixer

fogfree-downmixer is a self-calibrating 60 GHz double-balanced Gilbert-cell
down-conversion mixer on IHP SG13G2, for the direct-conversion receiver of a
60 GHz radio. An npn13G2 transconductance pair with inductive emitter
degeneration drives a cross-coupled npn13G2 switching quad into rsil loads,
and emitter followers drive the IF port. Its headline figure is LO-to-RF
isolation. The core is strictly symmetric, so most LO leakage cancels, and
the LO that still leaks self-mixes into a DC offset that a 6-bit current DAC
removes at start-up under a successive-approximation search.

The bias mirror copies iref to a PMOS mirror of 3 um long sg13_hv_pmos
devices, whose 6.5-fold output feeds an npn13G2 reference at the pair's
current density. A second npn13G2 cascodes the reference, its base one VBE
over a tap of the LO common-mode divider, so that the reference's
collector-emitter voltage is 0.16 V under the pair's at tt, and a 5 kohm shunt across the
cascode keeps the operating point defined while it is off. A beta helper
supplies the pair's base current through a 250 ohm, 2 pF filter. Every
current of the mirror comes from iref, so nothing in it biases itself and
it needs no start-up circuit. A 46 fF cmim shunt at each RF pin, ahead of
the base coil, is part of the match.

Every analog block is drawn in Magic from the kit's devices and signed
off from its extracted layout: the core (pair, quad, loads and followers)
as one cell, and the bias mirror, the trim DAC and the comparator each as
a cell of its own. The DAC draws each bit as one or two long source
fingers in a common-centroid row, and the comparator draws its input
stage, preamplifier, storage capacitors and latch as mirrored pairs about
one axis.

```
 rf_p,rf_n -> [coils, Q 15] -> [gm_pair] -> [switching_quad] <- lo_p,lo_n
                                                 |
                       [trim_dac] ---------> [load_follower] -> if_p,if_n
                          ^ trim[5:0], done      |
 iref -> [bias_mirror] -> all bias nets       [comparator] <- strobe, cal_rst_n
                          ^                      | cmp
                          +------- [sar_calibration] <- clk, rst_n -> done
```

## 1 Results

The table gives the figures of the whole circuit at the corners tt (2.5 V,
27 C), slow_cold (ss, 2.25 V, -40 C, slow passives) and fast_hot (ff,
2.75 V, 85 C, fast passives). Every analog block is simulated from its
extracted layout, with capacitance only. The off-core coils and the kit's
standard cells that the benches use as logic drivers and tie cells
(sg13g2_buf_2, sg13g2_tiehi, sg13g2_tielo) have no layout and are
simulated from their netlists, which is why signoff labels most rows "on
the schematic". The figures come from one `signoff run
signoff/downmixer.toml`, the one that .ci/run made on a clean clone of the
design as it stands, and the draws are its fixed-seed mismatch samples.
After a run they are in build/signoff/downmixer/spec/table.md. The margin
is the distance of the worst figure to the specification's limit, or to a
project row's own bar where one is named.

Every row is met, and the run ends SIGNOFF PASS. In every whole-circuit
run the search's ports move, and cmp is taken, with the routed search's
delays at the slow standard cells (section 3). One more whole-circuit run
calibrates at ss, 2.25 V and 85 C, the crossing nearest the standard
cells' slow corner, where the comparator and the DAC are slowest against
the search's timing.

LO-to-RF isolation is the differential 59 GHz power delivered into the
100 ohm source. The common-mode part, which a balun or the LNA turns away,
is reported apart.

| row | limit | worst | where | margin | best |
|---|---|---|---|---|---|
| conversion gain, whole circuit after calibration, three draws a corner (system bench) | at least 6 dB | 9.16 dB | slow_cold, draw 1 | 3.16 dB | 11.56 dB at fast_hot |
| conversion gain (gain bench) | at least 6 dB | 9.81 dB | slow_cold | 3.81 dB | 11.77 dB at fast_hot |
| residual IF offset after calibration, three draws a corner (system bench) | at most 6 mV | 1.86 mV | fast_hot, draw 3 | 4.14 mV | 0.02 mV |
| the same at ss, 2.25 V, 85 C, nominal draw (system bench, project row offset_after_calibration_slow_hot) | at most 6 mV | 1.14 mV | code 31 | 4.86 mV | |
| IF offset before calibration, reported (system bench) | none | 30.6 mV | slow_cold, draw 3 | | 7.1 mV |
| LO-to-RF isolation, differential (isolation bench) | at least 38 dB | 111.15 dB | tt | 73.15 dB | 111.55 dB |
| the same, 30 draws at tt | at least 38 dB | 50.64 dB | draw 28 | 12.64 dB | 96.0 dB |
| common-mode LO at the RF port, 30 draws at tt, reported | none | 41.3 dB | draw 24 | | |
| input reflection, 57 to 64 GHz (match bench) | at most -8 dB, stretch -12 dB | -12.53 dB | fast_hot | 4.53 dB, stretch 0.53 dB | -14.08 dB at tt |
| ripple rejection, 100 MHz (ripple bench) | at least 35 dB | 64.06 dB | fast_hot | 29.06 dB | 64.17 dB at tt |
| the same, 20 draws at tt; project row ripple_rejection_margin at 45 dB | at least 35 dB | 49.72 dB | draw 16 | 14.72 dB, 4.72 dB to the project row | 70.8 dB |
| peak HBT collector-emitter voltage at 2.75 V and 85 C (headroom bench) | at most 1.5 V | 1.407 V | fast_hot | 93 mV | 1.327 V at slow_cold |
| the same, ten draws at fast_hot (project row vce_limit_mismatch) | at most 1.5 V | 1.430 V | draw 5 | 70 mV | 1.391 V |
| the same while vcc, vlogic and iref rise together from zero over 5 us, LO off (startup bench, project row startup_vce_limit) | at most 1.5 V | 1.416 V | fast_hot (beta helper) | 84 mV | 1.299 V at tt |
| supply power at tt (gain bench) | at most 45 mW | 34.55 mW | tt | 10.45 mW | |
| bias loop phase margin (bias_loop bench) | at least 45 deg | 66.2 deg | fast_hot | 21.2 deg | 75.2 deg at slow_cold |
| DSB noise figure, estimate from .noise (noise bench, method in its deck) | stretch, at most 14 dB | 10.89 dB | slow_cold | 3.11 dB | 10.34 dB at fast_hot |
| trim range at the IF port, -40 and 85 C (dac bench, project row) | at least 60 mV | 63.8 mV | fast_hot, -40 C | 3.8 mV | 117.2 mV |
| smallest trim step (dac bench, project row) | above 0 mV | 2.00 mV | fast_hot, -40 C | 2.00 mV | |
| DAC source headroom above vdsat (dac bench, project row) | above 0 mV | 243 mV | slow_cold, 85 C | 243 mV | 1000 mV |
| LO phases of the noise estimate (noise bench, project row) | at most 2 % error | 0.08 % | tt | 1.92 % | |

The drawn core has a configuration of its own, signoff/mixer_core.toml,
which judges its DRC and LVS and holds the core with its coils and the
bias mirror at five corners: the three above and the two crossings of
process and passives, ss at 2.25 V and -40 C with fast passives and ff at
2.75 V and 85 C with slow passives (doc/crossings.rst gives every row at
every corner). Its figures below come from the same clean-clone run's
`signoff run signoff/mixer_core.toml`, on the extracted core with the
bias mirror's schematic.

| row | limit | worst | where | margin | best |
|---|---|---|---|---|---|
| DRC (kit deck), LVS | no error, match | met | | | |
| conversion gain (core_gain bench); project row core_gain_margin at 7 dB | at least 6 dB | 7.66 dB | ss, fast passives | 1.66 dB, 0.66 dB to the project row | 13.80 dB on ff, slow passives |
| input reflection, 57 to 64 GHz (core_match bench); project row core_reflection_margin at -9 dB | at most -8 dB | -11.49 dB | ff, slow passives | 3.49 dB, 2.49 dB to the project row | -14.09 dB at tt |
| the same at tt, stretch row core_reflection_stretch | at most -12 dB | -14.09 dB | tt | 2.09 dB | |
| peak HBT collector-emitter voltage at 2.75 V and 85 C (core_headroom bench) | at most 1.5 V | 1.442 V | ss, fast passives (quad) | 58 mV | 1.327 V at slow_cold |
| PMOS mirror output device's VDS less its saturation voltage (mirror_margin bench, project row) | at least 150 mV | 190 mV | slow_cold | 40 mV | 880 mV at fast_hot |
| core area, reported | none | 21236 um2 | 100.0 by 212.4 um | | |

The bias mirror, the trim DAC and the comparator each have a
configuration of kind analog (signoff/bias_mirror.toml, trim_dac.toml and
comparator.toml), which judges the block's DRC on the kit's deck, its LVS
and one row on the block alone at tt, slow_cold and fast_hot, simulated on
its extracted netlist. The comparator has a second row, its decision time,
whose bar is the flow's budget for cmp, and runs at ss, 2.25 V and 85 C as
well. The table gives the six blocks as they are drawn,
with the figures of the same clean-clone run. The blocks are not yet
placed together, so the IP's area is the sum of the four cells' outlines,
125462 um2.

| cell (blocks) | outline | area | MOS extracted (schematic instances) | own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| mixer_core (pair, quad, loads and followers) | 100.0 by 212.4 um | 21236 um2 | 12 (2) | rows above, at five corners | | | |
| bias_mirror | 142.9 by 463.4 um | 66238 um2 | 10 (7) | PMOS output VDS over saturation, at least 150 mV (bench replica of one xmp1 finger) | 533.7 mV | 189.9 mV | 880.4 mV |
| trim_dac | 78.0 by 318.0 um | 24823 um2 | 82 (81) | trim range at the IF port into the schematic core's loads, at least 60 mV | 90.4 mV | 79.2 mV | 94.4 mV |
| comparator | 104.3 by 126.2 um | 13165 um2 | 45 (45) | trip offset after offset storage, magnitude, at most 1.0 mV (comparator_trip bench) | 0.099 mV | 0.260 mV | 0.113 mV |
| | | | | strobe to cmp for a 40 mV decision after one of the other sign, at most 1.0 ns (comparator_decision bench; 0.836 ns at ss, 2.25 V, 85 C) | 0.510 ns | 0.841 ns | 0.370 ns |

Each block is drawn with as few fingers as its matching allows, because
every MOS that extraction adds slows a whole-circuit run by about 1 %. The
DAC draws each bit as one or two long source fingers in a common-centroid
row (bit 5 as two 70.4 um fingers at either end, the single-finger bits
and the reference nearest the centre), with the poly of a dummy finger at
each end, and every steering, shifter and driver device as one finger. The
bias mirror draws xmp1 as two 390 um fingers on either side of xmp2, xmp0
and xmp3, and the nbias diode and its copy as a common-centroid pair of
5 um fingers. The comparator draws every device as one finger, the pairs
mirrored about one axis, with the hv and lv parts in their own wells, and
its latch's buffers, SR latch and output stage wide enough for the 13 to
33 fF of wiring that each drives.
Drawn, the DAC's tails carry 25 to 36 fF of wiring each, which does not
scale with the bit, so its rise drivers take a low-passed vcc (vsteer),
and the mirror's vbp has 8 pF more filtering; design failures 53 and 54
give the runs.

The RF match that gives these margins is a 46 fF cmim shunt at each RF
pin ahead of the base coil, with Lb 235 pH and Le 30 pH. It changed three
figures that it was not aimed at; before it, in the sign-off run of the
first drawn core, and after it, in the run above: LO-to-RF isolation in
the worst of the 30 draws went from 54.3 dB (draw 27) to 50.4 dB (draw
28), the pair's IIP3 at tt from 2.18 to 0.92 dBm (1.62 to 2.51 dBm over
the corners before, 0.75 to 1.20 dBm after), and the noise estimate at tt
from 11.5 to 10.6 dB (11.25 to 11.84 dB before, 10.34 to 10.88 dB after).

The model rows, the logic's benches and the flow come from the same run.
The model's signal figures are block simulations of the extracted core at
each corner (model bench), and its DC figures those of each mismatch draw
(trim bench, section 3).

| row | limit | worst | where | margin | best |
|---|---|---|---|---|---|
| IIP3, tones 60.0 and 59.9 GHz, LO 59.5 GHz (model bench, model) | at least -10 dBm | 0.79 dBm | slow_cold | 10.79 dB | 1.26 dBm at fast_hot |
| model gain less transistor gain, magnitude (model bench) | at most 1 dB | 0.026 dB | slow_cold | 0.97 dB | 0.017 dB at fast_hot |
| model's whole-chain IIP3 less the drawn core's two-tone IIP3 on transistors, magnitude (model bench, project row model_chain_iip3) | at most 1.5 dB | 0.44 dB | tt | 1.06 dB | |
| residual IF offset after calibration, 30 draws at tt (trim bench, model) | at most 6 mV | 4.05 mV | draw 19 | 1.95 mV | 0.02 mV |
| smallest of the model's 63 code steps, nominal draw (trim bench, project row trim_code_step_model) | above 0 mV | 2.47 mV | slow_cold | 2.47 mV | 2.93 mV |
| logic bench failures, 320 searches (logic bench) | 0 | 0 | | | |
| unknown outputs in the Icarus reset test (logic bench) | 0 | 0 | | | |
| worst setup slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 0.361 ns | | 0.361 ns | |
| worst hold slack (flow) | at least 0 ns | 0.107 ns | | 0.107 ns | |
| detailed-route violations (flow) | 0 | 0 | | | |

IIP3 is that of the transconductance pair, as the specification defines
it. The model also holds a second odd-order term for the quad, the loads
and the followers, fitted by model/fit.py against the source EMF from a
single-tone sweep of the extracted core's IF at each corner. Its two-tone
run gives a whole-chain IIP3 of -2.61, -2.28 and -2.18 dBm at slow_cold,
tt and fast_hot. The model bench also runs the drawn core on transistors
in two-tone runs at tt at -27 and -24 dBm a tone, whose third-order
products rise 3.06 and 2.95 dB a dB, and takes -2.72 dBm from them,
0.44 dB from the model. The datasheet (doc/datasheet.rst) gives every
figure with its minimum, typical and maximum, and the main curves.

Four planted faults run in CI, each a patch that signoff applies to a
copy (tests/faults/): the LO wires of the quad's second pair swapped in
the schematic and the layout alike, caught by the conversion gain
(-46.8 dB at worst); an LO route in the layout with a spur beside an RF
base bus, caught by the isolation (34.9 dB at fast_hot); a
search bit kept on the wrong decision, caught by the logic bench (300
failures, with the two-channel search mirroring the single one); and the
trim DAC's MSB steering pair wired to the opposite loads in the schematic
and the layout alike, caught by the project row trim_code_step_model,
the smallest of the model's 63 code steps from the trim bench's nominal
draw at each corner, where the step from code 31 to 32 turns into a rise
of 160 to 191 mV at all three corners. That row costs three short trim runs where
the fault's former row, the model's residual offset over 30 draws (34.8
mV in the worst, 14 draws over 6 mV), cost 24 to 28 CPU-minutes.

The system bench steps its 57 ns run by Gear's rule at 0.6 ps, because
the trapezoidal rule stopped at a clock edge in one draw once every block
was drawn (design failure 57; a hand copy of that fast_hot draw with the
present DAC stops at the same 27.49 ns), and it lets ngspice keep its
time-step tolerance with the d_cosim devices in place (set xtrtol=7). At
tt the two rules took the same CPU time within 4 % in hand runs side by
side (368 and 356 s), and Gear's rule at 0.8 ps took 18 % fewer time
points but about as much CPU time. The isolation bench records one
nanosecond after one of settling. The ripple bench takes half the
difference of two runs of the same draw with the ripple's sign reversed,
so the offset's settling cancels, and steps each by the trapezoidal rule
at 1 ps (its deck gives the comparison with Gear's rule at 0.8 ps). The
trim bench's transients take a relative tolerance of 1e-3 and 0.5 ps
steps, which cut a draw's CPU time by a quarter (design failure 59). The
whole .ci/run on a clean clone of the design as it stands, builds and all
six sign-off configurations included, took 224.6 CPU-minutes (13396.8 s
user and 81.3 s system; 47.5 minutes on eight cores, nothing else
running), over the 200 CPU-minute budget, and ci_cpu_time stands in
signoff/pending. By the times that each one-thread ngspice run reports,
the system bench's ten runs took 72.6 of them (the nine at the locked
corners 66.9, the run at ss, 2.25 V and 85 C 5.6), the isolation bench's
33 runs 17.3, the headroom bench's 13 runs 10.6 and the pair's whole-pair
run 13.8. By the times of their run folders, the ripple bench's 23 runs
took about 38, the trim bench's 33 draws 22 and the model bench 16. The
same benches took 9 to 19 % more than in the run before this design,
which took 173.4 CPU-minutes, and earlier clean-clone runs of one design
differed by up to 13 % (design failures 59 and 74).

The drawn blocks are shown below (make layout-png). The core has the RF axis up the middle, the pair at the bottom, the quad
above it, and the loads, followers and sinks at the top. The bias mirror
has the PMOS mirror on the left beside its column of filter capacitors,
and the NMOS diodes, HBTs and resistors along the bottom. The DAC has its
common-centroid source row at the bottom, the bias row and one mirrored
row a bit above it, MSB lowest, and the steering supply's filter on top.
The comparator has the hv input switches and level shifter at the bottom,
the followers above them, the preamplifier with its storage capacitors in
the middle and the lv latch at the top, each mirrored about the centre
line.

![mixer_core layout](doc/mixer_core.png)
![bias_mirror layout](doc/bias_mirror.png)
![trim_dac layout](doc/trim_dac.png)
![comparator layout](doc/comparator.png)

## 2 Ports

The analog top (cells/downmixer.spice) has the ports below. The logic
(rtl/sar_calibration.sv) takes clk, rst_n and cmp, and gives trim[5:0],
strobe, done and cal_rst_n, its reset synchronised to clk, which drives the
comparator's offset storage.

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | RF, 57 to 64 GHz from 100 ohm differential, through the off-core coils |
| lo_p, lo_n | in | LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled |
| if_p, if_n | out | IF up to 1 GHz, DC coupled, into 2 kohm and 1 pF across the pair, common mode 0.91, 1.16 and 1.45 V at slow_cold, tt and fast_hot (gain bench) |
| iref | in | 100 uA reference current, sunk by the block |
| trim0 to trim5, done | in | DAC code and the half-step, vlogic levels |
| strobe, rst_n | in | latch clock, and offset storage while rst_n is low (driven by cal_rst_n) |
| cmp | out | comparator decision, 1 when if_p is above if_n |
| vcc, vlogic, vss | supply | 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground |

vcc, vlogic and iref must rise together over 5 us or more, and iref must
be present whenever vcc is. The loads and the beta helper's collector
resistor follow vcc at once, while lo_cm, vbp and nbias come from PMOS
copies of iref that conduct only once vcc passes about 1.5 V and then lag
behind their filters. A supply that rises in a microsecond or less, or vcc
without iref, therefore takes HBTs above 1.5 V collector-emitter. The
startup bench ramps all three from zero over 5 us at 2.75 V and 85 C, LO
off and code 32 held, and its highest collector-emitter voltage is 1.416 V
at fast_hot, in the beta helper (signoff run of the clean clone, extracted
blocks). The same bench with a 1 us ramp took the quad to 1.75 to 2.02 V
at the three corners (signoff sim).

rst_n must be held low until vcc, iref and the LO have been stable for at
least 1 us, because the search trims the offset that it sees at release and
holds it, and the sinks' bias filter settles with an 80 ns time constant.
Without LO the offset is several times larger than with it. To
calibrate again with everything settled, rst_n must be low for at least
10 ns (two clk periods). The synchronised reset then stays low for at least
15 ns. In make recalibration at tt (every block extracted, the search's
ports at the routed delays), a reset pulse of that width after the first
search left cal_rst_n low for 15.1 ns, the comparator's stored offset came
within 0.16 mV of the first storage, and the second search ended on the
same code, 31, with 0.88 mV of residual offset.

Conversion gain is a voltage gain: the differential IF amplitude at 1 GHz
into 2 kohm and 1 pF over the differential RF port voltage of a matched
100 ohm source, which is half its EMF, with RF at 60 GHz and LO at 59 GHz.
A poor match therefore shows as lost gain.

## 3 Calibration

While the synchronised reset is low, the code sits at mid-scale (100000), and
the comparator shorts its inputs and stores its output offset on cmim. The
release of rst_n is synchronised by two flip-flops. One idle clock cycle
follows, then six decisions, one a 5 ns cycle: strobe fires the latch at each
falling clk edge, and each rising edge keeps the trial bit when cmp is 1.
In each cycle the DAC, the IF and the comparator's preamplifier settle from
the code change to the strobe, and the latch decides from the strobe to the
next rising edge. The system bench moves the search's ports and samples cmp
with the routed search's delays at the slow standard cells (flow report,
no derate): strobe leaves 0.53 ns after the falling edge, trim and done
0.86 ns and cal_rst_n 1.02 ns after the rising edge, and cmp must arrive
0.33 ns before it. That leaves about 2.2 ns for settling, of which the DAC
takes 1.1 ns at ss, 2.25 V and 85 C, and 1.6 ns for the latch, which takes
0.84 ns at slow_cold for a 40 mV decision after one of the other sign
(comparator_decision bench). The flow's constraints give cmp 1.0 ns, the
bar of that bench's row. With rst_n released at 6 ns and clk rising at
2.5 ns + 5 ns k, done rises at 48.45 ns at tt. done then switches the
half-weight source to if_p, which centres the residual, and stops strobe.
The code holds until the next reset. It holds the offset of the
temperature and supply at which the search ran, so a part calibrated at
-40 C can exceed 6 mV at 85 C, and rst_n is pulsed to calibrate again
after a large change of temperature.

The trim bench runs the search on the model over the 30 draws of the
offset row. For each draw one ngspice run of the whole circuit, with the
system deck's fixture and device order and held logic in place of the
search, gives the IF offset at mid-scale with the LO on, each DAC bit's
step and the half step from operating points, and the comparator's trip
point after offset storage from a strobed 0.5 mV staircase. The search
(rtl/sar_calibration.sv) then runs in Icarus against the model with those
figures. `make trim-compare` sets its codes beside those of the whole
circuit on the same draws. On the clean-clone CI run of the design as it stands,
the offsets before calibration agree within 0.16 mV, so the trim bench
holds the same die, and the codes agree in one draw of three and differ
by one step in the other two. The model takes the trip point from a
0.5 mV staircase and a static comparator, while the whole circuit decides
with the settling residue below.

| draw at tt | code, whole circuit | code, model | offset after, whole circuit | offset after, model |
|---|---|---|---|---|
| 1 | 34 | 35 | 0.02 mV | 2.50 mV |
| 2 | 26 | 26 | 1.18 mV | 0.25 mV |
| 3 | 41 | 42 | 0.84 mV | 0.52 mV |

The comparator's latch inputs have not settled fully when the strobe
fires. The system bench prints the residue at each strobe, the
preamplifier's collector difference at the strobe less its value when the
code has held 5 ns, referred to the IF. In the last three decisions it
reaches 1.05 mV at slow_cold (draw 1), 0.40 mV at tt and 0.28 mV at
fast_hot in the same run, against the 0.2 mV that the calibration budget
gives it. Every offset after calibration still meets its row, and the
residue stands in signoff/pending (design failures 67 and 71).

## 4 Quadrature pair

iq_downmixer is the quadrature pair of the mixer for a direct-conversion
receiver that needs an I and a Q output. It converts one RF input with one
LO input into two IF outputs. The RF input, its coils and its match are the
single mixer's. The pair's four Nx=1 devices a side (iq_gm_pair, in I, Q,
Q, I order) share bases, emitters and coils, and their collectors are split
between the channels, so each channel carries half of the RF current into
loads of twice the resistance (280 ohm) and keeps the single mixer's gain.
A two-stage polyphase of rppd and cap_cmim (lo_quadrature) makes the four
LO phases, and one npn13G2 buffer a channel drives that channel's quad
(iq_quad, four Nx=1 devices with 1 kohm bias feeds from lo_cm) through the
quad's coupling capacitors. The buffers' bases follow a replica of their
load drop, which holds their collector-emitter voltage under 1.5 V. Each
channel has its own loads and followers (iq_load_follower), a trim DAC at
half the single mixer's unit current (trim_dac_half, typed by the same
generator), and the single mixer's comparator. One bias mirror serves
both channels, and the two-channel search (rtl/sar_iq.sv) runs one
sar_calibration a channel from one clock and one reset, so both finish on
the same edge.

```
                                   +-> [quad I] -> [loads, followers I] -> if_i_p,if_i_n
 rf_p,rf_n -> [coils] -> [iq_gm_pair]                  ^ trim_i   | [comparator I]
                                   +-> [quad Q] -> [loads, followers Q] -> if_q_p,if_q_n
                                         ^  ^          ^ trim_q   | [comparator Q]
 lo_p,lo_n -> [lo_quadrature: polyphase, buffers I and Q]
 iref -> [bias_mirror] -> vbp, nbias, lo_cm      [sar_iq: two searches, one clock]
```

The pair's analog top (cells/iq_downmixer.spice) has the ports below. The
two-channel search (rtl/sar_iq.sv) takes clk, rst_n, cmp_i and cmp_q, and
gives both codes, one strobe, one done and the synchronised reset.

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | RF, 57 to 64 GHz from 100 ohm differential, through the off-core coils |
| lo_p, lo_n | in | LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled |
| if_i_p, if_i_n, if_q_p, if_q_n | out | IF of channels I and Q, each into 2 kohm and 1 pF across its pair; Q leads I by a quarter period for RF above the LO |
| iref | in | 100 uA reference current, sunk by the block |
| trim_i0 to trim_i5, trim_q0 to trim_q5, done | in | the channels' DAC codes and the half-step, vlogic levels |
| strobe, rst_n | in | latch clock of both comparators, and their offset storage while rst_n is low |
| cmp_i, cmp_q | out | the channels' comparator decisions |
| vcc, vlogic, vss | supply | 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground |

The pair is a first cut on transistors. Its own blocks are schematics
with wire loads estimated from the drawn single core's extraction, and the
bias mirror and the comparators are the single mixer's extracted cells.
The table gives the figures of signoff/iq_downmixer.toml from the same
clean-clone CI run as section 1, at tt, slow_cold and fast_hot. The whole
pair with its logic runs once, on the nominal draw at tt, because one such
run costs about 11 CPU-minutes. The other rows run on short decks of the
core and LO chain with the coils and the bias mirror, and the mismatch
rows over ten fixed-seed draws of the same deck at tt. The pair's rows are
the project's own, and those that carry a limit of the specification
carry it unchanged.

| row | bar | worst | where | margin | best |
|---|---|---|---|---|---|
| whole pair with its logic: lower channel's conversion gain after both searches (iq_system bench, iq_function_typical) | at least 6 dB | 10.00 dB | tt, nominal draw | 4.00 dB | |
| larger channel offset after calibration (iq_system bench) | at most 6 mV | 0.67 mV | tt, nominal draw, codes 31 and 31 | 5.33 mV | |
| supply power of the whole pair while converting (iq_system bench) | at most 95 mW | 76.95 mW | tt | 18.05 mW | |
| lower channel's conversion gain, core and LO chain (iq_core bench); margin row at 7 dB | at least 6 dB | 8.65 dB | slow_cold | 2.65 dB, 1.65 dB to the margin row | 11.33 dB at fast_hot |
| image rejection from the channels' gain and phase match (iq_core bench) | at least 30 dB | 42.93 dB | fast_hot | 12.93 dB | 57.58 dB at tt |
| the same, ten draws at tt | at least 25 dB | 29.90 dB | draw 4 | 4.90 dB | 41.96 dB |
| LO-to-RF isolation at the shared RF port, while converting (iq_core bench) | at least 38 dB | 115.26 dB | tt | 77.26 dB | 119.61 dB |
| the same, ten draws at tt | at least 38 dB | 58.05 dB | draw 7 | 20.05 dB | 67.13 dB |
| input reflection, 57 to 64 GHz (iq_match bench) | at most -8 dB | -10.82 dB | fast_hot | 2.82 dB | -15.06 dB at slow_cold |
| peak HBT collector-emitter voltage at 2.75 V and 85 C, LO buffers included (iq_headroom bench) | at most 1.5 V | 1.406 V | fast_hot (bias mirror; quads 1.398 V) | 94 mV | 1.307 V at tt |
| LO at the quad bases, peak a side, reported (iq_core bench) | | 0.101 V | slow_cold | | 0.119 V at fast_hot |
| LO quadrature error at the quad bases, reported | | 0.83 deg | fast_hot | | -0.13 deg at tt |
| gain imbalance, Q less I, reported | | 0.005 dB | fast_hot | | -0.001 dB at tt |
| IF phase imbalance, reported | | -0.82 deg | fast_hot | | 0.15 deg at tt |
| LO input reflection, 57 to 61 GHz, reported (iq_match bench) | | -6.15 dB | fast_hot | | -6.29 dB at slow_cold |
| channel offset before calibration, reported (iq_system bench) | | 0.83 mV | tt, nominal draw | | |

The LO reaches the quad bases with 0.101 to 0.119 V a side, under the 0.14 to
0.18 V planned, because the estimated wire loads on the buffer outputs and
quad bases take part of it (design failure 64). Every gain row holds with
that drive. The pair's core, its macro, its crossings, its model, the flow
of sar_iq and its datasheet section are not built yet, and each stands in
signoff/pending.

## 5 Use

The set-up of a fresh machine of this kind (ngspice 45, Verilator, Magic,
KLayout with its Python module, the ihp-sg13g2 kit under PDK_ROOT and
signoff on the PATH) takes the commands below. pytest is installed into
the Python that holds the klayout module (PYTHON_EXE) by .ci/run.

| command | what it does |
|---|---|
| `make` | builds the blocks' GDS and the logic for d_cosim, then runs the whole circuit at typical and prints the offset before and after calibration, the final code, done's time and the conversion gain |
| `make iq-system` | the whole quadrature pair with its two-channel search at typical: both offsets, both codes, both gains and the supply power |
| `make layout`, `make layout-png` | the GDS of every drawn block under build/layout, and their pictures doc/BLOCK.png |
| `make rules`, `make rules-test` | the project's own measurement of LU.b and the wide-metal spacing rules on every drawn block's GDS, and its tests |
| `make crossings`, `make recalibration` | the benches at the corner crossings, and the recalibration run, outside CI (doc/crossings.rst) |
| `make model-test` | the tests of the tone extraction and the fit (model/tones.py, model/fit.py) |
| `make logic-bench`, `make flow` | the search's self-checking bench and Icarus reset test, and its OpenROAD flow, with the figures that signoff judges |
| `make datasheet`, `make two-tone` | the runs behind the datasheet's curves and the curves themselves (a venv with matplotlib under build), and the transistor two-tone run at tt alone, outside CI |
| `make trim-compare` | the model's codes against the whole circuit's on the same draws, from the last sign-off run |
| `make test` | everything that CI runs: the logic and layout builds, the check of the generated DAC netlist, the pending list, the rule script and its tests, the tone and fit tests, and `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command of this machine. It runs
the benches of signoff/downmixer.toml at the corners and mismatch draws of
the locked limits on every block's extracted layout, and the configurations
of the drawn blocks (signoff/mixer_core.toml, bias_mirror.toml,
trim_dac.toml and comparator.toml), which also judge each block's DRC and
LVS, and the quadrature pair's (signoff/iq_downmixer.toml). Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of rows not met and parts not built yet, which CI
prints.

## 6 Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the level cells mixer_core and downmixer, the pair's blocks and level cells iq_core and iq_downmixer, and the off-core coils |
| layout/ | the four drawn blocks in Magic Tcl, one script each, with the drawing procedures that they share (layout/procs/drawing.tcl), their kit PCells, the picture script and the own rule script |
| rtl/ | the search in SystemVerilog, the pair's two-channel search, and their d_cosim wrappers |
| model/ | the real-number model in SystemVerilog with its testbench, and the tone extraction and fit in numpy |
| flow/ | the OpenROAD flow of the search: its settings, constraints and the script that runs it |
| benches/ | plain ngspice benches, one a figure, their shared fixtures, the logic's d_cosim subcircuit, the model and trim command benches, and the logic's testbenches |
| signoff/ | the configurations of the mixer, of each drawn block and of the quadrature pair, the locked limits and the pending list |
| sweeps/ | the configurations of the crossings, the recalibration run and the datasheet's runs, which CI does not run, and the datasheet's plot script |
| tests/ | the tests of the rule script, the tone extraction and the fit, their input cases, and planted faults, each a patch that a check must catch |
| doc/ | the datasheet and its curves, the design review, the design failures, the crossing runs and the layout pictures |
