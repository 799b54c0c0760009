.. ---------------------------------------------------------------------------
.. failures.rst  design failures, their causes and fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each entry gives what failed, in which run, why, and what was changed. Runs
named "hand run" are plain ngspice decks at the stated corner with the kit's
corner libraries; the others are benches of signoff/downmixer.toml.

1. Bias reference left open
---------------------------

The first operating point of the core at tt put nbias at 0 V and every sink
off. The iref port of bias_mirror was not wired to the reference diode. The
diode now takes iref on its drain and gate, and nbias follows it through a
10 kohm, 1 pF filter that carries no DC current.

2. Pair current short of the mirror ratio
-----------------------------------------

With the reference at 0.75 mA, each pair instance ran at 1.21 mA instead of
1.5 mA (hand run, tt). The npn13G2 model has an internal emitter resistance
of 28.5 ohm times 4/Nx, so the Nx=1 reference and the Nx=2 pair devices had
emitter paths in the ratio 1.6, not 2. The reference's external emitter
resistor went from 30 to 44 ohm, so the whole emitter path is twice that of a
pair instance. The PMOS mirror gave 0.87 mA instead of 0.75 mA because its
output sits at a lower VDS than its diode, so the output device went from 30
to 26 fingers.

3. Quad collector-emitter voltage at 2.75 V and 85 C
----------------------------------------------------

At fast_hot the quad's DC collector-emitter voltage was 1.41 V with lo_cm at
vcc/3 + VBE + 0.15 V, which leaves no room for 0.2 V of IF swing under the
1.5 V limit (hand run, operating point). The divider's offset was raised to
0.25 V by doubling its resistors, which lifts the quad emitters by 0.1 V at
every corner and keeps the pair above 0.8 V at slow_cold.

4. LO-to-RF isolation over mismatch
-----------------------------------

With one npn13G2 instance a quad device and no neutralisation, ten fixed-seed
mismatch draws at tt gave a differential isolation of 40.7 dB at worst and
about 51 dB typical (hand run, 3 ns transient). The kit draws each instance's
area with 10 % sigma whatever its Nx, so quad mismatch leaves 59 GHz at the
pair collectors, which the pair's Cbc carries back to the bases. Two changes
were made: cross-coupled 4 fF neutralisation capacitors from each pair
collector to the opposite base, and two instances a quad device. The same ten
draws then gave 52.7 dB at worst and about 65 dB typical. The common-mode
part of the leakage was found comparable to the differential one in some
draws, and is reported apart (section 3 of the datasheet).

5. Input match after the quad change
------------------------------------

Doubling the quad devices and adding neutralisation moved the input resonance,
and S11 rose to -11.2 dB at 57 GHz (hand run, tt). The coils were retuned to
Lb 225 pH and Le 55 pH, which gave -18.6 dB worst from 57 to 64 GHz.

6. HBTs of the bias mirror and followers above 1.5 V
----------------------------------------------------

The headroom bench at 2.75 V and 85 C gave 1.90 V on the beta helper, whose
collector sat on vcc, and 1.52 V on the followers (signoff sim headroom, tt).
After a 10 kohm rppd in the helper's collector, the reference itself showed
1.57 V at ss, because its collector sits two VBE up. A 400 ohm rppd now sits
between the helper's base node and the reference's collector, and the
follower collector resistors went from 100 to 130 ohm. The peak over every
HBT is then 1.474, 1.488 and 1.487 V at slow_cold, tt and fast_hot, all at
2.75 V and 85 C.

7. Operating point lost at ss, 2.75 V, 85 C
-------------------------------------------

The headroom bench at slow_cold with vdd 2.75 V and 85 C stopped with
"Transient op failed, timestep too small". The core with its bias converged
alone, and so did the whole circuit without either the DAC or the
comparator. With both, gmin and source stepping did not converge. A 1 Tohm
shunt on every node (rshunt in the configuration's options) lets the
operating point converge there, and draws at most 3 pA from any node.

8. AC sweep of the input match without an operating point
---------------------------------------------------------

The match bench's .ac stopped with "Too many iterations without
convergence" on the whole circuit at tt, while .op on the same netlist
converged after gmin stepping. The bench now solves op first and then
sweeps, in a control block.

9. System run over its time budget
----------------------------------

The first whole-circuit run at tt took 1,232 s of CPU against the 240 s
planned. It took 2,573 time points for each 0.5 ns instead of the 1,250 that
the 0.4 ps step gives, because the relative tolerance of 1e-4 cut the step,
and each point cost 0.56 ms of device evaluation for 142 MOS devices. The
system bench now runs at a relative tolerance of 1e-3, which took about
550 s. At 1e-3 the gain bench's conversion gain moved by 0.05 dB, and the
ripple bench, at a 0.8 ps step, needs no finer step for 100 MHz. The DAC's
level shifters and drivers (56 of its 81 MOS devices) are the next place to
save time.

10. DAC code read back 4 mV off after a full-scale step
-------------------------------------------------------

With the real core as its load, the dac bench read code 32 at 3.0 mV after
code 63, against -1.1 mV when reached from code 31 (hand run, tt). With the
npn13G2 self-heating switched off in a copy of the cells, both readings were
-0.75 mV. A full-scale code step moves the follower VCE by 60 mV and its
dissipation with it, and the thermal time constant of a few ns leaves a tail
at the 2.5 ns read. No change was made. In a search the steps halve, so the
tail of the MSB step has decayed over the following 25 ns. The repeat figure
of the dac bench (dac_repeat_mv) shows it and gates nothing.

11. HBT headroom over mismatch at 2.75 V and 85 C
-------------------------------------------------

The project row vce_limit_mismatch, ten draws at fast_hot with 2.75 V and
85 C, gave 1.518 V at worst, on a follower, with the quad at 1.507 V in
another draw (signoff run). The nominal figures had 12 to 26 mV of margin,
and the draws spread the follower peak by 30 mV sigma. The lo_cm offset
went from 0.25 to 0.31 V, and the follower collector resistors from 130 to
170 ohm. The same draws then gave 1.456 V at worst, and the pair keeps more
than 0.8 V at slow_cold.

12. Operating point of the comparator's SR latch
------------------------------------------------

Draw 8 of the same row stopped with "Transient op failed, timestep too
small" even with the node shunt of failure 7. The comparator's SR latch
holds either state while strobe is low, and the solver did not leave its
balanced point. The benches that hold the whole circuit now give the latch
output a start of 0 V with .nodeset, after which the draw converged.

13. Trim range margin on fast resistors at -40 C
------------------------------------------------

With the real core as its load, the trim range on fast resistors at -40 C
was 60.96 mV against the 60 mV required (signoff run, dac bench at fast_hot
with -40 C). The unit source's copy of nbias went from 5.25 to 5.6 um, which
raises the unit from about 10.6 to 11.3 uA, and the largest LSB to about
4 mV on slow resistors at 85 C.

14. Noise bench without its supply
----------------------------------

The first noise bench had no vcc or vlogic source, because its supply lines
were left out when the deck was typed, and it still printed 9.27 dB at tt
(signoff sim noise). The full run noted that the deck never used {vdd}. The
supplies were added, and the estimate is now 7.6 to 8.8 dB over the corners.
The first figure was never used.

15. Port labels lost in the first extraction
--------------------------------------------

The first trial extraction of the drawn core found none of its ports
(signoff extract signoff/mixer_core.toml). Each label sat alone on a shape
of a device subcell, which the extraction refuses for a port of the top
cell. Every label, ports and inner nets alike, now sits on a small pad
painted in the top cell. Inner nets take flat names (xgm_e_p1), because
Magic writes no GDS label that holds a slash.

16. Stale cell loaded in place of the drawn one
-----------------------------------------------

A rebuilt core extracted with the device count of an earlier trial. Magic
had loaded a .mag file left in the build folder instead of the cell that
the script drew. The layout target now deletes every .mag file there before
Magic starts.

17. Sink gate contacts (M1.c1, Cnt.d)
-------------------------------------

The first DRC of the core (signoff run signoff/mixer_core.toml --only drc)
flagged the gate contacts of the IF sinks. Magic's 0.5 um poly contact left
too little poly and Metal1 around the cut. The script paints the margins
around each contact.

18. TopVia1 enclosure (TV1.d)
-----------------------------

The same run gave 46 TV1.d errors. Magic places TopVia1 cuts only 0.1 um
inside the painted via area, so the TopMetal1 enclosure of 0.42 um was
missed. A 1.8 um TopMetal1 pad is painted at every TopVia1.

19. Wide TopMetal2 straps (TM2.bR)
----------------------------------

The 4 um vcc strap and the 5.2 um vss strap ran side by side over 98 um
only 3.4 um apart, under the 5 um that the rule asks beside a wide line.
The kit's deck and the project's own rule script (make rules) both flagged
it. Both straps are now 2.4 um wide and 7 um apart.

20. TopMetal1 notch (TM1.b) and the smallest MIM (TM1.a)
--------------------------------------------------------

The second DRC found a notch 1.28 um from the filter capacitor's top plate,
where a connecting box sat 0.05 um off its via pad. Boxes are now aligned to
their pads. The kit's 1.6 um cmim PCell draws a 1.26 um top plate, which
breaks the kit's own TM1.a, and Magic's generator refuses any MIM under
2 um. A 1.8 um TopMetal1 plate is drawn over the neutralisation capacitors,
which the deck and LVS accept.

21. Common-mode LO at the RF port on the extracted core
-------------------------------------------------------

The first isolation run on the extracted core gave 112 dB differential but
only 68.9 dB for the common mode (signoff sim isolation, tt, extracted).
The two LO headers above the quad ran on fixed tracks, so lo_p and lo_n
loaded differently, about 1 fF apart to vss. The headers now swap tracks at
the RF axis, which gave 102.3 dB.

22. Conversion gain of the extracted core at the cold crossing
--------------------------------------------------------------

On the first extracted core the conversion gain fell by about 2.5 dB from
the schematic, to 8.5 dB at tt and 5.1 dB at ss, 2.25 V, -40 C with fast
passives, below the specification's 6 dB (signoff sim
signoff/mixer_core.toml core_gain, with that crossing added). Each RF base
net carried about 18 fF against the 6 fF estimated. Half of it was the DC
block's bottom plate, because the base sat on the Metal5 plate, and half the
53 um Metal2 base buses, which ran 1.5 um apart, so their mutual capacitance
counted twice for the differential signal. Three changes were made. The DC
blocks take the base on their top plate. The base buses run on Metal5,
6.5 um apart, and the tail buses 3.8 um apart. The coils were retuned for
the extracted input, from Lb 225 pH and Le 55 pH to 175 and 50 pH. Each base
net then carries 13 fF, and the gain is 9.8, 8.5 and 10.5 dB at tt,
slow_cold and fast_hot and 6.30 dB at the cold crossing. The crossing is
kept as a corner of the core's configuration with its gain row. Lowering
Le further raises the gain but loses the match, whose real part the base
wiring has lowered to about 50 ohm differential. The next step, should
more margin be wanted, is a shunt MIM of about 45 fF a side at the RF port
with Lb 240 pH and Le 30 pH, which gave 7.5 dB and -11.4 dB S11 at every
corner in a trial with an ideal capacitor.

