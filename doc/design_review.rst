.. ============================================================================
.. design_review.rst   review findings on the plan of the stage
.. ============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan of the stage was reviewed before any design work against the
specification alone. The table below keeps each finding with its failing case,
its severity, the fix taken into the plan and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Op-amp output held at VDD in power-down feeds R2, X, R1 and the source,
       31 to 36 uA at ff, 1.26 V and mid-rail input.
     - Blocks powerdown_current
     - The output pull-up is driven by p2d alone, and the op-amp releases its
       output when off.
     - powerdown bench, every corner
   * - R2
     - A large reset switch (15/0.15 um) drops 8 to 16 mV, so the conventional
       stage is limited by the op-amp and the improvement is near 0 dB.
     - Blocks thd_improvement
     - MPP is 1/0.15 um with a reset drop of 0.11 to 0.16 V at typical, so the
       conventional stage is switch-limited.
     - conventional bench, stress bench
   * - R3
     - C2 joined to G while p2e holds G at ground samples the unbootstrapped
       reset level, and CC joined to X near Vb drives G to Vb - VDD.
     - Blocks thd_improvement
     - p2e switches G alone. CC, Z and the far plates switch in p2d, one gap
       after p2e.
     - conventional, thd and stress benches
   * - R4
     - The level equation ignored the charge shared by C2 and CC, which puts Vb
       at 0.485 VDD and starves the lvt pair's tail at ss.
     - Costs margin at ss
     - Vb = VDD a (1 - k)/(1 - a k) with a = 0.64, so Vb is 0.58 VDD.
     - thd and loop benches at ss
   * - R5
     - The pole at X (10 kOhm against 50 to 80 fF) costs 9 to 14 degrees at the
       50 MHz crossover.
     - Fails phase_margin at first cut
     - The loop bench carries X's load, and 70 fF of MIM across R2 cancels the
       pole.
     - loop bench, every corner
   * - R6
     - pd reaching the stage only through a synchroniser never powers down
       with the clock stopped, and raising G with CC across X and G pushes X
       toward 2.4 V.
     - Blocks powerdown_current and device_voltage
     - pd acts on the bias and the clock generator at once. The clock
       generator opens the p2 switches first, then one gap later raises G,
       precharges CC and grounds Z, from its own delays.
     - stress bench (pd in mid-p1 and mid-p2, clock stopped), powerdown bench
   * - R7
     - Start-up timed from the start of a 10 us ramp fails at every corner,
       and a fast ramp alone can hide a start-up that relies on supply
       coupling.
     - Blocks bias_startup as benched
     - 10 us and 1 ms ramps with pd low, timed from the supply reaching its
       value.
     - startup bench, every corner
   * - R8
     - The standard-cell Liberty stops at 1.28 V, so the flow's slack is
       computed at supplies the stage never sees.
     - Minor
     - Slack at the nearest kit corners, and the sequencer simulated as cells
       at ss, 1.14 V and 0 C.
     - Not built yet (sequencer and flow)
   * - R9
     - kT/C and resistor noise fill the harmonic bins of one 64-point record
       to about -59 dBc, and transient devices are silent.
     - Costs margin in use
     - THD stays a noiseless figure, and the noise estimate is given beside it.
     - Not built yet (datasheet noise run)
   * - R10
     - The sequencer's cells in every record raise the sign-off run from 30 to
       130 CPU-minutes.
     - Costs CI time
     - Benches that do not exercise the sequencer hold the stage alone.
     - CI wall time in the README
   * - R11
     - A pfet_01v8 diode needs about 1.0 V at L = 1 um at ss, 1.14 V and 0 C.
     - Can block every ss row
     - Conducting PMOS stay at L = 0.15 to 0.25 um, and the op-amp's second
       stage is an NMOS driver.
     - loop and thd benches at ss

2. Cases from a second review
-----------------------------

