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

4.2 THD at ss, still missed
   At ss, 1.14 V and 0 C the thd bench reads -48.9 dBc against the limit of
   -60 dBc, with the fundamental 20 degrees late, while tt and ff read -89 and
   -93 dBc (schematic, scratch runs of the thd deck). Each attempt below was a
   full thd run at ss.

   ============================================  ===========
   Attempt                                       THD at ss
   ============================================  ===========
   First cut, Z switch 0.5 um, C1 switch 1 um    -23.4 dBc
   Z and C1 switches 2 um (kept)                 -48.9 dBc
   Z and C1 switches 4 um, CC top switch 8 um    -45.1 dBc
   d2 held at the ib level while off             -42.1 dBc
   the same with wider clamp switches            -42.2 dBc
   twice the bias current, 10 uA into ib         -48.9 dBc
   input pair at a third of its width            -49.4 dBc
   ============================================  ===========

   The op-amp's turn-on at ss is slow (the output falls to 0.3 V and X is
   dragged 0.3 V below Z), but a faster and cleaner turn-on did not move the
   figure, so the op-amp's settling is not the limit. The run shows Z, the far plate of C1
   and G following X through switches whose gates see only X, about 0.95 V
   at ss. X moves with the input through the whole reset phase, so each of
   the three nodes lags it by its own time constant, and their differences,
   nonlinear in X, remain in Vb at the end of p2. The residue is also static.
   With a DC input of 0.25 V the wakeup bench settles at 0.350 V at ss against
   0.2515 V at tt (whole run, schematic), so Z, f1 and G also fall short of
   X within p2 at ss, which points at their settling as well as their lag.
   The next step is to match those time constants or to drive the X-side
   switches from the bootstrapped gate. The row stays in signoff/pending with
   its best figure.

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