23. Wider base-bus spacing on Metal5
------------------------------------

The base buses first moved to Metal5 at 3.5 um apart, and their mutual
capacitance rose from 1.17 to 1.42 fF, because Metal5 has the larger
sidewall capacitance in the extraction. At 6.5 um apart it is 0.96 fF. A
trial that moved the neutralisation risers outward added 0.5 to 0.65 fF
from each base to the other side's input and was reverted.

24. Sink fingers in the extracted netlist
-----------------------------------------

The first drawn IF sinks (ng=30, 10 um fingers) extracted as 30 transistors
each, and a whole-circuit gain run on the extracted core took 114 s of CPU
against 70 s with them merged. The system bench took 951 s at tt. The sinks
are now drawn with six 50 um fingers (ng=6), which gave 75 s for the gain
run at 9.71 dB against 9.74 dB. The junction areas of the schematic's sink
line were recomputed from the kit's geometry at the same time, and equal
the extracted ones.

25. Inner-net probes under the analog top
-----------------------------------------

With the extracted core, the headroom bench printed -0.99 V for the
followers (signoff sim, headroom, fast_hot with slow passives). Probes of
the core's inner nets under the analog top, such as
v(xdut.xcore.xld.col_p), keep their schematic names in the deck, while the
extracted netlist names the net xld_col_p, and ngspice took the unknown
name as a new floating node at 0 V. The headroom and noise benches now use
the extracted names. The headroom bench counts its figure only when both
follower collectors are above 1 V, and the noise bench counts a phase as
failed when the base resistance that its currents see is far from 50 ohm,
so a probe that finds no net fails its row instead of passing.

26. Follower headroom on slow passives, schematic
-------------------------------------------------

The crossing headroom run at ff, 2.75 V, 85 C with slow passives gave
1.547 V on the followers on the schematic (make crossings). At -10 dBm RF
the IF swings from 0.93 to 1.48 V at if_p, and the follower collector
follows it in phase, because 1 pF across 170 ohm has its corner at 0.94 GHz.
A 2 pF collector capacitor gave 1.449 V in a trial. On the extracted core,
whose gain at that crossing is 1.4 dB lower, the peak is 1.461 V on the
followers (signoff run signoff/mixer_core.toml, core_headroom with the DAC
at mid-scale), so no change was made. The crossing is kept as a corner of
the core's configuration with the row core_vce_limit.

A first core_headroom bench without the DAC read 1.511 V on the quad at
ss, 2.75 V, 85 C with fast passives, against 1.459 V for the whole circuit
at the same crossing. The DAC's mid-scale current into the loads lowers the
quad's collectors by about 50 mV, so the bench now holds the DAC at
mid-scale as the core's real load and gives 1.459 V there too.

27. Input match on slow passives after the coil retune
------------------------------------------------------

With the coils retuned for the extracted core, the schematic's match at
ff, 2.75 V, 85 C with slow passives is -7.21 dB (make crossings). On the
extracted core, which the coils were tuned for, it is -8.09 dB, 0.09 dB
inside the specification's -8 dB (core_match and the whole-circuit match
bench agree). The crossing is kept as a corner of the core's configuration
with the row core_input_reflection. The shunt MIM of failure 22 would give
about 3 dB more.

28. Level-dependent error of the pair sweep
-------------------------------------------

The first pair sweep for the model, at a 0.4 ps step, gave no range on which
alpha1 and alpha3 held as the top was halved (model bench, tt). The 60 GHz
pair current over EMF fell by 0.42 % from 20 to 57 mV, against 0.24 % for a
cubic, and the step was the cause: at 0.2 ps, or at 0.4 ps with a relative
tolerance of 1e-5, the same points fell by 0.24 % (hand runs of the bench's
deck). The error is as large as the third-order term at 60 mV. The sweep now
takes 0.2 ps, with 0.6 ns of settling and 0.5 ns of record a point, and the
fit holds up to 320 mV at tt.