A second reading of the plan and the specification gave four more cases,
found without simulation. The table gives each with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No row holds THD with the extracted core. Coupling from X to Z in the
       layout would degrade the cancellation while every schematic row
       passes.
     - Would hide a layout fault
     - The reset_core configuration will carry a THD row of -60 dBc at every
       corner, taken from the whole stage built around the core extracted in
       the same run.
     - Not built yet, listed in signoff/pending (reset_core layout)
   * - S2
     - ready can rise before the output has settled, since nothing compares
       the settle count with the transistor output at the slow corner.
     - Wrong samples at each burst
     - The settle count must exceed the worst settle_cycles of the wakeup
       bench at every corner, and the wakeup bench will print ready's cycle
       less the settling cycle, held to at least 0.
     - Not built yet, listed in signoff/pending (sequencer)
   * - S3
     - A bias that never starts is within 2% of its own final value at once,
       so the start-up row passes.
     - Ships a dead bias
     - The startup bench takes its reference from a separate copy of the
       bias steered into the running state, and reports the run length as the
       start time of any run that ends outside 2% of it. A copy of the bias
       with its kick device disabled read 1,003,000 ns after the release of pd
       (startup bench at tt, schematic, run on a copy outside CI).
     - startup bench, every corner
   * - S4
     - The sequencer has no defined state when the supply rises with pd low,
       so ready can power up high.
     - Wrong samples after power-up
     - pd must be high until the supply is in range, or the sequencer gets a
       power-on reset, tested in a top-level ramp.
     - Not built yet, listed in signoff/pending (sequencer)

3. Findings on the first landing
--------------------------------

The first transistor-level stage was read as netlists and run at ss (thd
bench, schematic, with the internal nodes of the P half saved). Two findings
changed the plan. The table gives them with their fixes and the runs that
cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss, 1.14 V and 0 C the switches that join Z, the far plate of C1
       and the top plate of CC to X have their gates at ground and X, 0.95 to
       1.0 V, on their sources. At the end of reset f1 is up to 105 mV below
       X, Z is 8 to 30 mV above it, and Vb moves from 0.669 to 0.702 V with
       the input. THD reads -46.0 dBc at ss.
     - Blocks thd at ss
     - The three X-side switches are 8 um wide in two fingers. A 3 um MPP,
       which lifts X instead, was tried and dropped because it cut
       thd_improvement to -3.8 dB (Design failures, section 3.3).
     - thd bench at ss (vb_spread_mv), conventional bench at tt
   * - R13
     - In the same run X - Z at the falling edge of sample is 11 to 28 mV and
       moves with the input. The op-amp's driver gate is held at VDD while
       off, so at enable the output falls to 0.3 V, drags X 0.2 V below Z and
       the loop overshoots.
     - Blocks thd at ss
     - The op-amp's turn-on is sized at ss (Design failures, section 4.2).
     - thd bench at ss (settle_spread_mv)

4. Review of the changes at ss
------------------------------

The 8 um X-side switches and the op-amp's new off-state levels were reviewed
against the specification and the changed netlists alone, by runs of the
benches and of scratch copies of their decks at ss, ff and the crossings
(reset core extracted, the other blocks schematic). One finding costs margin
and none blocks a row. The table gives it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - With pb no longer clamped, the output source XMq follows the slow
       decay of ib after pd rises and feeds the output, R2 and R1 into the
       input source. At ff, 1.26 V and 70 C with the clock stopped the supply
       current is 6.6 uA 0.1 us after pd, 1.1 uA at 0.35 us and 0.18 uA in
       the bench window 2.5 to 3.0 us after pd, where XMq carries 64% of it.
       Without XMq the figure would be about 0.065 uA.
     - Costs margin (0.18 of 1 uA at ff)
     - A small PMOS from pb to VDD, driven by the bias block's inverted pd,
       clamps pb in power-down only. Not made yet, so the margin stands at
       5.5 times.
     - powerdown bench at ff, and a 12 us copy of it with the XMq currents
       saved

The cases below were worked and held. Each figure comes from the run named
beside it, with the reset core extracted.

