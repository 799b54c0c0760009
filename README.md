# fogfree-downmixer

fogfree-downmixer is a self-calibrating 60 GHz double-balanced Gilbert-cell
down-conversion mixer on IHP SG13G2, for the direct-conversion receiver of a
60 GHz radio. An npn13G2 transconductance pair with inductive emitter
degeneration drives a cross-coupled npn13G2 switching quad into rsil loads,
and emitter followers drive the IF port. Its headline figure is LO-to-RF
isolation. The core is strictly symmetric, so most LO leakage cancels, and
the LO that still leaks self-mixes into a DC offset that a 6-bit current DAC
removes at start-up under a successive-approximation search.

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
2.75 V, 85 C, fast passives). The core (gm_pair, switching_quad and
load_follower) is simulated from its extracted layout, with capacitance
only. The bias mirror, the DAC, the comparator, the coils and the logic's
drivers are simulated from their schematics, so signoff labels the rows
"on the schematic". The figures come from one `signoff run
signoff/downmixer.toml`, the same run that CI makes, and the draws are its
fixed-seed mismatch samples. After a run they are in
build/signoff/downmixer/spec/table.md.

LO-to-RF isolation is the differential 59 GHz power delivered into the
100 ohm source. The common-mode part, which a balun or the LNA turns away,
is reported apart.

| row | limit | worst | where | best |
|---|---|---|---|---|
| conversion gain, whole circuit after calibration, three draws (system bench) | at least 6 dB | 8.22 dB | slow_cold | 10.54 dB at fast_hot |
| conversion gain (gain bench) | at least 6 dB | 8.43 dB | slow_cold | 10.44 dB at fast_hot |
| residual IF offset after calibration, three draws (system bench) | at most 6 mV | 1.01 mV | fast_hot | 0.02 mV |
| IF offset before calibration, reported (system bench) | none | 14.6 mV | | 10.2 mV |
| LO-to-RF isolation, differential (isolation bench) | at least 38 dB | 111.5 dB | tt | 112.1 dB |
| the same, 30 draws at tt | at least 38 dB | 54.3 dB | draw 27 | 88.1 dB |
| common-mode LO at the RF port, 30 draws at tt, reported | none | 39.9 dB | | |
| input reflection, 57 to 64 GHz (match bench) | at most -8 dB, stretch -12 dB | -8.68 dB | slow_cold | -9.23 dB at fast_hot |
| ripple rejection, 100 MHz (ripple bench) | at least 35 dB | 66.8 dB | tt | 68.1 dB |
| the same, 20 draws at tt | at least 35 dB | 36.9 dB | draw 17 | 57.8 dB |
| peak HBT collector-emitter voltage at 2.75 V and 85 C (headroom bench) | at most 1.5 V | 1.419 V | fast_hot | 1.302 V at slow_cold |
| the same, ten draws at fast_hot (project row) | at most 1.5 V | 1.424 V | draw 7 | 1.393 V |
| supply power at tt (gain bench) | at most 45 mW | 33.48 mW | tt | |
| bias loop phase margin (bias_loop bench) | at least 45 deg | 58.1 deg | fast_hot | 66.1 deg |
| DSB noise figure, estimate from .noise (noise bench, method in its deck) | stretch, at most 14 dB | 11.84 dB | slow_cold | 11.25 dB at fast_hot |
| trim range at the IF port, -40 and 85 C (dac bench, project row) | at least 60 mV | 64.3 mV | fast_hot, -40 C | 116.7 mV |
| smallest trim step (dac bench, project row) | above 0 mV | 2.06 mV | fast_hot, -40 C | |
| DAC source headroom above vdsat (dac bench, project row) | above 0 mV | 258 mV | slow_cold, 85 C | 992 mV |
| LO phases of the noise estimate (noise bench, project row) | at most 2 % error | 0.07 % | tt | |

The drawn core has a configuration of its own, signoff/mixer_core.toml,
which judges its DRC and LVS and holds the core with its coils and the
bias mirror at the three corners and at two crossings of process and
passives (doc/crossings.rst). Its figures below come from one `signoff run
signoff/mixer_core.toml`, on the extracted core.

