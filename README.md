# renewsampler

renewsampler is a 1.2 V pseudo-differential input sampling stage on SKY130 for the diagnostic-monitor ADC of an
optical-link transceiver. It samples at 5 MS/s and holds THD below -60 dBc near Nyquist without clock boosting.
Each half is a switched-opamp, unity-gain-reset inverting stage with no series switch in the signal path. Its PMOS
reset switch is bootstrapped by a capacitor precharged to VDD, the virtual-ground node and the bootstrapped gate
are sampled onto the level-shift capacitors C1 and C2 so that the switch's residue cancels, and a differential
reset switch of half size joins the two halves. The technique follows D. Chang and U. Moon, "1V input sampling
circuit with improved linearity", Electronics Letters, 2001.

## 1. Block diagram

```
   vinp --[R1]--+-- XP ---------------(-) opamp P --+-- voutn
                |    +---- R2 || Cff ---------------+
                |    |                (+) ZP
           resetsw P (MPP, CC, G)   battery P (C1, C2)
                |
             diffsw (MPC)                         same for the N half,
                |                                 which drives voutp
           resetsw N, battery N
   vinn --[R1]--+-- XN ...

   clk, clk_en --> clockgen --> p1 p1b pre preb p2e p2d p2db p2ab zrst sample
   bias_pd     --> bias     --> ibp, ibn (5 uA into each op-amp)
   pd          --> inverter --> clk_en   (stands in for the wake-up sequencer, not built yet)
```

The blocks are hand-written SPICE subcircuits, one a file, in spice/.

| Block | File | Contents |
|---|---|---|
| Bootstrapped reset switch | resetsw.spice | MPP 1/0.15 um, CC of 24 MIM units (2.04 pF), precharge and bootstrap switches |
| Level-shift capacitors | battery.spice | C1 of 4 and C2 of 7 MIM units (0.34 and 0.59 pF), far-plate and Z switches |
| Differential reset switch | diffsw.spice | MPC 0.5/0.15 um |
| Reset core | reset_core.spice | both halves of resetsw and battery, and diffsw |
| Op-amp | opamp.spice | two-stage Miller, lvt NMOS pair, NMOS second stage, switched by en |
| Bias | bias.spice | beta multiplier on res_high_po, start-up, power-down |
| Clock generator | clockgen.spice | enable flip-flop, non-overlapping phases, power-down order |
| Stage | stage.spice | blocks above, R1 = R2 = 20 kOhm, Cff 70 fF, output pull-ups |
| Top level | renewsampler.spice | stage and the pd inverter |
| Conventional stage | conventional.spice | same op-amps and sizes, no bootstrap or cancellation |

## 2. Results

The table gives every row of the specification from the last whole `signoff run signoff/renewsampler.toml`, on
schematic netlists with estimated wire loads (nothing is drawn or extracted yet). Each figure comes from the bench
named beside it at the corners of the specification: tt (1.2 V, 27 C), ss (1.14 V, 0 C, high R and C) and ff
(1.26 V, 70 C, low R and C). The mismatch row is the worst of 16 fixed-seed samples at tt.

| Row | tt | ss | ff | Limit | Bench | Netlist |
|---|---|---|---|---|---|---|
| gain_typical, gain (dB) | -0.12 | -0.45 | -0.13 | -0.5 to 0.5 | thd | schematic |
| thd (dBc) | -89.1 | **-46.0, missed** | -90.7 | at most -60 | thd | schematic |
| thd_typical, stretch (dBc) | -89.1 | | | at most -70 | thd | schematic |
| thd_improvement (dB) | 19.8 | | | at least 10 | conventional | schematic |
| hd2_mismatch (dBc) | -73.1 (worst sample) | | | at most -62 | thd | schematic |
| bootstrap_forward_bias (V) | 0.17 | 0.18 | 0.21 | at most 0.3 | stress | schematic |
| device_voltage (V) | 1.78 | 1.74 | 1.84 | at most 1.95 | stress | schematic |
| wakeup (cycles) | 4 | 11 | 2 | at most 20 | wakeup | schematic |
| wakeup_fast, stretch (cycles) | 4 | **11, missed** | 2 | at most 10 | wakeup | schematic |
| power (mW) | 0.183 | | | at most 0.6 | power | schematic |
| powerdown_current (uA) | 0.0025 | 0.0019 | 0.030 | at most 1 | powerdown | schematic |
| phase_margin (deg) | 76.6 | 76.1 | 75.9 | at least 60 | loop | schematic |
| bias_startup (ns) | 43 | 76 | 25 | at most 1000 | startup | schematic |
| model_agreement | not built | | | at most 4 dB | | |
| sequencer and flow rows | not built | | | | | |

