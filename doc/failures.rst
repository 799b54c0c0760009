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
