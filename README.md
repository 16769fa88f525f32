# renewsampler

renewsampler is a 1.2 V pseudo-differential input sampling stage on SKY130 for the diagnostic-monitor ADC of an
optical-link transceiver. It samples at 5 MS/s and holds THD below -60 dBc near Nyquist without clock boosting. Each
half is a switched-opamp, unity-gain-reset inverting stage with no series switch in the signal path. Its PMOS reset
switch is bootstrapped by a capacitor precharged to VDD, the virtual-ground node X and the bootstrapped gate G are
sampled onto the level-shift capacitors C1 and C2 so that the switch's residue cancels in the level Vb that the
op-amp holds X at, and a differential reset switch of half size joins the two halves. The technique follows D. Chang
and U. Moon, "1V input sampling circuit with improved linearity", Electronics Letters, 2001.

## 1. Block diagram

```
   vinp --[R1]--+-- XP ---------------(-) opamp P --+-- voutn
                |    +---- R2 || Cff ---------------+
                |    +---- R3 -- VDD in p1
                |    |                (+) ZP
           resetsw P (MPP, CC, G)   battery P (C1, C2)
                |
             diffsw (MPC)                         same for the N half,
                |                                 which drives voutp
           resetsw N, battery N
   vinn --[R1]--+-- XN ...

   clk, clk_en --> clockgen  --> p1 p1b pre preb p2e p2d p2db p2ab zrst sample
   bias_pd     --> bias      --> ib (one line, 5 uA into each op-amp)
   clk, pd     --> sequencer --> bias_pd, clk_en, ready
```

The blocks are hand-written SPICE subcircuits, one a file, in spice/. The reset core (resetsw, battery and diffsw
of both halves) is drawn and extracted, and every bench that holds it simulates the extracted netlist. The op-amp and
the bias are drawn and signed off extracted on benches of their own (section 4), but the stage's benches still
simulate them as schematics, since with both extracted CI took 30 to 32 minutes. The wake-up
sequencer (rtl/sequencer.sv) is mapped by Yosys to the kit's sky130_fd_sc_hd cells, and `make sequencer` writes it
with the cells' transistors into build/sequencer/sequencer.spice. The benches of the top level (wakeup, power,
stress and powerdown) include that netlist, and the other benches hold the stage alone. The kit's SPICE netlist of
the cells gives no junction areas, so sign-off simulates each of them from the kit's layout, extracted with
capacitance.

| Block | File | Contents |
|---|---|---|
| Bootstrapped reset switch | resetsw.spice | MPP 1/0.15 um, CC of 24 MIM units (2.04 pF), precharge and bootstrap switches |
| Level-shift capacitors | battery.spice | C1 of 4 and C2 of 7 MIM units (0.34 and 0.59 pF), far-plate and Z switches |
| Differential reset switch | diffsw.spice | MPC 0.5/0.15 um |
| Reset core | reset_core.spice | both halves of resetsw and battery, and diffsw, drawn by layout/reset_core.py |
| Op-amp | opamp.spice | drawn by layout/opamp.py, two-stage Miller, lvt NMOS pair, NMOS second stage, switched by en, tail clamped while off, filtered bias lines |
| Bias | bias.spice | drawn by layout/bias.py, beta multiplier on res_high_po, start-up, power-down, inverted pd to the op-amps |
| Clock generator | clockgen.spice | enable latch, gaps timed from the phases themselves, p2e timer, power-down order, 95 MOS |
| Stage | stage.spice | blocks above, R1 20.0 kOhm, R2 21.2 kOhm, Cff 70 fF, R3 65 kOhm in p1, output pull-ups |
| Top level | renewsampler.spice | stage and the wake-up sequencer |
| Conventional stage | conventional.spice | same op-amps and sizes, no bootstrap or cancellation |

## 2. Design

In the reset phase p2 the bootstrapped MPP pulls X up to VDD less a drop of 0.1 to 0.2 V, and three PMOS switches
join Z, the far plate of C1 and the top plate of CC to X. Their gates are at ground, so at sf they have only about
0.15 V of overdrive; the f1 and ct switches are 16 um wide and the Z switch 24 um, so that Z has settled onto X when
p2a falls. In the amplification phase p1 the op-amp holds X at Vb and the output reads 2 Vb less the input,
2 Vb - VDD/2 at mid-scale.

