.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ---------------------------------------------------------------------------

Corner crossings
================

1. Runs
-------

The locked corners pair slow transistors with slow passives (slow_cold) and
fast transistors with fast passives (fast_hot). The specification's ranges
also allow the crossings below, and the shortest bench of every block and
the whole-circuit system bench were run once at each of them, without
mismatch. Every figure is from the schematic, and no extracted netlist was
used. The drawn core's cells (gm_pair, switching_quad, load_follower)
carried no estimated wire loads, and the coils were Lb 175 pH and Le 50 pH.
The system runs followed the block benches by a few minutes, after the
follower sinks went from 30 to 6 fingers of the same total width.

The table below gives the three crossings.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 14 14 16

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rsil and cmim
     - npn13G2
     - Why
   * - slow_cold_fast_passives
     - ss
     - 2.25 V
     - -40 C
     - bcs
     - wcs
     - least load resistance, so least gain
   * - fast_hot_slow_passives
     - ff
     - 2.75 V
     - 85 C
     - wcs
     - bcs
     - most load resistance and gain, so most IF swing
   * - fast_hot at 2.25 V
     - ff
     - 2.25 V
     - 85 C
     - bcs
     - bcs
     - least room for the pair under the quad

The corners are kept in sweeps/crossings.toml, which includes the sign-off
configuration and adds the first two, so CI does not run them.
``make crossings`` runs every bench at every crossing and leaves
the logs in build/sweeps/. Each figure below was made by the command given
above its table, with the bench of its row in place of BENCH. The headroom
bench runs at 2.75 V and 85 C, where its row holds, except at the third
crossing, where the command line sets 2.25 V. The DAC rows hold at -40 and
85 C.

2. Figures
----------

2.1 ss, 2.25 V, -40 C, fast passives
....................................

The figures below come from
``signoff sim sweeps/crossings.toml BENCH --corner slow_cold_fast_passives --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 18 10

   * - Bench
     - Row and figure
     - Limit
     - Figure
     - Result
   * - gain
     - conversion_gain
     - at least 6 dB
     - 7.70 dB
     - met
   * - gain
     - supply power, reported (the row holds at tt)
     - at most 45 mW
     - 29.20 mW
     - met
   * - headroom
     - vce_limit at 2.75 V and 85 C (quad)
     - at most 1.5 V
     - 1.476 V
     - met
   * - isolation
     - lo_rf_isolation
     - at least 38 dB
     - 115.8 dB
     - met
   * - match
     - input_reflection
     - at most -8 dB
     - -10.58 dB
     - met
   * - match
     - input_reflection_stretch
     - at most -12 dB
     - -10.58 dB
     - missed (stretch)
   * - ripple
     - ripple_rejection
     - at least 35 dB
     - 69.5 dB
     - met
   * - bias_loop
     - bias_stability
     - at least 45 deg
     - 63.6 deg
     - met
   * - dac
     - trim_range at -40 and 85 C
     - at least 60 mV
     - 61.11 and 90.16 mV
     - met
   * - dac
     - trim_monotonic at -40 and 85 C
     - above 0 mV
     - 1.94 and 2.83 mV
     - met
   * - dac
     - trim_saturation at -40 and 85 C
     - above 0 mV
     - 427 and 257 mV
     - met
   * - system
     - function, conversion gain after calibration
     - at least 6 dB
     - 7.69 dB
     - met
   * - system
     - offset_after_calibration
     - at most 6 mV
     - 0.47 mV (code 31, done at 47.61 ns)
     - met
   * - system
     - offset_before_calibration, reported
     - none
     - 0.51 mV
     -

2.2 ff, 2.75 V, 85 C, slow passives
...................................

The figures below come from
``signoff sim sweeps/crossings.toml BENCH --corner fast_hot_slow_passives --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 18 10

   * - Bench
     - Row and figure
     - Limit
     - Figure
     - Result
   * - gain
     - conversion_gain
     - at least 6 dB
     - 13.71 dB
     - met
   * - gain
     - supply power, reported (the row holds at tt)
     - at most 45 mW
     - 38.85 mW
     - met
   * - headroom
     - vce_limit at 2.75 V and 85 C (followers)
     - at most 1.5 V
     - 1.547 V
     - missed
   * - isolation
     - lo_rf_isolation
     - at least 38 dB
     - 113.1 dB
     - met
   * - match
     - input_reflection
     - at most -8 dB
     - -7.21 dB
     - missed
   * - match
     - input_reflection_stretch
     - at most -12 dB
     - -7.21 dB
     - missed (stretch)
   * - ripple
     - ripple_rejection
     - at least 35 dB
     - 65.3 dB
     - met
   * - bias_loop
     - bias_stability
     - at least 45 deg
     - 60.1 deg
     - met
   * - dac
     - trim_range at -40 and 85 C
     - at least 60 mV
     - 83.80 and 122.5 mV
     - met
   * - dac
     - trim_monotonic at -40 and 85 C
     - above 0 mV
     - 2.69 and 3.92 mV
     - met
   * - dac
     - trim_saturation at -40 and 85 C
     - above 0 mV
     - 990 and 803 mV
     - met
   * - system
     - function, conversion gain after calibration
     - at least 6 dB
     - 13.70 dB
     - met
   * - system
     - offset_after_calibration
     - at most 6 mV
     - 0.92 mV (code 31, done at 47.57 ns)
     - met
   * - system
     - offset_before_calibration, reported
     - none
     - 1.08 mV
     -