29. Spurs of the model's sampled LO
-----------------------------------

The model's first two-tone run gave IIP3 1.2 dB apart from its two
third-order products (-1.79 and -2.99 dBm against -1.76 dBm in closed form,
with test figures). The ideal LO sign sampled at 4 THz had its edges on a
grid that the 59.5 GHz period does not divide, so the edges jittered and put
spurs about 76 dB under the fundamental next to each IF tone, near enough to
a product 62 dB under it to move it. The model now takes 64 steps a LO
period, sampled half a step off the zero crossings, and the two products
agree within 0.09 dB.

30. First comparator decision of the trim bench
-----------------------------------------------

The trim bench's first draw read a 1 at the lowest level of its staircase
and 0 at the next five (trim bench, tt, draw 1). The injection had moved the
IF by about 9 mV at the first level, 2 ns ahead of the strobe, and the
preamplifier had not yet forgotten the step. Moving the first strobe to
7.5 ns after release, as in the search, did not change it. The first level
now stands from time zero, through storage, so that only 0.25 mV steps
reach the comparator afterwards, and the draw reads one clean rise.

31. No planted slip in the pair's bias or degeneration fails IIP3
------------------------------------------------------------------

A planted fault must move a figure of the model and fail iip3 by 2 dB at
every corner, that is bring IIP3 from 2.2 dBm to -12 dBm or less. Each change
below was run through the model bench at tt (figures on the extracted core
unless marked schematic):

- degeneration coil 5 pH instead of 50 pH: 0.1 dBm;
- degeneration coil 50 fH (unit slip): -0.1 dBm;
- emitter ballast 2 ohm instead of 20 ohm (schematic): 5.5 dBm;
- no emitter ballast (schematic): 5.1 dBm;
- lower resistor of the lo_cm divider one third of its value, 0.4 V less
  collector bias on the pair: 1.8 dBm;
- the same resistor a tenth, the pair near saturation: the fit finds no
  range where alpha3 holds, and a cubic over the lowest points gives
  -5.4 dBm;
- pair current a tenth (mirror finger width typed for the total width):
  the current expands, the fit finds no range, and the lowest points give
  about -5 dBm;
- reference emitter resistor ten times its value, pair current about twice:
  the current clips near 160 mV EMF with almost no third-order term below,
  and the fit finds no range;
- pair current about a thirtieth (the mirror's output device at 3 % of its
  width, more than one slip): the current expands, a cubic over the lowest
  points gives -12.2 dBm, and the fit refuses at a 5.8 % shift of alpha3
  against its 5 %.

The pair's third-order term is small. By an estimate from the measured
terms, only about a fifth of the EMF reaches the base-emitter junctions
through the match, and with gm RE near 1 each device lies beyond the point
(gm RE = 0.5) where the exponential's own third-order term cancels, so less
degeneration moves it toward that point and lifts IIP3. A slip that makes
the pair strongly nonlinear makes the fit refuse it rather than give a
figure. Only a starved pair, at a thirtieth of its current or less, comes
near -12 dBm, and no single slip found gives that. The planted model fault
therefore stays on the pending list with this reason.

32. An echoed figure split from its value
-----------------------------------------

Draw 19 of the trim bench stopped on "printed no dc_bit4" in the sign-off
run. ngspice wrote the echoed name on standard output and a gmin-stepping
note on standard error between the name and its value, and both went to one
log. The bench runs now keep standard error in a file of their own, which is
still searched for errors, and the draw gives its figures.

33. Whole-chain fit against the pair current
--------------------------------------------

The first fit of the third-order term of the quad, loads and followers took
the 1 GHz IF of the model bench's single-tone sweep against the pair's own
60 GHz current at tt. The fit refused every range: alpha3 moved by 10 % as
the top was halved at 4.8 mA, and by more below, because the pair current
carries a small level-dependent error at its lowest points (its cubic
term read 37 % larger from the five lowest points than up to 160 mV), and
that error entered the abscissa. Against the source EMF the same IF
record held its terms within 2.6 % up to 320 mV. The whole chain is now
fitted against the EMF, and the pair's term is taken from it, which leaves
the term that the quad, loads and followers add (model bench, tt, -2279 per
square ampere of pair current).

34. Transistor two-tone levels in compression
---------------------------------------------

The first transistor two-tone runs of the drawn core at tt used -24, -20
and -16 dBm a tone. Between -20 and -16 dBm the products rose by only
2.47 dB a dB, so the -16 dBm point lay on the fifth-order term and could
not be compared. Hand runs of the same deck at -30, -27, -24, -22 and -18 dBm
gave 3.11 dB a dB from -30 to -27 dBm, 2.99 from -27 to -24 and 2.82 from
-24 to -20, so at a 0.2 ps step the numerical floor lies below -30 dBm and
the third-order range ends near -22 dBm. The runs now use -30, -27 and
-24 dBm, and the two upper points are compared.

35. Follower collector-emitter voltage after the two-element match
-------------------------------------------------------------------

With the 46 fF shunt at the RF port and the coils at Lb 235 pH and Le 30 pH,
the gain on ff transistors with slow passives at 2.75 V and 85 C rose by
1.47 dB to 13.74 dB, and with the 1 pF collector capacitors the followers
then peaked at 1.583 V (hand run of a copy of core_headroom on the extracted
core). The collector's swing at 1 GHz adds to the emitter's. The collector
capacitors went to 2 pF, which gives 1.418 V there.

36. Hold capacitor too wide for its place
-----------------------------------------

A 2 pF collector capacitor drawn as a 36.5 um square needs a 37.7 um wide
cell, where 35.9 um was free between the load resistors and the c_p and c_n
risers. It is drawn 33 by 40.3 um instead, and everything from the tie
strip up (followers, filter capacitors, sinks, rails and the top ring) moved
up by 14.5 um. The core is now 100.0 by 212.4 um.

37. A settling tail read as supply ripple
-----------------------------------------

The ripple bench started from the LO-off operating point and correlated a
window in which the IF offset was still settling after the LO started.
With no ripple at all, draw 17 at tt read 0.105 mV of 100 MHz IF (39.6 dB
against 10 mV, hand run of signoff's deck of that draw with the vcc
amplitude at zero), and 36.9 dB with the ripple on. The figure is now half
the difference of runs at +10 mV and -10 mV of the same draw, which keeps
its mismatch across the reset between them. With no ripple that draw now
reads exactly zero, and the worst of the 20 draws read 47.4 dB (draw 11).

38. Supply ripple through the IF sinks' gates
---------------------------------------------

In draw 11 at tt the load resistors' supply carried most of the remaining
ripple (48.6 dB alone, hand runs with each block on its own vcc source).
The IF common mode follows the supply, and the sinks' gate-drain
capacitance put 0.48 mV per 10 mV on nbias, which had 1 pF of filtering.
The followers, whose area draws differed by 29 % in that draw, turned the
common current ripple of the sinks into 0.041 mV of differential IF. The
nbias filter capacitor went from 1 pF to 8 pF, and the worst of the 20
draws rose from 47.4 to 49.7 dB (draw 17). The nbias filter's time
constant is now 80 ns, so the reset rule after power-up was lengthened to
1 us.

39. Cascode base on the LO common mode
--------------------------------------

