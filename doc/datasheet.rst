.. ============================================================================
.. datasheet.rst       renewsampler product datasheet
.. ============================================================================

renewsampler
============

1.2 V pseudo-differential input sampling stage, 5 MS/s, SKY130

1. Description
--------------

renewsampler is the input sampling stage of a monitor ADC. It takes a
pseudo-differential signal of 0.6 Vppd about mid-rail from a 1.2 V supply and
presents it, inverted per half and in phase differentially, on two outputs
that the next stage samples at the falling edge of sample. Each half is a
switched-opamp, unity-gain-reset stage with no switch in the signal path. The
input reaches the virtual-ground node X through R1, and R2 closes the loop
from the output. In the reset phase a small PMOS switch pulls X up to VDD,
and in the amplification phase the op-amp holds X at the level Vb stored on
the level-shift capacitors C1 and C2.

The reset switch is bootstrapped by a capacitor precharged to VDD, and X and
the bootstrapped gate, rather than VDD and ground, are sampled onto C1 and C2,
so the residue of the reset switch cancels in Vb. A differential reset switch
of half size joins the halves. The technique follows D. Chang and U. Moon,
"1V input sampling circuit with improved linearity", Electronics Letters,
2001. A beta-multiplier bias, a non-overlapping clock generator and a wake-up
sequencer complete the stage, so it needs only a clock, a power-down input
and the supply.

2. Features
-----------

- THD -102.5 dBc at typical, in a null of two terms (section 6.6), and at
  most -71.7 dBc over the four sign-off corners, 0.6 Vppd at 31/64 of
  5 MS/s (section 5)
- Lower THD than the conventional stage of the same sizes, -69.1 dBc, at
  typical (section 5 gives why the figure there reads 32.0 dB)
- 0.251 mW at 5 MS/s, bias, clocks and sequencer included
- Under 0.07 uA in power-down at ff and 70 C
- Output settled within 1 mV in 6 to 9 cycles of the release of pd at a
  0.25 V input; at sf a full-scale input released just after a falling
  edge of clk misses the stretch row of 10 cycles
- A ready flag after a fixed count of 12 cycles
- No clock boosting and no device above 1.95 V
- Reset core drawn in 10,397 um2 with its capacitors in common centroid

3. Pins
-------

The table gives the pins of the top level (spice/renewsampler.spice).

========  ======  ===========================================================
Pin       Type    Function
========  ======  ===========================================================
vinp      in      Positive input, mid-rail common mode, 0.3 Vpp
vinn      in      Negative input, mid-rail common mode, 0.3 Vpp
voutp     out     Output of the N half, valid at the falling edge of sample
voutn     out     Output of the P half, valid at the falling edge of sample
clk       in      Master clock, 5 MHz, 50% duty
pd        in      Power-down, active high, asynchronous
ready     out     High once the output has settled after the release of pd
sample    out     Falls when voutp and voutn are valid
vdd       supply  1.14 to 1.26 V
vss       supply  Ground
========  ======  ===========================================================

The digital pins (clk, pd, ready, sample) swing between vss and vdd. The
differential output voutp - voutn follows vinp - vinn with a gain of one
(section 4, Source).

4. Interface rules
------------------

Power-up
   pd must be held high until the supply is in range. The stage has no
   power-on reset, and pd sets or clears every flip-flop of the sequencer at
   once. While the supply is below about 0.75 V, ready can rise to 0.5 V
   before pd takes effect (wakeup bench, tt, ss and ff), so ready is valid
   only once the supply is in range with pd high.

Power-down
   pd acts at once and needs no clock. It powers the bias down, stops the
   clock generator and clears ready. The clock generator opens the reset
   switches first and enters its power-down state from its own delays, so
   the clock may stop at either level before, during or after pd.

Wake-up
   The fall of pd passes a two-flop synchroniser on the falling edges of
   clk. The bias starts two falling edges after it, the clock generator is
   enabled two edges later and starts with a whole amplification phase at
   the next rising edge, and ready rises eight edges after that, twelve
   falling edges after the release. The clock must run for the release to
   take effect.

ready
   ready changes on the falling edge of clk, within a few ns of the falling
   edge of sample. It must therefore be read at the rising edge of clk, and
   the samples from the next falling edge of sample on are valid.

Sample edge
   voutp and voutn are valid at the falling edge of sample, 102 ns after the
   rising edge of clk at typical. The op-amps are powered off in the other
   half of the cycle and the outputs are pulled to VDD.

Source
   The inputs are driven through 200 Ohm a side. R2 is 4.6% longer than R1
   with that resistance, so that the gain from the source is centred on one
   between DC, -0.22 dB at tt (dcgain bench), and 31/64 of fs, +0.23 dB (thd
   bench); the op-amp's input capacitance on Z lets Vb follow the input a
   little, and more at DC (Design failures, section 13.7). Another source
   resistance Rs changes the gain by about 20 log((20.03 kOhm + 200 Ohm) /
   (20.03 kOhm + Rs)).

