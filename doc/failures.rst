.. ============================================================================
.. failures.rst        design failures met and their fixes
.. ============================================================================

Design failures
===============

Each failure below was met in simulation while the stage was built. The note
gives the case, its cause and the fix. Rows still missed after three recorded
attempts keep their best figure here and in signoff/pending.

1. Op-amp
---------

1.1 Mirror gates behind a pass gate never turned on at ss
   The first cut switched the mirror gate line with a transmission gate. At
   ss, 1.14 V and 0 C the line sits at 0.71 V, which lies in the dead band
   between the NMOS and PMOS thresholds, so the op-amp never turned on. The
   gate line now stays at the ib level in both phases and standard-threshold
   NMOS switches in the sources of the tail and the bias branch turn the
   op-amp on and off.

1.2 Power-down current through the lvt pair
   Clamping the first-stage output d2 low while d1 was held high drew 32 uA
   through the lvt input pair in power-down. d2 is now left floating when the
   op-amp is off, and only d1 and the PMOS bias line are clamped to vdd.

1.3 PMOS second stage
   A PMOS driver in the second stage needed about 700 um of width for the
   gain and bandwidth and still fell short of the gain, because PMOS devices
   must stay near minimum length. The second stage is an NMOS driver with a
   PMOS current source.

2. Bias
-------

2.1 Power-down leakage of short PMOS devices
   At ff and 70 C a pfet_01v8 at L = 0.15 um leaks about 7 nA/um, against
   0.24 nA/um at 0.18 um, which would have used up a large part of the
   power-down budget in the mirror and outputs. Every PMOS of the bias is at
   L = 0.18 um.

2.2 Scaling by mult on kit devices
   mult= on the kit's MOS devices feeds only the mismatch term and scales no
   current, so a core sized with mult ran at the current of one unit. Every
   multiple is now written as the total width with nf= fingers.

2.3 False settling tail in the start-up bench
   With trapezoidal integration the probe currents showed a false tail of a
   few percent for microseconds after each edge, which read as an 850 ns
   start-up at tt. The start-up bench integrates with Gear, which gives 49 ns,
   and the same time with a 5 ns and a 50 ns maximum step.

3. Reset core
-------------

3.1 Z switch too weak at ss
   At ss, 1.14 V and 0 C the switches that join Z and the far plate of C1 to
   X see only X, about 0.95 V, on their gates. At 0.5 um and 1 um they left Z
   60 mV above X at the end of p2, and the residue reached Vb as a tone at
   half the clock. The thd bench read -23.4 dBc at ss (schematic). Both
   switches are now 2 um wide, which gave -48.9 dBc at ss and -92.9 dBc at ff,
   where the weak switch had cost 27 dB (-65.4 dBc before). A 4 um Z switch
   with an 8 um CC top switch gave -45.1 dBc at ss and was not kept.

3.2 C2 far plate below ground on entry to power-down
   With pd raised in mid-p2, Z was grounded before the far plates, and C2
   pulled its far plate 0.27 V below ground at ff (stress bench). The Z
   pull-down is now 2 um long, so Z falls over about 100 ns and the far plates
   reach ground first. The stress bench reads 0.21 V at ff.

3.3 X-side switches too slow at ss
   A run of the thd deck at ss cut to 24 cycles, with the P half's inner
   nodes saved (schematic core, 2 um X-side switches), shows the cause at the
   end of p2d. The far plate f1 rises from about 0.1 V to X through its 2 um
   switch for most of p2d and pushes Z up through C1. With only X, 0.95 to
   0.99 V, on their gates, the Z and f1 switches have about 0.2 V of
   overdrive, so 2.5 ns before p2d falls Z is still 10 to 52 mV above X and f1
   up to 44 mV below it, and ct lags by up to 25 mV. Each gap moves with the
   input, so Vb, read as Z at the falling edges of sample, spreads over
   33.3 mV. The attempts below are runs of the same cut deck, with Vb spread
   as the figure.

   ===============================================  ============  =========
   Attempt                                          Vb spread     Kept
   ===============================================  ============  =========
   MPP 3 um, MPC 1.5 um (X resets 80 mV higher)     1.48 mV       no
   MPP 2 um, MPC 1 um                               3.45 mV       no
   Z, f1 and ct switches 4 um                       10.9 mV       no
   Z, f1 and ct switches 8 um, two fingers          2.53 mV       yes
   ===============================================  ============  =========

   The wider MPP raises X and so the overdrive of every X-side switch, but
   it also shrinks the reset drop of the conventional stage. The
   conventional bench at tt (schematic) read -85.0 dBc for the stage against
   -88.8 dBc for the conventional stage with the same 3 um MPP, an
   improvement of -3.8 dB, so MPP stays at 1 um. With the 8 um switches the
   whole thd bench at ss (extracted core) reads vb_spread_mv = 2.93 and THD
   -57.4 dBc, and the wakeup bench at ss (extracted core) settles in 7 cycles
   at 0.245 V against 11 cycles at 0.350 V before.

4. Op-amp turn-on and THD at ss
-------------------------------

4.1 First-stage output lifted above vdd
   With the first-stage output d2 floating while the op-amp was off, pulling
   the output to vdd lifted d2 0.47 V above vdd through Cc, forward-biasing
   the drain junction of its PMOS load (stress bench, tt). d2 is now held at
   vdd with d1 while the op-amp is off.

4.2 THD at ss
   At ss, 1.14 V and 0 C the thd bench read -46.0 dBc against the limit of
   -60 dBc in the last whole run before this change, while tt and ff read
   -89 and -91 dBc (schematic). The attempts below were full thd runs at ss,
   judged by THD alone.

   ============================================  ===========
   Attempt                                       THD at ss
   ============================================  ===========
   First cut, Z switch 0.5 um, C1 switch 1 um    -23.4 dBc
   Z and C1 switches 2 um                        -48.9 dBc
   Z and C1 switches 4 um, CC top switch 8 um    -45.1 dBc
   d2 held at the ib level while off             -42.1 dBc
   the same with wider clamp switches            -42.2 dBc
   twice the bias current, 10 uA into ib         -48.9 dBc
   input pair at a third of its width            -49.4 dBc
   ============================================  ===========

   The conclusion first drawn from these runs, that the op-amp's settling
   was not the limit, was wrong. The thd deck at ss with the P half's inner
   nodes saved shows two separate limits. Vb, the level of Z at the falling
   edges of sample, spread over 33.3 mV because the X-side switches were too
   slow (section 3.3). X - Z at the same edges spread over 11.6 mV because
   the op-amp's turn-on had not settled (section 4.3). Each attempt above
   changed one of them while the other held THD down, and saving X and Z
   alone moved the old design from -46.0 to -48.8 dBc, so those figures do
   not rank the changes. The thd bench now prints both spreads
   (vb_spread_mv and settle_spread_mv) in every run.

   With the 8 um X-side switches alone the thd bench at ss (extracted core)
   read -57.4 dBc, vb_spread_mv 2.93 and settle_spread_mv 13.0. With the
   op-amp's new off-state levels as well it reads -69.2 dBc, gain -0.149 dB,
   vb_spread_mv 3.26 and settle_spread_mv 11.2 at ss, and -107.7 dBc at tt
   (thd bench, extracted core). The remaining settle spread is mostly the
   loop's finite gain at the input frequency. It follows the input's slope
   in quadrature, so it shows as phase and not as distortion.

4.3 Output crash at the p1 edge at ss
   A 24-cycle copy of the thd deck at ss (schematic core), read at the p1
   edge of cycle 20, shows the cause. While the op-amp was off, d2 and the
   PMOS bias line pb were clamped to vdd. At the p1 edge the driver XMn
   turned fully on while the source XMq stayed off for about 15 ns as pb
   recovered. The output fell from 1.05 to 0.29 V and X went 245 mV below Z,
   which cut off one side of the input pair and held d1 at vdd until 25 ns.
   The output then overshot to 1.00 V at 50 ns, and with a DC input X came
   within 0.1 mV of its final value only at 84 ns, against a sample edge at
   86 ns. The attempts below are runs of the same deck, with the spread of
   X - Z over the record and its residue after the part that follows the
   input's slope is fitted out.

   ==================================================  =========  =========  ==========
   Attempt                                             Spread     Residue    THD at ss
   ==================================================  =========  =========  ==========
   Old design                                          11.56 mV   0.278 mV   -48.8 dBc
   2.5 uA tail kept on while off, pb biased            10.52 mV   0.061 mV   -42.1 dBc
   pb biased in both phases                            10.42 mV   0.036 mV   -42.7 dBc
   pb biased, XMq's source switched off in p2          11.12 mV   0.187 mV   -47.3 dBc
   pb biased, d2 on a 1/20 copy of the second stage    10.45 mV   0.050 mV   -42.4 dBc
   the same with a 1.25 uA sink on d1                  10.47 mV   0.063 mV   -42.1 dBc
   ==================================================  =========  =========  ==========

   These THD figures were taken with the 2 um X-side switches, whose Vb
   spread still limited THD. The kept change biases pb in both phases and
   rests d2 on a 1/20 copy of the second stage while the op-amp is off, so
   X comes within 0.1 mV by 56 ns. The sink on d1 settled 5 ns sooner but
   cost 3 to 5 dB at tt and ff and was not kept. With pb biased the output
   source now holds the output near vdd through p2. Power-down current rose
   from 0.030 to 0.171 uA at ff (powerdown bench, schematic core) because pb
   follows the slow decay of ib.

5. Bias start-up
----------------

5.1 Kick node below ground at the release of pd
   The long start-up pull-up was switched by pd on its own gate. Its channel
   charge pulled the kick node 0.54 V below ground at each release of pd, so
   1.86 V stood across the device at tt. The long device now has its gate
   tied low, and a minimum-size switch in its source gates it with pd.

6. Clock generator
------------------

6.1 Power-down leakage of short PMOS devices
   With every pfet at L = 0.15 um the clock generator leaked 272 nA in
   power-down at ff and 70 C with the clock stopped (scratch bench of the
   block alone), over a quarter of the budget of the whole stage. Every pfet
   is now 0.18 um long, which gives 8 to 9 nA there.

6.2 p2e width spread over corners
   Timed by an RC into a plain inverter, p2e spread 2.7:1 between ss and ff,
   which cannot fit the 8 to 15 ns window. The RC now starts at the falling
   clock edge and drives a receiver with a long nfet and a wide pfet, so p2e
   reads 8.7 ns at ff and 13.7 ns at ss (scratch bench of the block alone).

6.3 Targets from the first generator
   ``make clock-box`` ran the clock bench at the 45 points of the box on the
   first generator (doc/data/clock_box.csv as committed with this section,
   schematic generator, reset core extracted). The table gives its extremes.

   ==============  =====  ==========  ==========================
   Figure          Limit  Extreme     Point
   ==============  =====  ==========  ==========================
   gap_min_ns      1.5    1.601       ff, 1.26 V, 70 C
   gap_max_ns      8      6.898       ss, 1.14 V, 0 C
   p2e_ns          8      7.816       ff, 1.26 V, 27 C
   p2e_ns          15     13.489      ss, 1.14 V, 70 C
   p2a_lead_ns     2      2.336       ff, 1.26 V, 70 C
   sample_lead_ns  0      0.874       ff, 1.26 V, 70 C
   ==============  =====  ==========  ==========================

   p2e misses its row at two points, ff at 1.26 V with 0 C (7.822 ns) and
   27 C (7.816 ns), because its RC and receiver speed up with the supply
   while the ff corner sits at 70 C. The second generator is held to these
   targets: every clock row met at the 45 points and at the four crossings,
   with gap_min, p2e, p2a_lead and sample_lead at ff no smaller than 1.601,
   8.199, 2.336 and 0.874 ns, p2e inside 8 to 15 ns at ss with low R and C
   and at ff with high R and C, sample_lead at least 0.5 ns at every point,
   and p2d no shorter than 79.6 ns at ss. The power-down order and its gap
   are judged in the same bench.