The first cascode of the HBT reference took its base from lo_cm, as the
plan gave it. The operating point of the whole analog top then failed in
gmin and source stepping at tt (system deck), though the circuit has one
operating point: the quad's bases and the LO terminations load lo_cm, and
the reference's collector became one more path through that node's 4 pF
bypass and its isolating resistor. The cascode's base now has a diode of
its own (xqb) on lo_mid, fed by a copy of the lo_cm diode's PMOS source, so
it sits one VBE over lo_mid as lo_cm does, and 1 pF holds it at AC ground.

40. Operating point lost at 85 C and 2.75 V
-------------------------------------------

With the cascode's own diode, the headroom bench (85 C, 2.75 V) still lost
its operating point at tt and in mismatch sample 5: with the cascode off
during gmin and source stepping, col_r had no DC path but the reference's
collector. A 20 kohm rppd shunt from col to col_r gave it one, and the
bench then ran at tt and in its ten samples, but sample 7 failed again
after the change of entry 41. Copies of signoff's headroom deck with the
transient replaced by an operating point, run over seeds 1 to 40 (hand
runs, 85 C, 2.75 V), failed 5 of 40 at tt with 20 kohm and 0 of 40 with
5 kohm; with 5 kohm fast_hot failed 1 of 40 (seed 21), and the mirror
before the cascode failed 4 of 40 at tt and 0 of 40 at fast_hot. In each
failure the first Newton steps drive the beta helper, the reference and
the pair far past their current density, and gmin stepping, source
stepping and ngspice's transient operating point all stop. The shunt is
now 5 kohm. Its current lands in the reference's collector as the
cascode's does, so the reference still takes the whole mirror current:
the mirror_margin bench moved by under 0.1 % at all five corners and the
bias loop's phase margin by under 0.1 degree. A remaining failure of one
draw in about 40 is a property of the simulation, not of the circuit,
and is not hidden: a draw whose operating point fails leaves its row
unmeasured, which fails the run.

41. Quad collector-emitter voltage after the cascode
----------------------------------------------------

To feed the cascode's diode, the lo_cm diode's source was halved from
100 uA to 50 uA, so that lo_mid kept its 100 uA. The lo_cm diode's VBE fell
by about VT ln 2, lo_cm with it, and the quad's peak collector-emitter
voltage on ss transistors with fast passives at 85 C and 2.75 V rose from
1.474 V to 1.509 V, over the 1.5 V limit (core_headroom on the extracted
core). The lo_cm diode has its 100 uA again, the cascode's diode keeps
50 uA, and the divider went from 9.3 and 4.65 kohm to 6.2 and 3.1 kohm so
that the 150 uA into lo_mid still lifts it by 0.31 V. The quad now peaks
at 1.452 V there, and the cold crossing's gain is 7.63 dB.

42. Cascode at the edge of saturation, hot corners
--------------------------------------------------

The whole-circuit calibration runs at fast_hot (system bench, all three
draws) stopped at 22.49 ns, the first clock edge that changes the trial
code, with the time step too small and the reference's cascode (xqc)
named. With its diode on lo_mid, the cascode's base sat 0.36 V over its
collector: the cascode had 0.43 V across it at fast_hot and 0.38 V at the
hot crossing (mirror_margin), its base-collector junction forward biased.
Hand copies of signoff's fast_hot deck of the first draw, one thread
each, tried four changes: 100 fF on col_r, 200 ohm into the cascode's
base, the 1 pF on its base removed, and a cascode of twice the emitter
area. All four stopped at the same edge. The fifth, the cascode's diode
moved onto a tap of the divider 150 mV under lo_mid, ran to the end
(offset after calibration 0.006 mV, gain 11.88 dB). The divider's
3.1 kohm is now 470 ohm over 2.69 kohm, which keeps lo_mid within 1.3 mV
of its old value from 2.25 to 2.75 V, and the cascode has 0.54 to 0.97 V
across it at the five corners. The reference now has 0.16 V less across
it than the pair at tt (0.88 V against 1.04 V, an operating point of the
mirror_margin deck), which by the kit's forward Early voltage of 189 V
moves the pair's current against the reference's by under 0.1 %. The failure was missed
because the change of entry 39 was judged at tt only, where the cascode
had 0.61 V.

43. CI over its CPU budget
--------------------------

With the ripple bench's two runs a draw, the MSB fault's 30 trim runs and
the cascoded mirror in place, two clean-clone runs of .ci/run took 194
and 202 CPU-minutes on eight cores, against a budget of 200. By the start
and end times of each ngspice run, the ripple bench took 49 to 52 of them,
two runs of 12 ns at 0.8 ps by Gear's rule for each of its 23 draws and
corners. Hand copies of the trim deck showed that its transients are
limited by their step and not by the tolerance: a relative tolerance of
1e-3 in place of 1e-4 saved 2 %. The ripple bench now steps by the
trapezoidal rule at 1 ps. On the same 20 draws and tt it read within
0.15 dB of Gear's rule at 0.8 ps in every draw under 55 dB, and the worst
draw 0.05 dB lower (45.60 against 45.65 dB); the ripple bench took 32
CPU-minutes and the whole run 179. Gear's rule at 1 ps saved little time
and moved draws under 55 dB by up to 0.8 dB, so it was not taken.

44. DAC shifters spread along one row
-------------------------------------

The first drawing of the trim DAC put every device in one 270 um row,
mirrored about the centre line, so the two halves of each bit's level
shifter sat up to 270 um apart. Extracted, shift, shift_n and the trim
inputs carried 25 to 78 fF, and the shifter's 0.3 um hold PMOS could not
turn a bit over within the 4 ns of a dac bench step: at tt the steps read
as low as -45 mV and the half step -51 mV. Each bit now has a row of its
own, mirrored about the centre line, above the source row, with its
shifter at the row's centre and short tracks.

45. DAC shifter tracks side by side
-----------------------------------

With one row a bit, shift, shift_n and the trim input still ran on
adjacent tracks with 3 fF between them. The dac bench at tt and 85 C read
steps of 1.86 to 4.85 mV against 3.30 to 3.75 mV on the schematic, and at
slow_cold and 85 C one step read -48 mV. Supply tracks now run between
those nets, the hold pair sits at the row's centre and the shift tracks
lowest, which leaves 7 to 13 fF on each shift net.

46. DAC settling at ss, 2.25 V and 85 C
---------------------------------------

At ss, 2.25 V and 85 C (slow_cold at 85 C in the dac bench) the drawn DAC
settles to within 2.93 mV at 2.5 ns after a code step, against 1.35 mV for
the schematic with the same fingers, and its smallest step reads 1.99 mV
against 3.62 mV. With the steering drivers on vsteer (entry 53) it reads
3.20 mV and 1.54 mV there. The rows trim_range, trim_monotonic and trim_saturation
still hold there, and the system bench's calibration at slow_cold and
fast_hot ends as on the schematic. The cause is the wiring capacitance
left on the shift and steering nets, which the minimum-size hold and
pull-up devices charge slowly when hot. A wider track pitch and narrower
stubs changed nothing, and hold and pull devices of twice the width made
it worse and broke the -40 C runs, so they were taken back. This stays
open: the shifter and drivers are to be sized again for the drawn wiring
and rerun at both temperatures.

47. Comparator offset from its wiring
-------------------------------------