Load
   Up to 1 pF on each output and 50 fF on sample.

Input common mode
   VDD/2. The design is held to it by the reset level of X and the level Vb
   on C1 and C2, which are set from VDD.

5. Electrical characteristics
-----------------------------

The table gives every row of the specification and of the project's own
configuration at the four sign-off corners, tt (1.2 V, 27 C), ss (1.14 V,
0 C, high R and C), ff (1.26 V, 70 C, low R and C) and sf (1.14 V, 0 C). Each
figure comes from the whole ``signoff run signoff/renewsampler.toml`` of CI
that the README names, with the reset core extracted (capacitance only), the
sequencer as the kit's cells extracted from their layouts where the bench
holds it, and the op-amp, bias and clock generator as schematics. The margin
is that of the worst corner.

=======================  ========  ========  ========  ========  ==============  =========  ============
Row                      tt        ss        ff        sf        Limit           Margin     Bench
=======================  ========  ========  ========  ========  ==============  =========  ============
gain (dB)                +0.23     +0.22     +0.20     +0.16     -0.5 to 0.5     0.27       thd
thd (dBc)                -102.5    -85.8     -89.9     -71.7     at most -60     11.7       thd
thd_typical (dBc)        -102.5                                  at most -70     32.5       thd, stretch
thd_improvement (dB)     32.0                                    at least 10     22.0       conventional
hd2_mismatch (dBc)       -80.0                                   at most -62     18.0       thd, 16 samples
bootstrap_forward_bias   0.15 V    0.13 V    0.21 V    0.14 V    at most 0.3 V   0.09 V     stress
device_voltage           1.70 V    1.62 V    1.78 V    1.55 V    at most 1.95 V  0.17 V     stress
wakeup (cycles)          6         8         6         9         at most 20      11         wakeup
wakeup_fast (cycles)     6         8         6         9         at most 10      1          wakeup, stretch
ready_margin (cycles)    7         5         7         4         at least 0      4          wakeup
ready_cycles             13        13        13        13        at most 20      7          wakeup
power (mW)               0.245                                   at most 0.6     0.355      power
powerdown_current (uA)   0.001     0.000     0.062     0.001     at most 1       0.94       powerdown
phase_margin (deg)       88.2      87.9      86.9      81.4      at least 60     21.4       loop
bias_startup (ns)        161       235       105       256       at most 1000    744        startup
model_agreement (dB)     1.4                                     at most 4       2.6        model
dc_gain (dB)             -0.22     -0.18     -0.24     -0.51     -1 to 1         0.49       dcgain
snr (dB)                 50.6      52.3      48.2      52.8      at least 52     unmet      noise
snr_typical (dB)         50.6                                    at least 54     unmet      noise
sequencer_bench          0                                       0               0          sequencer
sequencer_reset          0                                       0               0          sequencer
flow_violations          0                                       0               0          flow
flow_setup_slack (ns)    15.79                                   at least 0      15.79      flow
flow_hold_slack (ns)     0.20                                    at least 0      0.20       flow
=======================  ========  ========  ========  ========  ==============  =========  ============

The two snr rows are the project's own noise budget, an estimate from .noise
and kT/C (section 8), and neither is met. They stand in signoff/pending with
these figures. The dc_gain row is the project's own too, the stage's
closed-loop gain at two DC inputs.

The wakeup rows are read at a DC input of 0.25 V differential with pd
released 30 ns after a falling edge of clk. At sf a full-scale input with pd
released just after a falling edge of clk fails the stretch row wakeup_fast,
while the wakeup row holds (section 12).

The model row compares the real-number model with a transistor record that
the model bench takes at reltol 1e-5 (section 10). At tt the thd row and
thd_improvement sit in a null of the two THD terms (section 6.6): the thd
bench reads -102.5 dBc, where the two terms are -90.1 dBc each and 169
degrees apart, and the conventional bench's record of the stage reads -101.1
dBc against -69.0 dBc for the conventional stage, so thd_improvement reads
32.0 dB; with the sum of the two terms' magnitudes, -84.1 dBc, it would be
about 15.1 dB. At sf the terms' sum, -71.2 dBc, meets the plan's budget of
-71 dBc by 0.2 dB. ready_cycles reads 13 at every corner because ready now
rises after the falling edge of sample that it used to precede at tt and ff
(section 4, ready). The flow and sequencer rows come from runs that do not
depend on the analog corner and are given at tt.

The same stage with the op-amp and the bias extracted in every bench (CI
runs of 07528a5 and b0b6f4d) met every row of the specification at every
corner. It read thd at ss -83.4 dBc against -85.8, hd2_mismatch -77.2 dBc
at worst of 16 redrawn samples against -80.0, a phase margin 2 to 4
degrees lower, a bias start-up 23 to 31% longer, a smallest clock gap at ff
of 1.69 ns against 1.77, and model_agreement 0.2 dB against 1.4. CI took 30
to 32 minutes with them, so the stage keeps the schematics until its
benches are cut (Design failures, section 14.4).

