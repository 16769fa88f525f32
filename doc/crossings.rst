.. ============================================================================
.. crossings.rst       corner crossings of the stage blocks
.. ============================================================================

Corner crossings
================

1. Crossing corners
-------------------

The sign-off corners move process, supply, temperature and the passives in the
same direction. The four crossings below pair them the other way, each within
the ranges of the specification. They are defined in crossings/crossings.toml,
which includes the sign-off configuration of the stage and adds the four
corners. CI runs only the configurations in signoff/, so it never runs them.

The table gives the crossing corners.

=========  =======  ======  ===========  ========
Corner     Devices  Supply  Temperature  R and C
=========  =======  ======  ===========  ========
ss_1v26    ss       1.26 V  0 C          high
ff_1v14    ff       1.14 V  70 C         low
ss_rclow   ss       1.14 V  0 C          low
ff_rchigh  ff       1.26 V  70 C         high
=========  =======  ======  ===========  ========

``make crossings`` runs the shortest bench of each block at the four
crossings, two runs at a time, and then the thd bench at ss_rclow. Each run
leaves its deck, log and figures under build/crossings/blocks/spec/ and
build/crossings/thd/spec/, and the target prints the row tables of both runs.
The whole target takes about 9 minutes on two cores. Note that ``--corner``
replaces the corners of every row, so rows that the specification holds at tt
alone (gain_typical, thd_typical) are printed at the crossings as well and
judge nothing there.

2. Results
----------

Every figure below comes from ``make crossings`` with the reset core
extracted and the other blocks as schematics, on the stage in use (R3 and
the op-amp's tail clamp, R2 of 64 um, X-side switches of 16 and 24 um,
op-amp loads of 0.17 um, filtered and clamped bias lines, one bias line for
both halves). The target took about 12 minutes of wall time while the CI
run of 39c47a7 shared the machine. The table gives each block's bench and
figures at the four crossings.

===============  =======  ==================  ===========  =======  =======  ========  =========
Block            Bench    Figure              Limit        ss_1v26  ff_1v14  ss_rclow  ff_rchigh
===============  =======  ==================  ===========  =======  =======  ========  =========
Op-amp           loop     phase margin (deg)  >= 60        92.7     84.7     79.7      96.6
Op-amp           loop     DC gain (dB)                     52.1     45.4     50.6      46.5
Bias             startup  start (ns)          <= 1000      172      133      194       134
Clock generator  clock    smallest gap (ns)   >= 1.5       3.32     2.09     4.53      1.89
Clock generator  clock    largest gap (ns)    <= 8         4.56     2.97     6.42      2.79
Clock generator  clock    p2e (ns)            8 to 15      12.96    8.35     8.96      14.62
Clock generator  clock    p2a lead (ns)       >= 2         5.17     2.78     4.70      3.67
Clock generator  clock    sample lead (ns)    >= 0         1.42     1.11     1.80      1.01
Reset core       wakeup   cycles              <= 20        6        6        8         6
Reset core       wakeup   settled (V)                      0.246    0.240    0.238     0.250
Stage            thd      THD (dBc)           <= -60                         -96.5
Stage            thd      gain (dB)           -0.5 to 0.5                    +0.24
===============  =======  ==================  ===========  =======  =======  ========  =========

Every block meets every row at every crossing, and the wake-up stretch row
(10 cycles) holds there too at the wakeup bench's DC input of 0.25 V
differential with pd released 30 ns after a falling edge of clk.

3. Clock generator
------------------

p2e ends when two RC timers have both run out. The first starts at the falling
clock edge, so the slow gates ahead of p2 at ss come out of p2e and leave
their time to p2d. The second starts with p2 and sets a least length where
fast passives meet slow transistors. p1 rises as soon as p2d has opened and
one gap has passed, and only its fall is held back behind sample. In
power-down, pre and zrst follow the release of p2 through two more gates than
before.

The table gives the clock bench at the sign-off corners and the crossings
from the first crossing run, before the reset core was drawn (``signoff sim``
of the clock bench, schematic). The gaps run from the later
edge of one phase pair (true and complement) to the earlier edge of the next.

=========  ====  =====  ====  ========  ===========  ============  ===========
Corner     p1    p2e    p2d   p2a lead  sample lead  smallest gap  largest gap
=========  ====  =====  ====  ========  ===========  ============  ===========
tt         94.3  10.5   85.7  3.93      1.28         2.64          3.73
ss         89.1  13.2   79.6  7.00      2.01         4.97          6.88
ff         96.6  8.20   89.4  2.41      0.88         1.62          2.33
ss_1v26    92.4  12.96  82.9  5.29      1.43         3.30          4.55
ff_1v14    95.7  8.34   88.4  2.87      1.11         2.07          2.97
ss_rclow   91.4  8.97   82.9  4.87      1.81         4.49          6.36
ff_rchigh  95.2  14.61  83.7  3.75      1.01         1.87          2.80
=========  ====  =====  ====  ========  ===========  ============  ===========

All figures are in ns. The first p1 after clk_en is 97.8 to 100.0 ns long at
every corner. In power-down the p2 switches open 1.1 to 3.3 ns after clk_en
falls, and pre and zrst follow them by 1.76 ns at ff and 5.45 ns at ss.