The first extracted comparator stored its offset 38 mV wrong, outside the
trip bench's staircase, because the hold trunks ran beside the rst_n,
rst_b and clamp trunks, whose edges swing opposite ways as the clamps
open. Each hold node now stays on its own side, latch side a on the
right, and the reset trunks moved away, which left 0.88 mV. Of that,
strobe coupled 2.17 fF into out_a but 1.03 fF into out_b. The pairs
out_a and out_b and decision and decision_b now swap tracks at the axis
(one on Metal2, the other on Metal5), so each half of the latch wiring is
the mirror image of the other, which left 0.23 mV. The rest came from each
hold conductor crossing only one of the two reset lines. Both reset buses
now run the full width of the two channels concerned, so every hold
conductor crosses both and their opposite edges cancel: 0.017 mV at tt
(comparator_trip bench, extracted).

48. Comparator trip bench read the wrong side of the trip
---------------------------------------------------------

Near its trip point the latch keeps about 20 uV of memory from the
decision before, and one level of the fine staircase can stay undecided,
so a trip taken at the first 1 read one level off. The fine pass now takes
the trip from the count of 0 decisions, an undecided level counting half.
The coarse pass must still decide every level, and fails the run if it
does not.

49. Bias loop phase margin lost to the mirror's wiring
------------------------------------------------------

The first drawing of the bias mirror cost the beta-helper loop 3.2 degrees
of phase margin at tt (60.6 against 63.8 degrees, bias_loop bench), about
2 degrees of it on the reference's 6 kohm base node. Moving xrbr, xrh and
xrf beside xqr and xqh brought it back to 62.9 degrees.

50. Operating point lost at 2.75 V and 85 C with the drawn mirror
-----------------------------------------------------------------

With the drawn bias mirror, the gain bench at fast_hot and three of the
ten headroom draws at 2.75 V and 85 C (vce_limit_mismatch) lost their
operating point; the schematic mirror with four xmp1 fingers lost one
draw. The kit's npn13G2 has self-heating, and its thermal node takes NaN
in the first Newton step of every operating point, even in a lone
transistor fed through 100 kohm. Whether gmin stepping then recovers
depends on netlist order, wiring capacitance and the mismatch draw, so
the failures moved from draw to draw with each change. In hand copies of
signoff's headroom deck, the options noopiter, gminsteps=50, itl1=500,
itl6=100 and klu each failed on draw 3 or draw 9, and a nodeset on the
bias nets alone left draw 9 failing. Nodesets on every HBT's nets and the
bias nets (benches/start_nodes.spice, included by both fixtures), fitted
to vdd from the nominal operating points at the three corners, let every
headroom draw converge in the first dynamic gmin stepping. The nodesets
are released once the solution is found, so the operating point is the
same: the nominal headroom figure read 1.4068 V before and after.

51. Kit rules on the first drawings
-----------------------------------

The first bias mirror failed TGO.e (thick-oxide spacing between its PMOS
fingers) and LU.a (no well tie within 20 um of every P+ area of the 195 um
fingers); a wider finger pitch and a well tie in every gap between
fingers fixed both. The first comparator failed on via pad area, notches
between 0.30 um wires and 0.32 um vias, two 0.6 um supply tracks 0.2 um
apart and a tie too close to the thick-oxide marker, and LU.a beside its
20 um followers. Larger pads, 0.32 um wires, a reordered channel and an
n-tap beside each follower fixed them.

52. Comparator offset after storage over mismatch
-------------------------------------------------

The calibration budget allows 0.35 mV sigma of comparator offset after
storage. A hand run of the comparator_trip bench over 30 fixed-seed draws
at tt, extracted, gave trip offsets from -0.97 to +1.24 mV, 0.58 mV sigma,
and the trim bench's schematic figures spread alike (-0.98 to 1.28 mV), so
the spread is the circuit's and not the layout's. Three sigma is then
about 1.7 mV against the budget's 1.0 mV. The residual offset after
calibration, whose model row takes each draw's own trip point, still
holds with margin (section 1 of the README gives it). The block's own row
judges the nominal draw only.

53. Supply ripple through the DAC's tail wiring
-----------------------------------------------

With every block drawn, the first clean-clone run missed
ripple_rejection_margin: 42.48 dB in draw 11 against 45 dB, and even the
nominal draw read 54.3 dB against 66.7 dB on the schematic blocks. Runs of
the ripple bench at tt with one block at a time back on its schematic
showed the DAC alone: 67.4 dB with the schematic DAC. The drawn DAC first
had 3.8 fF between out_n and a vcc column and none on out_p, and vss
columns on both sides of the outputs matched that within 10 aF, which
changed nothing. The cause is the tails. A steering gate that is on sits
at vcc, so its tail follows the ripple, and each tail's wiring adds 25 to
36 fF that does not scale with the bit. At mid-scale one tail on one side
meets six on the other, and their charging currents reach the loads. In a
hand copy of the nominal deck, feeding the rise drivers through 2.5 kohm
with 4 pF to vss gave 66.1 dB. The drivers now take vsteer from xrsteer
and xcsteer in the DAC, and the nominal draw reads 65.7 dB.

54. Supply ripple through vbp over mismatch
-------------------------------------------

With vsteer in place, draw 11 still read 43.6 dB. Hand copies of its deck
placed the path by elimination: 16 pF on nbias, the comparator fed from
copies of the IF, and the DAC or the core on a filtered vcc changed the
figure by under 0.7 dB, while the bias mirror on a filtered vcc gave
57.2 dB and 1 nF on vbp 56.5 dB. vcc ripple reaches vbp through the
helper loop, and the pair's mismatch turns its current ripple into
differential IF. The base filter's 2 pF set a corner near 300 MHz, which
filters nothing at 100 MHz. 8 pF more on vbp gave 52.9 dB in draw 11
(18 pF gave 60.8 dB), so xcf2 of 8 pF now stands beside xcf. The 250 ohm
was kept, because its base-current drop matches the reference's base
path. Over the 20 draws the worst is now 49.70 dB (draw 16), and the bias
loop's phase margin rose to 66.2 to 75.2 degrees.

55. CPU time with every block drawn
-----------------------------------

The first clean-clone run with all blocks drawn took 197.6 CPU-minutes
(11786 s user and 72 s system), under the 200 CPU-minute budget by too
little for a 4 % spread between runs. By the start and end times of each
run the trim bench's 30 runs took 22.9 minutes (18 before), the MSB
fault's 23.3 (18), the model bench 15.9 (13), the system bench 54.1, the
ripple bench 33.8 and the isolation bench 14.4. A system run at tt took
314.8 s of ngspice analysis time with all three blocks drawn against
275.6 s before them, run side by side. Two cuts that weaken no check took
four MOS out of every whole-circuit run. The DAC's end dummies became the
poly of a 70.4 um finger over field, tied to vss, which extraction does
not see as a device, and xmp1 became two 390 um fingers on either side of
xmp2, xmp0 and xmp3 in place of four of 195 um. xmp1's centroid stays on
xmp0, and xmp2 and xmp3, which bias diodes, sit beside xmp0 rather than
between xmp1 fingers. A clean-clone run of that design made while hand
simulations shared the eight cores took 221.5 CPU-minutes, each bench
about 30 % longer than in the first run, so the CPU time is judged only on
a run with nothing else on the machine. The last such run, with the
system bench on Gear's rule (entry 57), took 232 CPU-minutes (13822 s user
and 85 s system), over the budget: the system bench took 70 minutes, the
ripple bench 41, the MSB fault's trim runs 34, the trim bench 27, the
model bench 17 and the isolation bench 16. The budget is not met. The
smallest changes left are the system bench's integration rule (54 minutes
on the trapezoidal rule, which stopped in one draw) and fewer MOS in the
DAC's drivers; neither was tried.