6. Typical performance curves
-----------------------------

Each curve is drawn by ``make plots`` (measure/plots.py) from a CSV in
doc/data/ that the make target named under it wrote. The first line of each
CSV names the target, bench, corner and netlist, and each figure carries it
as its caption. None of these runs is part of CI. The spectrum, the box,
the supply sweep, the clock at the box's points, the terms and the model
points were run on the clock generator before its enable buffer (Design
failures, section 6.7). The buffer is static while the clock runs, and the
thd bench at tt reads -102.5 dBc with it against -102.7 dBc without, a
difference of the simulator's steps. The wake-up curve and the power by
block were run with it. The input frequency and amplitude sweep of the
model (section 6.3) and the op-amp block bench were run on the first clock
generator.

6.1 Spectrum
~~~~~~~~~~~~

The spectrum is that of the 64-point record of the thd bench at typical, taken
exactly as measure/thd.py takes it. The input is at 31/64 of the clock, so the
fundamental is in bin 31 and the harmonics fold onto the bins in the table.

=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Harmonic   2     3     4     5     6     7     8     9     10
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====
Bin        2     29    4     27    6     25    8     23    10
dBc        -191  -105  -192  -110  -193  -110  -191  -121  -192
=========  ====  ====  ====  ====  ====  ====  ====  ====  ====

THD is -102.7 dBc and the gain +0.23 dB. This figure sits in a null: the
two THD terms of section 6.6 are each -90.1 dBc here and lie 169 degrees
apart, so their HD3 cancels to -104.8 dBc, and their magnitudes summed
would read -84.1 dBc. At reltol 1e-4, as in sign-off, the bins between the
harmonics reach -120 dBc, against -92 dBc with the first clock generator,
whose record read -87.2 dBc with most of it in HD5 and HD7 at the size of
the simulator's own error.

.. figure:: spectrum.png

   Spectrum of one record (``make spectrum``: thd bench, tt, 1.2 V, 27 C,
   reset core extracted, other blocks schematic).

6.2 Process, supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make box`` runs the thd bench at 45 points: the processes tt, ss (high R
and C), ff (low R and C), sf and fs, each at 1.14, 1.20 and 1.26 V and at 0,
27 and 70 C. The table gives THD in dBc at each point, and doc/data/box.csv
holds HD2, HD3, gain and the two spreads as well.

=======  ======================  ======================  ======================
Process  0 C: 1.14/1.20/1.26     27 C: 1.14/1.20/1.26    70 C: 1.14/1.20/1.26
=======  ======================  ======================  ======================
tt       -85.7 / -91.7 / -105.5  -94.1 / -102.7 / -95.1  -95.1 / -94.0 / -93.4
ss       -86.2 / -91.9 / -98.0   -97.3 / -99.4 / -101.8  -96.5 / -99.8 / -96.5
ff       -81.7 / -88.1 / -89.7   -87.9 / -90.4 / -89.4   -89.2 / -88.9 / -89.9
sf       -71.7 / -85.0 / -86.3   -86.7 / -87.0 / -91.1   -88.6 / -91.1 / -93.4
fs       -86.9 / -89.6 / -92.1   -90.0 / -91.7 / -94.8   -90.7 / -93.2 / -95.0
=======  ======================  ======================  ======================

Every point meets the THD row of -60 dBc and the design target of -70 dBc;
the worst is sf, 1.14 V and 0 C, at -71.7 dBc, against -73.4 dBc there with
the first clock generator and three misses and -67.1 dBc at worst for the
stage before R3 and the clamp. The new generator's longer p2e at sf leaves
a shorter p2d there (Design failures, section 6.6). tt at 1.20 V and 27 C
reads -102.7 dBc, in the null of the two terms (section 6.6 below). The
gain stays between +0.13 and +0.28 dB.

``make supply-sweep`` runs the thd and clock benches at tt over the supply in
10 mV steps at 0 C and 27 C (doc/data/supply_sweep.csv, reset core
extracted, other blocks schematic). The table gives THD in dBc.

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Temp    1.14    1.15    1.16    1.17    1.18    1.19    1.20    1.21    1.22    1.23    1.24    1.25    1.26
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0 C     -85.7   -86.9   -88.6   -88.6   -89.3   -89.7   -91.7   -93.1   -94.5   -96.0   -99.5   -100.1  -105.5
27 C    -94.1   -94.3   -96.1   -96.8   -100.6  -98.8   -102.7  -98.7   -101.3  -100.5  -101.8  -99.0   -95.1
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Every point is at -85.7 dBc or below (worst at 1.14 V and 0 C), against
-79.4 dBc at worst with the first clock generator and -65.3 dBc for the
stage before R3 and the clamp, so the aim of -71 dBc holds at all 26
points. The aim of neighbours within 4 dB is missed by 1.4 dB at 0 C
(-100.1 and -105.5 dBc at 1.25 and 1.26 V) and by 0.03 dB at 27 C (-102.7
and -98.7 dBc at 1.20 and 1.21 V), in both places below -98 dBc, against
13.5 dB with the first generator. At 0 C THD falls smoothly with the
supply. With the first generator the bins between the harmonics of the
thd bench at tt reached -92 dBc at reltol 1e-4; with the new one they
reach -120 dBc (section 6.1), so the bench's own error no longer sets the
figures near -90 dBc. The gain stays between +0.19 and +0.24 dB and the
clock's sample lead between 1.64 and 2.35 ns.