Three things were mended on the first crossing run.

* p2e read 5.7 ns at ss_rclow and 14.8 ns at ff_rchigh (clock bench,
  schematic), because its end was timed from the clock edge by an RC while its
  start follows the gates. The second timer, started by p2, was added. A timer
  started by p2 alone spread 2.0 to 1 between ss and ff (14.9 and 7.5 ns),
  wider than the 8 to 15 ns window, since the RC ramp alone moves 1.65 to 1
  between those corners.
* p1 rose behind the sample-lead RC, which put 7.8 ns between p2d and p1 at
  ss. Only its fall goes through the RC now (6.9 ns).
* The power-down gap from p2d to pre and zrst was 1.52 ns at ff, because both
  followed p1_allow through two gates fewer than pre does in a running cycle.
  A pair of inverters, the first with a 0.6 um nfet, now delays p1_allow for
  them (1.76 ns).

A first mend started the clock-edge timer at the fall of the p1 request
(p1_delayed) instead and widened the gap from p2e to p2d. It gave p2e 14.6 ns
and the gap 6.6 ns at ss, so p2d was 3.2 ns shorter there, and THD at ss fell
from -46.0 to -40.0 dBc (``signoff sim`` of the thd bench, ss, schematic). The
timer therefore stays on the clock edge and the gap on the common gap cell.
On the reset core and op-amp of that time the final clock generator read
-47.1 dBc and -0.49 dB at ss against -46.0 dBc and -0.45 dB before it
(``signoff sim`` of the thd bench, ss, schematic). With reltol at 1e-5 the two
read -49.1 and -49.0 dBc with gains of -0.58 and -0.57 dB, so the clock
generator left THD and gain at ss where they were. The present design reads
-69.2 dBc and -0.15 dB at ss with it (thd bench, extracted core).

The clock generator draws 8.0 uA at tt while running, with its real loads
(clock bench with the generator on its own supply source, scratch copy), 1.1
uA more than before the mend. In power-down at ff, 1.26 V and 70 C it leaks 10
nA of the stage's 31 nA (powerdown bench, same method).

4. Reset core at ss with low R and C
------------------------------------

Before the X-side switches were widened and the op-amp's off-state levels
changed, ss_rclow was the worst case of the stage. The wakeup bench settled
at 0.397 V against 0.244 V at the other crossings, and the thd bench read
-33.9 dBc and -1.06 dB (schematic core). A short run of the thd deck at ss
and ss_rclow with the inner nodes saved showed why. The table gives the P
half at the fall of p2a, when Z is sampled, over the cycles 17 to 24 (worst
of those cycles).

===================  ==========  ==========
Node at p2a fall     ss          ss_rclow
===================  ==========  ==========
X                    0.95 V      0.92 V
X less f1            85 mV       155 mV
X less Z             -30 mV      -28 mV
G                    -58 mV      -86 mV
===================  ==========  ==========

Low R1 and R2 draw more reset current through MPP, so X sat about 30 mV
lower and the 2 um switch that joins the far plate of C1 to X had even less
overdrive than at ss. This is the mechanism of the thd row at ss (Design
failures, section 3.3), made worse. With the present design the same
crossing reads -68.3 dBc and settles at 0.236 V (section 2).

5. Simulator floor at ss
------------------------

On the design before the X-side switches were widened, the sampled output of
the wakeup bench at ss wandered by 0.2 to 0.3 mV from cycle to cycle at the
project's reltol of 1e-4, while the measurement asks the last four samples
to agree within 0.1 mV. With reltol at 1e-5 the same deck held within 0.02 mV
and read 11 cycles, so the wander was numerical, and it decided by chance
whether the figure existed. The present design settles within the band at
ss (5 cycles, wakeup bench, extracted core) and at every crossing. It was not
run again at 1e-5, so the margin of the measurement over the simulator's
floor is known only for the earlier design.

6. Rows kept
------------

The clock generator's budget is kept as five rows of the project's own
configuration (clock_gap, clock_gap_max, clock_p2e, clock_p2a_lead and
clock_sample_lead), judged on the clock bench at every sign-off corner in CI.
They hold at the crossings too. Their narrowest margins are on p2e, 8.20 ns
at ff and 14.61 ns at ff_rchigh. No crossing corner is added to
CI, since each would rerun every bench of the stage.

7. Wake-up sequencer at the crossings
-------------------------------------

The wakeup and powerdown benches were run again at the four crossings with
the sequencer as the kit's cells extracted from their layouts (``signoff sim
crossings/crossings.toml wakeup powerdown --corner
ss_1v26,ff_1v14,ss_rclow,ff_rchigh --samples 0``, reset core extracted, other
blocks schematic). Every row is met. The table gives the figures, the wake-up
figures in clock cycles from the release of pd.

=========  ======  =====  ============  ============  ========
Corner     Settle  Ready  Ready margin  Ready early   idd (uA)
=========  ======  =====  ============  ============  ========
ss_1v26    7       13     6             0             0.085
ff_1v14    6       12     6             0             0.163
ss_rclow   9       13     4             0             0.081
ff_rchigh  6       12     6             0             0.176
=========  ======  =====  ============  ============  ========