6.4 p2e of the second generator at ss
   The second generator builds every delay from one device and a resistor
   charging a MIM capacitor into a squaring inverter, reads each gap from
   the real outputs, and holds 124 MOS devices against 234. In its first
   cut p2e ended when a NAND gate with a strong nfet and a weak pfet saw both
   of its ramps up, the one started by the falling clock edge and the least
   one started by p2. It read 16.09 ns at ss against the row's 15 ns, with
   8.30 ns at ff (clock bench, schematic generator, extracted core). A gate
   that trips low trips later where the nfet threshold is high, so its
   delay adds to the slow RC at ss. The attempts below were each run at tt,
   ss, ff, sf, ss with low R and C, ff with high R and C, and ff at 1.26 V
   with 0 C and 27 C.

   =============================================  ======  ======  =========  =========  =========
   Attempt                                        ss      ff      ff 1.26 V  ss low RC  ff high
                                                                  27 C                  RC
   =============================================  ======  ======  =========  =========  =========
   First cut, low-tripping NAND, 125 um           16.09   8.30                8.77       14.60
   NAND with a weak nfet and a strong pfet        25.95   10.73   10.84      15.09      18.34
   Low-tripping NAND, 105 um                      13.47   6.89    6.97       7.93       12.21
   Clock ramp into its own receiver, 100 um       12.76   7.38    7.14       7.60       12.84
   Same receiver, 116 um                          14.68   8.73    8.41       8.32       15.17
   Same receiver, 113 um (kept)                   14.26   8.47    8.17       8.13       14.73
   =============================================  ======  ======  =========  =========  =========

   The NAND with a weak nfet trips near vdd less the pfet threshold, but at
   ss and 1.14 V that level leaves its stacked nfets in weak inversion, so
   its output falls slowly. The receiver of the first generator (a long
   nfet against a wide pfet, section 6.2) trips high with a single nfet,
   and cut the spread of p2e from 1.94:1 to 1.73:1 between ss and ff. The
   clock ramp now drives that receiver, and the least ramp keeps the NAND's
   low-tripping input. ff with high R and C against ff at 1.26 V and 27 C
   is the RC spread of the kit (R about 1.39:1, C 1.25:1) with the same
   transistors, so p2e has 0.17 ns to spare below and 0.27 ns above there,
   and neither side can gain without the other losing.

6.5 Second generator held back by the model row
   With the kept sizes the second generator met every clock row at the 45
   points of the box (``make clock-box``: least gap 1.638 ns, sample lead
   1.021 ns, p2a lead 3.065 ns, all at ff, 1.26 V, 70 C; p2e 8.174 to 14.299
   ns, largest gap 7.429 ns at ss, 1.14 V, 0 C) and every row at the four
   crossings (``make crossings``, THD -83.1 dBc at ss with low R and C). The
   thd bench read -87.58 dBc at tt and -79.32 dBc at ss against -87.06 and
   -78.95 dBc, a clock bench run took 31 to 44 s against 72 to 103 s, and
   a thd run 250 to 260 s against 330 s and more. ``make box`` on it missed
   the -70 dBc target at the same three points as the first generator (tt,
   1.20 V, 0 C -67.2; ss, 1.20 V, 27 C -67.1; sf, 1.14 V, 0 C -69.1 dBc),
   which section 9.4 expects.

   The model bench at tt then read model_agreement 4.73 dB against its limit
   of 4 dB (model -83.39 dBc, transistor record -88.13 dBc, schematic
   generator, extracted core). The transistor record sits in the null of
   section 11.3, which moved 0.8 dB deeper with the new edges, while the
   model, which holds no op-amp and no floating Z, stayed where it was. The
   model was tried five more ways on the second generator, each a model
   bench run at tt.

   ====================================================================  ==========  =========
   Model change                                                          Model       Agreement
   ====================================================================  ==========  =========
   None                                                                  -83.39      4.73
   Tracking run at 0.15 V and 27/64 of the clock                         -79.18      8.95
   Tracking error taken against the model's held Vb, 0.1 V at 31/64      -96.72      8.59
   Same, 0.15 V at 27/64                                                 -80.78      7.35
   Z step fitted against the slope at the Z switch's opening, 27/64      -79.92      8.21
   Sample edges taken from the tracking run in place of typed ones       -83.38      4.75
   ====================================================================  ==========  =========

   With one tone in the tracking run the slope at the opening is a fixed
   mix of the input and its slope at the sample edge, so the step on Z and
   the op-amp's error cannot be told apart, and a fit at one frequency or
   amplitude does not carry to the record's. A met row may not fail, so the
   second generator is not in the netlist, and the stage keeps the first
   one. The generator waits for a model that carries the pair's charge on Z
   and the Z switch's step over two tracking frequencies.

6.6 Third generator
   The third generator (spice/clockgen.spice, 93 MOS devices against 234,
   95 with the enable buffer of section 6.7; the first is kept as
   spice/clockgen_first.spice) reads every gap from the
   real outputs. p1 waits for p2db, p2ab and p2e to open, and p2 for p1b and
   preb, each through one gate whose output falls through a res_high_po
   resistor into a MIM capacitor. Every ramp falls through an nfet, since at
   ss, 1.14 V and 0 C a pfet needs 0.87 V of gate for 1 uA/um and a ramp it
   drives follows the pfet more than the resistor. p2e is timed from p2
   alone, by a ramp on a 1 um resistor and a 12 um capacitor into an nfet
   against an always-on pfet load. A ramp started at the falling clock edge
   adds the spread of the gates ahead of p2, and could not hold p2e under 15
   ns at ff with high R and C. The cuts below were each run on the clock
   bench at the four corners (schematic generator, reset core extracted).

   ====================================  ================================================  ===============================
   Cut                                   Figures (ns)                                      Cause and fix
   ====================================  ================================================  ===============================
   First, 97 MOS, clock and p2 ramps     ss no p2e edge; ff gap 1.289, p2a lead 1.293,     A minimum nand3 sagged on the
   into one gate, 10 um gap resistors    sample lead 0.867; sf largest gap 10.23           p2e resistor, p2 rose 10 ns
                                                                                           late at ss
   Wider drivers, 40 to 104 um           ss p2e 17.60, largest gap 8.58, p2d 69.9; sf      p2e ended at a 0.2 V ramp at
   resistors                             p2e 16.38; ff p2e 7.82, gap 1.589                 ss; p2d's ramp rose through
                                                                                           two series pfets
   93 MOS, timer with a pfet load        ff gap 1.572                                      pre and zrst loads shorten the
                                                                                           power-down gap; 40 um resistor
   Timer resistor 141 um                 ff at 1.14 V and 0 C p2e 8.08                     144 um centres p2e
   Kept cut, first sizes                 thd at sf -71.06 dBc                              higher-tripping p2d receiver,
                                                                                           50 um gap resistor: -71.67 dBc
   ====================================  ================================================  ===============================

   The netlists of the four cuts before the kept one, and the second
   generator's of sections 6.4 and 6.5, were held in a scratch copy outside
   the project and were lost with it. Their figures above are all that is
   left of them. The project keeps the first generator and the kept cut.

   On scratch benches of the generator alone a plain inverter on the p2e
   ramp spread p2e 1.9 to 2.8:1 over the corners against the window's
   1.875:1, and a 0.35 um resistor with a 5.6 um capacitor spread the RC
   alone 1.97:1 against 1.82:1 at 1 um and 12 um, since the kit's poly width
   and capacitor edge vary with it.

   The kept cut meets every clock row at the four corners and the four
   crossings (clock bench, schematic generator, reset core extracted), with
   more margin at ff than the first generator on every figure of section
   6.3:

   ==============  =======  =======  =======  =======  =======  =======  ========  =========
   Figure (ns)     tt       ss       ff       sf       ss 1.26  ff 1.14  ss low    ff high
                                                       V        V        R and C   R and C
   ==============  =======  =======  =======  =======  =======  =======  ========  =========
   gap_min         3.033    5.018    1.771    4.601    3.823    2.161    3.312     2.573
   gap_max         3.855    7.006    2.329    6.342    4.885    2.908    5.450     3.116
   p2e             10.601   12.892   9.042    14.108   12.926   8.480    8.999     14.737
   p2a_lead        5.266    7.983    3.607    5.322    6.613    4.075    5.180     5.683
   sample_lead     1.846    3.291    1.195    2.749    2.273    1.465    2.760     1.502
   p2d             86.85    81.57    89.83    79.32    83.54    89.94    86.41     84.03
   ==============  =======  =======  =======  =======  =======  =======  ========  =========

   ``make clock-box`` on the kept cut (doc/data/clock_box.csv, clock bench
   at the 45 points of the box, schematic generator, reset core extracted)
   meets every clock row at every point. Against the targets of section
   6.3:

   ==============  ============  ===============  =============================
   Figure (ns)     Target        Kept cut         Point
   ==============  ============  ===============  =============================
   gap_min         1.601 at ff   1.771            ff, 1.26 V, 70 C
   gap_max         at most 8     7.006            ss, 1.14 V, 0 C
   p2e, least      8.199 at ff   8.206            ff, 1.14 V, 0 C
   p2e, most       at most 15    14.108           sf, 1.14 V, 0 C
   p2a_lead        2.336 at ff   3.547            ff, 1.26 V, 0 C
   sample_lead     0.5           1.195            ff, 1.26 V, 70 C
   p2d at ss       79.6          81.57            ss, 1.14 V, 0 C
   ==============  ============  ===============  =============================

   The least p2e sits 7 ps above its target and 0.21 ns above the row, so
   that figure has the least margin of the generator; its cause at ff, 1.14
   V and 0 C has not been read in waveforms.
   The shortest p2d of the 45 points is 79.32 ns at sf, 1.14 V and 0 C,
   against 79.61 ns at ss, 1.14 V and 0 C for the first generator.

   Its cost is THD at sf, -71.67 dBc against -73.42 dBc (thd bench, sf,
   side by side with the first generator). The timer stretches p2e at sf to
   14.1 ns against 10.2, so p2d is 79.3 ns against 82.0, and THD at sf
   moves by about 0.5 dB per ns of p2d, while p1 moved it by 0.1 dB for
   0.46 ns. A shorter timer read -71.93 dBc but broke p2e at the box's ff
   points, and sample two inverters later read -71.17 dBc. p1 is shorter at
   ss (86.0 against 89.1 ns), and in power-down from mid-p2d the p2
   switches open 12.4 ns after en falls at ss, against 3.3 ns, since p2d
   now falls after its own stretch. The order stays right. The generator
   draws 8.4 uW against 10.5 uW (power_split bench, tt).

6.7 Enable input held down by the arming gate
   In the CI run of 7ee37e4 wakeup read 7, 9, 6 and 10 cycles at tt, ss, ff
   and sf against 6, 8, 6 and 9 with the first generator, so wakeup_fast
   sat on its stretch limit of 10 at sf. The settling after the first
   sample was the same (wakeup bench, sf: errors of -143, -257, -37, -5.5
   and -0.8 mV at the first five samples against -143, -244, -35, -5.1 and
   -0.8 mV), but the first sample came 198 ns later (1172 against 974 ns
   after the release).

   A copy of the wakeup deck at sf, cut to seven cycles after the release,
   saved clk, clk_en, bias_pd, the sequencer's count and the D input of its
   clk_en flop, each read at the clock edges. D rose 8.5 ns after the
   falling edge at 570.6 ns. At the next falling edge, 770.6 ns, the flop
   drove clk_en, which rose to 54 mV and stayed at 49 mV through the low
   clock. It rose to vdd only 1 ns after the rising edge at 870.5 ns, so
   the generator was not armed and started p1 one cycle later. The arming
   gate of the enable latch joined en to the armed node while the clock was
   low, and the disarm nfet, on while en_n was high, held that node at
   ground, so it held the flop's output down through the gate. With the
   clock bench's source behind 1 kOhm the input won, so the clock bench did
   not show it.

   The arming gate now takes en from the generator's own second inverter,
   so the sequencer's output drives only gates (95 MOS devices; the cut
   before is kept as spice/clockgen_unbuffered.spice). wakeup reads 6, 8,
   6 and 9 cycles and ready_margin 7, 5, 7 and 4 (wakeup bench, four
   corners, schematic generator, reset core extracted). Every clock figure
   of section 6.6 reads the same within 0.1 ps (clock bench, four
   corners), since en is static while the clock runs.

   ready_cycles reads 13 at every corner with both cuts, against 12 at tt
   and ff with the first generator. ready rises 1.0 to 5.1 ns after the
   falling edge of clk, and now 0.4 to 3.6 ns after the falling edge of
   sample, which the new generator makes sooner after clk. The bench
   counts the first sample edge with ready high, so it counts one edge
   more. The sequencer is unchanged, and the datasheet reads ready at the
   rising edge of clk.

7. Reset core layout
--------------------

7.1 Jumpers at the edge of the capacitor array
   The first drawing kept every jumper clear of every place where an array
   line could run, drawn or not, so the jumpers landed at the array's edge
   and the extraction read 765 fF of wiring. Drawing the array first and
   keeping clear of the drawn lines alone gave 693 fF (reset_core pex,
   capacitance only).

7.2 No X track in the NMOS channel
   A trial NMOS switch on X stopped the drawing script, because the NMOS
   channel had no X track. The channels and their jumpers are now completed
   from the device table, so a switch on any net can be added there.


8. Real-number model
--------------------