The op-amp is a two-stage Miller amplifier with an lvt NMOS pair, PMOS loads of 0.17 um for the pair's headroom at
sf, and an NMOS second stage on a PMOS source. It is powered only in p1. While it is off its tail is clamped to VDD,
so the pair is off with its source at a fixed level, its PMOS bias line stays biased and the second stage's gate
rests on a 1/20 copy, so it starts near its working point, and the output is held at VDD. Both bias lines are
filtered against the bias block's noise, and both are clamped in power-down. A resistor R3 of 65 kOhm from X to VDD,
switched in during p1, feeds about 7 uA into X that R2 carries, so the output sits about 0.15 V below 2 Vb - VDD/2
and the second stage's PMOS source keeps its headroom at the output's peak; the gain is still set by R1 and R2.

The clock generator times every gap from the phases themselves. p1 waits until p2db, p2ab and p2e have opened, and
p2 until p1b and preb have, each through one gate whose output falls through a res_high_po resistor into a MIM
capacitor. p2e is timed from p2 alone, by an RC ramp into an nfet against a small pfet load that is always on; it
trips lower on the ramp at ff than at ss, which keeps p2e inside 8 to 15 ns over the corners, the box and the
crossings. An enable latch starts the first p1 at the first rising clock edge after clk_en was high with the clock
low, and takes clk_en through its own buffer, so the sequencer's flop drives only gates (Design failures, section
6.7). The generator holds 95 MOS devices, where the first one held 234 and took two thirds of every stage bench's
device evaluations, and draws 8.4 uW (Design failures, section 6.6; the first generator is kept as
spice/clockgen_first.spice).

THD at 31/64 of fs is the sum of two terms read at the sample edges (Design failures, section 13): the Z term, twice
the level held on Z, and the op-amp term, twice the op-amp's error X - Z. R3 cut the op-amp term to -90 dBc at tt
and -78 dBc at sf, from -81 and -70 dBc. The Z term is what the cancellation leaves: the op-amp's input pair adds
capacitance on Z whose charge follows X's reset level, so Vb follows the input by a little. That costs THD (the Z
term, -90 dBc at tt and -77 dBc at sf) and 0.5 dB of gain at DC against 31/64 of fs, and R2 is 4.6% longer than R1
with the source so that the gain is centred on 0 dB between the two (Design failures, sections 13.6 and 13.7). At tt
the two terms are of one size and lie 169 degrees apart, so THD there sits in a null: the thd bench reads -102.7
dBc, where the two terms' magnitudes summed would read -84.1 dBc. The real-number model takes its level of Z from a run of the stage with its op-amps, so it
carries both terms and agrees with that record within 2.3 dB, and within 3.3 dB over the supply and temperature at
tt.

## 3. Results

The table gives every row of the specification and of the project's own configuration at the four sign-off corners:
tt (1.2 V, 27 C), ss (1.14 V, 0 C, high R and C), ff (1.26 V, 70 C, low R and C) and sf (1.14 V, 0 C). Each figure
comes from the bench named beside it in the whole `signoff run signoff/renewsampler.toml` of .ci/run on clean clones
of 06ddfc0 and c96038f, which read the same, with the reset core extracted (capacitance only), the sequencer as the
kit's cells extracted from their layouts where the bench holds it, and the op-amp, bias and clock generator as
schematics. The mismatch row is the worst of 16 fixed-seed samples at tt.