56. Calibration wrong in slow_cold draw 2: the DAC's MSB too slow
------------------------------------------------------------------

After the changes of entries 53 to 55, which move the mismatch draws of
the DAC and the comparator, the system bench's second slow_cold draw ended
the search on code 15 with 27.8 mV of residual offset, from -16.2 mV at
mid-scale. A hand copy of that run with the IF, the trim bits, the DAC's
tails and the comparator's nets saved shows the first decision right and
the second wrong. After the clock edge that clears bit 5 and sets bit 4,
bit 4 reaches the IF within 0.7 ns but bit 5 leaves out_p only 1.8 ns
after its trim input falls, so the IF dips to -60 mV before it rises to
+28 mV. The preamplifier swings to +550 mV on the dip and has not
recovered 0.5 ns later, when the latch fires, so the comparator reads the
wrong sign. The slow edge is shift_n5 rising through the 0.6 um hold PMOS
against the drawn wiring, which then lowers steer_p5 (entry 46 names the
same path at 85 C). Feeding the rise drivers from vcc directly (vsteer
shorted) gave the same code, so the steering supply filter is not the
cause.

A hand bench of the extracted DAC alone (the dac bench's deck with bit 5
cleared and bit 4 set at 5 ns, then the reverse, at ss, 2.25 V and -40 C)
put the IF within 2 mV of its final value 2.2 ns after trim5 fell: shift5
fell 0.76 ns after trim5, because xpull_p5 at a gate drive of 1.08 V
fought the 0.6 um xhold_p5, and shift_n5 rose 1.07 ns after that. Widths
were changed in copies of the extracted netlist first. Both hold devices
at 1.2 um stopped the latch from flipping at all; 8 um pulls with 1.2 um
holds left trim5 at 75 mV under the pull's current and shift5 stuck at
1.47 V. Skewing the drivers (narrower rise, wider fall) made the edge
slower. The hold devices of bits 5 and 4 are now sized apart: xhold_n5
and xhold_n4 1.2 um, xhold_p5 0.45 um with xpull_p5 and xpull_n5 6 um.
The IF now settles within 2 mV in 1.27 ns at that corner with no dip
(1.50 ns when bit 4 is dropped and bit 3 tried, 1.61 ns for the trial of
bit 4 alone), 0.73 ns at ff, 2.75 V and 85 C. The layout draws the two
hold devices of a pair at their own widths. signoff sim of the system
bench at slow_cold on the redrawn DAC: the three draws end at 0.66 to
1.29 mV, draw 2 on code 25 at 1.29 mV.

57. System bench stopped at a clock edge on the trapezoidal rule
----------------------------------------------------------------

In the same run the first fast_hot draw of the system bench stopped at
27.49 ns, a rising clock edge, with a time step of 7.5e-25 s and the
comparator's pair named. A hand copy with a relative tolerance of 1e-4 ran
through but took 73 % more CPU time. Gear's rule at the same 0.6 ps ran
it in the time that the trapezoidal rule took to reach the edge (178
against 181 s to 28.5 ns) and ended on code 34 with 0.71 mV. On the first
tt draw Gear's rule gave the same code, an offset 0.02 mV apart and a
gain 0.19 dB lower (10.34 against 10.53 dB), so the system bench now
steps by Gear's rule.

58. DAC bench ran at 2.5 V at every corner
------------------------------------------

The dac bench's deck set its own vdd and vlogic after the run's header, and
ngspice keeps the last value of a parameter, so the code sweep ran at
2.5 V and 1.2 V at slow_cold and fast_hot as well as at tt. The hand
bench of entry 56, built from that deck, showed the supply at 2.5 V. The
line is gone, and the rows trim_range, trim_monotonic and trim_saturation
now see 2.25 and 2.75 V. With the DAC of entry 56 first drawn with a
0.3 um xhold_p5 and 4 um pulls, the sweep at ss, 2.25 V and 85 C stepped
down by 1.67 mV from code 31 to code 32: every lower bit leaves and bit 5
arrives, the slower flip of bit 5's latch kept both sides of bit 5 on
longer, and the sweep reads each level 2.5 ns into its window. The sizes
of entry 56 (xhold_p5 0.45 um, both bit-5 pulls 6 um) step up by at
least 1.82 mV there (1.54 mV with the DAC as it was before entry 56). At
that corner the level at mid-scale after code 63 still differs from the
one after code 31 by 7.2 mV: unit_bias, a diode node of several pF at
10.7 uA, takes tens of ns to recover from the kick of a transition that
moves every bit, which the search never makes.

59. CPU time over budget, and how far runs spread
-------------------------------------------------

Entry 55 left the CI at 232 CPU-minutes. Four cuts were tried by hand,
each weighed by its CPU time and by what it does to the figures.

- The system bench on the trapezoidal rule. A hand copy of the first
  fast_hot draw with the DAC of entry 56 still stopped at 27.49 ns, and at
  tt the first draw took 356 s on the trapezoidal rule against 368 s on
  Gear's rule, run side by side, with the same code. The 54 and 70
  minutes of entries 55 and 57 came from different runs of different
  designs, not from the rule. Kept on Gear's rule.
- Gear's rule at 0.8 ps in place of 0.6 ps, same two draws: 78455 time
  points against 95410, but 357 against 368 s of CPU time, since each
  point took more Newton iterations; the gain read 0.14 and 0.13 dB
  lower. Not taken.
- The ripple bench over the first half period of its 100 MHz window (2 to
  7 ns) in place of the whole (2 to 12 ns), from saved waveforms of four
  draws: 0.2 to 1.3 dB apart, three of the four higher, because a slow part of the
  response follows the ripple's sign and cancels only over a whole period.
  Not taken, as it would read the ripple rejection high.
- The trim bench's two transients at a relative tolerance of 1e-3 with
  0.5 ps steps, in place of the run's 1e-4 with 0.4 ps (its operating
  points keep 1e-4). Draws 1, 7 and 12 at tt gave offsets at mid-scale
  within 0.004 mV of the old ones and the same comparator decision at
  every level of the trip staircase; the LO-on transient took 18 s in
  place of 26 s and the staircase 8 s in place of 11 s. Taken.

The clean-clone run of the design with entries 56 and 58 and the trim
bench's new tolerance took 184 CPU-minutes (10957 s user and 68 s
system): system bench 57, ripple 32, the MSB fault's trim runs 26, trim
bench 16, isolation 15, model 14, headroom 10. The ripple bench's deck did
not change between the two runs and its circuit only in five shifter
devices of the DAC, yet it took 41 minutes in the earlier run and 32 in
this one, and the model bench, whose deck did not change either, 17 and 14;
the isolation and headroom benches took about the same in both (16 and
15, 10 and 10). A second clean-clone run of the same circuits and benches
(the layout scripts' shared procedures and the docs aside) took 197.5
CPU-minutes (11776 s user and 75 s system): system bench 56, ripple 37.5,
the MSB fault's trim runs 27.5, trim bench 18, model 16, isolation 15,
headroom 11.5. A third, of the same design with docs changed only, took
207.5 CPU-minutes (12372 s user and 78 s system): system bench 58,
ripple 40.5, the MSB fault's trim runs 28, trim bench 19.5, isolation 18,
model 16.5, headroom 11. Single benches therefore differ by up to a fifth
between runs on this machine and whole runs by 13 %, and the budget is
not met in every run. A fourth, after the layout scripts' mirrored wire
procedures joined the shared file (every GDS unchanged), took 187.5
CPU-minutes (11182 s user and 69 s system), ripple 32. It stays in
signoff/pending as ci_cpu_time. Cuts not yet tried: a shorter
settling time in the trim bench's LO-on transient (its mean still drifts
by 0.015 mV each 0.5 ns at 1.5 ns, draws 1, 7 and 12) and fewer MOS in
the DAC's drivers for the smallest bits.