8.1 Model THD against the transistors at tt
   The transistors' THD at tt is small enough that the simulator's own error
   sets part of it. Scratch copies of the thd deck at tt (extracted core) read
   the non-harmonic bins of the record at about -114 dBc at reltol 1e-4 and
   1e-5, and at about -140 dBc at 1e-6, where THD is -106.4 dBc (HD3 -111.1,
   HD5 -109.3, HD7 -116.3 dBc). The model bench therefore takes its own
   transistor record at reltol 1e-6, and its block runs too.

   One half of that record shows the mechanism. X at the sample edge carries
   0.4 uV of third harmonic, while Z carries 3.9 uV and X - Z 3.8 uV in
   opposite phase, so the input pair's charge moves Z with X and most of the
   op-amp's error never reaches the output. Each attempt below is a dev run
   of measure/model.py at tt on the extracted core, the transistors reading
   -105.4 dBc in the same runs.

   1. Op-amp error from the op-amp alone with Z on a source, fitted to third
      order in the input: model -92.1 dBc, 13.3 dB off. The cubic of the
      static error is real, but Z on a source cannot follow X.
   2. Error of X at the sample edge from the whole stage at seven DC inputs:
      model -85.8 dBc, 19.6 dB off. At DC the input at the end of reset and
      at the sample edge are the same, while at 31/64 of fs they lie 87
      degrees apart, so the DC cubic does not cancel as it does in the record.
   3. Error surface over the input at the end of reset and at the sample
      edge, fourth order in each, from a 5 x 5 grid of the stage with the
      input stepped at the start of p1: model -81.5 dBc, 23.9 dB off. The fit
      left 4.1 uV rms, ten times the harmonics it had to give.

   The model now keeps the op-amp linear (offset and gain error from the
   stage at three DC inputs) and takes its nonlinearity from the reset level
   and the Vb residue of the reset run. The model bench at tt reads -104.4
   dBc against -106.5 dBc, 2.1 dB apart (bench model, tt, extracted core).
   The agreement is in the figure, not in the spectrum. The model's THD is
   HD3 from the reset path, while the transistors' HD5 is as large as their
   HD3 and comes from the op-amp in p1, which the model leaves linear. The
   fit order of the reset curves also moves the model. With the same block
   runs, third order reads -100.8 dBc, fourth -100.4 dBc and fifth (the
   bench's) -104.5 dBc, so the model's THD at tt holds to about 4 dB and no
   better.

8.2 Model THD after the changes at sf
   With the wider X-side switches and the new op-amp loads the transistors
   read -87.1 dBc at tt and the model -100.5 dBc, 13.4 dB apart (bench model,
   tt, extracted core). The model kept the op-amp linear, so its THD was the
   reset path's alone, while the transistors' HD3 now comes mostly from the
   op-amp. In the bench's own transistor record Z - X at the sample edges
   carries 4.13 mV at the input frequency, almost in quadrature with the
   input, and 6.3 uV of HD3. The input's slope sets the current through Cc,
   the pair's tracking error follows it, and the pair's tanh bends it. The
   model's op-amp error now adds the square and cube of the input and of its
   slope and their product, fitted to Z - X at the sample edges of a separate
   block run at 0.1 V peak (the thd deck at reltol 1e-6, 48 cycles). The
   model then reads -83.4 dBc against -87.1 dBc, 3.7 dB apart (bench model,
   tt, extracted core), inside the row but with little to spare, and -83.5
   against -87.1 dBc in CI after the clamp of section 10.2. The gain still differs,
   -0.38 dB against -0.15 dB, because the linear error comes from the DC runs,
   where the stage's gain is 0.4 dB lower than at the input frequency.

8.3 The model's edges, its decks and the sweeps
   The model took its phase edges as typed-in figures of the clock
   generator at 1.2 V and 27 C (T_RISE 10.8 ns, T_FALL 102.27 ns), took X's
   reset level at the rising clock edge, and read the levels of its DC runs
   at a typed-in sample edge; its record and tracking runs were text copies
   of the thd bench's deck, so an edit of that deck moved its reference.
   At 1.17 V on the stage before section 13 it read -82.6 dBc against
   -66.2 dBc (section 13.5).

   Changes: the op-amp run measures the edges of its last cycle after the
   rising clock edge (the Z switch's opening, where p2ab rises through a
   tenth of the supply, and sample's rise and fall) and reads X2 at that
   opening and Z and X at each step's own sample edge, found on sample
   itself; the input steps 130 ns after the clock edge, inside p2 at every
   point. The model opens the Z switch T_OPEN after the rising clock edge.
   The record and tracking decks are the bench's own, written by
   measure/model.py with the thd bench's source, loads and clock. The
   parameters of the half, the stage and the bench are one set in
   model/sampler_parameters.svh. At tt the op-amp run reads T_OPEN 2.07 ns,
   T_RISE 10.45 ns and T_FALL 102.56 ns.

   Read where p2ab crosses half the supply, X had already moved with the
   edge and the fitted Ron read 5.89 kOhm; read at a tenth, 7.41 kOhm
   (model bench, tt, R2 of 64 um). Ron and the residue are fitted to the
   same reading, so the tenth is taken, as the terms bench takes the held
   charge.

   With R2 of section 13.7 the model bench at tt reads -100.0 dBc against
   -101.2 dBc for its record, 1.2 dB apart, and a gain of +0.31 dB against
   +0.23 dB, 0.07 dB apart (model bench, tt, reset core extracted).

   ``make model-points`` runs the model bench at tt over the datasheet's
   supply sweep at 27 C and temperature sweep at 1.20 V. Its first run read
   the transistor record at its own sample edges, as the thd bench reads
   its record (model bench, tt, reset core extracted):

   ======  =====  ======  ======  ======  ======  ======  ======  ======
   Supply  Temp   Model   Trans.  Error   Gain    Gain    Error   T_OPEN
   (V)     (C)    (dBc)   (dBc)   (dB)    model   trans.  (dB)    (ns)
   ======  =====  ======  ======  ======  ======  ======  ======  ======
   1.14    27     -97.2   -93.7   3.59    +0.30   +0.22   0.082   2.35
   1.17    27     -99.5   -97.4   2.05    +0.30   +0.23   0.076   2.20
   1.20    27     -100.0  -101.2  1.23    +0.31   +0.23   0.072   2.07
   1.23    27     -98.3   -100.9  2.64    +0.31   +0.24   0.069   1.96
   1.26    27     -98.7   -97.9   0.82    +0.31   +0.24   0.066   1.86
   1.20    0      -94.7   -90.3   4.40    +0.30   +0.22   0.085   2.17
   1.20    45     -96.7   -97.1   0.38    +0.31   +0.24   0.068   2.01
   1.20    70     -95.8   -94.2   1.61    +0.31   +0.25   0.065   1.94
   ======  =====  ======  ======  ======  ======  ======  ======  ======

   Seven of the eight points agreed within 4 dB and every gain within 0.1
   dB. 1.20 V and 0 C missed by 0.4 dB. Over the supply T_RISE moves from
   12.2 ns at 1.14 V to 9.2 ns at 1.26 V, which the typed-in 10.8 ns did not
   follow.

   The model's own terms at 1.20 V and 0 C were worked out on that record's
   input, from the point's parameters and the model's equations, and split
   as measure/terms.py splits the record. The model's Z term read -91.1 dBc
   at 105 degrees and its op-amp term -86.8 dBc at -76 degrees, against
   -91.9 dBc at 101 degrees and -86.5 dBc at -77 degrees in the record, so
   each term agreed within 0.8 dB and 4 degrees. The record's output read
   HD3 -90.7 dBc, where its two terms sum to -93.3 dBc and, with the
   resistors' part (-107.3 dBc), to -91.9 dBc. The remainder came from the
   source. The input, a pure sine, read at the record's sample edges gave
   HD3 -108.4 and THD -103.2 dBc, because those edges wander 0.67 ps RMS
   from the straight line through them, spread over every bin rather than
   at harmonics of the input. In 24-cycle copies of the record deck at 0 C
   (tt, 1.20 V, reset core extracted) the wander was 0.56 ps at the bench's tolerance (reltol 1e-5), 0.38 ps at
   reltol 1e-4 and 0.04 ps at reltol 1e-6, so it is the simulator's step
   pattern and not the circuit. The whole record at reltol 1e-6 read -92.0
   dBc at 0 C and -101.5 dBc at 27 C, with 0.05 and 0.03 ps of wander.

   Change: the model bench reads its record on the straight line through
   the last 64 sample edges, where the model samples, and prints the reading
   at the edges (transistor_edge_thd_dbc) and the wander (sample_wander_ps)
   beside it. Read so, the record at reltol 1e-5 gives -91.4 dBc at 0 C and
   -102.2 dBc at 27 C, against -92.0 and -101.5 dBc at reltol 1e-6, where at
   its edges it read -90.3 and -101.2 dBc. A record at reltol 1e-6 removes
   the wander too, but took 12 minutes against 9, and the CI holds each run
   under 10 minutes. The thd bench still reads its record at the edges.

   ``make model-points`` run again with that reading (model bench, tt,
   reset core extracted; doc/data/model_points.csv):

   ======  =====  ======  ======  ======  ======  ======  ======  ======
   Supply  Temp   Model   Record  Error   At      Wander  Gain    Gain
   (V)     (C)    (dBc)   (dBc)   (dB)    edges   (ps)    model   error
   ======  =====  ======  ======  ======  ======  ======  ======  ======
   1.14    27      -97.2   -94.2  3.01     -93.7  0.62    +0.30   0.082
   1.17    27      -99.5   -98.0  1.46     -97.4  0.68    +0.30   0.076
   1.20    27     -100.0  -102.2  2.26    -101.2  0.63    +0.31   0.072
   1.23    27      -98.3  -101.2  2.92    -100.9  0.57    +0.31   0.069
   1.26    27      -98.7   -98.7  0.04     -97.9  0.54    +0.31   0.066
   1.20    0       -94.7   -91.4  3.34     -90.3  0.67    +0.30   0.085
   1.20    45      -96.7   -98.6  1.86     -97.1  0.51    +0.31   0.068
   1.20    70      -95.8   -95.2  0.65     -94.2  0.58    +0.31   0.065
   ======  =====  ======  ======  ======  ======  ======  ======  ======

   Every point agrees within 4 dB, the worst 3.34 dB at 1.20 V and 0 C, and
   every gain within 0.085 dB. At tt, 1.20 V and 27 C the agreement moved
   from 1.23 to 2.26 dB, since the record read on the line is 1.0 dB lower
   there, 0.7 dB below the reltol-1e-6 record. At 0 C the model's two terms
   each agree within 0.8 dB and 4 degrees, but they lie 180 degrees apart,
   so their sum, and with it the agreement, moves by several times that.

9. THD at sf
------------

9.1 Z pushed above X by a slow C1 far plate
   At sf, 1.14 V and 0 C the thd bench read -44.0 dBc (extracted core), 16 dB
   short of the limit. A 40-cycle copy of the thd deck at sf with the P half's
   inner nodes saved (extracted core) shows the cause at the end of p2d. The
   PMOS is slowest at sf (a 100/0.2 um diode needs 0.92 V at 25 uA and 0 C,
   against 0.89 V at ss), and X resets to only 0.94 V, so the X-side switches
   have about 0.15 V of overdrive. f1 climbs from 0.09 V to X over about 80
   ns through its 8 um switch and pushes Z up through C1, so in cycle 30 Z
   stands 22 mV above X 60 ns into p2 and still 3.5 mV above it when p2a
   falls. That lag moves with X, and X - Z at the fall of p2a carries 0.32
   mV of HD3 against X's own 0.035 mV. It reaches Vb, where Z carries 0.38 mV
   of HD3 at the sample edges, most of the output's 1.87 mV.

   The attempts below are runs of the same 40-cycle copy at sf, with THD
   fitted to the 24 sample edges after 16 settling cycles. The schematic
   core reads about 6 dB better than the extracted one, so only rows of the
   same netlist compare.

   =========================================================  =========  ==========
   Attempt                                                    Core       THD at sf
   =========================================================  =========  ==========
   Design as signed off                                       extracted  -43.8 dBc
   op-amp loads at L = 0.15 um (section 9.2)                  extracted  -45.6 dBc
   the same                                                   schematic  -51.7 dBc
   Z and f1 switches 16 um                                    schematic  -69.3 dBc
   MPP 2 um, MPC 1 um                                         schematic  -71.0 dBc
   f1 and ct switches 16 um, Z switch 8 um                    schematic  -62.7 dBc
   f1 and ct switches 16 um, Z switch 12 um                   schematic  -67.7 dBc
   f1 and ct switches 16 um, Z switch 16 um                   schematic  -67.8 dBc
   f1 and ct switches 16 um, Z switch 24 um                   schematic  -69.2 dBc
   f1, ct and Z switches 24 um                                schematic  -68.9 dBc
   =========================================================  =========  ==========

   The attempts from the fourth row on carry the op-amp of section 9.2, and
   the last five the filtered bias lines of section 10 as well. MPP at 2 um
   lifts X by 45 mV and leaves Z with no HD3 of its own (0.001 mV at the
   sample edge), but the conventional stage with the same 2 um switch reads
   -87.6 dBc at tt against -84.8 dBc for the stage (same copy of the deck at
   tt, schematic), so the improvement row would fail, and MPP stays at 1 um.
   The kept design has the f1 and ct switches at 16 um in four fingers and
   the Z switch at 24 um in six, and the conventional stage's Z switch is
   24 um as well. The thd bench now reads -69.0 dBc at sf and -87.0 dBc at tt
   (extracted core), where HD3 no longer sits in a null. The three switches
   add 19 fF to X in p1 (43 fF from the extracted core, AC run at tt), so
   the loop and noise benches carry 80 fF on X in place of 60 fF.

9.2 First-stage headroom at sf
   In the same probe the mirror-side input device XMi1 had 63 mV from drain
   to source at the sample edge (d1 0.250 V, tail 0.187 V). d1 sits one PMOS
   diode below VDD, and at sf that diode is at its largest. The PMOS loads at
   L = 0.15 um lift d1 by 145 mV, to 192 mV across XMi1, and cut X - Z's HD3
   at the sample edge from 0.089 to 0.022 mV. At 0.15 um, though, a 100 um
   load leaks 352 nA with 1.16 V across it at ff and 70 C, and in power-down
   XMl2 carries it into the d2 copy, against a budget of 1 uA for the whole
   stage. The loads are 0.17 um long, which gives 130 mV across XMi1 at sf
   and 9.5 nA of leakage at ff (DC runs of the device alone at each corner).
   The loop bench's DC gain falls to 46 to 50 dB.

9.3 THD over the box
   The design target is -70 dBc at every point of five processes, three
   supplies and three temperatures. The attempt below is the one ``make
   box`` run so far (thd bench, reset core extracted, other blocks
   schematic).

   ===========================================  ==========================================
   Attempt                                      Points above -70 dBc
   ===========================================  ==========================================
   Changes of sections 9.1, 9.2 and 10          tt 1.20 V 0 C -67.1, ss 1.20 V 27 C -68.1,
                                                sf 1.14 V 0 C -69.0 dBc
   ===========================================  ==========================================

   The same two points that read worst before the changes, tt at 0 C and ss
   at 27 C, both at 1.20 V, read worst again, while their neighbours at 1.14
   and 1.26 V read 5 to 28 dB better. No waveform run of those points has
   been made yet, so their cause is open and the target stays unmet with the
   worst figure, -67.1 dBc.

9.4 Peaks over the supply at tt
   ``make supply-sweep`` ran the thd and clock benches at tt from 1.14 to
   1.26 V in 10 mV steps at 0 C and 27 C (doc/data/supply_sweep.csv,
   reset core extracted, first clock generator). THD is not a smooth
   function of the supply. At 0 C it reads -74.8, -67.2, -81.1, -65.3 and
   -70.3 dBc from 1.19 to 1.23 V, and at 27 C -66.6, -74.2, -66.1 and -66.4
   dBc from 1.15 to 1.18 V, while 1.20 V at 27 C reads -87.1 dBc. The
   pattern at 27 C is that of 0 C moved about 50 mV lower. HD5 rises with
   HD3 at every peak (-76.5 against -94.8 dBc at 1.22 and 1.21 V, 0 C).
   The clock figures move smoothly, by about 30 ps per 10 mV.

   Three 24-cycle copies of the thd deck at tt and 0 C (1.21, 1.22 and 1.23
   V, inner nodes of the P half saved, 16 recorded edges each) timed every
   edge against the fall of sample. p1 falls 1.304, 1.273 and 1.243 ns after
   it, p1b rises 0.67, 0.66 and 0.64 ns after it, pre falls 0.87, 0.84 and
   0.81 ns after it, and the op-amp's tail switch opens (ts 0.1 V above its
   p1 level) 2.85, 2.78 and 2.72 ns after it. Each of these moved by less
   than 7 ps over the 16 edges of a run, so sample falls ahead of every other
   edge at every input and no edge races another at the peak.

   The harmonics of the output were split into 2Z and 2(X - Z) at the 64
   sample edges of each sweep point (section 11.3). The op-amp's term
   2(X - Z) moves smoothly (HD3 -77.1 to -81.1 dBc at 0 C, phase -89 to -97
   degrees). The term on Z makes every peak. Z and X agree within 10 uV and
   carry no HD3 above -100 dBc just before the Z switch (XMZX) opens, 100.4
   ns ahead of the sample edge. Across the opening (from 0.5 ns before to
   0.6 ns after it) Z steps by 25 to 28 mV, a smooth function of the supply,
   but the input-dependent part of that step, 2.4 mV peak to peak, depends
   on the input's slope as well as on X, and its HD3 keeps one phase while
   its sign and size change from one step of the supply to the next (in
   units of 1e-4 of the fundamental at 0 C, 5.4, 1.3, -6.5, -4.4, 3.9, 1.1
   and -0.2 from 1.18 to 1.24 V). Z holds that charge through p1, and the
   output's HD3 follows it.

   The peak at 1.22 V and 0 C is no artefact of the simulator: -65.35 dBc
   at a 0.1 ns step, at reltol 1e-5 and -65.44 dBc with Gear integration,
   against -81.5, -83.2 and -83.5 dBc at 1.21 V. Nor is it set by the Z
   switch's gate edge: with the p2ab driver's pfet at 4 um or 24 um in place
   of 12 um it read -65.4 and -65.3 dBc (1.21 V: -80.3 and -81.2), and an
   input 1 % smaller moved it by 0.01 dB. The cause therefore lies in the
   charge that XMZX leaves on Z while X moves with the input, not in the
   clock generator's timing, and a new generator is not expected to remove
   it. What makes its third-order part swing with the supply has not been
   found. The peaks stay as a miss of the design target, worst -65.3 dBc at
   tt, 1.22 V and 0 C, still inside the specification's -60 dBc.

9.5 The box and the supply sweep on the third generator
   ``make box`` and ``make supply-sweep`` were run again with the third
   clock generator of section 6.6 (doc/data/box.csv and
   doc/data/supply_sweep.csv, thd and clock benches, reset core extracted,
   other blocks schematic). The design target of -70 dBc holds at all 45
   points of the box and all 26 of the sweep. The box's worst point is sf,
   1.14 V and 0 C, at -71.7 dBc (-73.4 dBc with the first generator), and
   the sweep's is 1.14 V and 0 C at -85.7 dBc (-85.1 dBc). The points
   named in section 9.3, 9.4 and the datasheet read:

   ==============================  ================  ===============  ===========
   Point                           Before R3 and     R3 and clamp,    Third
                                   clamp, first      first generator  generator
                                   generator
   ==============================  ================  ===============  ===========
   tt, 1.20 V, 0 C (box)           -67.1             -91.4            -91.7
   ss, 1.20 V, 27 C (box)          -68.1             -101.0           -99.4
   sf, 1.14 V, 0 C (box)           -69.0             -73.4            -71.7
   tt, 1.22 V, 0 C (sweep)         -65.3             -93.4            -94.5
   tt, 1.20 V, 0 C (sweep)         -67.2             -91.4            -91.7
   tt, 1.15 V, 27 C (sweep)        -66.6             -90.7            -94.3
   tt, 1.17 V, 27 C (sweep)        -66.1             -98.6            -96.8
   tt, 1.15 V, 0 C (sweep)                           -79.4            -86.9
   tt, 1.20 V, 27 C (sweep)                          -87.2            -102.7
   ==============================  ================  ===============  ===========

   The peaks of section 9.4 went with R3 and the clamp, which cut the Z
   term that made them (section 13.6), not with the generator. With the
   third generator the sweep at 0 C falls smoothly with the supply, and
   neighbours differ by 5.4 dB at most (1.25 and 1.26 V, 0 C, -100.1 and
   -105.5 dBc) against 13.5 dB with the first generator. In the thd bench
   at tt, 1.20 V and 27 C the bins between the harmonics reach -120 dBc
   against -92 dBc with the first generator (``make spectrum``), so the
   bench's own error at reltol 1e-4, of the size of the figures near -90
   dBc before, is now 28 dB lower. Why the generator moved the simulator's
   error has not been studied. tt at 1.20 V and 27 C reads -102.7 dBc
   in the null of the two terms (datasheet, section 6.6). The clock's sample
   lead stays between 1.64 and 2.35 ns over the sweep.

10. Noise
---------

10.1 SNR below its budget
   The noise bench read an SNR of 46.6 dB at tt, against the budget of 54 dB
   at tt and 52 dB at every corner. Of a half's own 682 uV, 500 uV came from
   the op-amp's bias lines, mirrored about twentyfold into the second-stage
   source XMq. The attempts below are noise bench runs (op-amp and bias
   schematic) with the stage's other changes of this section in place.

   ================================================  ==========  =========  =========
   Attempt                                           tt          sf         ff
   ================================================  ==========  =========  =========
   Before                                            46.6 dB
   pb line filtered, 26 kOhm and 0.9 pF              49.7 dB     52.3 dB
   ib line filtered as well, 26 kOhm and 1.7 pF      51.0 dB     53.2 dB    48.5 dB
   the same with Cc 0.9 pF in place of 0.6 pF        51.5 dB                48.9 dB
   ================================================  ==========  =========  =========

   Both filters are kept and Cc stays at 0.6 pF, since the larger Cc cut the
   loop's crossover at sf from 26 to 19 MHz for 0.5 dB. After the filters the
   biggest shares at tt are the input pair (187 and 148 uV), R1 and R2 (147
   and 143 uV), the mirror load XMl2, the second stage and Rz (106 to 110 uV
   each). The density stays near 37 nV/rtHz up to 100 MHz, and the
   crossover spreads from 26 MHz at sf to 74 MHz at ff, which is why ff is
   the worst corner. With 80 fF on X (section 9.1) and the clamp of section
   10.2 the kept design reads 50.9, 52.7, 48.4 and 53.2 dB at tt, ss, ff and
   sf (noise bench). Neither row is met. Both stay in signoff/pending with
   their best figures until the op-amp's bandwidth is held over corners.

10.2 Power-down current through the filtered ib line
   With both lines filtered and pbf clamped, the powerdown bench read 0.225
   uA at ff, 0.143 uA at tt and 0.131 uA at ss, higher at every corner than
   the 0.178, 0.100 and 0.081 uA before. The rise did not follow temperature,
   so it was not leakage. The 1.7 pF of ibf discharges only through XMb in weak
   inversion, so ibf decays as slowly as its capacitance is large, and XMpb,
   twice XMb, still drew its share from pbf through XRpb in the bench window.
   A minimum NMOS now grounds ibf in power-down, driven by a local inverter
   of pdb. The powerdown bench reads 0.068 uA at ff and 0.003 uA at tt
   (schematic op-amp and bias, extracted core).

11. HD2 over mismatch
---------------------

11.1 Floating tail in p2
   hd2_mismatch held by 0.3 dB in CI, sample 7 reading -62.3 dBc against
   the limit of -62 dBc. Sample 7 of the thd deck at tt was run again with
   the mismatch of one block or device group set to zero at a time, every
   other device keeping its draw. The kit's mismatch_factor was set to 0
   inside the block's subcircuit, which leaves the random sequence as it
   was (a clock-generator-only run read the same HD2 to 0.001 dB). The table
   gives HD2 of each run (thd deck, tt, seed 7, reset core extracted, old
   device order).

   ==============================================  ===========
   Mismatch set to zero in                         HD2
   ==============================================  ===========
   nothing                                         -62.3 dBc
   op-amps                                         -90.6 dBc
   bias                                            -73.1 dBc
   reset core                                      -62.0 dBc
   clock generator                                 -62.3 dBc
   resistors, Cff and pull-ups                     -62.3 dBc
   op-amps' XMt                                    -81.9 dBc
   op-amps' XMb                                    -69.0 dBc
   op-amps' XMpb, XMpd and XMq                     -72.8 dBc
   op-amps' loads XMl1 and XMl2                    -73.7 dBc
   op-amps' input pair                             -64.8 dBc
   op-amps' XMn                                    -67.5 dBc
   op-amps' other devices                          -67.8 dBc
   bias outputs XMo1 and XMo2                      -82.6 dBc
   ==============================================  ===========

   No single device sets it, and most groups take HD2 well below the limit
   on their own, so the row does not follow a sum of small terms. Each
   half's own HD2 is about -55 dBc. In sample 7 the P half read -65.2 dBc
   with HD3 at -66.5 dBc, where the other half and the nominal run read -55
   and -80 to -87 dBc. The same sample with both op-amps' nodes saved, fitted
   over the 64 sample edges, shows Z of the P half with +0.14 mV of the
   input's square just before p1, against -0.15 to -0.19 mV in the N half
   and in the run with the bias outputs' mismatch at zero. The difference is
   there before the op-amp turns on. In p2 XMts is off, the tail sits near
   0.70 V on the pair's subthreshold current, and XMt, in subthreshold too,
   charges its source ts (0.46 V in the operating point at sf). The pair's current at the end of
   reset therefore follows the thresholds of XMt and the pair and the level
   of ibf exponentially, the pair's gate charge on X and Z follows it, and C1
   and C2 carry it into Vb.

   The attempts below changed the op-amp's p2 state or the areas of its
   current-setting devices. Seeds 7 and 54 keep the draws of the run above
   except where a device was added. The THD columns are nominal runs of the
   thd deck at tt and sf (reset core extracted).

   =====================================================  ==========  ==========  ==========  ==========
   Attempt                                                HD2 s7      HD2 s54     THD tt      THD sf
   =====================================================  ==========  ==========  ==========  ==========
   Before                                                 -62.3       -66.5       -86.8       -69.0
   XMb, XMt, XMpb at L = 0.5 um, four times the area      -66.6       -66.8       -67.2       -72.4
   bias outputs and diode at L = 0.36 um, four times      -67.4
   both of the above                                      -71.8
   whole tail current on in p2 (XMts gate at vdd)         -102.5      -90.8       -72.1       -54.0
   2.5 uA keep-alive XMtk beside XMt                      -82.4 [1]               -78.2       -65.4
   0.6 uA keep-alive                                                              -78.0       -65.4
   XMts above XMt, so the tail floats alone in p2         -89.2       -83.9       -85.4       -61.3
   bias XMp1, XMp2, XMo1 and XMo2 four times as wide      -61.5       -77.7       -83.4       -66.7
   =====================================================  ==========  ==========  ==========  ==========

   [1] XMtk adds one device, so the later draws of seed 7 move.

   The wider bias mirrors keep their lengths and the draws of every sample,
   and scale each draw down by half. Sample 7 moved the wrong way and
   missed the row, and the nominal THD moved by 3.5 dB at tt and 2.3 dB at
   sf with the mirrors' ratios unchanged, which shows how near a null the
   nominal figures sit (section 11.3).

   Every change that fixes the tail's level in p2 removes the mismatch
   term, and with it an HD3 term that the nominal stage leans on. With the
   2.5 uA keep-alive the worst of the 16 samples read -73.2 dBc of HD2
   (sample 11, device order of section 11.2), and THD read -78.2, -77.1, -73.4 and -65.4 dBc at tt, ss, ff
   and sf. The model bench then read -82.6 against -78.1 dBc, 4.5 dB apart
   and outside model_agreement, because the model's reset run holds no
   op-amp and so has no term for the pair's charge. The conventional bench
   with it ran past signoff's 30 minutes on a loaded machine and gave no
   figure. With XMts above XMt the tail floats alone and its level no longer
   follows XMt, and sf fell to -61.3 dBc, 1.3 dB inside the thd row. The
   larger mirror devices leave the floating level as it was and cost 19 dB
   of HD3 at tt, and PMOS devices at 0.36 um leave the bias no headroom at
   ss.

   None of these is kept, since each one misses a met row or gives up
   more THD margin at sf than the HD2 margin it buys. The stage keeps its
   floating tail. A stage that holds without this term needs the HD3 term
   behind it found first, and the model needs the pair's charge in its
   reset run, so hd2_mismatch still holds by 0.3 dB.

11.2 Device order of the mismatch draws
   The draws of a sample follow the order in which the devices are
   expanded, and the clock generator and the bias come first in
   stage_frame. With both moved after the op-amps and the reset core, so
   that a later change of either would keep the others' draws, every sample
   is drawn anew. Sample 1 then read -61.1 dBc of HD2 and missed the row
   (thd bench, old deck, tt, seed 1, reset core extracted), while samples 2
   to 7 read -67.8 to -89.2 dBc. The new order was not kept then.

   With one bias line for both halves (section 11.4) the new order was run
   again over the 16 samples of the row (thd bench, tt, reset core
   extracted, on a copy of the project). The worst sample, 2, read -68.64
   dBc of HD2 and THD -63.9 dBc, samples 9 and 11 -72.1 and -70.8 dBc, and
   the other thirteen -77.2 to -98.2 dBc. The nominal record read -87.06
   against -86.88 dBc in the old order. The core now comes first in the
   stage and the clock generator and the bias last in the frame, so that
   the clock generator's step leaves the draws of the core and the op-amps
   as they are. hd2_mismatch holds by 6.6 dB in that run.

11.3 What the floating tail cancels
   The output of the P half was split at its 64 sample edges into twice the
   level held on Z and twice the op-amp's error X - Z. Their harmonics add
   as vectors to the output's within 0.6 dB in every run below. The table
   gives HD3 of each part in dBc of the output's fundamental, with its phase
   in degrees where the two parts are of a size (thd deck, nominal, reset
   core extracted; the changed stages are copies of the deck, not
   committed).

   ====================================  ======  ======  ============  ============
   Stage                                 Corner  Output  2 Z           2 (X - Z)
   ====================================  ======  ======  ============  ============
   as built, tail floating in p2         tt      -87.3   -85.6 / 101   -81.4 / -107
   as built, tail floating in p2         sf      -70.2   -69.6 / 52    -69.7 / -76
   2.5 uA keep-alive XMtk                tt      -78.1   -91.6         -80.3
   2.5 uA keep-alive XMtk                sf      -65.4   -74.8         -69.0
   first stage on in p2 (XMts, XMu1)     tt      -72.2   -86.3         -72.6
   first stage on in p2 (XMts, XMu1)     sf      -52.8   -75.5         -53.5
   ====================================  ======  ======  ============  ============

   At tt and sf the term that the pair's charge leaves on Z is as large as
   the op-amp's own error and 130 to 150 degrees from it, so the two cancel.
   With the pair held at a fixed current in p2, Z carries no cubic term of
   note, the HD2 term of section 11.1 goes, and THD is the op-amp's error
   alone. Z floats on C1 and C2 (0.97 pF) in p1 with the pair's 30 um2 of
   gate on it, so each move of the tail between the end of p2 and the
   sample edge reaches Z through the pair's gate. In sample 7 of the stage
   before section 11.4 (thd bench, tt, P half) Z falls by 0.38 V at pre, rises by 8 mV over the next 4 ns
   while the op-amp turns on and the tail falls, and settles back by 5 mV
   within 30 ns. In that sample 2 Z carries -68.0 dBc of HD3 and -71.2 dBc
   of HD2.

   The op-amp's error was probed further on the keep-alive copy at sf:

   =================================================  ==========
   Change on top of the 2.5 uA keep-alive             THD sf
   =================================================  ==========
   none                                               -65.4
   tail 75 uA (XMt 60 um)                             -65.9
   tail 100 uA (XMt 80 um)                            -66.0
   XMq, XMpd and XMc twice as wide                    -64.9
   ib line filter's resistor at 0.5 um (no filter)    -65.7
   ib line filter's capacitance four times            -65.8
   input at 3/64 of fs in place of 31/64              -72.8
   =================================================  ==========

   Neither the pair's transconductance, the output stage's headroom nor the
   dip of ibf at the p1 edge sets the term. It is 7 dB larger at 31/64 of
   fs than at 3/64 (tt: -78.1 against -82.1 dBc), so most of it follows the
   input's slope. Its cause is not found yet.

   With the keep-alive the conventional stage, which has the same op-amps,
   also read better, -73.1 dBc against -78.2 dBc for the stage, so
   thd_improvement fell to 5.1 dB against the row's 10 (conventional deck,
   tt, copy). The keep-alive is therefore still not kept. The stage keeps
   its floating tail until the op-amp's error at 31/64 of fs is below about
   -85 dBc at tt, and its HD2 margin comes from section 11.4 instead.

   The model bench on the keep-alive stage read -82.9 against -78.2 dBc
   (4.7 dB) with its tracking run at 0.1 V peak, -80.7 dBc (2.5 dB) with
   the tracking run at the record's 0.15 V and -78.27 dBc (0.04 dB) with
   0.15 V at 27/64 of fs (model bench, tt, copies of the project). The
   cubic fitted at 0.1 V falls short at full scale, so the model's step
   should fit the op-amp's error over the whole input range at a frequency
   of its own.