.. figure:: box.png

   THD at each point of the box, one line a process (``make box``: thd bench,
   reset core extracted, other blocks schematic).

6.3 Input frequency and amplitude
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Records of 1024 points are too long for transistor runs, so THD against input
frequency (17/1024 to 497/1024 of fs at 0.6 Vppd) and against amplitude (-20
to 0 dB of 0.6 Vppd near 31/64 of fs) comes from the real-number model, with
its parameters from the model bench's block runs at tt (``make model-sweep``).
The conventional stage is modelled with the same op-amp error, its own
reset run (the reset core with the op-amps replaced by sources, so without
the input pair's charge on Z that the stage's op-amp run carries), and C1
and C2 sampling VDD and ground; the conventional bench's transistors read
-69.1 dBc at 31/64, against -71.2 dBc for this model. The transistor point is the model
bench's own record at 31/64 of fs and 0 dB.

The table gives the model's THD at a few points. The stage model reads
between -85.8 and -89.5 dBc from 17/1024 to 393/1024 of fs and falls to
-100.2 dBc at 497/1024, where its Z term and op-amp term cancel as the
transistors' do at 31/64 (section 6.6); the conventional model stays
between -66.6 and -71.2 dBc, both at 0 dB. Over amplitude both fall by
about 2 dB per dB, as third-order distortion does.

===================  ===========  ==================
Point                Stage (dBc)  Conventional (dBc)
===================  ===========  ==================
17/1024 fs, 0 dB     -88.5        -66.6
337/1024 fs, 0 dB    -85.8        -68.7
497/1024 fs, 0 dB    -100.2       -71.2
495/1024 fs, -10 dB  -115.3       -87.3
495/1024 fs, -20 dB  -134.8       -106.9
===================  ===========  ==================

Every point of both models meets -60 dBc. The transistor point of the stage
is the model bench's record, -101.2 dBc, 1.4 dB from the model at 495/1024.
Away from the null the stage's THD is near -86 dBc, the sum of its two terms,
not the -100 dBc of 31/64. The model's limits of section 10 hold here too:
before R2 was lengthened it read 5.5 dB low at 15/64 of fs against the
transistors (Design failures, section 13.6).

.. figure:: model_sweep.png

   THD of the model against input frequency and amplitude, both stages, with
   the transistor point (``make model-sweep``: model bench at tt, reset core
   extracted, model in Icarus).

6.4 Wake-up
~~~~~~~~~~~

The wakeup bench ramps the supply with pd high, releases pd with the clock
running and a DC input of 0.25 V differential, and records the output and
ready. The figure shows the output, its value at each falling edge of sample,
pd and ready.

.. figure:: wakeup.png

   Wake-up from power-down (``make wakeup-curve``: wakeup bench, tt, 1.2 V,
   27 C, reset core and sequencer cells extracted, other blocks schematic).

6.5 Layout
~~~~~~~~~~

The reset core, the op-amp and the bias are drawn, and each block's own
configuration simulates it extracted with capacitance. The stage's benches
simulate the reset core extracted and the op-amp and the bias as
schematics (section 5). The table gives each block's area and wiring
capacitance (``signoff run`` of each block's configuration in the CI runs
of 07528a5 and b0b6f4d).

==========  ============  ==============  ===================================
Block       Area (um2)    Wiring (fF)     Own row, worst corner
==========  ============  ==============  ===================================
Reset core  10,397        748             forward bias 0.23 V at ff
Op-amp      6,026         653             phase margin 79.3 degrees at sf
Bias        998           80              start-up 326 ns at sf
==========  ============  ==============  ===================================

.. figure:: reset_core_layout.png

   Reset core, 100.9 x 103.0 um, drawn by layout/reset_core.py (``make
   layout-png``).

.. figure:: opamp_layout.png

   Op-amp, 48.3 x 124.9 um, drawn by layout/opamp.py (``make layout-png``).

.. figure:: bias_layout.png

   Bias, 37.0 x 27.0 um, drawn by layout/bias.py (``make layout-png``).

6.6 THD terms and the op-amp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make terms`` runs the thd bench at the four corners and splits each record
at its 64 sample edges (measure/terms.py). The differential output is
2 (Xn - Xp) plus the source, and 2 (Xn - Xp) is the Z term, 2 (Zn - Zp), the
level held on C1 and C2, plus the op-amp term, 2 ((Xn - Zn) - (Xp - Zp)), the
op-amp's error. The table gives THD of each term in dBc of the output, HD3's
phase against the fundamental's third harmonic, the sum of the two terms'
magnitudes, the held charge (Z less X just before the Z switch opens) and
each half's own HD2 (doc/data/terms.csv).