| Row | tt | ss | ff | sf | Limit | Bench |
|---|---|---|---|---|---|---|
| gain_typical, gain (dB) | +0.23 | +0.22 | +0.20 | +0.16 | -0.5 to 0.5 | thd |
| thd (dBc) | -102.5 | -85.8 | -89.9 | -71.7 | at most -60 | thd |
| thd_typical, stretch (dBc) | -102.5 | | | | at most -70 | thd |
| thd_improvement (dB) | 32.0 | | | | at least 10 | conventional |
| hd2_mismatch (dBc) | -80.0 (sample 5) | | | | at most -62 | thd |
| bootstrap_forward_bias (V) | 0.15 | 0.13 | 0.21 | 0.14 | at most 0.3 | stress |
| device_voltage (V) | 1.70 | 1.62 | 1.78 | 1.55 | at most 1.95 | stress |
| wakeup, wakeup_fast (cycles) | 6 | 8 | 6 | 9 | at most 20 (stretch 10) | wakeup |
| ready_margin (cycles) | 7 | 5 | 7 | 4 | at least 0 | wakeup |
| ready_cycles | 13 | 13 | 13 | 13 | at most 20 | wakeup |
| ready_before_release | 0 | 0 | 0 | 0 | at most 0 | wakeup |
| power (mW) | 0.245 | | | | at most 0.6 | power |
| powerdown_current (uA) | 0.001 | 0.000 | 0.062 | 0.001 | at most 1 | powerdown |
| phase_margin (deg) | 88.2 | 87.9 | 86.9 | 81.4 | at least 60 | loop |
| bias_startup (ns) | 161 | 235 | 105 | 256 | at most 1000 | startup |
| model_agreement (dB) | 1.4 | | | | at most 4 | model |
| sequencer_bench, sequencer_reset (count) | 0, 0 | | | | 0 | sequencer |
| flow_violations (count) | 0 | | | | 0 | flow |
| flow_setup_slack, flow_hold_slack (ns) | 15.79, 0.20 | | | | at least 0 | flow |
| dc_gain (dB) | -0.22 | -0.18 | -0.24 | -0.51 | -1 to 1 | dcgain |
| snr, unmet (dB) | 50.6 | 52.3 | 48.2 | 52.8 | at least 52 | noise |
| snr_typical, unmet (dB) | 50.6 | | | | at least 54 | noise |
| clock_gap, smallest gap (ns) | 3.03 | 5.02 | 1.77 | 4.60 | at least 1.5 | clock |
| clock_gap_max, largest gap (ns) | 3.86 | 7.01 | 2.33 | 6.34 | at most 8 | clock |
| clock_p2e (ns) | 10.6 | 12.9 | 9.04 | 14.1 | 8 to 15 | clock |
| clock_p2a_lead (ns) | 5.27 | 7.98 | 3.61 | 5.32 | at least 2 | clock |
| clock_sample_lead (ns) | 1.85 | 3.29 | 1.20 | 2.75 | at least 0 | clock |

The dc_gain, snr, clock and ready rows are the project's own. Every row of the specification that gates is met at
every corner. The wakeup rows are read at a DC input of 0.25 V differential with pd released 30 ns after a falling
edge of clk. At sf a full-scale input with pd released just after a falling edge of clk fails the stretch row
wakeup_fast, while the wakeup row holds; the wakeup bench holds neither that input nor that release phase.
The two noise rows of the project's own are not met and stand in signoff/pending with their figures (Design
failures, section 10.1). Two figures sit in a null at tt: thd reads -102.5 dBc there, where the Z term and the op-amp
term are -90.1 dBc each and 169 degrees apart, and thd_improvement reads 32.0 dB because the conventional bench's
record of the stage reads -101.1 dBc against -69.0 dBc for the conventional stage. Taken as the sum of the two terms'
magnitudes, -84.1 dBc at tt, the improvement would be about 15.1 dB. The worst corner, sf, reads -71.7 dBc against
the design target of -70 dBc, and its two terms summed, -71.2 dBc, meet the plan's budget of -71 dBc by 0.2 dB. The
run of 7ee37e4, before the clock generator's enable buffer (Design failures, section 6.7), read the same figures
within 0.5 dB, except wakeup (7, 9, 6 and 10 cycles), ready_margin and device_voltage at sf (1.74 V), and its 16
mismatch samples read -82.6 dBc at worst, since the buffer's two devices change the draws of the generator's devices
placed after them. The two terms at each corner, `make terms`:

| Term (dBc of the output) | tt | ss | ff | sf |
|---|---|---|---|---|
| Output THD | -102.7 | -86.3 | -90.0 | -71.7 |
| Z term, 2 (Zn - Zp) | -90.1 | -89.2 | -96.9 | -76.7 |
| Op-amp term, 2 ((Xn - Zn) - (Xp - Zp)) | -90.1 | -84.4 | -91.6 | -77.8 |
| Angle between the terms' HD3 (deg) | 169 | 140 | 105 | 71 |
| Each half's HD2 | -59.6 | -56.1 | -68.3 | -49.2 |