=====================================================  ================================  ==========================
Case                                                   Result                            Run
=====================================================  ================================  ==========================
THD at ss, 1.14 V, 0 C                                 -69.2 dBc, Vb spread 3.3 mV       thd, ss
THD, ss devices at 1.26 V and 0 C                      -73.6 dBc                         thd, ss, vdd 1.26 V
THD, ff devices at 1.14 V and 70 C                     -88.4 dBc                         thd, ff, vdd 1.14 V
Junctions on G, cb and f2                              0.139 V at ss, 0.167 V at ff      stress, ss and ff
Power-down order entered from p2d                      pre and zrst one gap after p2d    stress, ss
Op-amp turn-on at the p1 edge                          X never below Z, d2 at 0.68 V     stress, ss
Charge injection of the Z switch onto Z                3.85 mV, 0.32 mV pp over X        thd record, ff, 1.14 V
Capacitance of the three switches on X in p1           13.2 fF, X about 46 fF in all     AC copy of the thd deck, ss
Leakage of the ct switch in power-down                 7.5 nA a half                     12 us powerdown copy, ff
=====================================================  ================================  ==========================

The device-voltage bound at both corners is set by stack nodes of the clock
generator (-0.35 V and 1.48 V at ff), which the changes did not touch. The
hd2_mismatch row, the loop, startup and floor benches, the stress bench at tt
and at the crossings, and power-down with the clock stopped high were not run
in this review.

5. Review of the stage over its range
-------------------------------------

The signed-off stage was run outside its three corners: the thd bench at 45
points of process, supply and temperature (reset core extracted), the model
bench at tt and 1.17 V, the datasheet's noise estimate and mismatch draw, and
a clean clone's CI. The sf corner (1.14 V, 0 C) became a corner of every
locked row. The table gives the findings with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - THD moves by up to 40 dB between neighbouring points of the range.
       -106.9 dBc at typical is a null of two HD3 terms of opposite sign, and
       -65.9 dBc lies one step away (tt, 0 C, 1.2 V).
     - Costs margin
     - The Z lag and the first-stage headroom of R16 are removed, so each
       term is small on its own. tt reads -86.8 dBc with HD3 -87.0 dBc, out
       of any null.
     - ``make box`` (45 points, outside CI), datasheet section 6.2
   * - R16
     - At sf, 1.14 V and 0 C THD is -44.0 dBc. XMi1 has 63 mV from drain to
       source, and Z lags X at the end of reset by an amount that moves with
       the input, because f1 rises slowly through its 8 um switch.
     - Blocks thd at sf
     - The f1 and ct switches are 16 um and the Z switch 24 um, and the
       first-stage loads are 0.17 um long (Design failures, sections 9.1 and
       9.2). THD at sf reads -69.0 dBc.
     - thd bench and every locked row at sf in CI
   * - R17
     - The model reads -102.3 dBc against -66.0 dBc for its own transistor
       record at tt and 1.17 V, since it lacks the term that dominates away
       from the null.
     - The model's curves cannot be trusted
     - The model's op-amp error follows the input and its slope, fitted to a
       separate block run at 0.1 V (Design failures, section 8.2), and its
       level of Z comes from a run of the stage with its op-amps (section
       13.6). At tt it reads -100.0 against -102.2 dBc, its record read on
       the straight line through the sample edges, and over the tt sweeps
       within 3.3 dB at every point, the worst at 1.20 V and 0 C (section
       8.3).
     - model bench at tt in CI; ``make model-points``
   * - R18
     - The noise estimate is 989 uV rms differential, an SNR of 46.6 dB, with
       500 uV of a half's 682 uV from the op-amp's bias lines.
     - A single record is noise-limited
     - Both bias lines of the op-amp are filtered (26 kOhm and 0.9 or 1.7 pF). SNR
       reads 50.9 dB at tt and 48.4 dB at ff (Design failures, section 10.1).
       The budget of 54 dB at tt and 52 dB at every corner is not met.
     - noise bench with the snr rows in CI, listed in signoff/pending
   * - R19
     - Sample 54 of 100 mismatch samples reads HD2 -60.7 dBc against -62.
     - About one die in a hundred
     - Not taken yet. It goes with the drawing of the op-amp and the bias.
     - ``make mismatch``, open
   * - R20
     - A clean clone's CI takes 45 min against an aim of 30.
     - Slows every step
     - The letter's circuit without MPC moved to ``make letter``, and the R2
       fault is judged by the dc_gain row of a one-minute bench. The step of
       the thd deck stays at 0.2 ns, because THD moves by 2.5 dB at 0.25 ns
       while the floor bench still reads -215 dBc. With the fourth corner CI
       took 57 min, so the aim is still missed.
     - CI wall time, recorded in the README

