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

The table gives the figures of the whole circuit on its transistors. Every
figure comes from the schematic (no layout is drawn yet) and names the run
that made it. "sim BENCH" is `signoff sim signoff/downmixer.toml BENCH
--corner CORNER`, and "run" is the whole `signoff run
signoff/downmixer.toml` of CI, whose figures are in
build/signoff/downmixer/spec/table.md after it.

RESULTS_TABLE

## 2 Ports

The analog top (cells/downmixer.spice) has the ports below. The logic
(rtl/sar_calibration.sv) takes clk, rst_n and cmp, and gives trim[5:0],
strobe, done and cal_rst_n, its reset synchronised to clk, which drives the
comparator's offset storage.

| port | direction | function |
|---|---|---|
| rf_p, rf_n | in | RF, 57 to 64 GHz from 100 ohm differential, through the off-core coils |
| lo_p, lo_n | in | LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled |
| if_p, if_n | out | IF up to 1 GHz, DC coupled, into 2 kohm and 1 pF across the pair |
| iref | in | 100 uA reference current, sunk by the block |
| trim0 to trim5, done | in | DAC code and the half-step, vlogic levels |
| strobe, rst_n | in | latch clock, and offset storage while rst_n is low (driven by cal_rst_n) |
| cmp | out | comparator decision, 1 when if_p is above if_n |
| vcc, vlogic, vss | supply | 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground |

rst_n must be held low until vcc, iref and the LO have been stable for at
least 100 ns, because the search trims the offset that it sees at release and
holds it. Without LO the offset is several times larger than with it.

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

Two commands do all the set-up on a fresh machine of this kind (ngspice 45,
Verilator, the ihp-sg13g2 kit under PDK_ROOT and signoff on the PATH).

| command | what it does |
|---|---|
| `make` | builds the logic for d_cosim, then runs the whole circuit at typical and prints the offset before and after calibration, the final code, done's time and the conversion gain |
| `make test` | everything that CI runs: the logic build, the check of the generated DAC netlist, the pending list and `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command of this machine. It runs
the benches of signoff/downmixer.toml at the corners and mismatch draws of
the locked limits, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of rows not met and parts not built yet, which CI
prints.

## 5 Files

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the level cells mixer_core and downmixer, and the off-core coils |
| rtl/ | the search in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice benches, one a figure, and the logic's d_cosim subcircuit |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that a check must catch |
| doc/ | the design review and the design failures |