(`make terms`: thd bench, reset core extracted, other blocks schematic; doc/data/terms.csv.) The op-amp block bench
(`make opamp-block`) reads the op-amp term within 0.5 dB of this split at tt and sf, and within 1.1 dB with the
op-amp always on, so it is the closed loop's own error (Design failures, section 13.1).

The datasheet (doc/datasheet.rst) gives the curves: spectrum, the 45 points of the box, the supply sweep, the model
over frequency, amplitude, supply and temperature, mismatch, noise, power by block and wake-up, each with the run
that made it. Five planted faults in tests/faults/ are judged in CI: a pull-up on p1, a C1 unit joined to C2 in the
reset core's layout, tap strips left untied to vdd in the op-amp's layout, a wrong digit in R2 and an early ready.

The stage was also run with the op-amp and the bias extracted in every bench, on clean clones of 07528a5 and b0b6f4d
(the same netlists, and the same figures in both). Every row of the specification was met at every corner on its bench.
Against the table above it read thd at tt -104.8 dBc, at ss -83.4 dBc and at sf -71.8 dBc, thd_improvement 33.7 dB,
hd2_mismatch -77.2 dBc at worst of 16 redrawn samples, a phase margin of 84.8, 84.5, 83.3 and 79.3 degrees, a bias
start-up of 198, 291, 135 and 336 ns, a smallest clock gap at ff of 1.69 ns, power 0.243 mW and model_agreement 0.2 dB,
at tt, ss, ff and sf where four figures are given. The extracted op-amp holds its fingers and dummies as 104 MOS devices
against 23 in the schematic, and the bias 30 against 15, so a stage bench holds about 380 MOS devices against 205, and
CI took 29 min 34 s and 32 min 14 s. Until the stage's benches are cut for them, the stage simulates the op-amp and the
bias as schematics (Design failures, section 14.4).

The whole .ci/run on a clean clone of 7ee37e4 with an empty HOME took 15 min 43 s on this machine's 8 cores, with
100.5 CPU-minutes (user and system time of .ci/run and all it started) and nothing else of this project running. Its
longest ngspice run took 304 s (conventional), so the aims of 30 minutes, 150 CPU-minutes and 10 minutes a run were
met with the schematic op-amp and bias. The third clock generator made the difference (Design failures, section 6.6):
it holds 93 MOS devices against 234, so every stage bench held about 40% fewer MOS devices. The longest thd run fell
from 433 s to 142 s, more than the count alone would give, and the cause of the rest has not been profiled.

With the op-amp and the bias extracted in the stage, the whole .ci/run on a clean clone of 07528a5 took 29 min 34 s
and 191.7 CPU-minutes, and on a clean clone of b0b6f4d, with the same netlists, 32 min 14 s and 215.4 CPU-minutes,
each with nothing else of this project running. Both miss the aims of 150 CPU-minutes and of 10 minutes a run (the
conventional bench, which holds four op-amps, ran for 799 and 764 s), and the second misses the 30 minutes, so the
stage's configuration went back to the schematic op-amp and bias. Their verdicts were SIGNOFF OPEN for renewsampler,
whose only open items are the two snr rows of signoff/pending, and SIGNOFF PASS for reset_core, opamp and bias; the
lock check read N/A, since the clones had no lock beside them.

The table gives each bench's runs, its longest run and the minutes of its runs, as `python3 -m measure.run_times`
reads them from the run folders of 39c47a7 (first generator), 7ee37e4 (third generator) and 07528a5 (op-amp and bias
extracted). Every run is one ngspice on one thread, so the minutes of the runs are their CPU-minutes; the model
bench's three runs go side by side and are summed.