60. LO buffers: Q led I
-----------------------

In the first cut of lo_quadrature the Q quad's LO led the I quad's by a
quarter period, so the quadrature error read 180 degrees (hand run of the
LO chain with two quad inputs as load, tt). Buffer I sat on the polyphase's
leading pair of phases. The two buffers' base pairs were swapped.

61. Polyphase loading the LO port
---------------------------------

A polyphase of 60 ohm and 45 fF made the LO input 29 ohm real, -4.2 dB of
reflection, and left little drive at the buffer bases (hand run, tt). The
filter became 150 ohm rppd with 19.3 and 16.8 fF, poles near 55 and 63
GHz, which gave -6.5 dB with the same drive at the bases.

62. LO buffers over 1.5 V at tt
-------------------------------

With their bases at vcc - 0.88 V the buffers' off device peaked at 1.55 V
collector-emitter already at tt (hand run). The replica's fixed offset
resistor was cut to 1.05 kohm, so the bases sit 0.67 V under vcc at tt and
the worst peak at 2.75 V and 85 C is 1.43 V (ss with slow passives, hand
run without wire loads).

63. LO amplitude spread over the crossings
------------------------------------------

With 100 ohm rsil loads and 8 mA tails the LO at the quad bases ran from
0.129 V to 0.200 V a side between the two crossings, because rsil spans
0.68 to 1.35 of nominal. rppd loads of 100 ohm at 8 mA still gave 0.149 to
0.199 V: at 59 GHz the output follows the base drive and fT more than the
tail, and the HBT corner alone moves it by -13 and +15 %. Loads of four
short rppd segments a side (125 ohm, 35 % head resistance, which has no
process spread and falls by 950 ppm/K) with 5.5 mA tails gave 0.142 to
0.177 V (hand runs of the LO chain with ideal emitter currents at the
quads and no wire loads). The buffers therefore take 11 mA in all, not the
plan's 16 mA.

64. LO amplitude at the quad bases below plan with wire loads
-------------------------------------------------------------

With the estimated wire loads of the pair's blocks (10 fF on each buffer
output, 12 fF on each quad base and 5 fF between the bases) and the real
split pair, the LO at the quad bases is 0.101 to 0.119 V a side at
slow_cold, tt and fast_hot (iq_core bench), against the 0.14 to 0.18 V of
the plan. Each channel's gain is still 8.65 dB or more at those corners.
Not changed in the first cut: a larger tail gains little (entry 63), and
the drawn core's extraction will replace the estimates. The crossings are
not yet run.

65. Pair's input match on the schematic
---------------------------------------

Without wire loads the pair's schematic gave -5.9 dB of input reflection
at tt and -4.2 dB on ff with slow passives (hand runs of the AC deck),
within 0.07 dB of the single mixer's schematic. The coils were tuned on the
extracted single core, whose base and input wiring sets the input's real
part. The pair's blocks got estimated wire loads taken from that
extraction (5 fF on each RF input, 9 fF on each base, 4 fF on each emitter
node and 1.5 fF on each ballast node), which gave -12.8, -15.1 and -10.8 dB
at tt, slow_cold and fast_hot (iq_match bench), near the drawn single
core's figures.

66. Quad headroom at the ends of the trim code
----------------------------------------------