11.4 One bias line for both halves
   In sample 7, the mismatch of the bias outputs set to zero took HD2 from
   -62.3 to -82.6 dBc, and that of XMb to -69.0 (section 11.1). Each half had
   its own output of the bias and its own diode XMb, and their mismatch set
   the level of one op-amp's ibf against the other's and moved one floating
   tail against the other. Both outputs now feed one line, and both XMb
   diodes sit on it. The mismatch of the two outputs and of the two diodes
   is then common to the halves, and only each op-amp's XMt, pair and loads
   still differ. This change alone adds and moves no device, so every
   sample keeps its draws in the runs below. The nominal stage is
   symmetric, so its operating point is as before: THD -86.88 against
   -86.94 dBc at tt (thd bench, nominal) and -68.96 against -68.95 dBc at
   sf (a copy of the thd deck with the same change), reset core extracted.

   The table gives HD2 over the 16 samples of the row (thd bench, tt, reset
   core extracted, ``signoff sim signoff/renewsampler.toml thd --corner tt
   --samples 16``) and of sample 54 of the datasheet's draw (a copy of the
   thd deck with the same change). The old figures of samples 1 to 8 are of
   ``--samples 8`` on the stage before the change, sample 54's of a copy of
   its deck.

   ======  ==========  ==========
   Sample  Before      One line
   ======  ==========  ==========
   1       -74.8       -80.0
   2       -79.6       -82.9
   3       -70.4       -70.1
   4       -84.7       -79.7
   5       -76.1       -77.3
   6       -74.2       -78.7
   7       -62.3       -64.1
   8       -67.7       -79.1
   9                   -85.7
   10                  -86.9
   11                  -85.0
   12                  -78.6
   13                  -102.6
   14                  -78.5
   15                  -89.0
   16                  -78.1
   54      -66.5       -68.6
   ======  ==========  ==========

   In the old device order hd2_mismatch holds by 2.1 dB (sample 7, -64.13
   dBc), and in the new order of section 11.2, which the netlist now has, by
   6.6 dB (sample 2, -68.64 dBc). The term of
   section 11.1 is still there, set now by each op-amp's own devices, and
   goes only with a tail that no longer floats (section 11.3). The 100
   samples of ``make mismatch`` were not run again on the new line.