======  ======  ===============  ===============  =====  ======  =====  =====
Corner  Output  Z term, HD3 deg  Op-amp, HD3 deg  Sum    Held    HD2 P  HD2 N
======  ======  ===============  ===============  =====  ======  =====  =====
tt      -102.7  -90.1, 96        -90.1, -95       -84.1  -110.8  -59.6  -59.6
ss      -86.3   -89.2, 101       -84.4, -39       -80.5  -101.9  -56.1  -56.1
ff      -90.0   -96.9, 119       -91.6, -137      -87.8  -110.7  -68.3  -68.3
sf      -71.7   -76.7, 11        -77.8, -60       -71.2  -85.5   -49.2  -49.2
======  ======  ===============  ===============  =====  ======  =====  =====

(``make terms``: thd bench, four corners, reset core extracted, other blocks
schematic, clock generator of Design failures, section 6.6.) The op-amp
term meets its design targets, -86 dBc at tt and -73 dBc at the other
corners. The budget of the plan, a sum of at most -71 dBc at every corner,
is met at every corner, but at sf only by 0.2 dB (-71.2 dBc), and at tt the
sum, -84.1 dBc, meets its -84 dBc by 0.1 dB. With the first clock generator
the sums read -73.1 and -84.6 dBc. At tt the two terms are of one size and
their third harmonics lie 169 degrees apart, so THD there sits in a null
(-102.7 dBc). The Z term at tt is now its HD3 (-90.2 dBc), where with the
first generator it was -104.1 dBc in HD3 and its THD of -91.2 dBc mostly
the seventh and ninth harmonics of the simulator's own error; at sf it
grew from -80.8 to -76.7 dBc, and the held charge there from -92.0 to
-85.5 dBc, so at sf Z has settled less onto X when its switch opens. The
new generator opens the Z switch earlier in p2 (p2a_lead 5.3 ns at tt
against 3.8, 5.3 at sf against 4.5) and ends p2d earlier at sf, but which
of these moved the Z term has not been read in waveforms. The Z term
misses its target of -98 dBc at tt; the model carries it from its own run
of the stage instead (section 10). Each half's HD2 of -49 to -68 dBc is
kept out of the output only by the halves' match.

``make opamp-block`` holds both op-amps in the stage's frame and reset core
with each + input on a source at the corner's level of Z, runs them switched
as in the stage and always on, and reads the op-amp term at 3/64, 27/64 and
31/64 of fs (doc/data/opamp_block.csv).

======  =========  ========  ========  ========
Corner  Mode       3/64 fs   27/64 fs  31/64 fs
======  =========  ========  ========  ========
tt      switched   -93.4     -90.7     -90.4
tt      always on  -93.7     -91.1     -90.8
sf      switched   -84.4     -79.3     -78.1
sf      always on  -85.6     -80.3     -79.1
======  =========  ========  ========  ========

(``make opamp-block``: op-amp block bench, tt and sf, reset core extracted,
other blocks schematic; op-amp term in dBc of the output.) At 31/64 of fs
the block reads within 0.5 dB of the stage's split. The term has a static
part and a part that grows with frequency; both came from the second stage
near the top of the output's swing, and R3 moved the output down by about
0.15 V, which cut the term by 9 dB at tt and 8 dB at sf against the stage
before it (Design failures, sections 13.1 and 13.2).

7. Mismatch
-----------

