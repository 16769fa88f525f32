.. ============================================================================
.. datasheet.rst       typical curves, mismatch, noise and power
.. ============================================================================

Datasheet curves
================

1. Runs
-------

The curves below come from runs too long for CI. Each is a make target that
leaves its run folder under build/datasheet/ and records its figures in a CSV
under doc/data/, whose first line names the target, bench, corner and
netlist. ``make plots`` draws the figures in doc/ from those CSV files alone
(measure/plots.py). In every thd run the reset core is extracted (capacitance
only) and the op-amp, bias and clock generator are schematics. The noise and
power_split benches are not part of the sign-off. They are listed in
datasheet/datasheet.toml, which includes the sign-off configuration, so CI
never runs them.

The table gives each target with its run.

===============  ===========  ===================================  ==================  ===============
Target           Bench        Corner                               Length              Record
===============  ===========  ===================================  ==================  ===============
spectrum         thd          tt, 1.2 V, 27 C                      5 CPU-minutes       spectrum.csv
sweeps           thd          tt, 1.14 to 1.26 V and 0 to 70 C     45 CPU-minutes      sweep_vdd.csv,
                                                                                       sweep_temp.csv
mismatch         thd          tt, 100 fixed-seed samples           470 CPU-minutes     mismatch.csv
noise            noise        tt, 1.2 V, 27 C                      seconds             noise.csv,
                                                                                       noise_density.csv
power-split      power_split  tt, 1.2 V, 27 C                      4 CPU-minutes       power_split.csv
===============  ===========  ===================================  ==================  ===============

THD is a noiseless transient figure throughout, since ngspice devices are
silent in a transient. The noise of section 5 is given beside it and never
added to it.

2. Spectrum at typical
----------------------

The spectrum is that of the 64-point record of the thd bench, taken exactly as
measure/thd.py takes it. The input is at 31/64 of the 5 MS/s clock, so the
fundamental is in bin 31 and the harmonics fold onto the bins in the table.

=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Harmonic   2     3     4     5     6     7     8     9     10
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Bin        2     29    4     27    6     25    8     23    10
dBc        -146  -114  -143  -108  -139  -119  -152  -121  -140
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====

THD is -106.9 dBc, set by HD5 and HD3, and the gain is -0.11 dB.

.. figure:: spectrum.png

   Spectrum of one record (``make spectrum``: thd bench, tt, 1.2 V, 27 C,
   reset core extracted, other blocks schematic). Harmonics 2 to 10 are red
   and numbered.

3. Supply and temperature
-------------------------

The supply is swept at tt and 27 C, and the temperature at tt and 1.2 V.
measure/datasheet.py checks that the run deck of every point holds its
supply and temperature. The table gives THD, HD2, HD3 and gain at each point.

======  ====  =========  =========  =========  =========
Supply  Temp  THD (dBc)  HD2 (dBc)  HD3 (dBc)  Gain (dB)
======  ====  =========  =========  =========  =========
1.14 V  27 C  -73.5      -122.8     -75.2      -0.12
1.17 V  27 C  -65.9      -143.2     -66.7      -0.12
1.20 V  27 C  -106.9     -146.4     -114.2     -0.11
1.23 V  27 C  -83.8      -121.5     -83.8      -0.09
1.26 V  27 C  -90.8      -152.8     -90.8      -0.09
1.20 V  0 C   -65.9      -127.5     -66.5      -0.12
1.20 V  45 C  -85.0      -129.3     -85.0      -0.09
1.20 V  70 C  -93.4      -193.3     -93.5      -0.08
======  ====  =========  =========  =========  =========

Every point meets the THD row (-60 dBc). The typical point sits in a deep
null of HD3 that a 30 mV or 27 C step leaves, and HD3 then sets THD between
-66 and -93 dBc. The stretch row thd_typical (-70 dBc) is met at tt itself
but not at 1.17 V or at 0 C. The gain moves by 0.04 dB over both sweeps.

.. figure:: sweep_vdd.png

   THD, HD2, HD3 and gain against supply (``make sweeps``: thd bench, tt,
   27 C, reset core extracted, other blocks schematic).

.. figure:: sweep_temp.png

   THD, HD2, HD3 and gain against temperature (``make sweeps``: thd bench,
   tt, 1.2 V, reset core extracted, other blocks schematic).

4. Mismatch
-----------

``make mismatch`` draws 100 fixed-seed mismatch samples at tt. Sample k runs
with seed k, as in the sign-off, so its first 16 samples are the 16 of the
hd2_mismatch row in CI. Their worst HD2 is -66.8 dBc (sample 14), the figure
of the last whole sign-off run.

The table gives the spread of the 100 samples.

======  ======  =========  =============  =====================
Figure  Median  Worst      Limit          Samples outside limit
======  ======  =========  =============  =====================
HD2     -81.5   -60.7      at most -62    1 (sample 54)
THD     -79.1   -60.3      at most -60    0
Gain    -0.11   -0.16      -0.5 to 0.5    0
======  ======  =========  =============  =====================