| row | limit | worst | where | best |
|---|---|---|---|---|
| DRC (kit deck), LVS | no error, match | met | | |
| conversion gain (core_gain bench) | at least 6 dB | 6.30 dB | ss, 2.25 V, -40 C, fast passives | 12.27 dB on ff, slow passives |
| input reflection, 57 to 64 GHz (core_match bench) | at most -8 dB | -8.09 dB | ff, 2.75 V, 85 C, slow passives | |
| peak HBT collector-emitter voltage at 2.75 V and 85 C (core_headroom bench) | at most 1.5 V | 1.461 V | ff, slow passives | |
| core area, reported | none | 19785 um2 | 100.0 by 197.7 um | |

The model rows, the logic's benches and the flow come from the same run.
The model's signal figures are block simulations of the extracted core at
each corner (model bench), and its DC figures those of each mismatch draw
(trim bench, section 3).

| row | limit | worst | where | best |
|---|---|---|---|---|
| IIP3, tones 60.0 and 59.9 GHz, LO 59.5 GHz (model bench, model) | at least -10 dBm | 1.62 dBm | slow_cold | 2.51 dBm at fast_hot |
| model gain less transistor gain, magnitude (model bench) | at most 1 dB | 0.026 dB | slow_cold | 0.020 dB at tt |
| residual IF offset after calibration, 30 draws at tt (trim bench, model) | at most 6 mV | 2.42 mV | draw 23 | 0.04 mV |
| logic bench failures, 320 searches (logic bench) | 0 | 0 | | |
| unknown outputs in the Icarus reset test (logic bench) | 0 | 0 | | |
| worst setup slack, slow and fast corners, 5 % derate (flow) | at least 0 ns | 0.361 ns | | |
| worst hold slack (flow) | at least 0 ns | 0.107 ns | | |
| detailed-route violations (flow) | 0 | 0 | | |

IIP3 is that of the transconductance pair, as the specification defines
it. The whole circuit on transistors, in a two-tone run at tt with
-20 dBm a tone (make two-tone), gives -1.3 dBm, because the quad and the
followers add third-order terms of their own. No planted fault that moves
a model figure is in place yet: no slip in the pair's bias or degeneration
was found that brings IIP3 under -12 dBm (design failure 31), so it stands
in signoff/pending. The datasheet (doc/datasheet.rst) gives every figure
with its minimum, typical and maximum, and the main curves.

The system bench steps its 57 ns run by the trapezoidal rule at 0.6 ps,
which gave the same codes, offsets within 0.05 mV and 0.05 dB more gain
than Gear's rule at 0.4 ps on all nine draws in half the CPU time, and it
lets ngspice keep its time-step tolerance with the d_cosim devices in place
(set xtrtol=7). The isolation bench records one nanosecond after one of
settling. The whole .ci/run on a clean clone, builds and both sign-off
configurations included, took 128 CPU-minutes (19 minutes on eight cores),
under the 200 CPU-minute budget; by ngspice's own times the system
bench's nine runs took 49 of them, the ripple bench's 23 runs 20 and the
isolation bench's 33 runs 12. The drawn core is shown below (make
layout-png),
with the RF axis up the middle, the pair at the bottom, the quad above it,
and the loads, followers and sinks at the top.

![mixer_core layout](doc/mixer_core.png)

## 2 Ports

The analog top (cells/downmixer.spice) has the ports below. The logic
(rtl/sar_calibration.sv) takes clk, rst_n and cmp, and gives trim[5:0],
strobe, done and cal_rst_n, its reset synchronised to clk, which drives the
comparator's offset storage.

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | RF, 57 to 64 GHz from 100 ohm differential, through the off-core coils |
| lo_p, lo_n | in | LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled |
| if_p, if_n | out | IF up to 1 GHz, DC coupled, into 2 kohm and 1 pF across the pair, common mode 0.93, 1.18 and 1.47 V at slow_cold, tt and fast_hot (gain bench) |
| iref | in | 100 uA reference current, sunk by the block |
| trim0 to trim5, done | in | DAC code and the half-step, vlogic levels |
| strobe, rst_n | in | latch clock, and offset storage while rst_n is low (driven by cal_rst_n) |
| cmp | out | comparator decision, 1 when if_p is above if_n |
| vcc, vlogic, vss | supply | 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground |

rst_n must be held low until vcc, iref and the LO have been stable for at
least 1 us, because the search trims the offset that it sees at release and
holds it, and the sinks' bias filter settles with an 80 ns time constant.
Without LO the offset is several times larger than with it. To
calibrate again with everything settled, rst_n must be low for at least
10 ns (two clk periods). The synchronised reset then stays low for at least
15 ns, in which the comparator's stored offset settles to within 0.13 mV
from an 11 mV imbalance (make recalibration).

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
With rst_n released at 6 ns and clk rising at 2.5 ns + 5 ns k, done rises at
47.6 ns. done then switches the half-weight source to if_p, which centres
the residual, and stops strobe. The code holds until the next reset.

The trim bench runs the search on the model over the 30 draws of the
offset row. For each draw one ngspice run of the whole circuit, with the
system deck's fixture and device order and held logic in place of the
search, gives the IF offset at mid-scale with the LO on, each DAC bit's
step and the half step from operating points, and the comparator's trip
point after offset storage from a strobed 0.25 mV staircase. The search
(rtl/sar_calibration.sv) then runs in Icarus against the model with those
figures. `make trim-compare` sets its codes beside those of the whole
circuit on the same draws. On the sign-off run the offsets before
calibration agree within 0.22 mV, so the trim bench holds the same die, and
the codes agree in two draws of three and differ by one step in the third.

| draw at tt | code, whole circuit | code, model | offset after, whole circuit | offset after, model |
|---|---|---|---|---|
| 1 | 27 | 27 | 0.34 mV | 1.13 mV |
| 2 | 35 | 35 | 0.44 mV | 0.82 mV |
| 3 | 36 | 37 | 0.62 mV | 1.25 mV |

## 4 Use

The set-up of a fresh machine of this kind (ngspice 45, Verilator, Magic,
KLayout with its Python module, the ihp-sg13g2 kit under PDK_ROOT and
signoff on the PATH) takes the commands below. pytest is installed into
the Python that holds the klayout module (PYTHON_EXE) by .ci/run.

| command | what it does |
|---|---|
| `make` | builds the core's GDS and the logic for d_cosim, then runs the whole circuit at typical and prints the offset before and after calibration, the final code, done's time and the conversion gain |
| `make layout`, `make layout-png` | the core's GDS under build/layout, and its picture doc/mixer_core.png |
| `make rules`, `make rules-test` | the project's own measurement of LU.b and the wide-metal spacing rules on the core's GDS, and its tests |
| `make crossings`, `make recalibration` | the benches at the corner crossings, and the recalibration run, outside CI (doc/crossings.rst) |
| `make model-test` | the tests of the tone extraction and the fit (model/tones.py, model/fit.py) |
| `make logic-bench`, `make flow` | the search's self-checking bench and Icarus reset test, and its OpenROAD flow, with the figures that signoff judges |
| `make datasheet`, `make two-tone` | the runs behind the datasheet's curves and the curves themselves (a venv with matplotlib under build), and the transistor two-tone run at tt alone, outside CI |
| `make trim-compare` | the model's codes against the whole circuit's on the same draws, from the last sign-off run |
| `make test` | everything that CI runs: the logic and layout builds, the check of the generated DAC netlist, the pending list, the rule script and its tests, the tone and fit tests, and `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command of this machine. It runs
the benches of signoff/downmixer.toml at the corners and mismatch draws of
the locked limits, and those of signoff/mixer_core.toml, which also judges
the core's DRC and LVS. Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of rows not met and parts not built yet, which CI
prints.

## 5 Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the level cells mixer_core and downmixer, and the off-core coils |
| layout/ | the core drawn in Magic Tcl, its kit PCells, its picture, and the own rule script |
| rtl/ | the search in SystemVerilog and its d_cosim wrapper |
| model/ | the real-number model in SystemVerilog with its testbench, and the tone extraction and fit in numpy |
| flow/ | the OpenROAD flow of the search: its settings, constraints and the script that runs it |
| benches/ | plain ngspice benches, one a figure, their shared fixtures, the logic's d_cosim subcircuit, the model and trim command benches, and the logic's testbenches |
| signoff/ | the configurations of the mixer and of the drawn core, the locked limits and the pending list |
| sweeps/ | the configurations of the crossings, the recalibration run and the datasheet's runs, which CI does not run, and the datasheet's plot script |
| tests/ | the tests of the rule script, the tone extraction and the fit, their input cases, and planted faults, each a patch that a check must catch |
| doc/ | the datasheet and its curves, the design review, the design failures, the crossing runs and the layout picture |