The draw below was made on the design before the changes for the sf corner
(the X-side switches, the op-amp's loads and bias filters) and has not been
run on the present netlists. With the tail floating in p2 its leakage
balance, which each device's threshold moved, reached Vb through the input
pair's gate charge, so a half's HD2 moved by 10 dB between samples (Design
failures, section 11). With the tail clamped to VDD in p2, R3 and the
longer R2, the 16 samples of the thd bench at tt read -80.2 dBc at worst
(sample 5; thd bench, tt, 16 samples, reset core extracted), against -68.6
dBc for the stage before (CI of dfd3e2a). The draw of 100 below must be run
again on these netlists; it was not, for want of time (about 450
CPU-minutes).

``make mismatch`` draws 100 fixed-seed mismatch samples of the thd bench at
typical. Sample k runs with seed k, as in sign-off, so its first 16 samples
are the 16 of the hd2_mismatch row in CI.

The table gives the statistics of the 100 samples.

==========  ======  ======  ==============  ======
Figure      Median  Worst   Limit           Misses
==========  ======  ======  ==============  ======
HD2 (dBc)   -81.3   -60.7   at most -62     1
THD (dBc)   -79.1   -60.3   at most -60     0
==========  ======  ======  ==============  ======

The worst of the first 16 samples, those of the row in CI, is -66.8 dBc
(sample 14). Sample 54 misses the hd2_mismatch row at -60.7 dBc and reads
-60.3 dBc of THD, so about one die in a hundred would miss the row at
typical. This miss is recorded here and in the README. It is not judged in
CI, which holds the 16 samples of the row.

.. figure:: mismatch.png

   HD2 and THD over the mismatch samples, limits in red (``make mismatch``:
   thd bench, tt, 1.2 V, 27 C, reset core extracted, other blocks
   schematic). The caption counts the samples outside each limit.

8. Noise
--------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so THD throughout this datasheet is a noiseless figure and the
noise is an estimate. The noise bench holds one half in p1 with the op-amp
on, R1, R2, Cff, the 200 Ohm source, the X-node capacitance of the loop bench
and the next stage's 1 pF, fed from the bias block. Z is held by a source,
because its sampled charge is counted as kT/C. The output density is
integrated from 78.125 kHz, one bin of the record, to 1 GHz, because the
sampled output folds the whole band and 1 GHz lies well above the closing
frequency of the loop.

To the integral of one half are added the kT/C of the sampled nodes, referred
to the output of that half. Z holds the kT/C of C1 + C2 (0.93 pF) at the end
of p2, which the loop multiplies by its noise gain of 2.04. CC (2.04 pF) is
precharged to VDD and shares its charge with C2 in p2d, so C2/(C1 + C2) x
CC/(CC + C2) of its kT/C reaches Z. The next stage samples the output onto
1 pF. The bias core feeds both halves alike and moves both outputs together,
so its share leaves the differential output. Everything else is uncorrelated
between the halves. The table gives the estimate.

==================================================  =========
Term                                                Value
==================================================  =========
One half, .noise, whole                             416 uV
One half, .noise, bias core shared with other half  31 uV
One half, .noise, own                               415 uV
Z, kT/C of C1 + C2 times the noise gain             136 uV
CC, kT/C shared onto Z times the noise gain         45 uV
Next stage, kT/C of 1 pF                            64 uV
Differential output, rms                            627 uV
SNR at 0.6 Vppd                                     50.6 dB
Harmonic bins of one 64-point record                -56.1 dBc
==================================================  =========

(Noise bench, tt, in CI of 1658cd7; ``make noise`` writes the same run to
doc/data/noise.csv.) Both bias lines of the op-amp are filtered by 26 kOhm
and 0.9 or 1.7 pF of MOS gate, which took the estimate from 989 to 602 uV at
typical on the stage before R3. Before the filters 500 uV of a half's 682 uV
came from the bias lines, mirrored about twentyfold into the second-stage
source XMq and reaching the output through the tail. Of the 397 uV that
remained then, the input pair gave 189 and 150 uV, R1 and R2 145 and 141 uV,
the mirror load XMl2, the second-stage driver XMn and the compensation
resistor about 110 uV each, and the tail 93 uV; those shares were not taken
again with R3 and the longer R2, which add about 18 uV to a half.

The estimate meets neither row of the project's own noise budget, 54 dB at
typical and 52 dB at every corner. The noise bench reads 50.6 dB at tt, 52.3
dB at ss, 48.2 dB at ff and 52.8 dB at sf, since the crossover moves with the
op-amp's bias from 23 MHz at sf to 68 MHz at ff (loop bench; Design
failures, section 10.1). The estimate fills the harmonic bins of one
64-point record to -56.1 dBc, above the THD row, so a single measured record is noise-limited and THD
in use needs averaged records. A check in the same deck puts R1's poly
resistor alone on an ideal 1 pF and reads 64.3 uV against 64.4 uV of kT/C, so
the poly resistors make noise in .noise.

.. figure:: noise.png

   Output noise density of one half in p1, whole, shared with the other half
   through the bias core, and own, with the integrated band shaded (``make
   noise``: noise bench, tt, 1.2 V, 27 C, op-amp and bias schematic).

9. Power by block
-----------------

The power_split bench holds the blocks of the stage each on its own 0 V
ammeter, with the devices and sizes of the stage (tests/test_power_split.py
compares them). It wakes up for 20 cycles and averages over the next 20
cycles of the thd input, as the power bench does. The table gives each
block's average power at typical.

The table is given by doc/data/power_split.csv. The op-amps take about
three quarters of the total, 189.0 uW with R3, whose current they carry,
the reset core 25.1 uW, the bias 20.9 uW and the clock generator 8.4 uW.
The sum of the blocks, 244.9 uW, equals the supply current of the same
run. With the first clock generator the clock generator took 10.5 uW and
the op-amps 193.1 uW; the new generator's p1 is 91.4 ns at tt against 94.2 ns,
and the op-amps are powered only in p1.

.. figure:: power_split.png

   Average power by block (``make power-split``: power_split bench, tt,
   1.2 V, 27 C, reset core extracted, other blocks schematic).

10. Real-number model
---------------------