At code 0 with done, one side's loads carry almost no DAC current, and the
pair's quad peaked at 1.508 V on ss transistors with fast passives at 2.75 V
and 85 C (hand run of the pair's headroom deck without wire loads). The
headroom benches of the single core and of the pair hold the DACs at
mid-scale, and the single core shows the same exposure (1.505 V in the
same deck without DAC current). Not yet changed. It is to be run at the
pair's crossings.

67. Comparator not settled at the decision
------------------------------------------

In a rerun of the system bench's slow_cold draw 2 the latch inputs held
about 1 mV, referred to the IF, of the previous code step at the strobe,
against the 0.2 mV that the calibration budget gives to settling. The
system bench now prints the residue at each of the six strobes: the
preamplifier's collector difference at the strobe less its value when
strobe falls, with the code held 5 ns, referred to the IF by the collector
gain between the last search code and the held code. With the drawn
comparator the last three residues reach -3.25, -1.35 and +0.07 mV
(slow_cold draw 1) and -1.02, -0.39 and 0.00 mV (tt draw 1). Hand step
decks at ss, 2.25 V, -40 C placed the causes: the IF itself reaches its new
code 1.2 to 1.6 ns after the clock edge, the collector pole is 0.44 ns on
the extracted cell (the hold wiring adds about 26 fF), and the
preamplifier pair heats itself, which leaves a tail of 1 to 2 % that lasts
nanoseconds and grows with current (gone with self-heating turned off on
the pair). The attempts, each on the system bench's nine draws:

- Loads of 2.2 kohm and a 600 uA tail (three 20 um devices), drawn:
  slow_cold draw 1 stopped (entry 69).
- Loads of 1.9 kohm and the same tail, drawn: the last three residues
  within 0.2 mV at tt and fast_hot in every draw, decision 4 of slow_cold
  at -0.755 mV (draw 1) and -0.206 mV (draw 2), codes and offsets after
  calibration unchanged in all nine draws, and the model's codes equal to
  the whole circuit's in the three tt draws. The quadrature pair's
  whole-circuit run at tt then stopped with a time step too small at
  27.49 ns. After the first decision the 49 mV at the comparator's input
  drove the collectors 0.64 V apart, and xpair_p's base-collector junction
  stood 0.52 V forward, against about 0.33 V estimated by hand for the
  drawn comparator's loads and clamp.
  Taken back.
- Twice the follower current (the sources lost headroom and gain), a
  10 um follower (slower) and an Nx=2 preamplifier pair (slower, from its
  larger base-collector capacitance), in hand step decks. Dropped.

The drawn comparator stays, and the residue stays in signoff/pending. A
swing clamp that holds the overdriven pair out of saturation is the next
step for a faster preamplifier.

68. Comparator drawn too close to the npn devices
-------------------------------------------------

In the first drawing of the faster preamplifier (entry 67), the two added
tail devices broke TGO.b, pSD.d and npnG2.d beside the preamplifier's
npn13G2 devices (signoff run signoff/comparator.toml). They were moved to
10.66 to 12.34 um either side of the centre line, and the clamp pair out by
1 um, which passed DRC and LVS. The drawing went back with the circuit.

69. Comparator overload stopped a system draw
---------------------------------------------

With 2.2 kohm loads and the 600 uA tail (entry 67), slow_cold draw 1 of the
system bench stopped with a time step too small at the clock edge of
27.49 ns. The overloaded pair sat with a base-collector junction about
0.57 V forward (collector 1.39 V, base 1.96 V, xpair_n). At 1.9 kohm a hand
copy of that run passed the edge, and all nine draws of the three corners
passed.

70. CPU time with the quadrature pair
-------------------------------------

The planted MSB fault reran offset_after_calibration_model, 30 trim draws,
for 24 to 28 CPU-minutes of every CI run (entry 59). It now fails the
project row trim_code_step_model, the smallest of the model's 63 code
steps from the trim bench's nominal draw at each corner, in three short
runs: the step from code 31 to 32 rises by 160 to 191 mV, and the fault
took 1.7 CPU-minutes. One whole-pair run at tt took 652 s of CPU on its
own (signoff sim, before the configuration was written), and the pair's
configuration 16.6 CPU-minutes in the CI run. The clean-clone run with
the pair took 173.4 CPU-minutes (10344.7 s user and 62.1 s system), its
first quarter beside one hand run of the pair, so ci_cpu_time left
signoff/pending. With the 13 % spread of entry 59 a run may reach about
196 CPU-minutes, which leaves little room for the pair's corners and
drawn core.

71. Comparator decision outside the routed search's window
----------------------------------------------------------

The search fires strobe on the falling clk edge and keeps the trial bit on
the next rising edge. The routed search (flow report at the slow standard
cells) sends strobe out 0.53 ns after the falling edge and needs cmp at its
port about 0.3 ns before the rising edge, and the SDC gave the comparator 1.0 ns
by hand estimate. The comparator bench (comparator_decision, extracted
comparator, strobe through an sg13g2_buf_2) took 1.535 ns at slow_cold for
a 40 mV decision after one of the other sign, when cmp fell. The SR latch's
series PMOS and the minimum-size buffers drove 13 to 33 fF of drawn wiring:
0.49 ns on the schematic, 1.535 ns extracted. With that figure as the
SDC's budget the flow reported -0.133 ns of setup slack. The system bench,
its logic moved to the routed delays, at ss, 2.25 V and 85 C ended draw 2
on code 28 with 8.79 mV and draw 3 on code 48 with 24.43 mV (signoff
sim). Draw 1 and the nominal draw stopped with a time step too small at
the clock edge of 24.99 ns.

The attempts, each run at ss, 2.25 V and 85 C with the routed delays:

- Latch back end sized for its wiring (inverters 2 and 3 um, NOR 3 and
  6 um, output 3 and 4.5 um): 0.80 ns at slow_cold. Draw 2 then ended
  with 4.50 mV and draw 3 with 12.05 mV (code 39), and draw 1 still
  stopped at 24.99 ns. The decision now came on time, but the DAC moved
  the IF 1.5 ns after a routed code change, which left the preamplifier
  0.7 ns before the strobe to recover from its clamped swing. At the
  third strobe of draw 3 the hold nodes stood at -17.7 mV with +9.6 mV at
  the IF.
- The same with 2.4 kohm preamplifier loads (gain 8): all three draws ran,
  ending with 5.07, 4.49 and 4.23 mV, with one or two decisions wrong in
  each.
- The same with every DAC level shifter's pulls doubled: in a hand run of
  the extracted DAC the IF moved halfway 1.1 ns after a trim input against
  1.5 ns, and three or four times the width gave no more. Draws 1 and 3
  ended with 2.85 and 0.29 mV (hand runs on the extracted netlists with the
  widths edited). With 4.8 kohm or 3.6 kohm loads and the doubled pulls,
  decision 5 still went wrong in both draws (5.06 and 4.22 mV, 2.94 and
  4.22 mV).

The last is kept: latch back end, 2.4 kohm loads and doubled pulls, drawn,
DRC and LVS clean. The comparator takes 0.84 ns at slow_cold, and the SDC's
budget and the row comparator_decision_time are 1.0 ns. Drawn, the system
bench at ss, 2.25 V and 85 C ended draws 1 to 3 with 2.98, 3.65 and
0.06 mV (codes 35, 25 and 42) and the nominal draw with 1.14 mV (signoff
sim), which the row offset_after_calibration_slow_hot holds. A search of two
clock cycles a decision would give the preamplifier 5 ns more, but it adds
25 ns to each whole-circuit run, and the system bench's nine runs took
90 CPU-minutes of a signoff run of this configuration, so it was not
taken.

72. Stored trip point wider with the lower preamplifier gain
------------------------------------------------------------

With 2.4 kohm loads the latch's own offset, divided by the preamplifier's
gain after offset storage, doubled at the input. Over 30 fixed-seed draws
of comparator_trip at tt the stored trip point spread 0.87 mV sigma over
the 27 draws that stayed within the bench's plus and minus 1.875 mV, and 3
draws fell outside it, against 0.57 mV sigma and every draw within it for
the 4.8 kohm loads. The trim bench's staircase spanned the same 1.875 mV,
so 6 of its 30 draws failed (signoff run of this configuration). The
staircase now has 16 levels of 0.5 mV, plus and minus 3.75 mV, which costs
no more time than before. In the whole circuit the stored trip point then
spread 1.30 mV sigma over the 30 draws (-3.49 to +2.55 mV), and the
model's residual offset after calibration reached 4.05 mV in the worst
draw, against 2.19 mV with the 4.8 kohm loads (signoff sim of the trim
bench at tt). A staircase of 32 levels of 0.25 mV gave the same 30 offsets
in a third more time. The logic bench draws its trip points over plus and
minus 3.8 mV to match.

73. Start-up ramp and held code not stated
------------------------------------------

Neither the README nor the datasheet gave a supply ramp, or said that iref
must be present with vcc, and every bench started from the operating
point. The loads and the beta helper's collector resistor follow vcc at
once, while lo_cm, vbp and nbias come from PMOS copies of iref that conduct
only above about 1.5 V and lag behind their filters. The startup bench
ramps vcc, vlogic and iref together from zero at 2.75 V and 85 C, LO off
and code 32 held (signoff sim, extracted blocks). With a 1 us ramp the quad
peaked at 1.75, 1.89 and 2.02 V on ff, tt and ss transistors, with 1.5 us
at 1.44, 1.50 and 1.63 V, and with 2 us at 1.43, 1.31 and 1.37 V. With
5 us the beta helper peaked at 1.42, 1.30 and 1.32 V, near its settled
value. The documents now require a ramp of 5 us or more with iref present
whenever vcc is, and the row startup_vce_limit holds the 5 us ramp at every
corner.

The documents also said only that the code holds until the next reset.
The correction of (code - 32) steps scales with the DAC's step at the IF,
which grows with temperature faster than the offset that it cancels, so a
code found at -40 C can leave more than 6 mV at 85 C. The documents now say
so, and that rst_n is pulsed to calibrate again after a large change of
temperature.

74. CPU time over the budget
----------------------------

The clean-clone .ci/run of the design with entries 71 to 73 took 224.6
CPU-minutes (13396.8 s user, 81.3 s system, 47.5 minutes on eight cores
with nothing else running), against 200. The new work adds about 8
CPU-minutes: the whole circuit at ss, 2.25 V and 85 C (5.6), the start-up
bench, the comparator's decision bench and its fourth corner. The benches
that did not change took 9 to 19 % more than in the run of entry 70
(system bench's nine runs 66.9 against 61.2, isolation 17.3 against
15.2, headroom 10.6 against 8.9, the whole pair 13.8 against 12.4
CPU-minutes by ngspice's own times), beyond the 13 % spread of entry 59.
Hand runs of the ripple, isolation and headroom benches at tt on the
former and present comparator and DAC took the same time within 7 %, so
the spread is the machine's. The budget is not met, and ci_cpu_time
stands in signoff/pending. The largest items are the system bench (72.6
CPU-minutes over ten runs), the ripple bench (about 38 over 23 runs of two
transients each), the trim bench (22) and the isolation bench (17).