HD2 and THD are in dBc and the gain in dB. Sample 54 misses the
hd2_mismatch row by 1.3 dB, and its THD of -60.3 dBc holds the thd row by
0.3 dB. Samples 17 and 71 come within 1 dB of the HD2 limit as well. None of
the three is among the 16 samples of CI, so the row passes there. THD is
above the stretch figure of -70 dBc in 17 of the 100 samples.

.. figure:: mismatch.png

   HD2 and THD over 100 mismatch samples, limits in red (``make mismatch``:
   thd bench, tt, 1.2 V, 27 C, reset core extracted, other blocks
   schematic). HD2 is above -62 dBc in 1 of the 100 samples, THD above -60
   dBc in none.

5. Noise
--------

ngspice has no periodic noise analysis, so the noise is an estimate. The
noise bench holds one half in p1 with the op-amp on, R1, R2, Cff, the 200 Ohm
source, the estimated X-node capacitance of the loop bench and the next
stage's 1 pF, and fed from the bias block. Z is held by a source, because its
sampled charge is counted below as kT/C. The output density is integrated
from 78.125 kHz, one bin of the record, to 1 GHz. The sampled output folds
the whole band, and 1 GHz lies well above the closing frequency of the loop.
From 1 Hz to 78.125 kHz the output noise is 27 uV, mostly flicker, and falls
in the DC bin of a record. Above 1 GHz less than 0.1% is added.

To the integral of one half are added the kT/C of the sampled nodes,
referred to the output of that half. Z holds the kT/C of C1 + C2 (0.93 pF)
at the end of p2, which the loop multiplies by its noise gain of 1.99. CC
(2.04 pF) is precharged to VDD and shares its charge with C2 in p2d, so
C2/(C1 + C2) x CC/(CC + C2) of its kT/C reaches Z. The same sharing puts Vb
at 0.57 VDD, near the 0.58 VDD that the loop bench assumes. The next stage
samples the output onto 1 pF. The bias core feeds both halves alike and
moves both outputs together, so its share leaves the differential output.
Everything else is uncorrelated between the halves.

The table gives the budget of one half at its output and the differential
result.

==================================================  =========
Term                                                Value
==================================================  =========
One half, .noise, whole                             839 uV
One half, .noise, bias core shared with other half  488 uV
One half, .noise, own                               682 uV
Z, kT/C of C1 + C2 times the noise gain             133 uV
CC, kT/C shared onto Z times the noise gain         44 uV
Next stage, kT/C of 1 pF                            64 uV
Differential output, rms                            989 uV
SNR at 0.6 Vppd                                     46.6 dB
Harmonic bins of one 64-point record                -52.1 dBc
==================================================  =========

The own noise of a half is 682 uV. Of this, 500 uV come from the op-amp's
bias lines (XMb, XMpb, XMpd and the tail), whose current noise is mirrored
about twentyfold into the second-stage source XMq, and 244 uV from the bias
block's output branch of that half. The input pair and its loads give 285
uV, R1, R2 and the source 215 uV, the second stage 128 uV and the
compensation resistor 111 uV. The density falls to 36 nV/rtHz near 1 MHz and peaks at 66 nV/rtHz near 100 MHz, where the noise gain of the
op-amp rises with the X-node capacitance over Cff.

The plan estimated 447 uV differential, which fills the harmonic bins to
about -59 dBc. R1, R2, the source and kT/C alone give 374 uV. The difference
is the op-amp and its bias, mostly the bias lines, and the peak near the
closing frequency. The estimate therefore fills the harmonic bins of one
record to -52.1 dBc, above the THD row of -60 dBc, so a single measured
record is noise-limited and THD in use needs averaged records. Were the bias
core not cancelled between the halves, the result would be 1206 uV.

The resistor check in the same deck puts R1's poly resistor alone on an
ideal 1 pF. Its integrated noise reads 64.3 uV against 64.4 uV of kT/C, so
the poly resistors make noise in .noise.

.. figure:: noise.png

   Output noise density of one half in p1, whole, shared with the other half
   through the bias core, and own. The integrated band is shaded (``make
   noise``: noise bench, tt, 1.2 V, 27 C, op-amp and bias schematic).

6. Power by block
-----------------

The power_split bench holds the blocks of stage_frame, the reset core and
the top level's pd inverter, each on its own 0 V ammeter, with the devices
and sizes of the stage (tests/test_power_split.py compares them). It wakes
up for 20 cycles and averages over the next 20 cycles of the thd input, as
the power bench does. The table gives each block's average power.

===========================================  ==========
Block                                        Power (uW)
===========================================  ==========
Op-amps, both halves                         179.4
Bias                                         20.9
Clock generator                              10.0
Reset core                                   24.0
Output pull-ups, with R1 and R2              0.7
pd inverter, stands in for the sequencer     0.0
Sequencer cells                              not built
Sum of the blocks                            234.9
===========================================  ==========

The sum equals the supply current of the same run and the 0.235 mW of the
power bench. The current that the op-amps drive through R2 and R1 in p1 is
in the op-amp row. The sequencer's row is filled by a later run, once its
cells are in the deck on their own ammeter (printed as sequencer_uw).

.. figure:: power_split.png

   Average power by block (``make power-split``: power_split bench, tt,
   1.2 V, 27 C, reset core extracted, other blocks schematic).