model/renewsampler.sv holds one module for a half (sampler_half), one that
joins the halves with the clock generator's timing and the bias
(sampler_stage), and the top level (renewsampler) with the sequencer. Their
parameters, and those of the model's bench model/thd_tb.sv, are one set in
model/sampler_parameters.svh. Each half follows the equations below at the
phase edges.

::

   (VDD - X2) (1/Ron(X2) + 1/R2) = (X2 - vin)/R1     reset level of X, at T_OPEN
   Vboot = (CC VDD + C2 Vb) / (CC + C2)              CC and C2 share G
   Vb'   = C2 Vboot / (C1 + C2) + r(X2)              next level on Z
   vout  = ((R1 + R2)(Vb - e) - R2 vin) / R1         at the sample edge, T_FALL

The model bench (command measure/model.py, at the corner) gives every
parameter from runs of its own decks. The table gives each with the run that
measures it.

=============================  ===========================================
Parameter                      Block run
=============================  ===========================================
R1 (with the source), R2       The stage's resistors alone, 1 V across
C1, C2, CC                     MIM units and wiring of the extracted core,
                               with the unit's capacitance from a run
Ron(X), fifth order            The stage with its op-amps at seven DC
                               inputs, X just before the Z switch opens
                               (op-amp run)
r(X2), fifth order             Same run, Z at the sample edge against X2
e(vin), linear part            Same run, X at the sample edge against Vb
e(vin, slope), higher terms    The stage on a sine of 0.1 V peak at reltol
                               1e-5, Z - X at the sample edges (tracking
                               run)
T_OPEN, T_RISE, T_FALL         Op-amp run, the Z switch's opening and
                               sample's edges in its last cycle
=============================  ===========================================

Ron(X) is MPP with MPC folded in, since both halves run with opposite
inputs. r(X2) carries the charge that the op-amp's input pair leaves on Z,
which a run with the op-amps replaced by sources does not have (Design
failures, section 13.6). The op-amp's error e has a linear part from the DC
run and, from the tracking run, terms in the square and cube of the input,
of the input's slope and their product (Design failures, section 8.2). The
record that the model is judged against is the stage on the thd bench's
sine, source, loads and clock at reltol 1e-5, 72 cycles and a step of 0.2
ns, written by the bench itself. It is read on the straight line through its
64 sample edges, where the model samples. At that tolerance the simulated
edges wander 0.07 to 0.29 ps RMS from cycle to cycle over the tt sweeps
(0.5 to 0.7 ps with the first clock generator, which read at the edges
gave the pure input sine alone -103 to -110 dBc of THD; Design failures,
section 8.3).

At tt the model reads -99.8 dBc against -101.2 dBc for its record, 1.4 dB
apart, and its gain +0.30 dB against +0.23 dB (model bench, tt, reset core
extracted, ``make model-points``). Read at its edges the record gives
-101.3 dBc; with the first clock generator it read -102.2 dBc on the line
and -101.5 dBc at reltol 1e-6. At tt the record sits where the Z term and
the op-amp term, each near -90 dBc, cancel, and the model follows it there
because it carries both. Over the input frequency, before R2 was
lengthened, it read within 1.2 to 2.2 dB of the transistors at 3/64, 27/64
and 31/64 of fs but 5.5 dB low at 15/64 (Design failures, section 13.6).

``make model-points`` runs the model bench at tt over the supply sweep at
27 C and the temperature sweep at 1.20 V. The table gives the model and its
record at each point (doc/data/model_points.csv; model bench, tt, reset
core extracted, the clock generator of Design failures, section 6.6).

======  =====  ======  ======  ======  ======  ======  ======  ======
Supply  Temp   Model   Record  Error   At      Wander  Gain    Gain
(V)     (C)    (dBc)   (dBc)   (dB)    edges   (ps)    model   error
======  =====  ======  ======  ======  ======  ======  ======  ======
1.14    27      -97.4   -94.1  3.30     -94.3  0.12    +0.30   0.082
1.17    27      -99.3   -97.7  1.64     -97.8  0.11    +0.30   0.077
1.20    27      -99.8  -101.2  1.39    -101.3  0.11    +0.30   0.073
1.23    27      -97.8  -100.6  2.82    -100.7  0.07    +0.31   0.070
1.26    27      -98.6   -98.4  0.27     -98.1  0.08    +0.31   0.067
1.20    0       -94.3   -91.7  2.59     -91.6  0.13    +0.30   0.085
1.20    45      -96.4   -98.2  1.79     -98.2  0.21    +0.31   0.068
1.20    70      -95.6   -94.6  1.00     -94.8  0.29    +0.31   0.065
======  =====  ======  ======  ======  ======  ======  ======  ======