6. Review of the changed op-amp
-------------------------------

The op-amp's changes of section 5 (loads at 0.17 um, both bias lines filtered,
a clamp on the PMOS line in power-down) were reviewed against the
specification and the changed netlists alone, by runs of scratch decks and of
the loop and thd benches at sf, ss, tt and ff (reset core extracted in the
thd runs, schematic elsewhere). The clamp of the ib line was added after the
review, in answer to V2. The table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At each p1 edge the tail's source falls about 234 mV and pulls ibf
       down 5.4 to 7.5 mV through XMt. About half is left at the sample
       edge, and XMpb carries it into pbf. THD at sf reads -68.96 dBc, and
       -70.29 dBc with XMpb's gate back on the unfiltered ib (SNR 50.93
       against 50.94 dB at tt).
     - Costs margin, misses the -70 dBc target at sf
     - Not taken in this step, since it moves the model's agreement at tt,
       which has 0.3 dB to spare, and no model run was made with it.
     - thd bench at sf, model bench at tt
   * - V2
     - With the pb clamp alone, ibf decays slowly through its capacitance,
       and XMpb draws 89.5 nA an op-amp from pbf through XRpb at ff, 2.5 to
       3 us after pd. The stage reads 0.248 uA.
     - Costs margin
     - ibf is grounded in power-down by a minimum NMOS from a local
       inverter of pdb. The powerdown bench reads 0.068 uA at ff.
     - powerdown bench, every corner
   * - V3
     - The 0.17 um loads cut the loop bench's DC gain to 46.4 dB at sf and
       47.1 dB at ff (49.9 and 52.6 dB at 0.2 um), and the gain over the
       output swing to 43 to 45 dB, against the plan's 50 dB. XMi1 gains 61
       mV of saturation margin at sf.
     - Costs margin
     - None yet. THD is met at every corner with the lower gain.
     - loop bench
   * - V4
     - XMcf gives 0.87 to 0.90 pF at pbf's level, not 2 pF, since it is not
       in strong inversion. The PMOS line's corner is near 7 MHz.
     - Minor
     - The comment and the documents give the measured value. A MIM
       capacitor would give the planned corner.
     - noise bench

The cases below were worked and held: every device saturated with at least
69 mV of margin at every corner (XMi1 79 mV at sf, XMt 69 mV at ss), the
input-level dependence of ibf and pbf at the sample edge (0.1 and 0.3 mV over
the swing at sf and ss), phase margin 74.1 to 81.6 degrees, and ibf and pbf
within 0.1 mV 4 to 5 cycles after the bias is released. The powerdown,
wakeup, stress, power, startup and dcgain benches were not run in this
review, and THD was not run with the loads at 0.2 um.

7. Review of the stage held at sf
---------------------------------

