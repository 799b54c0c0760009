.. ---------------------------------------------------------------------------
.. datasheet.rst  fogfree-downmixer datasheet
.. ---------------------------------------------------------------------------

fogfree-downmixer
=================

Self-calibrating 60 GHz double-balanced down-conversion mixer, IHP SG13G2

1. Design
---------

fogfree-downmixer converts a 57 to 64 GHz differential RF signal to a DC to
1 GHz differential IF for a direct-conversion receiver. An npn13G2
transconductance pair with inductive emitter degeneration drives a
cross-coupled npn13G2 switching quad. rsil loads and emitter followers
drive the IF port. The core is drawn strictly symmetric about the RF axis,
with the quad in common centroid and the LO routes mirrored, so most of
the LO that leaks toward the RF port cancels there. The LO that still leaks
self-mixes into a DC offset at the IF. At start-up a successive-approximation
search trims that offset with a 6-bit current DAC into the loads, sensing the
IF with a latch comparator that stores its own offset during reset.

The blocks are the transconductance pair, the switching quad, the loads and
followers (drawn together as mixer_core), the bias mirror, the trim DAC of
binary-weighted sg13_hv sources with a half-weight source switched by done,
and the comparator (sg13_hv_pmos level shift, npn preamplifier with offset
storage on cmim, sg13_lv latch). The matching and degeneration coils, of
Q 15, and a 46 fF cmim shunt at each RF pin ahead of the base coil, are
off the core.

The bias mirror copies iref through an NMOS diode to a PMOS mirror of
3 um long sg13_hv_pmos devices. Its 6.5-fold output feeds an npn13G2
reference at the pair's current density, cascoded by a second npn13G2
whose base sits one VBE over a tap of the LO common-mode divider, 150 mV
under the node that sets the quad's bases, so the reference sees 0.16 V
less than the pair's collector-emitter voltage at tt and the cascode keeps
at least 0.54 V across it at every corner. The cascode's base has its own
diode, fed by a PMOS copy, and a 5 kohm rppd shunt across the cascode
keeps the operating point defined while the cascode is off. A beta helper supplies the pair's base current through a
250 ohm, 2 pF filter, and a diode-connected npn13G2 on the divider sets the
LO common mode. Every current of the mirror comes from iref, so no part of
it biases itself and it needs no start-up circuit.

2. Electrical characteristics
-----------------------------

The table gives each figure over the locked corners tt (2.5 V, 27 C),
slow_cold (ss, 2.25 V, -40 C, slow passives) and fast_hot (ff, 2.75 V,
85 C, fast passives) and over the fixed-seed mismatch draws where stated.
Minimum and maximum are over those runs, and typical is tt without
mismatch, left empty where only draws were run. Each figure comes from the run that is named, one `signoff run
signoff/downmixer.toml` unless stated otherwise, with every analog block
extracted from its layout (capacitance only). Figures marked model come from the real-number model, whose
parameters are block simulations of the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Run and source
   * - Conversion gain, RF 60 GHz at -30 dBm, LO 59 GHz, IF 1 GHz
     - 9.81
     - 11.07
     - 11.77
     - dB
     - gain bench, every block extracted
   * - Conversion gain after calibration, three draws a corner
     - 9.16
     -
     - 11.56
     - dB
     - system bench (whole circuit with its logic), every block extracted
   * - Residual IF offset after calibration, three draws a corner
     - 0.02
     -
     - 1.86
     - mV
     - system bench, every block extracted
   * - Residual IF offset after calibration, ss, 2.25 V, 85 C, nominal draw
     -
     - 1.14
     -
     - mV
     - system bench, every block extracted
   * - Residual IF offset after calibration, 30 draws at tt
     - 0.02
     -
     - 4.05
     - mV
     - trim bench, model with block figures of each draw
   * - IF offset before calibration, three draws a corner
     - 7.1
     -
     - 30.6
     - mV
     - system bench, every block extracted
   * - IF offset before calibration, 30 draws at tt
     - 0.36
     -
     - 29.88
     - mV
     - trim bench, every block extracted
   * - Comparator trip after storage, 30 draws at tt
     - -3.49
     -
     - 2.55
     - mV
     - trim bench (0.5 mV staircase, LO off), every block extracted
   * - LO-to-RF isolation at 59 GHz
     - 111.15
     - 111.15
     - 111.55
     - dB
     - isolation bench, every block extracted
   * - LO-to-RF isolation, 30 draws at tt
     - 50.6
     -
     - 96.0
     - dB
     - isolation bench, every block extracted
   * - Input reflection, 57 to 64 GHz (worst in band)
     - -14.08
     - -14.08
     - -12.53
     - dB
     - match bench, every block extracted
   * - Supply ripple rejection at 100 MHz
     - 64.1
     - 64.2
     - 64.2
     - dB
     - ripple bench, every block extracted
   * - Supply ripple rejection, 20 draws at tt
     - 49.7
     -
     - 70.8
     - dB
     - ripple bench, every block extracted
   * - IIP3 of the transconductance pair, tones 60.0 and 59.9 GHz, LO 59.5 GHz
     - 0.79
     - 0.98
     - 1.26
     - dBm
     - model bench, model of the extracted pair
   * - Whole-chain IIP3, same tones
     - -2.61
     - -2.28
     - -2.18
     - dBm
     - model bench, model with the chain's fitted term
   * - Whole-chain IIP3, same tones, -27 and -24 dBm a tone
     -
     - -2.72
     -
     - dBm
     - model bench, every block extracted, on transistors
   * - Model gain less transistor gain, magnitude
     - 0.017
     - 0.021
     - 0.026
     - dB
     - model bench
   * - DSB noise figure, estimate
     - 10.3
     - 10.6
     - 10.9
     - dB
     - noise bench, every block extracted (section 3)
   * - IF pole of the load transimpedance
     - 1.79
     - 1.87
     - 2.02
     - GHz
     - model bench (AC on the whole circuit), every block extracted
   * - Peak HBT collector-emitter voltage, 2.75 V, 85 C
     - 1.33
     - 1.34
     - 1.41
     - V
     - headroom bench, every block extracted
   * - The same, ten draws at fast_hot
     - 1.39
     -
     - 1.43
     - V
     - headroom bench, every block extracted
   * - Peak HBT collector-emitter voltage, supplies ramped over 5 us, 2.75 V, 85 C
     - 1.30
     - 1.30
     - 1.42
     - V
     - startup bench, every block extracted
   * - Trim range at the IF port, from mid-scale, -40 and 85 C
     - 63.8
     -
     - 117.2
     - mV
     - dac bench, every block extracted
   * - Smallest trim step
     - 2.00
     -
     - 3.28
     - mV
     - dac bench, every block extracted
   * - Bias loop phase margin
     - 66.2
     - 70.9
     - 75.2
     - deg
     - bias_loop bench, every block extracted
   * - Supply power at tt, LO on
     -
     - 34.6
     -
     - mW
     - gain bench, every block extracted