Every point agrees within 4 dB and every gain within 0.1 dB. The worst
point, 1.14 V and 27 C, is 3.3 dB apart, and 1.20 V and 0 C, the worst with
the first clock generator (3.3 dB), is now 2.6 dB apart. With the first
generator the Z term (-91.9 dBc) and the op-amp term (-86.5 dBc) lay 180
degrees apart in the record at 1.20 V and 0 C, and the model carried each
within 0.8 dB and 4 degrees (Design failures, section 8.3), so what was
left of their sum moved by more than either. The terms of the record at
1.14 V and 27 C have not been split. The model
serves for trends and for records too long for transistors, to within about
4 dB at tt over the supply and temperature.

11. Wake-up sequencer
---------------------

rtl/sequencer.sv is synthesised by Yosys to 26 cells of the kit's
sky130_fd_sc_hd library (302.8 um2, 343 transistors). Every flip-flop
changes on the falling edge of clk, so clk_en is half a period old when the
clock generator samples it on the rising edge. The table gives its outputs.

=========  ==================  ===================================================
Output     Set by pd           After the release of pd
=========  ==================  ===================================================
bias_pd    high at once        low at the second falling edge of clk
clk_en     low at once         high at the fourth falling edge
ready      low at once         high at the twelfth falling edge
=========  ==================  ===================================================

The bias count is two cycles, against a bias start-up of at most 256 ns
(startup bench, sf), and the settle count is eight cycles, against at most
five cycles from clk_en to a settled output over the corners at the wakeup
bench's DC input of 0.25 V differential.
The sequencer bench runs Icarus twice. The reset test starts from unknown
flip-flops and fails on any unknown output after pd is asserted, with the
clock running and stopped. The self-checking bench wraps the sequencer around
the model and checks pd pulses of 0.5 ns, 2 ns and 10 cycles, pd asserted and
released at eight points of the clock period, a release during the settle
count, a stopped clock, and that every sample flagged ready lies within 1 mV
of the settled output.

flow/sequencer.sh takes the sequencer through the kit's stock OpenROAD flow
on sky130hd, timed at the kit's slow (ss, 1.28 V, -40 C) and fast (ff, 1.56 V,
-40 C) Liberty with a 5% derate, the nearest the kit offers to the stage's
supplies. The transistor benches at ss, 1.14 V and 0 C show that the cells
work at the real supply. The flow's own LVS fails as installed and is left
out.

12. Status
----------

Every row of the specification is met at every corner in the runs of
section 5. The items below are known and open.

- At sf (1.14 V, 0 C) the stretch row wakeup_fast, within 10 cycles, fails
  for a full-scale DC input of 0.3 V differential through 200 Ohm a side,
  with pd released just after a falling edge of clk, after the supply ramp
  or after a power-down. The wakeup row of 20 cycles holds there, and ready
  still rises after the output has settled. The wakeup bench holds neither
  the full-scale input nor that release phase (section 5).
- THD at tt sits in a null: the Z term and the op-amp term, -90.1 dBc
  each with the schematic op-amp and bias, lie 169 degrees apart (section
  6.6), and thd and thd_improvement
  read their figures there (section 5). The sums of the terms' magnitudes
  meet the plan's budgets, but only just: -84.1 dBc at tt against -84 dBc
  and -71.2 dBc at sf against -71 dBc. The op-amp term meets its targets
  at every corner; the Z term misses its target of -98 dBc at tt at -90.1
  dBc, and the model carries it instead. The Z term grew with the new
  clock generator, at sf from -80.8 to -76.7 dBc, and which of its edges
  moved it has not been read in waveforms.
- Over the supply sweep at tt neighbouring points differ by up to 5.4 dB,
  against an aim of 4 dB, at 1.25 and 1.26 V and 0 C, both below -100 dBc
  (section 6.2).
- The stage's gain falls from 31/64 of fs to DC by about 0.5 dB, since the
  input pair's capacitance on Z lets Vb follow X's reset level. The longer
  R2 centres it (-0.22 dB at DC and +0.23 dB at 31/64 at tt); the
  cancellation itself is not mended (Design failures, section 13.7).
- The project's noise rows are not met: 50.6 dB at tt against 54 dB, and
  48.2 dB at ff against 52 dB (section 5).
- The model agrees with its transistor record within 4 dB at the eight
  points of the tt sweeps, 3.3 dB apart at worst (1.14 V and 27 C), and
  its gain within 0.085 dB (section 10). Over
  the input frequency, checked before R2 was lengthened, it read 5.5 dB low
  at 15/64 of fs.
- The 100-sample mismatch draw has not been run on the present netlists
  (section 7). The 16 samples of CI hold the HD2 row by 18.0 dB, and by
  15.2 dB with the drawn op-amp and bias, and each
  half's HD2 is still -49 to -69 dBc, kept out of the output by the
  halves' match.
- The op-amp's DC gain is 46 to 51 dB (loop bench), below the plan's 50 dB
  at tt, ff and sf (Design review, finding V3).
- The op-amp and the bias are drawn and signed off on their own benches,
  but the stage's benches simulate them as schematics: with both extracted
  CI took 29 min 34 s and 32 min 14 s on two runs of the same netlists,
  against its 30 minutes, and the conventional bench ran for 799 s (README,
  section 3).
