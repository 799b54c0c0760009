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

The table gives the figures of the whole circuit on its transistors at the
corners tt (2.5 V, 27 C), slow_cold (ss, 2.25 V, -40 C, slow passives) and
fast_hot (ff, 2.75 V, 85 C, fast passives). No layout is drawn yet, so every
figure is from the schematic, with estimated wire loads. After a run, the
figures are in build/signoff/downmixer/spec/table.md.

The figures come from one `signoff run signoff/downmixer.toml`, the CI run,
and the draws are its fixed-seed mismatch samples. LO-to-RF isolation is the
differential 59 GHz power delivered into the 100 ohm source. The common-mode
part, which a balun or the LNA turns away, is reported apart.

| row | limit | worst | where | best |
|---|---|---|---|---|
| conversion gain, whole circuit after calibration, three draws (system bench) | at least 6 dB | 9.38 dB | slow_cold | 11.68 dB at fast_hot |
| conversion gain (gain bench) | at least 6 dB | 9.36 dB | slow_cold | 11.46 dB at fast_hot |
| residual IF offset after calibration, three draws (system bench) | at most 6 mV | 2.36 mV | fast_hot | 0.48 mV |
| IF offset before calibration, reported (system bench) | none | 5.79 mV | tt | 2.02 mV |
| LO-to-RF isolation, differential (isolation bench) | at least 38 dB | 112.8 dB | fast_hot | 114.8 dB |
| the same, 30 draws at tt | at least 38 dB | 54.4 dB | draw 11 | 96.9 dB |
| common-mode LO at the RF port, 30 draws at tt, reported | none | 45.1 dB | | |
| input reflection, 57 to 64 GHz (match bench) | at most -8 dB, stretch -12 dB | -15.5 dB | fast_hot | -18.5 dB at tt |
| ripple rejection, 100 MHz (ripple bench) | at least 35 dB | 67.0 dB | slow_cold | 67.9 dB |
| the same, 20 draws at tt | at least 35 dB | 45.3 dB | draw 9 | 63.6 dB |
| peak HBT collector-emitter voltage at 2.75 V and 85 C (headroom bench) | at most 1.5 V | 1.423 V | fast_hot, quad | 1.344 V at slow_cold |
| the same, ten draws at fast_hot (project row) | at most 1.5 V | 1.456 V | draw 8 | 1.421 V |
| supply power at tt (gain bench) | at most 45 mW | 33.96 mW | tt | |
| bias loop phase margin (bias_loop bench) | at least 45 deg | 57.9 deg | fast_hot | 66.0 deg |
| DSB noise figure, estimate from .noise (noise bench, method in its deck) | stretch, at most 14 dB | 8.77 dB | slow_cold | 7.65 dB at fast_hot |
| trim range at the IF port, -40 and 85 C (dac bench, project row) | at least 60 mV | 64.6 mV | fast_hot, -40 C | 117.0 mV |
| smallest trim step (dac bench, project row) | above 0 mV | 2.07 mV | fast_hot, -40 C | largest step 3.97 mV at slow_cold, 85 C |
| DAC source headroom above vdsat (dac bench, project row) | above 0 mV | 259 mV | slow_cold, 85 C | 995 mV |

IIP3, the model's gain agreement, the model's offset over 30 draws, the
logic bench, the Icarus reset test, the flow's slack and routing, and the
core area are not measured yet, because the model, the logic's own benches,
the flow and the layout are not built. They stand in signoff/pending.

A whole-circuit run (57 ns at a 0.4 ps step) takes 580 to 620 s of CPU when
eight run at once, and the whole CI run took 21 minutes on eight cores.

## 2 Ports

The analog top (cells/downmixer.spice) has the ports below. The logic
(rtl/sar_calibration.sv) takes clk, rst_n and cmp, and gives trim[5:0],
strobe, done and cal_rst_n, its reset synchronised to clk, which drives the
comparator's offset storage.

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | RF, 57 to 64 GHz from 100 ohm differential, through the off-core coils |
| lo_p, lo_n | in | LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled |
| if_p, if_n | out | IF up to 1 GHz, DC coupled, into 2 kohm and 1 pF across the pair, common mode IFCM |
| iref | in | 100 uA reference current, sunk by the block |
| trim0 to trim5, done | in | DAC code and the half-step, vlogic levels |
| strobe, rst_n | in | latch clock, and offset storage while rst_n is low (driven by cal_rst_n) |
| cmp | out | comparator decision, 1 when if_p is above if_n |
| vcc, vlogic, vss | supply | 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground |

rst_n must be held low until vcc, iref and the LO have been stable for at
least 100 ns, because the search trims the offset that it sees at release and
holds it. Without LO the offset is several times larger than with it. To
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
| `make test` | everything that CI runs: the logic and layout builds, the check of the generated DAC netlist, the pending list, the rule script and its tests, and `signoff run` on each configuration in signoff/ |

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
| benches/ | plain ngspice benches, one a figure, their shared fixtures, and the logic's d_cosim subcircuit |
| signoff/ | the configurations of the mixer and of the drawn core, the locked limits and the pending list |
| sweeps/ | the configuration of the crossings and the recalibration run, which CI does not run |
| tests/ | the rule script's tests, and planted faults, each a patch that a check must catch |
| doc/ | the design review, the design failures, the crossing runs and the layout picture |