12. Length and step of the benches
----------------------------------

12.1 Profile of the long benches
   A clean clone's CI took 57 min here and failed after 127 min on another
   machine of the same kind, where the conventional and stress benches ran
   past signoff's 30 minutes a run. The long benches were run once more
   with ngspice's resource report, each at the corner where its rows are
   tightest (old decks, reset core extracted, eight to thirteen runs side by
   side). The
   table gives the counts.

   ============  ======  ========  ========  ==========  =========  ========
   Bench         Corner  Accepted  Rejected  Iterations  Equations  Time (s)
   ============  ======  ========  ========  ==========  =========  ========
   thd           sf      94,628    11,597    375,263     1,940      428
   conventional  tt      100,111   12,035    381,874     3,723      1,197
   stress        ff      55,441    8,041     215,881     3,780      1,011
   wakeup        sf      32,497    5,729     141,756     3,772      596
   power         tt      50,744    5,618     193,590     3,772      907
   ============  ======  ========  ========  ==========  =========  ========

   The maximum step sets most of the accepted points (80,000 of the thd
   bench's, 40,000 of the stress bench's). In the stage benches the clock
   generator holds 234 of the 346 MOS devices and switches at every edge of
   every phase. The sequencer's 343 extracted transistors double the
   equations of the top-level benches, so a point there costs about four
   times as much as in the thd bench (16 against 4 ms). The model bench's
   record at reltol 1e-6 ran for 1,729 s and its tracking run for 1,056 s,
   against 528 s and 449 s for the reset and op-amp runs (model bench, tt,
   16 runs side by side).