IIP3 as the specification defines it is that of the transconductance pair:
alpha1 and alpha3 come from the pair's 60 GHz collector current in a
single-tone sweep, and the model's two-tone run is read through the same
tone extraction (section 7). The model also holds a second odd-order term
for the quad, the loads and the followers, fitted against the source EMF
from a single-tone sweep of the extracted core's IF at each corner, and
its two-tone run with that term gives the whole-chain IIP3. The model
bench runs the drawn core on transistors in two-tone runs at tt at -30,
-27 and -24 dBm a tone. The lowest level only gives the next its
third-order slope: the products rise by 3.06 and 2.95 dB a dB at -27 and
-24 dBm, and their IIP3, -2.77 and -2.67 dBm, average to the -2.72 dBm
above, 0.44 dB from the model's whole-chain figure.

The drawn core's own rows come from signoff/mixer_core.toml, which
simulates the extracted core with its coils and the bias mirror's
schematic at the three corners above and at the two crossings of process
and passives. The table gives each at every corner, with its margin to
the specification's limit at the worst one (one clean-clone `signoff run
signoff/mixer_core.toml`; doc/crossings.rst, section 4).

.. list-table::
   :header-rows: 1
   :widths: 26 12 8 8 8 9 9 20

   * - Row (extracted core)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - ss, 2.25 V, -40 C, fast passives
     - ff, 2.75 V, 85 C, slow passives
     - Margin
   * - Conversion gain (dB)
     - at least 6
     - 11.20
     - 9.93
     - 11.90
     - 7.66
     - 13.80
     - 1.66 dB
   * - Input reflection, 57 to 64 GHz (dB)
     - at most -8
     - -14.08
     - -13.01
     - -12.53
     - -12.84
     - -11.49
     - 3.49 dB
   * - Peak HBT collector-emitter voltage at 2.75 V and 85 C (V)
     - at most 1.5
     - 1.348
     - 1.327
     - 1.408
     - 1.442
     - 1.423
     - 58 mV
   * - PMOS mirror output VDS less its saturation voltage (mV, project row)
     - at least 150
     - 534
     - 190
     - 880
     - 196
     - 872
     - 40 mV

3. Definitions
--------------

Conversion gain is a voltage gain: the differential IF amplitude at 1 GHz
into 2 kohm and 1 pF across the IF pair, over the differential RF port
voltage of a matched 100 ohm source, which is half its EMF. A poor match
therefore shows as lost gain.

LO-to-RF isolation is the available LO power (0 dBm from 100 ohm) over the
59 GHz power delivered differentially into the 100 ohm RF source. The
common-mode part, which a balun or the LNA turns away, is reported apart by
the isolation bench (40.2 dB at worst over 30 draws).

IIP3 is given in available power of the 100 ohm source. With A the
differential EMF amplitude, the pair's fundamental current is
I1 = a1 A + (3/4) a3 A^3, IIP3 = 20 log sqrt(4/3 |a1/a3|) in volts of EMF,
and dBm = 20 log A + 10 log(1000/800).

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It adds the RF-band noise of the pair and coils to the baseband
noise of the core over 16 LO phases frozen by DC currents into the quad's
bases. It counts the pair's ballast and bias resistors in the baseband part
as well, so it reads high.

4. Ports
--------

The analog top (cells/downmixer.spice) and the logic
(rtl/sar_calibration.sv) have the ports below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - rf_p, rf_n
     - in
     - RF, 57 to 64 GHz from 100 ohm differential, through the off-core
       coils
   * - lo_p, lo_n
     - in
     - LO, 59 GHz, 0 dBm available from 100 ohm, AC coupled
   * - if_p, if_n
     - out
     - IF up to 1 GHz into 2 kohm and 1 pF, DC coupled, common mode 0.91,
       1.16 and 1.45 V at slow_cold, tt and fast_hot (gain bench)
   * - iref
     - in
     - 100 uA reference current, sunk by the block
   * - clk
     - in
     - 200 MHz calibration clock, vlogic levels
   * - rst_n
     - in
     - search reset, low active, vlogic levels
   * - trim[5:0], done
     - out
     - trim code and end of search, drive the DAC
   * - strobe, cal_rst_n
     - out
     - latch strobe, and the synchronised reset that holds the comparator
       in offset storage
   * - cmp
     - in
     - comparator decision, 1 when if_p is above if_n
   * - vcc, vlogic, vss
     - supply
     - 2.25 to 2.75 V analog, 1.08 to 1.32 V logic, ground

vcc, vlogic and iref must rise together over 5 us or more, and iref must
be present whenever vcc is. A supply that rises in a microsecond or less,
or vcc without iref, takes HBTs above 1.5 V collector-emitter, because the
loads follow vcc at once while the bias nets follow iref's PMOS copies,
which conduct only above about 1.5 V. With a 5 us ramp at 2.75 V and 85 C
the highest collector-emitter voltage is 1.416 V at fast_hot (startup
bench, signoff run of the clean clone, extracted blocks).

rst_n must be held low until vcc, iref and the LO have been stable for at
least 1 us, because the search trims the offset that it sees at release
and holds it, and the sinks' bias filter settles with an 80 ns time
constant. To calibrate again, rst_n must be low for at least 10 ns (two
clk periods).

5. Calibration timing
---------------------

While cal_rst_n is low the code sits at mid-scale (100000) and the
comparator stores its offset. The release of rst_n is synchronised by two
flip-flops, one idle cycle follows, and then six decisions are made, one a
clock cycle, MSB first. strobe fires the latch while clk is low, and each
rising edge keeps the trial bit when cmp is 1. done then switches the
half-weight source, which centres the residual, and stops strobe. The code
holds until the next reset. It holds the offset of the temperature and
supply at which the search ran, so a part calibrated at -40 C can exceed
6 mV at 85 C, and rst_n is pulsed to calibrate again after a large change
of temperature. The
timing below is that of the system bench, with rst_n released at 6 ns and
clk rising at 2.5 ns + 5 ns k. The bench moves the search's ports with the
routed search's delays at the slow standard cells (section 8): strobe
0.53 ns after the falling edge, trim and done 0.86 ns and cal_rst_n
1.02 ns after the rising edge, and cmp is taken 0.33 ns before the rising
edge.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Event
     - Time
     - Cycles after release
   * - rst_n released
     - 6.0 ns
     - 0
   * - cal_rst_n released (second flip-flop)
     - 13.5 ns
     - 2
   * - first strobe (MSB)
     - 20.5 ns
     - 3.5
   * - done, code held
     - 48.45 ns
     - 8.5

The calibration of the nominal circuit at tt is shown below (make
datasheet, whole circuit with its logic, every block extracted). The IF offset is
the mean over each nanosecond, which holds 59 LO periods.

.. image:: datasheet_calibration.png

The offset before and after calibration over the 30 draws of the trim bench
at tt follows (make datasheet). The offset before is the whole circuit's on
transistors with every block extracted, the offset after comes from the search
on the model with the block figures of each draw.

.. image:: datasheet_offsets.png

6. Curves
---------

The curves below and the calibration plots of section 5 come from make
datasheet on the design of section 1's run, every block extracted.

Input reflection over the RF band at tt (make datasheet, every block
extracted):

.. image:: datasheet_s11.png

Conversion gain against IF at tt, with RF at 59 GHz plus IF and LO at
59 GHz. The points are whole-circuit runs on transistors (make datasheet),
the line is the model with the load pole of its bench:

.. image:: datasheet_if_response.png

Fundamental and third-order product against input power at tt. The lines
are the model: the dotted product line holds the pair's third-order term
alone, the solid one the whole chain's. The points are the model bench's
two-tone runs of the drawn core on transistors at -30, -27 and -24 dBm a
tone (make two-tone prints them). The dotted vertical line is the pair's
IIP3, the dashed one the model's whole-chain IIP3:

.. image:: datasheet_two_tone.png

7. Model
--------

The real-number model (model/downmixer_model.sv) holds the pair's a1 and
a3, the chain's second odd-order term, the quad's conversion, the load
transimpedance with one IF pole, the offset at mid-scale, each DAC bit's
step with its sign, the half step and the comparator's trip. The model
bench fills the signal figures at each corner from the extracted core, as
below (one clean-clone `signoff run signoff/downmixer.toml`).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - a1 (mA/V of EMF)
     - 25.83
     - 26.05
     - 26.96
   * - a3 (mA/V^3 of EMF)
     - -35.82
     - -34.75
     - -33.76
   * - chain's cubic term, per pair current squared (1/A^2)
     - -2460
     - -2183
     - -2056
   * - quad conversion, IF current per pair current
     - 0.566
     - 0.576
     - 0.581
   * - load transimpedance at 100 MHz (ohm)
     - 121.8
     - 135.7
     - 138.8
   * - IF pole (GHz)
     - 1.87
     - 1.96
     - 2.13
   * - IIP3 of the pair, two-tone run of the model (dBm)
     - 0.75
     - 0.92
     - 1.20
   * - IIP3 of the pair, closed form (dBm)
     - 0.80
     - 0.97
     - 1.24
   * - whole-chain IIP3, two-tone run of the model (dBm)
     - -2.63
     - -2.31
     - -2.19
   * - whole-chain IIP3, closed form (dBm)
     - -2.59
     - -2.28
     - -2.17

8. Calibration logic
--------------------

The search is synthesised and routed with the kit's stock OpenROAD flow
(flow/run_flow.py) at 200 MHz, timed at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell corners with a 5 % derate. Its constraints
give cmp 1.0 ns after strobe leaves the search, which is the bar of the
comparator's decision time (0.84 ns at slow_cold for a 40 mV decision
after one of the other sign, comparator_decision bench). The table gives
the flow's figures and those of the search's benches.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit
   * - Worst setup slack
     - 0.361
     - ns
   * - Worst hold slack
     - 0.107
     - ns
   * - Detailed-route violations
     - 0
     -
   * - Logic bench failures, 320 searches around the model's DAC and comparator
     - 0
     -
   * - Unknown outputs in the Icarus reset test
     - 0
     -

9. Area and power
-----------------

Every analog block is drawn and signed off from its extracted layout. The
table gives each drawn cell's outline (signoff's LVS figure), the MOS
devices that extraction finds against the schematic's instances, and the
block's own row, simulated on its extracted netlist at tt, slow_cold and
fast_hot in its configuration of kind analog (clean-clone CI run). The
blocks are not yet placed together, so the IP's area is given as the sum
of the four outlines, 125462 um2.

.. list-table::
   :header-rows: 1
   :widths: 18 14 10 10 48

   * - Cell (blocks)
     - Outline (um)
     - Area (um2)
     - MOS, extracted against schematic
     - Own row at tt, slow_cold, fast_hot
   * - mixer_core (pair, quad, loads, followers)
     - 100.0 by 212.4
     - 21236
     - 12 against 2
     - Conversion gain, reflection and peak VCE at five corners (section 2)
   * - bias_mirror
     - 142.9 by 463.4
     - 66238
     - 10 against 7
     - PMOS output VDS over saturation, at least 150 mV: 533.7, 189.9, 880.4 mV
   * - trim_dac
     - 78.0 by 318.0
     - 24823
     - 82 against 81
     - Trim range at the IF port into the core's loads, at least 60 mV:
       90.4, 79.2, 94.4 mV
   * - comparator
     - 104.3 by 126.2
     - 13165
     - 45 against 45
     - Trip offset after storage, at most 1.0 mV: 0.099, 0.260, 0.113 mV.
       Decision time, at most 1.0 ns: 0.510, 0.841, 0.370 ns

The bias mirror is the largest cell, because its filter capacitors take
27 pF of cmim and its PMOS mirror 1080 um of 3 um long fingers. The whole
circuit takes 34.6 mW from 2.5 V at tt with the LO on (gain bench).

.. image:: mixer_core.png

.. image:: bias_mirror.png

.. image:: trim_dac.png

.. image:: comparator.png