The stage signed off at tt, ss, ff and sf was read (the op-amp, bias, stage
and reset-core netlists, the box table, the failure record and the README's
run) and run: a clean clone's CI with an empty HOME on another machine of the
same kind, twenty cycles of the thd deck at tt with ngspice's resource report,
and the thd bench at tt and sf with a 0.4 ns maximum step. Every locked row
was met. The findings are about cost and margin.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - CI failed after 127 min on another machine of the same kind, where
       the conventional and stress benches ran past signoff's 30 minutes a
       run, against 57 min here. The clock generator holds 234 of the 346
       MOS devices of every stage bench, and the 0.2 ns step alone sets
       20,000 of the 24,345 points of twenty thd cycles.
     - The CI of a slower machine fails
     - Each long bench is profiled and cut to what its rows need, each cut
       compared with the old deck and a 0.1 ns reference (Design failures,
       section 12). The third clock generator holds 95 MOS devices, and CI
       takes 15 min 43 s with no run over 304 s (Design failures, sections
       6.6 and 6.7).
     - CI wall time and the table of bench times in the README
   * - R22
     - The box reads -67.1 dBc at tt, 1.20 V and 0 C and -68.1 dBc at ss,
       1.20 V and 27 C, 5 to 28 dB worse than the same corner at 1.14 and
       1.26 V, and sample falls only 0.87 to 2.05 ns ahead of p1.
     - Three of 45 points miss the -70 dBc target
     - In part. ``make supply-sweep`` finds peaks down to -65.3 dBc at tt
       (1.22 V, 0 C). Runs of a 24-cycle copy of the thd deck at the peak
       and its neighbours show no race of the clock edges. The peaks are
       made by the step the Z switch leaves on Z as it opens (Design
       failures, section 9.4). R3 and the clamp cut that term, and on the
       third clock generator every point of the box and of the sweep meets
       -70 dBc (section 9.5).
     - make box, make supply-sweep
   * - R23
     - hd2_mismatch holds by 0.3 dB (sample 7, -62.3 dBc), and a change of
       devices anywhere redraws every sample.
     - The row's verdict rests on the draw
     - In part. The cause is the op-amp's floating tail in p2 (Design
       failures, section 11). Every change that fixed the tail's level
       removed the term but missed another met row, so none is kept. With
       the clock generator and the bias moved after the op-amps and the
       core, sample 1 read -61.1 dBc. Since both op-amps share one bias
       line, that order is kept and the 16 samples hold the row by 6.6 dB
       (CI of af30d63, sample 2, -68.6 dBc; Design failures, sections 11.2
       and 11.4). The term itself stays, and THD rests on its cancellation
       (section 11.3).
     - hd2_mismatch in CI (16 samples)
   * - R24
     - model_agreement holds by 0.4 dB at tt, the model is not run over the
       tt sweeps, and the op-amp's V1 fix was held back for the model's sake.
     - The model's margin steers the circuit
     - The model bench writes its own decks, takes its phase edges and X's
       reset level from its op-amp run at each corner and point, and its
       parameters are one set (Design failures, section 8.3). The V1 fix is
       still not taken.
     - model bench in CI; ``make model-points``
   * - R25
     - SNR 50.9 dB at tt and 48.4 dB at ff, set by the input pair and R1
       and R2 over the loop's bandwidth of 26 to 74 MHz.
     - A single record is noise-limited near -51 dBc
     - Open, for a later step (closed-loop bandwidth set by passives).
     - noise bench, snr rows in signoff/pending

The plan for R21 to R24 was read once more, against the specification and
the findings above. Its findings changed the plan as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - ID
     - Failing case
     - Fix in the plan
   * - P1
     - A sample that misses HD2 after a change of devices would be listed
       as pending, but a met row fails CI when missed, and every change
       redraws the samples.
     - hd2_mismatch stays binding. The device that sets HD2 is looked for
       first, and the clock generator and the bias move after the op-amps
       and the core in the netlist.
   * - P2
     - The model's edges are typed in and its record copies the thd deck,
       so a faster deck moves model_agreement, which holds by 0.4 dB.
     - The model's record and tracking run keep their own length and step.
       Edges from block runs belong to the model's step.
   * - P3
     - A generator with fewer gates that meets the clock rows at four
       corners alone can lose the paths kept for the crossings.
     - Targets for the new generator come from today's generator first.
       This belongs to the clock generator's step.
   * - P4
     - Coarser decks checked only at tt and sf can move a row where it is
       tightest.
     - Each changed deck is run beside the old one and a 0.1 ns reference
       where each of its rows is tightest, and kept only if every figure
       moves by less than a quarter of its margin.
   * - P5
     - Wall time on 8 cores alone lets CPU time grow, and signoff, not the
       project, orders the runs.
     - CPU-minutes are given beside wall time, and idle cores are filled by
       shorter runs, not by a runner of the project's own.