2.3 ff, 2.25 V, 85 C, fast passives
...................................

The figures below come from
``signoff sim sweeps/crossings.toml BENCH --corner fast_hot --at vdd=2.25 --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 18 10

   * - Bench
     - Row and figure
     - Limit
     - Figure
     - Result
   * - gain
     - conversion_gain
     - at least 6 dB
     - 11.64 dB
     - met
   * - gain
     - supply power, reported (the row holds at tt)
     - at most 45 mW
     - 30.52 mW
     - met
   * - headroom
     - peak VCE at 2.25 V and 85 C, reported (the row holds at 2.75 V)
     - at most 1.5 V
     - 1.412 V
     - met
   * - isolation
     - lo_rf_isolation
     - at least 38 dB
     - 113.4 dB
     - met
   * - match
     - input_reflection
     - at most -8 dB
     - -8.25 dB
     - met
   * - match
     - input_reflection_stretch
     - at most -12 dB
     - -8.25 dB
     - missed (stretch)
   * - ripple
     - ripple_rejection
     - at least 35 dB
     - 67.5 dB
     - met
   * - bias_loop
     - bias_stability
     - at least 45 deg
     - 57.6 deg
     - met
   * - dac
     - trim_range at -40 and 85 C
     - at least 60 mV
     - 62.37 and 91.76 mV
     - met
   * - dac
     - trim_monotonic at -40 and 85 C
     - above 0 mV
     - 2.00 and 2.94 mV
     - met
   * - dac
     - trim_saturation at -40 and 85 C
     - above 0 mV
     - 566 and 398 mV
     - met
   * - system
     - function, conversion gain after calibration
     - at least 6 dB
     - 11.63 dB
     - met
   * - system
     - offset_after_calibration
     - at most 6 mV
     - 0.69 mV (code 31, done at 47.57 ns)
     - met
   * - system
     - offset_before_calibration, reported
     - none
     - 0.79 mV
     -

3. Misses
---------

3.1 Follower collector-emitter voltage on slow passives
.......................................................

On ff with slow passives at 2.75 V and 85 C, the followers reach 1.547 V
against the specification's 1.5 V, while the pair peaks at 1.446 V and the
quad at 1.232 V. The collector-emitter voltage of a follower is 0.74 V
without RF. With RF at -10 dBm the slow rsil gives the highest load
resistance and gain, and the IF swings from 0.93 to 1.48 V at if_p. The
follower current falls as its emitter falls, and the follower collector
then rises, because the 1 pF across the 170 ohm collector resistor has its
corner at 0.94 GHz and does not hold the collector at 1 GHz. The collector
swings from 1.67 to 2.49 V, in phase with the falling emitter, and the two
swings add. These figures come from a copy of the headroom bench with the
follower collector and IF nodes measured (hand run at this crossing, with
Lb 225 pH and Le 55 pH, where the peak was 1.550 V).

