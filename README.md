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
| Bootstrapped reset switch | resetsw.spice | MPP 1/0.15 um, CC 2 pF, precharge and bootstrap switches |
| Level-shift capacitors | battery.spice | C1 0.34 pF, C2 0.6 pF, far-plate and Z switches |
| Differential reset switch | diffsw.spice | MPC 0.5/0.15 um |
| Reset core | reset_core.spice | both halves of resetsw and battery, and diffsw |
| Op-amp | opamp.spice | two-stage Miller, lvt NMOS pair, NMOS second stage, switched by en |
| Bias | bias.spice | beta multiplier on res_high_po, start-up, power-down |
| Clock generator | clockgen.spice | enable flip-flop, non-overlapping phases, power-down order |
| Stage | stage.spice | blocks above, R1 = R2 = 20 kOhm, Cff 70 fF, output pull-ups |
| Top level | renewsampler.spice | stage and the pd inverter |
| Conventional stage | conventional.spice | same op-amps and sizes, no bootstrap or cancellation |

## 2. Results

RESULTS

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