| Bench | Runs | Longest run (s): 39c47a7, 7ee37e4, 07528a5 | Minutes: 39c47a7, 7ee37e4, 07528a5 |
|---|---|---|---|
| thd | 20 | 433, 142, 356 | 116.9, 45.1, 99.8 |
| stress | 4 | not kept, 254, 383 | 26.1, 16.5, 23.9 |
| model | 1 (three runs) | 440, 188, 399 | 18.3, 7.8, 16.3 |
| wakeup | 4 | not kept, 151, 185 | 14.1, 8.8, 11.8 |
| conventional | 1 | 789, 304, 799 | 13.2, 5.1, 13.3 |
| startup | 4 | not kept, 25, 182 | 1.6, 1.6, 12.0 |
| dcgain | 4 | not kept, 25, 58 | 4.0, 1.5, 3.6 |
| powerdown | 4 | not kept, 42, 64 | 3.9, 2.6, 4.0 |
| clock | 4 | not kept, 29, 63 | 3.3, 1.8, 3.8 |
| power | 1 | 196, 115, 162 | 3.3, 1.9, 2.7 |
| faults pullup_on_p1 and r2_digit | 8 | not kept, 44, 53 | about 7, 4.0, 5.9 |
| loop, noise | 4 each | not kept, 1, 1 | 0.0, 0.0, 0.2 |
| All runs | 63 | 789, 304, 799 | 211.5, 96.9, 197.2 |

The figures of 39c47a7 were read from its run folders in an earlier session, and those folders were lost with the
machine before every bench's longest run was written down. The startup bench holds three biases and six op-amps as
their loads, all extracted now, so it grew the most.

| Run | Wall time | Spec check | Faults | CPU-minutes |
|---|---|---|---|---|
| c96038f | 16 min 44 s | 781 s | 96 s | 104.2, whole .ci/run |
| b0b6f4d, op-amp and bias extracted | 32 min 14 s | 1,670 s | 149 s | 215.4, whole .ci/run |
| 07528a5, op-amp and bias extracted | 29 min 34 s | 1,556 s | 108 s | 191.7, whole .ci/run |
| 06ddfc0 | 17 min 6 s, shared in part | 885 s | 80 s | 103.2, whole .ci/run |
| 7ee37e4 | 15 min 43 s | 782 s | 91 s | 100.5, whole .ci/run |
| 28eaf77 | 44 min 37 s, shared throughout | 2,330 s | 201 s | 228.7, whole .ci/run |
| 39c47a7 | 33 min 0 s, shared for 12 min | 1,746 s | 122 s | 189.5, whole .ci/run |
| 1658cd7 | 63 min 20 s, shared throughout | 3,543 s | 133 s | 243.2, whole .ci/run |
| dfd3e2a | 37 min 15 s | 1,968 s | 137 s | 234.9, whole .ci/run |
| a660a70 | 49 min 38 s | 2,525 s | 295 s | 279, spec check alone |

The run of 06ddfc0, which adds the clock generator's enable buffer, took 17 min 6 s and 103.2 CPU-minutes, with its
longest run at 365 s (conventional), while DRC, extraction and simulation runs of the op-amp's and the bias's layouts
shared the machine for part of it. The run of c96038f, with the stage on the schematic op-amp and bias again and the
drawn blocks signed off in their own configurations, read every figure of 06ddfc0 exactly, in 16 min 44 s and 104.2
CPU-minutes with its longest run at 319 s and nothing else of this project running; its verdicts were SIGNOFF OPEN
for renewsampler (the two snr rows) and SIGNOFF PASS for reset_core, opamp and bias.

## 4. Layout

The reset core, the op-amp and the bias are drawn by klayout.db scripts in layout/, which `make layout` runs into
build/layout/. The scripts share the drawing of MOS devices with fingers, tap strips, tracks, res_high_po resistors,
MIM capacitors and labels from layout/devices.py, and each holds only its own placement. Each block has its own
configuration of kind analog, which simulates it extracted (capacitance only) on its own bench. The stage's benches
simulate the reset core extracted and the op-amp and the bias as schematics (section 3). The clock generator and the
top-level wiring between the blocks stay schematic, with estimated wire loads on X and the outputs. The table gives
each block's checks from `signoff run` in the CI runs of 07528a5 and b0b6f4d, which read the same.

| Block | Area (um2) | Wiring (fF) | drc | lvs | Own row |
|---|---|---|---|---|---|
| Reset core | 10,397 (100.9 x 103.0 um) | 748 | no violation, KLayout and Magic | 97 devices, 13 ports match | core_stress.forward_bias_v |
| Op-amp | 6,026 (48.3 x 124.9 um) | 653 | no violation, KLayout and Magic | 28 devices, 9 ports match | loop.phase_margin_deg |
| Bias | 998 (37.0 x 27.0 um) | 80 | no violation, KLayout and Magic | 16 devices, 6 ports match | startup.start_ns |