THD at ss is the one figure missed, and it stands in signoff/pending with the rows of the parts not built yet (the
sequencer, the model, the reset core's layout, the planted faults and the datasheet). doc/failures.rst gives the
attempts at ss and what the runs show of its cause. The conventional bench also reads -68.0 dBc for the
conventional stage and -68.6 dBc for the letter's conventional circuit without MPC, against -87.8 dBc for the stage
in the same run (tt, schematic). device_voltage is bounded from above by the largest difference between any two
nodes at one instant, so it is never lower than the real worst device.

The clock generator samples clk_en at the rising edge of clk and clears its phases at once when clk_en falls, so
a clk_en pulse that ends a few ns after the waking clock edge cuts the first p1 short. Its own scratch runs showed a
1.2 ns p1 at ff for a 7 ns pulse, and none at tt or ss. A sequencer that moves clk_en only on clock edges never
makes such a pulse.

THD is a noiseless transient figure. A floor run of the same sources, source resistance, time step and record into a
linear RC network (`make floor`, tt, configured netlists) reads -220 dBc, far below the -95 dBc that a THD figure
needs before it is trusted. The whole run took 800 s on 8 cores, most of it in the conventional bench, which holds
three stages in one transient.

## 3. Set-up

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
SKY130 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. The measurements are
Python 3 with numpy, tested with pytest. They need nothing from scipy so far, so it is not installed.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the measurement tests and then `signoff run signoff/renewsampler.toml`. `make thd` runs the THD
bench at typical and prints its figures, and `make BENCH CORNER=ss` runs one bench at one corner.

## 4. Reset core layout

The reset core is drawn by layout/reset_core.py, a klayout.db script that `make layout` runs into
build/layout/reset_core.gds. The two halves are mirror images about the axis of MPC. The switches sit in a PMOS
and an NMOS row below the capacitor arrays, each with its tap strip, and every net runs on a met2 track reached by
met1 stubs. The devices are placed from a table at the top of the script, so a new switch or a new width is an edit
of that table and of its row's placement list.

C1, C2 and CC are built from one MIM unit of 6.33 x 6.33 um (85 fF). Each half holds 35 units in 5 columns and
7 rows, ringed by dummy units whose plates are both tied to vss, and the halves share the dummy column on the axis.
The map below gives the P half, rows from the top and columns from the axis outward (c is CC, 1 is C1, 2 is C2).
Each capacitor has its centroid at the centre of the map, so a = C2/(C1 + C2) = 7/11 holds under a linear gradient.

```
c c c c c
c c 2 c c
c 1 2 1 c
c 2 2 2 c
c 1 2 1 c
c c 2 c c
c c c c c
```

The schematics write C1, C2 and CC as repeated units, so that they match the layout after parallel units are
merged, and no longer carry the estimated wire loads. The results of section 2 predate that change. The table gives
the figures of `signoff run signoff/reset_core.toml --only drc,lvs,pex` on the drawn core.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck and in Magic's full rules |
| lvs | 97 devices and 13 ports match |
| pex | capacitance only, 698 fF of wiring |
| Area | 10,195 um2 (100.9 x 101.0 um), of which 4,688 um2 is capm |

![reset_core layout drawn by layout/reset_core.py](doc/reset_core_layout.png)

*Reset core, drawn by layout/reset_core.py (`make layout-png`).*