12.2 Changes against the old decks
   Each change below keeps the step of its deck, or was run beside the old
   deck and a 0.1 ns reference. The record of a transient is causal, so a
   deck that only ends sooner reads what the longer deck read over the same
   span. Records that start 8 cycles after the start in place of 16 were
   therefore read from the old decks' own runs.

   ============  ==========================  ====================  =========  =========  =========  ======
   Bench         Change                      Figure, corner        Old deck   New deck   0.1 ns     Margin
   ============  ==========================  ====================  =========  =========  =========  ======
   thd           16 settling cycles to 8     thd_dbc, sf           -68.953    -68.953               8.95
   thd           16 settling cycles to 8     thd_dbc, tt           -86.839    -86.928               16.8
   thd           16 settling cycles to 8     hd2_dbc, worst of 16  -62.301    -62.307               0.30
   conventional  16 settling cycles to 8     improvement_db, tt    17.344     17.344                7.34
   wakeup        40 cycles after pd to 28    settle, ready, sf     9, 13      9, 13                 11, 4
   stress        20 us to 16 us              forward_bias_v, ff    0.2082     0.2082                0.092
   stress        20 us to 16 us              device_max_v, ff      1.7774     1.7774                0.173
   power         wake-up 20 to 14 cycles,    power_mw, tt          0.23579    0.23593    0.23579    0.364
                 step 0.2 to 1 ns
   model         record and tracking run at  thd_error_db, tt      3.587      3.540                 0.41
                 reltol 1e-5, record 72
                 cycles
   ============  ==========================  ====================  =========  =========  =========  ======

   Every figure moves by less than a quarter of its margin. The largest
   move of HD2 between the two record starts is 0.050 dB (sample
   6), against a quarter of the row's 0.30 dB. The wakeup and
   stress decks keep their step of 0.5 ns, since their 0.1 ns references
   would have run for about an hour and were stopped. The thd deck keeps
   its 0.2 ns step for the same reason. The review's 0.4 ns step, which
   read -87.79 and -69.18 dBc at tt and sf, needs a 0.1 ns reference over
   all 16 samples and was not taken. The model's figure at reltol 1e-5
   with 80 cycles read 3.507 dB (record -87.126 against -87.100 dBc at
   1e-6), and the record at reltol 1e-4, which is the thd bench's deck at
   tt, reads -86.839 dBc, 0.26 dB from the 1e-6 record, more than a quarter
   of the row's margin, so the model keeps a finer tolerance than the thd
   bench.

   The run times of the changed decks are those of the CI run in the
   README. The conventional, stress and model benches still run for more
   than 10 minutes there, and the clock generator's 234 devices and the
   sequencer's cells set most of their cost.

12.3 Times of the CI runs
   The whole .ci/run on a clean clone of commit af30d63 with an empty HOME
   took 42 min 53 s on 8 cores (52 min 44 s for c3d0149, 57 min 25 s before
   the benches were cut). The spec check took 1,997 s (2,744 s for c3d0149),
   the faults 347 s and the reset core's configuration about 4 minutes. No
   deck changed between those two runs, only the netlist, and the load
   during c3d0149's run was not recorded, so the difference is not claimed
   as a gain of the benches. The run of a660a70, with the same netlist and
   decks, took 49 min 38 s (spec check 2,525 s, faults 295 s, 279
   CPU-minutes in the spec check) and gave the same figures and verdicts.
   Its runs took 20 to 35 % longer than the same runs of af30d63 (stress at
   ff 919 s, conventional 839 s), with no other job of this project on the
   machine, so two runs of one deck on this machine can differ by about a
   quarter in time. The table gives each bench's wall time in the run of
   a660a70, summed over its corners and samples, with its longest single
   run. The runs share the 8 cores one ngspice each, so the sum is also the
   CPU time, except for the model bench, whose four block runs go side by
   side.

   ============  ==========================  =========  ============  ============
   Bench         Runs                        Total (s)  CPU-minutes   Longest (s)
   ============  ==========================  =========  ============  ============
   thd           4 corners and 16 samples    6,048      100.8         331 (ff)
   stress        4                           2,469      41.1          674 (sf)
   wakeup        4                           1,344      22.4          364 (ff)
   conventional  1                           785        13.1          785
   model         1                           633        not measured  633
   dcgain        4                           403        6.7           120 (sf)
   powerdown     4                           397        6.6           105 (ff)
   power         1                           355        5.9           355
   clock         4                           324        5.4           94 (tt)
   flow          1                           300        5.0           300
   startup       4                           128        2.1           43 (sf)
   loop, noise   4 each                      1, 3       0.1           1
   Spec check    57                          13,190     220 and the
                                                        model's
   ============  ==========================  =========  ============  ============

   The conventional, stress and model benches ran for more than 10 minutes,
   and the model bench ran alone at the end of the spec check with seven
   cores idle. In every stage bench the clock generator holds 234 of the
   346 MOS devices, and the sequencer's extracted cells double the equations
   of the top-level benches (section 12.1), so the 30-minute aim waits for a
   clock generator with fewer gates. A generator with 124 MOS devices met
   every clock row at the 45 points and the crossings and halved the clock
   bench's run time, but it was held back, because the model row read 4.73
   dB with it against its limit of 4 dB (sections 6.4 and 6.5).

   The whole .ci/run on a clean clone of 1658cd7 (R3, the clamp, the longer
   R2 and the model's own decks) took 243.2 CPU-minutes against 234.9 for
   dfd3e2a. Its wall time, 63 min 20 s, and its spec check, 3,543 s, were
   taken while the box and the supply sweep of the datasheet ran on the same
   cores, so they say nothing of the 30-minute aim. The model bench now runs
   three ngspice runs in place of four. The whole .ci/run on a clean clone
   of 39c47a7, with the same netlists and decks and the same figures, took
   33 min 0 s and 189.5 CPU-minutes (spec check 1,746 s, faults 122 s), with
   ``make crossings`` sharing the machine for its first 12 minutes, so the
   aim is still missed by about 3 minutes.

   With the third clock generator (section 6.6) the whole .ci/run on a
   clean clone of 7ee37e4 took 15 min 43 s and 100.5 CPU-minutes (spec
   check 782 s, faults 91 s), with nothing else of this project running.
   Its longest run was the conventional bench at 304 s, against 789 s, and
   the thd bench's twenty runs took 45.1 minutes against 116.9 (README,
   table of bench times). No deck changed, so the gain is the generator's.


13. The op-amp's error at the sample edge
------------------------------------------

13.1 Where the op-amp term comes from
   The stage's output was split at its 64 sample edges into the Z term,
   2 (Zn - Zp), and the op-amp term, 2 ((Xn - Zn) - (Xp - Zp)), each in dBc
   of the differential output (``make terms``, measure/terms.py). On the
   stage before this section (thd deck, nominal, reset core extracted) the
   op-amp term read -81.4, -76.7, -82.1 and -69.7 dBc at tt, ss, ff and
   sf, and the Z term -85.6, -88.8, -92.3 and -68.4 dBc, 130 to 200 degrees
   from it.

   The op-amp block bench (``make opamp-block``, measure/opamp_block.py)
   holds both op-amps in the stage's own frame and reset core, with each
   op-amp's + input on a source at the corner's mean level of Z. It runs
   the op-amps switched as in the stage and always on (clock and core in
   power-down), and reads 2 (X - Z) at the switched run's sample edges.

   ==========  ======  ========  ==========  ===========
   Input       Corner  Switched  Continuous  Stage split
   ==========  ======  ========  ==========  ===========
   3/64 fs     tt      -86.3     -86.5
   27/64 fs    tt      -82.1     -82.3
   31/64 fs    tt      -81.5     -81.7       -81.4
   3/64 fs     sf      -77.5     -78.1
   27/64 fs    sf      -70.9     -71.6
   31/64 fs    sf      -69.8     -70.5       -69.7
   ==========  ======  ========  ==========  ===========

   (op-amp term in dBc; opamp_block bench, tt and sf, reset core
   extracted, stage before this section.) The block agrees with the
   stage's split within 0.1 dB, and the op-amp running continuously reads
   within 0.7 dB of the switched one, so the term is the closed loop's own
   error at the input frequency, not a remnant of the turn-on at the p1
   edge.

   One half was then run on its own for each change (a scratch copy of the
   block: one op-amp always on, the stage's R1, R2, Cff and 1 pF load, 46 fF
   at X, Z on a source, the bias block, 64 instants at the sample edges'
   times; each node read at those instants). At tt and 31/64 of fs the copy
   reads -81.7 dBc (block -81.7), at ss -76.8 (split -76.7), at ff -81.7
   (split -82.1) and at sf -70.8 (block -70.5).

   - Nodes at the sample instants (tt, 31/64 fs): X carries 6.1 uV of third
     harmonic, the first stage's output d2 61 uV and the PMOS bias line pbf
     7.8 uV (1.4 uV at 3/64). d2 is what the second stage needs to drive
     the output, and it reaches X twice: divided by the first stage's gain
     (about 15), 4.1 uV, and through Cc and the d2 node's capacitance at
     three times the input frequency, 3 w (Cc + C_d2) / gm1, about 5 uV at
     31/64. That second path grows with frequency, which is why the term
     was 7 dB larger at 31/64 than at 3/64.
   - A DC sweep of the same copy gives an open-loop gain of 158, 196 and
     222 at outputs of 1.00, 0.85 and 0.70 V at tt, and a second-stage gain
     of 10.5, 13.0 and 14.7 over the same span (125 to 194 and 8.7 to 13.6 at
     sf). Its cubic alone gives -86.6 dBc at tt and -81.9 dBc at sf, the
     static part of the term. The output sits at 2 Vb - VDD/2, 0.85 V at
     tt and 0.82 V at sf, and at the output's peak the second stage's PMOS
     source XMq has 0.20 V at tt and 0.17 V at sf from drain to source.
   - R1, R2, Cc, Rz and the load as ideal elements, no capacitance at X and
     no junctions on the output: each within 0.1 dB.
   - pbf held by 1 nF: -83.1 dBc at tt (+1.4 dB). XMq, XMpd and XMc four
     times as wide at twice the length (a 1/20 copy kept): -81.1 (0.0),
     and with pbf held as well -87.1 dBc at tt and -83.0 at sf. The larger
     XMq flattens the second stage's gain (static part -90.3 dBc at tt), but
     its larger gate-drain capacitance puts 25 uV of third harmonic on pbf,
     which undoes the gain. Six other widths and lengths of XMq moved the
     term by 1 dB or less.
   - Z lowered from 0.715 V in steps of 25 mV at tt (the output's level by
     50 mV a step): -81.7, -85.7, -88.1, -89.8 and -90.9 dBc; at sf from
     0.674 V: -76.4, -80.5, -83.1 and -85.0 dBc (ideal 5 uA in place of the
     bias block in these runs).

   The op-amp term is therefore set by the output's headroom: near the top
   of the swing XMq leaves saturation, the second stage's gain and XMq's
   gate-drain capacitance follow the output, and d2 carries the cubic that
   the first stage and Cc turn into input error.

13.2 Attempts on the op-amp term
   ===================================================  =======  =======  =======  =======
   Change, one half's copy, 31/64 fs, op-amp term dBc   tt       ss       ff       sf
   ===================================================  =======  =======  =======  =======
   as built (bias block)                                -81.9    -76.8    -81.7    -70.8
   1. XMq 520/0.5 with XMpd and XMc, pbf on 8 x XMcf    -85.1                      -80.7
   2. pbf filter's resistor shorted, XMq as in 1        -84.0                      -79.2
   3. R3 from X to vdd, 65 kOhm, on in p1               -91.2    -85.8    -92.1    -79.9
   ===================================================  =======  =======  =======  =======

   (Attempts 1 and 2 ran with an ideal 5 uA in place of the bias block.)
   Attempt 1 needs 1,900 um2 of MOS capacitance on pbf to reach -85 dBc at
   tt, and attempt 2 takes away the filter that keeps the bias noise out of
   the output. Attempt 3 lowers the output instead: R3 feeds (VDD - Vb)/R3
   into X, which R2 carries, so the output sits 0.13 to 0.15 V lower at
   every input, while X is still held at Z and the gain stays -R2/R1. R3
   of 194, 97, 65 and 48 kOhm read -85.9, -88.8, -90.8 and -92.2 dBc at tt
   and -80.8, -84.0, -86.4 and -88.4 dBc at sf (ideal 5 uA bias). 65 kOhm
   adds 0.5 pA/rtHz at X, 10 nV/rtHz at the output, and the noise bench
   reads 0.25 dB less SNR at tt (50.65 against 50.9 dB, noise bench, four
   corners, schematic). The phase margin rises to 87.7 deg at tt and 81.0
   at sf (loop bench, schematic), since R3 lowers the feedback factor.

   In a copy of the stage with R3 in each half and its switch XMR3 on p1b,
   so that no current flows through it in reset or power-down (terms bench,
   four corners, reset core extracted, floating tail), the op-amp term
   reads -89.5, -84.1, -91.3 and -77.4 dBc at tt, ss, ff and sf, inside its
   targets of -86 dBc at tt and -73 dBc elsewhere. The Z term was left
   alone by R3 at tt (-87.7 dBc) but reads -66.9 dBc at sf, where the held
   charge of the floating tail (Z - X before the Z switch opens) reads
   -57.2 dBc, and THD at sf fell to -66.5 dBc with the null gone.