8. Review of the stage after the CI step
----------------------------------------

The findings below are of a review of the stage of the CI step, which read
the op-amp, the supply sweep and clock box in doc/data, the failure record and
the README, and ran a clean clone's CI, the split of its thd records into the
Z term and the op-amp term at the four corners, the thd bench at the supply
sweep's two worst points, and probes of one change each at tt. Every locked
row was met at tt, ss, ff and sf; the findings are about how they were met.
The table gives each finding, the fix taken in this step and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - THD rests on a null: typical read -87.1 dBc only because the Z term
       and the op-amp term, each -81 to -86 dBc at tt and about -70 dBc at
       sf, lay 130 to 150 degrees apart. The supply sweep at tt had 5 of 26
       points above -70 dBc, and thd_improvement and model_agreement rested
       on the same null.
     - Two locked rows held only in the null
     - Each term is budgeted on its own. The op-amp term was found on a
       block bench and cut by R3, which lowers the output's level, with the
       tail clamped in p2; both are in the stage. The op-amp term reads -90.0
       dBc at tt and -77.6 dBc at sf, and the sum of both terms' magnitudes
       -84.6 dBc at tt and -73.1 dBc at sf. At tt the terms still lie 180
       degrees apart, and the model carries both, its level of Z taken from
       a run of the stage with its op-amps (Design failures, sections 13.6
       and 13.7).
     - ``make terms``, ``make supply-sweep``, ``make box``; thd,
       thd_improvement and model_agreement in CI
   * - R27
     - A second clock generator that met every clock row was lost with the
       machine, since it was kept outside the project.
     - A working block was lost
     - Every candidate block is committed beside the block in use and named
       in the failure record with its figures (spice/opamp_keepalive.spice;
       the clamp and R3 are now in spice/opamp.spice and
       spice/stage.spice).
     - the failure record
   * - R28
     - The README carried the history of runs, 294 lines in all.
     - Hides the results
     - The README holds the design, the diagram, the results table with its
       run and the set-up; the history is in the failure record.
     - reading
   * - R29
     - A clean clone's CI took 35 min 54 s and 237 CPU-minutes on a
       machine of the same kind, over the 30-minute aim.
     - Misses the aim
     - The smaller clock generator, now that the THD terms no longer hold
       the model row in a null.
     - CI wall time and CPU-minutes in the README
   * - R30
     - The X-side switches still have their gates at ground; the Z
       switch's on-resistance and the instant it opens follow X.
     - Part of the Z term
     - Not taken. With the tail clamped, Z less X at the opening reads
       -112 to -92 dBc, so the Z switch leaves little; the Z term, -91.2,
       -89.6, -99.2 and -80.9 dBc at tt, ss, ff and sf, comes from the input
       pair's gate charge on Z, which the cancellation does not take out
       (Design failures, section 13.6). It misses its targets of -98 dBc at
       tt and -85 elsewhere.
     - ``make terms``
   * - R31
     - Each half's output carries HD2 of -54.7 dBc at tt and -50.4 dBc at
       sf, and only the halves' match keeps it out of the differential
       output.
     - HD2 yield rests on matching a large even term
     - ``make terms`` prints each half's HD2: -58.7 dBc at tt and -49.4
       dBc at sf with the tail clamped, so the even term is still there,
       though the 16 samples of the thd bench read -80.2 dBc at worst
       against -68.6 dBc for the stage before.
     - ``make terms``; hd2_mismatch in CI
   * - R32
     - ``make thd`` on a fresh clone stopped at once, because the thd target
       did not build the reset core's layout.
     - The main job failed for a new user
     - Every bench target depends on the layout, and the top-level benches
       on the sequencer; the README gives ``make thd`` beside the test
       command.
     - ``make thd`` on a fresh clone
   * - R33
     - The op-amp term had a static part near -87 dBc and a part that grows
       with frequency; Cc, the load and Cff each moved it by 2 dB or less.
     - The op-amp term needed more than loop gain
     - The block bench and scratch copies of one half put both parts in the
       second stage near the top of the output's swing; R3 moves the output
       down (Design failures, sections 13.1 and 13.2).
     - ``make opamp-block`` at 3/64, 27/64 and 31/64 of fs, tt and sf