Doubling the collector capacitor to 2 pF (cmim 36.5 um by 36.5 um) holds the
collector and gives the figures below in the same copy of the bench, with a
copy of load_follower. The pair then sets the peak at this crossing with
51 mV of margin, and no mismatch draws were run there. The change was not
made, because the extracted core meets the row at this crossing (section 4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure (hand run)
     - 1 pF
     - 2 pF
   * - peak VCE, ff, slow passives, 2.75 V, 85 C
     - 1.550 V (followers)
     - 1.449 V (pair), followers 1.388 V
   * - peak VCE, fast_hot
     - 1.423 V (quad), followers 1.421 V
     - 1.429 V (quad), followers 1.325 V
   * - least follower VCE, slow_cold at 2.25 V and -40 C, RF -10 dBm
     - 0.929 V
     - 0.919 V
   * - conversion gain, slow_cold
     - 9.860 dB
     - 9.854 dB

3.2 Input reflection on slow passives
.....................................

On ff with slow passives the worst reflection is -7.21 dB against the
specification's -8 dB, and on ff at 2.25 V with fast passives it is
-8.25 dB, 0.25 dB inside the row. Both follow from the base coil going from
225 to 175 pH, which centres the match on the extracted core's lower input
resistance. On the schematic core at this crossing the slow cmim and the
fast npn13G2 then pull the resonance out of the band. With Lb 225 pH and
Le 50 pH the same crossing gives -10.23 dB (hand run of a copy of the match
bench), and the earlier coils (225 and 55 pH) gave -9.98, -14.41 and
-11.17 dB at the three crossings. The extracted core, which the coils were
tuned for, meets the row at this crossing (section 4). The stretch row
(-12 dB) is missed at all three crossings and gates nothing.

4. Extracted core
-----------------

The sign-off simulates the drawn core's extracted netlist, and both
crossings of process and passives are corners of signoff/mixer_core.toml,
so CI holds every core row at all five corners. The figures below come from
``signoff sim signoff/mixer_core.toml BENCH --corner CORNER`` (core_gain,
core_match, core_headroom and mirror_margin: the extracted core with its
coils and the bias mirror's schematic, and in core_headroom the DAC at
mid-scale), run on the design as it stands, with the 46 fF shunt at the RF
port, Lb 235 pH, Le 30 pH, 2 pF follower collector capacitors and the
cascoded bias mirror. The margin is the distance to the specification's
limit at the worst corner; the project rows' own bars are given beside it.

The table below gives each core row at every corner: tt (2.5 V, 27 C),
slow_cold (ss, 2.25 V, -40 C, slow passives), fast_hot (ff, 2.75 V, 85 C,
fast passives), and the two crossings, ss at 2.25 V and -40 C with fast
passives and ff at 2.75 V and 85 C with slow passives.

.. list-table::
   :header-rows: 1
   :widths: 24 14 9 9 9 9 9 17

   * - Row (extracted core)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - ss, fast passives
     - ff, slow passives
     - Margin at the worst corner
   * - core_conversion_gain, dB (core_gain)
     - at least 6; project row core_gain_margin at least 7
     - 11.19
     - 9.93
     - 11.90
     - 7.66
     - 13.80
     - 1.66 dB (0.66 dB to the project row)
   * - core_input_reflection, worst S11 from 57 to 64 GHz, dB (core_match)
     - at most -8; project row core_reflection_margin at most -9; stretch -12 at tt
     - -14.09
     - -13.01
     - -12.53
     - -12.84
     - -11.49
     - 3.49 dB (2.49 dB to the project row); stretch met at tt
   * - core_vce_limit, peak VCE at 2.75 V and 85 C, V (core_headroom)
     - at most 1.5
     - 1.348
     - 1.327
     - 1.409
     - 1.444
     - 1.425
     - 56 mV (quad, ss with fast passives)
   * - mirror_vds_margin, PMOS output device's VDS less its saturation voltage, mV (mirror_margin, project row)
     - at least 150
     - 535
     - 192
     - 882
     - 198
     - 874
     - 42 mV (slow_cold)
   * - core_area, bounding box, um2 (reported)
     - none
     - 21236
     -
     -
     -
     -
     - 

The peak of core_vce_limit is the quad at tt (1.348 V), the pair at
slow_cold (1.327 V), the quad at fast_hot and at ss with fast passives
(1.409 and 1.444 V) and the followers on ff with slow passives (1.425 V,
the pair 1.414 V). The first extracted core gave 6.30 dB and -8.09 dB at
the two crossings, and the changes that raised them are design failures
22, 35 and 41. The figures in the table come from the clean-clone CI run
of the design as it stands (``signoff run signoff/mixer_core.toml``); the
device that peaks at each corner was read from single-corner runs of
core_headroom on the same design.

5. Notes
--------

The bias mirror's reference is now cascoded, and its collector-emitter
voltage no longer sits at two VBE: at each corner's own supply and
temperature it is 0.88, 0.84, 0.92, 0.80 and 0.97 V, and the cascode's
0.76, 0.93, 0.58, 0.97 and 0.54 V, at tt, slow_cold, fast_hot and the two
crossings (mirror_margin). With the cascode's diode on lo_mid, before
design failure 42, the cascode had only 0.43 and 0.38 V at fast_hot and
on ff with slow passives. The figures of 1.490 and 1.535 V that an
earlier mirror gave in the cold (collector at two VBE) no longer apply;
the helper and the LO common-mode diode were not measured apart at the
corners' own supply and temperature. The specification bounds
collector-emitter voltage at 2.75 V and 85 C only.

The trim range at -40 C on ss with fast passives is 61.11 mV, 1.1 mV above
its row, and the DAC's read-back after a full-scale step (dac_repeat_mv,
which gates nothing) reaches 9.14 mV on ff with slow passives at 85 C.