13.3 The tail in p2
   With R3 in place the tail's state in p2 was set three ways (terms bench
   on copies of the stage, four corners, reset core extracted, thd deck
   nominal). The table gives
   THD of the output, the Z term, the op-amp term and the held charge, Z
   less X where p2ab rises through a tenth of the supply, all in dBc of the
   differential output.

   ==================================  ======  ======  ======  ======  ======
   Tail in p2                          Corner  Output  Z       Op-amp  Held
   ==================================  ======  ======  ======  ======  ======
   floating (as before)                tt      -91.7   -87.7   -89.5   -107.1
   floating (as before)                ss      -89.0   -87.6   -84.1   -100.7
   floating (as before)                ff      -89.6   -93.4   -91.3   -113.3
   floating (as before)                sf      -66.5   -66.9   -77.4   -57.2
   2.5 uA keep-alive XMtk              tt      -84.8   -95.0   -89.4   -97.9
   2.5 uA keep-alive XMtk              ss      -87.4   -89.6   -83.9   -99.4
   2.5 uA keep-alive XMtk              ff      -74.9   -77.2   -91.4   -75.2
   2.5 uA keep-alive XMtk              sf      -69.2   -75.7   -76.8   -95.5
   clamped to vdd by XMtc              tt      -88.0   -89.6   -90.3   -111.0
   clamped to vdd by XMtc              ss      -86.8   -89.2   -84.3   -100.4
   clamped to vdd by XMtc              ff      -90.5   -98.6   -92.1   -117.3
   clamped to vdd by XMtc              sf      -74.5   -82.7   -77.7   -92.1
   ==================================  ======  ======  ======  ======  ======

   Floating, the tail rests near 0.69 V at tt on the pair's subthreshold
   current, and at sf the charge held on Z as the Z switch opens carries
   -57.2 dBc. The keep-alive fixes sf but puts -75.2 dBc of held charge
   on Z at ff, where 2.5 uA through the pair in p2 loads d2 and the pair's
   gate charge follows X; at tt its two terms lie 3 degrees apart and add.
   Clamped to vdd, the pair is off with its source at a fixed level, and
   every corner reads -74.5 dBc or less. In the off state of a copy at tt
   (both inputs at 1.08 V, output at vdd) the clamp moves the supply current
   from 30.6 to 30.7 uA, so the pair's reverse current from the tail into
   d2 is about 0.1 uA. Of the three the clamp is the better, and both are
   committed as candidates: spice/opamp_clamp.spice and
   spice/opamp_keepalive.spice, with R3 in spice/stage_r3.spice. (The clamp
   and R3 are now in spice/opamp.spice and spice/stage.spice, section 13.6;
   the keep-alive stays in spice/opamp_keepalive.spice.)

   The Z term stays above its targets of -98 dBc at tt and -85 dBc at sf.
   At tt its third harmonic reads -97.2 dBc but its seventh and ninth
   -94.5 and -92.6 dBc, which points to a threshold crossed at some input
   level in reset rather than a smooth curve; it is not found yet. The gate
   drive that follows X for the X-side switches (Design review, R30) was
   not taken in this step. Each half's HD2 reads -59.0, -56.2, -69.0 and
   -49.5 dBc at tt, ss, ff and sf with the clamp, against -54.7, -56.4,
   -64.1 and -50.4 dBc before R3 and the clamp, so the halves' match still
   keeps the even term out of the differential output.

13.4 R3 and the clamp held back by the model row
   The stage with R3 and the clamp (spice/stage_r3.spice with
   spice/opamp_clamp.spice, in a copy of the project, reset core extracted,
   schematic blocks) was run on these benches:

   ====================================  ==================================  ==================================
   Row                                   Stage in use                        R3 and the clamp
   ====================================  ==================================  ==================================
   thd, tt / ss / ff / sf (dBc)          -87.1 / -78.9 / -81.3 / -68.9       -88.0 / -86.8 / -90.5 / -74.5
   gain, worst (dB)                      -0.22 at sf                         -0.22 at sf
   thd_improvement (dB)                  17.2                                24.1
   power (mW)                            0.236                               0.251
   powerdown_current, worst (uA)         0.068 at ff                         0.068 at ff
   phase_margin, least (deg)             74.6 at sf                          81.0 at sf
   bias_startup, most (ns)               256                                 256
   dc_gain, worst (dB)                   -0.78 at sf                         -0.92 at sf
   snr, tt / ff (dB)                     50.9 / 48.4                         50.65 / 48.2
   hd2_mismatch, worst (dBc)             -68.6, sample 2 of 16               -80.3, sample 5 of 1 to 7
   model_agreement (dB)                  3.9                                 7.9, missed
   ====================================  ==================================  ==================================

   (The stage in use: CI of a660a70. R3 and the clamp: thd and terms bench,
   conventional at tt, power and powerdown, startup, dcgain, loop and noise
   at the four corners, the first 7 of the 16 samples of the thd bench at
   tt, whose draws moved with the added devices, and the model bench at tt.
   The stress and wakeup benches and samples 8 to 16 were not run on it.)

   The model bench's own record at reltol 1e-5 reads -101.3 dBc at tt, where
   the thd bench at reltol 1e-4 reads -88.0. Split into its terms, that
   record holds the Z term and the op-amp term at -90.3 dBc each, 189.5
   degrees apart, so the stage sits in a new null at tt. At reltol 1e-4 the
   Z term's seventh and ninth harmonics read -94.5 and -92.6 dBc, which the
   finer record does not have, so the thd bench's figure at tt is set by the
   simulator's error there. The model reads -93.4 dBc: its op-amp term alone
   reads -90.3 dBc, as the transistors do, but its Z term, from the reset
   run with the op-amps replaced by sources, reads -100.5 dBc. Fitted
   statically from the op-amp run's levels of Z, the Z term adds nothing
   (-90.3 dBc again), so the part of Z that the model lacks follows the
   input's slope. Fitting the tracking run's error against the model's own
   level of Vb in place of Z reads -96.1 dBc at 0.1 V and 31/64 of fs and
   -92.3 dBc at 0.15 V and 27/64 (model copies on the same block runs); only
   a tracking run at the record's own amplitude and frequency matched, which
   would fit the record rather than model it. At the two worst points of
   the supply sweep of the stage in use, and their neighbours at the other
   temperature, the candidate reads -89.9 and -95.3 dBc at 1.17 and 1.22 V
   and 0 C, and -98.9 and -95.4 dBc at 1.17 and 1.22 V and 27 C, against
   -73.2, -65.3, -66.1 and -84.4 dBc for the stage in use (thd bench, tt,
   copy of the project with the candidate, reset core extracted), so it
   removes the peaks of the supply sweep there. Over the whole sweep (thd
   bench, tt, 10 mV steps, same copy) it reads:

   ====  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =====  ======
   Temp  1.14   1.15   1.16   1.17   1.18    1.19    1.20   1.21   1.22   1.23    1.24    1.25   1.26
   ====  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =====  ======
   0 C   -85.7  -81.3  -88.4  -89.9  -89.1   -89.6   -92.4  -94.9  -95.3  -97.5   -100.1  -87.3  -102.7
   27 C  -95.6  -96.5  -95.9  -98.9  -101.8  -100.4  -88.0  -93.4  -95.4  -100.3  -96.7   -94.0  -98.9
   ====  =====  =====  =====  =====  ======  ======  =====  =====  =====  ======  ======  =====  ======

   Every point is below -81 dBc, against -65.3 dBc at worst for the stage
   in use, so the sweep's aim of -71 dBc holds at all 26 points.
   Neighbours still differ by up to 15.4 dB (-87.3 and -102.7 dBc at 1.25
   and 1.26 V, 0 C), since below about -90 dBc the two terms' residue and
   the thd bench's own error at reltol 1e-4 are of a size. Over the 45
   points of the box (thd bench, same copy, THD in dBc at 1.14 / 1.20 /
   1.26 V) it reads:

   =======  ======================  ======================  =======================
   Process  0 C                     27 C                    70 C
   =======  ======================  ======================  =======================
   tt       -85.7 / -92.4 / -102.7  -95.6 / -88.0 / -98.9   -92.7 / -95.0 / -93.0
   ss       -86.8 / -92.1 / -98.2   -94.1 / -101.8 / -99.8  -101.4 / -100.0 / -97.7
   ff       -82.0 / -89.0 / -90.9   -88.5 / -91.5 / -90.6   -90.5 / -89.8 / -90.5
   sf       -74.5 / -84.1 / -89.1   -86.6 / -86.0 / -92.0   -86.6 / -90.8 / -94.6
   fs       -86.7 / -89.4 / -92.8   -91.4 / -92.1 / -96.4   -92.0 / -94.1 / -96.4
   =======  ======================  ======================  =======================

   The worst point is sf, 1.14 V and 0 C, at -74.5 dBc, and the gain stays
   between -0.26 and -0.11 dB, so the design target of -70 dBc holds at all
   45 points, against three misses and -67.1 dBc at worst for the stage in
   use (datasheet, section 6.2). A model cannot follow two
   equal terms in a null, so R3 and the clamp wait for a Z term at least 12
   dB below the op-amp term at tt, which needs the gate drive of the X-side
   switches (Design review, R30) and the cause of the Z term's dependence on
   the input's slope.

13.5 The supply peak at 1.17 V
   The model bench at tt, 1.17 V and 27 C on the stage in use reads -82.6
   dBc against -66.2 dBc for its own transistor record (``signoff sim
   signoff/renewsampler.toml model --corner tt --at vdd=1.17``, reset core
   extracted). Split into its terms, that record holds the Z term at -67.9
   dBc and the op-amp term at -80.1 dBc, and the held charge, Z less X as
   p2ab rises, at -64.1 dBc. The peak is the Z term, set in reset while the
   Z switch is still closed, which the model's reset run, holding no
   op-amp, does not carry. It is the same mechanism as at sf (section
   13.3, floating tail, held charge -57.2 dBc).