A reading of the plan's budget for R26 gave the findings below, which changed
the plan as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - ID
     - Failing case
     - Fix in the plan
   * - P6
     - Two terms at -80 dBc in phase read -74 dBc, so a budget of -80 dBc a
       term does not give thd_improvement its 10 dB.
     - At tt the sum of the terms' magnitudes is at most -84 dBc.
   * - P7
     - The split matches the output within 0.6 dB, and higher harmonics
       also count.
     - The budget at every corner and point is the sum of magnitudes, at
       most -71 dBc, harmonics 2 to 10 counted.
   * - P8
     - Equal terms still allow a null at tt, where model_agreement is
       judged.
     - At tt the smaller term is 12 dB below the larger, or the model
       carries both terms from their own block runs.
   * - P9
     - The Z switch holds at most about 6 fC, far less than the step seen on
       Z.
     - The Z term is read as held charge, Z less X just before the switch
       opens, beside Z at the sample edges (measure/terms.py, the held
       figures).
   * - P10
     - Tails, second-stage width and the ib filter were ruled out as
       causes at sf; only the input's frequency moved the op-amp term.
     - The block bench runs at 3/64, 27/64 and 31/64 of fs at tt and sf,
       and the output's headroom is taken at ss and 1.14 V.

9. Status of the findings
-------------------------