The table gives each block's own row at the four corners from the same run.

| Row | tt | ss | ff | sf | Limit | Configuration |
|---|---|---|---|---|---|---|
| core_stress.forward_bias_v (V) | 0.18 | 0.18 | 0.23 | 0.18 | at most 0.3 | reset_core, SIGNOFF PASS |
| phase_margin (deg) | 85.0 | 84.8 | 82.9 | 79.3 | at least 60 | opamp, SIGNOFF PASS |
| bias_startup (ns) | 190 | 281 | 130 | 326 | at most 1000 | bias, SIGNOFF PASS |

### 4.1 Reset core

The two halves are mirror images about the axis of MPC. C1, C2 and CC are built from one MIM unit of 6.33 x 6.33 um
(85 fF), 35 units a half in 5 columns and 7 rows, ringed by dummy units, each capacitor with its centroid at the
centre of the map (P half, rows from the top, columns from the axis outward; c is CC, 1 is C1, 2 is C2):

```
c c c c c
c c 2 c c
c 1 2 1 c
c 2 2 2 c
c 1 2 1 c
c c 2 c c
c c c c c
```

![reset_core layout drawn by layout/reset_core.py](doc/reset_core_layout.png)

*Reset core, drawn by layout/reset_core.py (`make layout-png`).*

### 4.2 Op-amp

The op-amp is drawn in four rows between their routing channels: the PMOS loads and the output source, the PMOS
filter and switch devices, the lvt input pair and the ibf filter, and the NMOS bias mirror, second stage and
switches, with the res_high_po resistors and Cc below. The input pair and the loads are interdigitated in common
centroid (x A B B A A B B A ... A x, with a dummy finger at each end), and the mirrors are split into islands placed
symmetrically about their reference device, with a dummy island at each end. Cc is one 17.2 x 17.2 um MIM
capacitor, and each resistor group has dummies at both ends. An n-tap ring holds the PMOS rows in their well and
p-tap rings hold the NMOS rows and the passives. Every port, and d1, d2 and pb, is labelled on met2. Its bench,
bench/opamp_loop.sp, holds the extracted op-amp alone, loaded as in the amplification phase and fed from the
schematic bias. A planted fault ties the tap strips to the vss tracks only (tests/faults/opamp_well_untied.patch),
and LVS finds the eleven PMOS bodies on a floating well.

![opamp layout drawn by layout/opamp.py](doc/opamp_layout.png)

*Op-amp, drawn by layout/opamp.py (`make layout-png`).*

### 4.3 Bias

The beta multiplier's PMOS mirror pair is one common-centroid diffusion (XMp1 XMp2 XMp2 XMp1), XMn2 is split in two
halves on either side of XMn1, and the resistor is one straight 0.35 x 26 um stripe between two dummies. The kick
node's wiring is kept to about 5 fF, since only XMsup's 0.16 uA charges it at the release (Design failures, section
14.2). Its bench, bench/bias_startup.sp, is the startup bench with the extracted bias alone and the schematic
op-amps as its loads.

![bias layout drawn by layout/bias.py](doc/bias_layout.png)

*Bias, drawn by layout/bias.py (`make layout-png`).*

## 5. Set-up

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45, Yosys, Icarus,
KLayout's Python module and the SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed
off. The measurements are Python 3 with numpy, the plots use matplotlib, and the tests use pytest.

```
python3 -m pip install -r requirements.txt
make thd      # draws the reset core, op-amp and bias, then runs the THD bench at typical
make test     # measurement tests, the drawn blocks, the sequencer and the whole sign-off
```

`make BENCH CORNER=ss` runs one bench at one corner and builds what it needs first. `make crossings` runs the
crossings of Corner crossings, section 2. `make terms` prints the Z and op-amp terms at the four corners into
doc/data/terms.csv, and `make opamp-block` runs the op-amp block bench into doc/data/opamp_block.csv. `make
spectrum`, `make sweeps`, `make supply-sweep`, `make box`, `make clock-box`, `make mismatch`, `make noise`, `make
power-split`, `make letter`, `make wakeup-curve` and `make model-sweep` run the datasheet's curves outside CI and
record them in doc/data/, and `make plots` draws their figures in doc/.