13.6 The Z term in the model, and R3 and the clamp in use
   One stage with R3 and the clamp was run at tt with its inner nodes saved
   and read at the Z switch's opening (p2ab rising through a tenth of the
   supply), at p1's rise and at the sample edge, and again with the op-amps
   replaced by the model's reset-run sources (thd deck at reltol 1e-5, 72
   cycles, step 0.2 ns, reset core extracted, in a scratch folder; HD3 in
   dBc of the differential output):

   ========================================  ========  ========  ========  ========
   Read at the edges, tt                     Op-amps   Sources   Op-amps   Sources
                                             31/64 fs  31/64 fs  3/64 fs   3/64 fs
   ========================================  ========  ========  ========  ========
   X at the opening, 2 (Xn - Xp)             -72.4     -72.5     -71.7     -72.5
   Z from the opening to the sample edge     -73.7     -72.9     -73.4     -73.0
   Z term at the sample edge                 -90.1     -97.4     -86.7     -96.5
   Z less X at the opening (held charge)     -119.8    -108.5    -121.9    -112.8
   Op-amp term at the sample edge            -90.5               -94.6
   ========================================  ========  ========  ========  ========

   X at the opening carries the switch's drop, -72 dBc of HD3, and the
   charge sharing as the far plates of C1 and C2 go to ground takes it
   back out of Z; the Z term is what that cancellation leaves. Regressed on
   X at the opening over the 64 edges at 31/64, Z's change reads -0.886 V/V
   with the op-amps and -0.963 V/V with the sources, and Z at the sample edge
   a cubic of -0.236 against -0.042 V/V3. Z less X at the opening is below
   -119 dBc, so the Z switch leaves no term; the op-amp's + input does. Its
   gate charge while the clamped pair is off is taken with Z at X's level
   and given back as the op-amp turns on, and that charge is not linear in
   X. The term reads -86.7 dBc at 3/64 and -90.1 dBc at 31/64, so it
   follows the input's level, not its slope as section 13.4 supposed.

   Cause of the model row's miss: the model took the level of Z from the
   reset run, where the op-amps are sources, and so lacked that charge.
   Fix: the model bench now takes Ron, the residue on Z and the op-amp's
   linear error all from its op-amp run, the stage at the seven DC levels of
   the reset run (it had three), and no longer runs the reset run. On the
   stage with R3 and the clamp (model bench, tt, copy of the project, reset
   core extracted) the model reads -102.4 dBc against -101.3 dBc for its own
   record, 1.1 dB apart, against 7.9 dB before. Over the input frequency,
   with the same parameters and the scratch thd decks above for the
   transistors:

   ==========  =====  =====  =====  ======
   Input fs    3/64   15/64  27/64  31/64
   ==========  =====  =====  =====  ======
   Model       -88.7  -87.5  -91.5  -102.4
   Transistor  -87.5  -82.0  -89.3  -101.3
   ==========  =====  =====  =====  ======

   (THD in dBc; 31/64 is the model bench's own record.) At 15/64 the model
   reads 5.5 dB low: its Z term alone reads -88.9 dBc against -86.6 for the
   transistors, and the transistors' op-amp term, -92.9 dBc, lies in phase
   with it. The model's Z term also lies 10 to 12 degrees from the
   transistors' at 27/64 and 31/64; the model took X's reset level at the
   rising clock edge, 2 ns before the Z switch opens (section 8.3). A second fit of
   the op-amp's error, its cubic from the seven DC levels and only the
   slope terms from the tracking run, read -91.0, -87.1, -82.0 and -80.5 dBc
   at the four frequencies (model copy, same block runs), worse at 27/64
   and 31/64, and was not taken.

   R3 and the clamp are therefore in use: R3 and its switch in stage_frame
   of spice/stage.spice, the clamp XMtc in spice/opamp.spice, and R3 in the
   loop, noise and power-split decks, which copy the frame's devices. The
   conventional stage shares stage_frame and has them too. The op-amp
   block bench holds R3's switch on with the op-amps in its continuous runs,
   and its levels of Z are those of the new stage (terms bench). On the new
   stage ``make terms`` reads:

   ==========================  ======  ======  ======  ======
   Term (dBc of the output)    tt      ss      ff      sf
   ==========================  ======  ======  ======  ======
   Output THD                  -88.0   -86.8   -90.5   -74.5
   Z term                      -89.6   -89.2   -98.6   -82.7
   Op-amp term                 -90.3   -84.3   -92.1   -77.7
   Held charge                 -111.0  -100.4  -117.3  -92.1
   Each half's HD2             -59.0   -56.2   -69.0   -49.5
   ==========================  ======  ======  ======  ======

   and ``make opamp-block`` reads the op-amp term at 31/64 at -90.7 dBc at
   tt and -78.1 dBc at sf switched, -91.1 and -79.1 dBc always on, within
   0.5 dB of the split. The op-amp term meets its targets of -86 dBc at tt
   and -73 dBc at the other corners. The Z term's target of -98 dBc at tt is
   not met (-89.6 dBc, and -90.1 dBc at reltol 1e-5); the model carries it
   instead, from its op-amp run. At tt the thd bench's reading, -88.0 dBc at
   reltol 1e-4, is set by the simulator's error: the Z term there carries
   seventh and ninth harmonics of -94.5 and -92.6 dBc that the record at
   reltol 1e-5 does not, where the two terms of -90 dBc lie 190 degrees
   apart and THD reads -101.3 dBc.

13.7 The gain from DC to 31/64 of fs, and R2
   With its level of Z from the op-amp run (section 13.6) the model's
   output in the sequencer bench settled at 0.2347 V for a DC input of
   0.25 V, -0.55 dB, outside that bench's band of 0.5 dB (bench/sequencer.sh,
   model defaults at tt), where the model with Z from the reset run had
   passed. The transistors agree with the new model: on the stage with R3
   and the clamp the gain from the source read

   =======  ======  ======  ======  ======  ======
   Input    DC      3/64    15/64   27/64   31/64
   =======  ======  ======  ======  ======  ======
   tt (dB)  -0.63   -0.61   -0.40   -0.21   -0.16
   =======  ======  ======  ======  ======  ======

   (DC: dcgain bench, tt; 3/64 to 27/64: the scratch thd decks of section
   13.6; 31/64: the model bench's record.) At sf the dcgain bench read
   -0.92 dB (section 13.4). Cause: Z's capacitance to ground, mostly the
   op-amp's input pair, takes a charge that follows X2 and is not cancelled,
   so Vb = (C2 Vboot + Cp X2) / (C1 + C2 + Cp). Regressed on X2, Vb read
   0.114 V/V with the op-amps and 0.040 V/V with sources (section 13.6), and
   X2 follows the input, so the output's 2 Vb takes back part of the input.
   At DC Vb follows the input in phase; at 31/64 X2 is taken 100.5 ns, 88
   degrees of the input, before the sample edge, and the term falls mostly
   in quadrature.

   Fix: R2 lengthened from 61.1 to 64.0 um (21.17 kOhm, 4.6% above R1 with
   the source), so that the gain is centred on 0 dB between DC and 31/64.
   The dcgain bench then reads -0.22 dB at tt and -0.51 dB at sf, and the
   thd bench +0.23 dB at 31/64 at tt, with THD -87.2 dBc and hd2_mismatch
   -80.2 dBc at worst over its 16 samples (sample 5). The sequencer bench
   reads no failure. The cancellation itself is not mended: a smaller input
   pair, or C1 and C2 larger against it, would take the term out of Vb, and
   both change a drawn block (the pair, which is not drawn yet, or the
   reset core).

   The planted fault of R2 became a slip from 64.0 to 54.0 um, which the
   dcgain bench reads as -0.93 dB at tt and -1.22 dB at sf on a patched
   copy, so the dc_gain row catches it at sf alone, by 0.22 dB.

   ``make crossings`` on this stage (R3, the clamp and R2 of 64 um) met every
   row of the loop, startup, clock and wakeup benches at the four crossings,
   and the thd bench read -96.5 dBc and +0.24 dB at ss_rclow (Corner
   crossings, section 2).


14. Op-amp and bias layout
--------------------------

14.1 Spacing and ties of the op-amp's first drawing
   layout/opamp.py draws the op-amp's devices in four rows between their
   routing channels, with the resistors and Cc below them. Its first DRC
   runs (signoff run signoff/opamp.toml) found four kinds of error, each
   fixed in the script:

   =====================  ==================================  ====================================
   Rule                   Cause                               Fix
   =====================  ==================================  ====================================
   npc.2, psdm.1          1 um resistor stripes 1.3 um apart  npc and psdm drawn over each whole
                          left 0.08 to 0.11 um gaps in npc    resistor group
                          and psdm
   m1.2, via.2, via.1a_b  tap ties every 4 um landed 0.05 to  ties only on stubs that already
                          0.1 um beside the supply stubs      reach the supply track
   via.5a, via.4a         met1 stubs from the MIM via stack   stubs start 0.085 um beyond the via
                          covered via1 by 0.065 um
   ct.1_b                 ties from both sides of one strip   the tie positions of a strip shared
                          put two mcons 0.045 um apart
   =====================  ==================================  ====================================

   LVS matched at the first clean DRC. The extracted op-amp alone reads a
   phase margin of 85.0, 84.8, 82.9 and 79.3 degrees at tt, ss, ff and sf
   on bench/opamp_loop.sp, against 88.2 degrees at tt for the schematic on
   the same deck. The scripts of these drawings were not kept; only the
   kept placement is in the project.

14.2 Start-up of the bias held back by its kick node
   The first clean drawing of the bias met its row but started slowly: 232,
   373, 149 and 433 ns at tt, ss, ff and sf (signoff run
   signoff/bias.toml, extracted bias), against 161, 235, 105 and 256 ns for
   the schematic. Runs of the extracted netlist with one net's wiring
   capacitance removed at a time put the whole difference on the kick
   node, about 5 to 7 ns per fF, since only XMsup's 0.16 uA charges it. Its
   wiring came mostly from the substrate and from pd. The pd and pdb
   jumpers moved outside the rings, XMsup's kick column went to the NMOS
   channel, XMkick was turned so that its gate meets the kick track, and
   that track now lies beside pdb and sup, which rise at the release. Kick
   fell from 17 fF to about 4.6 fF of wiring, and start-up to 190, 281, 130
   and 326 ns. The intermediate placements were kept only as GDS in the
   scratch build, which the project does not commit, so their scripts are
   lost; their figures above are what is left.

14.3 Bias current of the drawn mirror
   The extracted bias gives 5.49, 3.90, 9.24 and 3.65 uA at tt, ss, ff and
   sf against 5.56, 3.99, 8.89 and 3.67 uA for the schematic (startup
   bench). The common-centroid mirror draws XMp1 and XMp2 as 2 um fingers
   where the schematic has one 4 um finger, and the kit's models change
   with the finger width, which is the likely cause; no run has tested it
   alone. A run with the schematic's resistor model in the extracted
   netlist changed nothing. LVS accepts the sizes, which agree within 1% in
   total width.

14.4 The stage on the drawn blocks
   With the op-amp and the bias extracted in every bench, the loop and
   startup benches at the four crossings of Corner crossings read a phase
   margin of 88.5, 81.4, 76.9 and 92.9 degrees and a start-up of 202, 177,
   248 and 164 ns at ss_1v26, ff_1v14, ss_rclow and ff_rchigh (``signoff
   sim crossings/crossings.toml loop startup``, 07528a5's netlists).

   The whole .ci/run on a clean clone of 07528a5 took 29 min 34 s and
   191.7 CPU-minutes, and on a clean clone of b0b6f4d, with the same
   netlists and the same figures, 32 min 14 s and 215.4 CPU-minutes,
   against 17 min 6 s and 103.2 for 06ddfc0 with the schematic blocks. The
   extracted op-amp holds 104 MOS devices, since every finger and dummy is
   a device of its own, and the bias 30, so a stage bench holds about 380
   MOS devices against 205. The conventional bench, with four op-amps, ran
   for 799 and 764 s, over the aim of 10 minutes a run, and the second run
   missed the 30 minutes. The thd bench's twenty runs took 99.8 and 98.2
   minutes, and the startup bench, which holds six op-amps as loads, grew
   from 1.6 to 12 and 14 minutes.

   Fix for now: the stage's configuration simulates the op-amp and the bias
   as schematics again, and each block is signed off extracted in its own
   configuration. The stage goes onto the drawn blocks once its benches are
   cut for them.


15. Statements of the documents
-------------------------------

15.1 THD in the datasheet's features
   The first two features gave THD of -87.2 dBc at tt and at most -73.4
   dBc over the corners, and sent the reader to section 5 for a
   thd_improvement of 32.5 dB. Those were the figures of the CI run of
   1658cd7, with the first clock generator. When the third generator came
   into use (section 6.6) the table of section 5 took its figures, -102.5
   dBc at tt, -71.7 dBc at sf and 32.0 dB (CI of 06ddfc0 and c96038f), but
   the features were not rewritten with it, so "at most -73.4 dBc" claimed
   more than the stage does at sf.

   The features now give the figures of section 5, with the null of the
   two terms at tt named (datasheet, section 6.6).

15.2 Wake-up stretch row at full scale and an early release
   The wakeup bench holds a DC input of 0.25 V differential and releases
   pd 30 ns after a falling edge of clk, and reads 9 cycles at sf against
   the stretch row wakeup_fast of 10 (CI of 06ddfc0 and c96038f). At sf, a
   full-scale DC input of 0.3 V differential with pd released just after a
   falling edge of clk, after the supply ramp or after a power-down, fails
   that row: the output is within 1 mV of its settled value only from the
   sample that falls just past the tenth cycle from the release. The
   wakeup row of 20 cycles holds, and ready still
   rises after the output has settled. The case was found in a run of the
   whole top level that is not one of the project's benches, with the
   wakeup bench's source, loads and clock. This step changed documents
   only and did not run it again, so this note gives no figure of it.

   Cause, in two parts. First, the release phase, read from
   rtl/sequencer.sv and measure/wakeup.py: the synchroniser takes the
   release at the next falling edge of clk, so a release 1 ns or 30 ns
   after a falling edge starts the same sequence at the same edge, and
   the samples fall at the same instants. measure/wakeup.py counts whole
   periods from the release to the first settled sample, rounded up. The
   falling edge of sample follows a falling edge of clk by a few ns
   (section 6.7: the first sample 974 ns after a release 30 ns after a
   falling edge, wakeup bench, sf, first generator), so the early release
   puts that sample just past a whole number of periods, and the count
   reads one more. Second, the input: at sf the output approaches its
   settled value by roughly a fixed fraction each cycle (errors of -35,
   -5.1 and -0.8 mV at the third to fifth samples, the fifth the first
   inside the band; wakeup bench, sf, first generator, section 6.7). At
   full scale the error at each sample is larger, and in the failing run
   the sample that settles at 0.25 V lay just outside the band, so one
   more sample is needed. By this reading each part alone adds one cycle
   to the bench's 9, and only both together pass 10; neither part was run
   alone.

   Fix for now: none in the circuit or the bench. The datasheet (sections
   2, 5, 11 and 12), the README and Corner crossings state the wakeup rows
   at the bench's input and release phase and name this case as failing.
   The stretch row gates nothing. Still open: a wakeup case at full scale
   with a release just after a falling edge of clk, and faster settling at
   sf.