The table gives every finding with the run that now covers it and whether it
is closed. A finding is closed when the run named beside it meets its row at
every corner of the specification in the last whole sign-off run, with the
reset core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 54 10

   * - ID
     - Covered by
     - Status
   * - R1
     - powerdown bench, every corner, sequencer as cells
     - Closed
   * - R2
     - conventional bench at tt (thd_improvement)
     - Closed
   * - R3
     - conventional, thd and stress benches
     - Closed
   * - R4
     - thd and loop benches at ss
     - Closed
   * - R5
     - loop bench, every corner
     - Closed
   * - R6
     - stress bench (pd in mid-p1 and mid-p2 with the clock stopped),
       powerdown bench, sequencer reset test and sequencer bench
     - Closed
   * - R7
     - startup bench, every corner
     - Closed
   * - R8
     - flow bench (slack at the kit's slow and fast corners), and the wakeup
       bench at ss, 1.14 V and 0 C with the sequencer as cells
     - Closed
   * - R9
     - datasheet noise estimate (``make noise``, outside CI)
     - Closed
   * - R10
     - CI wall time, recorded in the README
     - Closed
   * - R11
     - loop and thd benches at ss
     - Closed
   * - R12
     - thd bench at ss, and the thd bench at the crossing ss_rclow
     - Closed
   * - R13
     - thd bench at ss (settle_spread_mv printed beside THD)
     - Closed
   * - R14
     - powerdown bench at ff. pb's filtered line is clamped to vdd in
       power-down by the bias block's inverted pd
     - Closed
   * - R15
     - ``make box`` at 45 points and ``make supply-sweep``: every point
       meets -70 dBc (worst -71.7 dBc at sf, 1.14 V, 0 C), and neighbours
       of the sweep differ by 5.4 dB at most. tt at 1.20 V and 27 C sits in
       a null again (-102.7 dBc, two terms of -90.1 dBc 169 degrees apart),
       so the null itself is not removed (datasheet, sections 6.2 and 6.6)
     - In part
   * - R16
     - thd bench and every locked row at sf in CI
     - Closed
   * - R17
     - model bench at tt in CI (1.4 dB) and ``make model-points``: every
       point of the tt sweeps within 4 dB, 3.3 dB at worst at 1.14 V and
       27 C
     - Closed
   * - R18
     - noise bench, snr rows in CI, listed in signoff/pending
     - Open
   * - R19
     - The op-amp and the bias are drawn and signed off on their own
       benches. With both extracted in every stage bench, CI read
       hd2_mismatch -77.2 dBc at worst of 16 samples but took 30 to 32
       minutes, so the stage keeps their schematics for now. ``make
       mismatch`` on the drawn blocks is not run yet, and the device that
       sets sample 54's HD2 is not found
     - Open
   * - R20
     - CI wall time, recorded in the README: 15 min 43 s on a clean clone
       of 7ee37e4
     - Closed
   * - R21
     - CI wall time and CPU-minutes, with each bench's time, in the README:
       100.5 CPU-minutes, longest run 304 s, with the third clock generator
       of 95 MOS devices (Design failures, sections 6.6 and 6.7)
     - Closed
   * - R22
     - ``make supply-sweep``, ``make box`` and ``make clock-box`` on the
       third clock generator: no race of the clock edges, the peaks went
       with R3 and the clamp, every point meets -70 dBc, and the sample lead
       is 1.2 ns or more at every point (Design failures, sections 9.4 and
       9.5)
     - Closed
   * - R23
     - hd2_mismatch in CI, 16 samples, 6.6 dB inside the row
     - In part
   * - R24
     - model bench in CI, with its own decks, its edges from its op-amp run,
       its record read on the line of its sample edges, and ``make
       model-points`` over the tt sweeps, 3.3 dB at worst at 1.14 V and
       27 C.
       The op-amp's V1 fix is not taken yet.
     - In part
   * - R25
     - noise bench, snr rows in signoff/pending
     - Open
   * - V1
     - thd bench at sf. The fix is measured but not taken
     - Open
   * - V2
     - powerdown bench, every corner
     - Closed
   * - V3
     - loop bench, DC gain below the plan's 50 dB
     - Open
   * - V4
     - noise bench, with the measured capacitance in the documents
     - Closed
   * - S1
     - The thd row of the stage configuration is judged at every corner with
       the reset core extracted in the same run, in place of a THD row in the
       core's own configuration
     - Closed
   * - S2
     - wakeup bench, ready_margin row, every corner
     - Closed
   * - S3
     - startup bench, every corner
     - Closed
   * - S4
     - Interface rule of the datasheet (pd held high until the supply is in
       range), and the supply ramps of the wakeup and stress benches with pd
       following the supply
     - Closed
   * - R26
     - ``make terms``, ``make supply-sweep``, ``make box``; thd,
       thd_improvement and model_agreement in CI of 1658cd7. The op-amp
       term meets its targets and the sums of the terms meet the plan's
       budgets, but at tt the two terms still cancel, and thd and
       thd_improvement read their figures in that null
     - In part
   * - R27
     - the failure record names the candidate files, and the clamp and R3
       are in use
     - Closed
   * - R28
     - the README
     - Closed
   * - R29
     - CI wall time and CPU-minutes in the README
     - Open
   * - R30
     - ``make terms``; the gate drive is not taken, and the Z term is set by
       the input pair's gate charge, not the Z switch
     - Open
   * - R31
     - ``make terms``, each half's HD2; hd2_mismatch in CI of 1658cd7
       (-80.2 dBc); the 100-sample draw is not run on the present netlists
     - Open
   * - R32
     - ``make thd`` on a fresh clone of dfd3e2a: the core was drawn first
       and the thd bench read -87.06 dBc at tt in 6 min
     - Closed
   * - R33
     - ``make opamp-block`` and the failure record, section 13.1
     - Closed
