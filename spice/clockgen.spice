* ============================================================================
* clockgen.spice        non-overlapping clock generator
* ============================================================================

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------

* Defaults are minimum logic (nfet 0.42/0.15, pfet 0.84/0.18) to keep switching
* current low. Every pfet is 0.18 um long because that cuts its leakage at ff
* and 70 C about thirtyfold against 0.15 um.

* In every stack, input a sits next to the output and the last input next to
* the rail. Keep that order when editing, because it sets the edge timing.

.subckt clockgen_inv a y vdd vss wn=0.42 wp=0.84
XMN  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMP  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_inv

.subckt clockgen_nand2 a b y vdd vss wn=0.42 wp=0.84
XMNA  y      a  stack  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  stack  b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  y      b  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nand2

.subckt clockgen_nand3 a b c y vdd vss wn=0.42 wp=0.84
XMNA  y      a  upper  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  upper  b  lower  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNC  lower  c  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  y      b  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPC  y      c  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nand3

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=0.84
XMNA  y      a  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  y      b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  stack  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  stack  b  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nor2

.subckt clockgen_nor3 a b c y vdd vss wn=0.42 wp=0.84
XMNA  y      a  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  y      b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNC  y      c  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  upper  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  upper  b  lower  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPC  lower  c  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nor3

* y = not (a and (b or c))
.subckt clockgen_oai21 a b c y vdd vss wn=0.42 wp=0.84
XMNA  y      a  stack  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  stack  b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNC  stack  c  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  y      b  upper  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPC  upper  c  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_oai21

.subckt clockgen_tgate a b gate_n gate_p vdd vss wn=0.42 wp=0.84
XMN  a  gate_n  b  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMP  a  gate_p  b  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_tgate

* ----------------------------------------------------------------------------
* delays
* ----------------------------------------------------------------------------

* Each delay takes one edge of a gate through a res_high_po resistor into a MIM
* capacitor, and the gate after it squares the ramp. The other edge is at once.
* Ramps fall through nfets wherever the timing allows. At ss, 1.14 V and 0 C
* the pfet needs 0.87 V of gate for 1 uA/um, and a ramp it drives follows the
* pfet more than the resistor.

* inverter, rising late
.subckt clockgen_late_rise a y vdd vss lres=10 wcap=4
XMN  y     a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMP  pull  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26
XR   pull  y  vss       sky130_fd_pr__res_high_po   w=0.35    l={lres}
XC   y     vss          sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
.ends clockgen_late_rise

* inverter, falling late
.subckt clockgen_late_fall a y vdd vss lres=10 wcap=4 wp=0.84
XMN  sink  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42   l=0.15  ad=0.12          as=0.12          pd=1.42            ps=1.42
XMP  y     a  vdd  vdd  sky130_fd_pr__pfet_01v8  w={wp}   l=0.18  ad={0.29*wp}    as={0.29*wp}    pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XR   y     sink  vss    sky130_fd_pr__res_high_po   w=0.35    l={lres}
XC   y     vss          sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
.ends clockgen_late_fall

* nand2, falling late
.subckt clockgen_late_nand2 a b y vdd vss lres=10 wcap=4 wn=0.42
XMNA  sink   a  stack  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  stack  b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XMPB  y      b  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XR    y      sink  vss      sky130_fd_pr__res_high_po   w=0.35    l={lres}
XC    y      vss            sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
.ends clockgen_late_nand2

* nand3, falling late
.subckt clockgen_late_nand3 a b c y vdd vss lres=10 wcap=4 wn=0.42
XMNA  sink   a  upper  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  upper  b  lower  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNC  lower  c  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XMPB  y      b  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XMPC  y      c  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XR    y      sink  vss      sky130_fd_pr__res_high_po   w=0.35    l={lres}
XC    y      vss            sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
.ends clockgen_late_nand3

* nand2, both edges late
.subckt clockgen_slow_nand2 a b y vdd vss lrise=10 lfall=10 wcap=4 wn=0.42
XMNA  sink   a  stack  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  stack  b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  pull   a  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XMPB  pull   b  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24         as=0.24         pd=2.26             ps=2.26
XRR   pull   y     vss      sky130_fd_pr__res_high_po   w=0.35    l={lrise}
XRF   y      sink  vss      sky130_fd_pr__res_high_po   w=0.35    l={lfall}
XC    y      vss            sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
.ends clockgen_slow_nand2

* p2e timer
* y is low from the rise of p2 until the ramp has fallen. The load pfet is
* always on, so y rises where the ramp's nfet carries less than the load, near
* the nfet threshold. That trip sits lower on the ramp at ff than at ss, which
* takes out the slower gates at ss; a CMOS inverter on a ramp spread p2e 1.9:1
* or more over the corners against the window's 1.875:1. The load draws
* current only while p2 is high and the ramp is up.
* Keep the resistor 1 um wide and the capacitor 12 um: at 0.35 um and 5.6 um
* the kit's poly width and capacitor edge spread the RC 1.97:1 against 1.82:1.
.subckt clockgen_timer p2 y vdd vss lres=100 wcap=12
Xdrive  p2     drive                 vdd  vss  clockgen_inv  wn=4.0          $ strong, so the resistor sets the ramp
XR      drive  ramp   vss  sky130_fd_pr__res_high_po   w=1       l={lres}
XC      ramp   vss         sky130_fd_pr__cap_mim_m3_1  w={wcap}  l={wcap}
XMNA    y      p2     stack  vss  sky130_fd_pr__nfet_01v8  w=6.0   l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58  $ width against the load sets the trip
XMNB    stack  ramp   vss    vss  sky130_fd_pr__nfet_01v8  w=6.0   l=0.15  ad=1.74  as=1.74  pd=12.58  ps=12.58
XMPA    y      p2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26   ps=2.26
XMPL    y      vss    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ load, a longer one made p2e follow the pfet corner
.ends clockgen_timer

* ----------------------------------------------------------------------------
* enable
* ----------------------------------------------------------------------------

* run rises at the first rising clock edge after en was high with the clock
* low, and falls at once with en.
* armed is held on its own capacitance while the clock is high. en low clears
* it, so that a short low pulse on en cannot start a cut p1 in the same half.
* The arming gate takes en from the generator's own buffer. Joined to en, it
* let the disarm nfet hold the sequencer's clk_en flop at 50 mV through the low
* clock, which cost a cycle of wake-up.
.subckt clockgen_enable clk clk_n en run run_n vdd vss
Xen_n     en       en_n                    vdd  vss  clockgen_inv
Xen_buf   en_n     en_buf                  vdd  vss  clockgen_inv
Xarm      en_buf   armed  clk_n  clk       vdd  vss  clockgen_tgate
XMdisarm  armed    en_n   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42

* run_n = not (en and (run or (clk and armed)))
XMNE      run_n    en     hold   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMNR      hold     run    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMNC      hold     clk    start  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMNA      start    armed  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMPE      run_n    en     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMPR      run_n    run    idle   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMPC      idle     clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26
XMPA      idle     armed  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26
Xrun      run_n    run                     vdd  vss  clockgen_inv
.ends clockgen_enable

* ----------------------------------------------------------------------------
* generator
* ----------------------------------------------------------------------------

.subckt clockgen clk en p1 p1b pre preb p2e p2d p2db p2ab zrst sample vdd vss

* clock and enable
Xclk_n       clk         clk_n                                vdd vss  clockgen_inv         wn=0.84 wp=2.0                  $ p2's nand and the arming gate
Xenable      clk         clk_n      en         run     run_n  vdd vss  clockgen_enable
Xrun_late    run_n       run_late                             vdd vss  clockgen_late_rise   lres=80 wcap=4                  $ outlasts run to p1b at the first p1

* p1 with a late fall
Xp1_n        clk         run        allow1     p1_n           vdd vss  clockgen_nand3       wn=1.26 wp=1.68                 $ drives the hold and sample
Xp1_hold     p1_n        p1_soft                              vdd vss  clockgen_late_fall   lres=14 wcap=3 wp=1.68          $ sample lead
Xp1b         p1_soft     p1b                                  vdd vss  clockgen_inv         wn=1.0 wp=3.0                   $ p1's driver and the stage's p1b
Xp1          p1b         p1                                   vdd vss  clockgen_inv         wn=1.6 wp=12.0                  $ 200 fF of op-amp switches
Xsample      p1_n        p1b        sample                    vdd vss  clockgen_nor2        wn=0.84 wp=3.0                  $ 50 fF, falls from p1_n alone

* precharge and reset
* pre and zrst take run_late and allow1_n as ramps, with no squaring gate. In
* power-down, pre and zrst rise one gap after the p2 switches open, and zrst
* also one gap after p1 falls.
Xpre         p1b         run_late   allow1_n   pre            vdd vss  clockgen_oai21       wn=0.84 wp=2.5
Xpreb        pre         preb                                 vdd vss  clockgen_inv         wn=0.84 wp=2.5
Xp1_seen     p1b         p1_seen                              vdd vss  clockgen_late_fall   lres=30 wcap=3                  $ gap from p1 to zrst
Xzrst        run_late    allow1_n   p1_seen    zrst           vdd vss  clockgen_nor3        wp=1.68                         $ series pfets widened for the rise

* p2 switches open, one gap
Xp2_open     p2db        p2ab       p2e_n      allow1_n       vdd vss  clockgen_late_nand3  lres=40 wcap=3 wn=0.84          $ gap to p1, pre and zrst
Xallow1      allow1_n    allow1                               vdd vss  clockgen_inv

* p1 and pre open, one gap
Xp1_open     p1b         preb       allow2_n                  vdd vss  clockgen_late_nand2  lres=55 wcap=3 wn=0.84          $ gap to p2e
Xallow2      allow2_n    allow2                               vdd vss  clockgen_inv

* p2
Xp2_n        clk_n       run        allow2     p2_n           vdd vss  clockgen_nand3       wn=1.26 wp=1.26
Xp2          p2_n        p2                                   vdd vss  clockgen_inv         wn=1.26 wp=3.8                  $ p2a's nand and the timer

* p2e
* Timed from p2 alone. A ramp started at the falling clock edge adds the
* spread of the gaps ahead of p2 to that of R and C, which takes 1.8:1 of the
* window's 1.875:1 by itself.
Xtimer       p2          p2e_n                                vdd vss  clockgen_timer       lres=144 wcap=12                 $ p2e length
Xp2e         p2e_n       p2e                                  vdd vss  clockgen_inv         wn=0.6 wp=2.2                   $ weak pfet shortens p2e at weak pfet corners

* p2d with a late rise and a late fall, and p2a
Xp2d_ramp_n  p2          p2e_n      p2d_ramp_n                vdd vss  clockgen_slow_nand2  lrise=115 lfall=50 wcap=3 wn=0.84  $ p2a lead, and the gap from p2e
Xp2d         p2d_ramp_n  p2d                                  vdd vss  clockgen_inv         wn=0.6 wp=5.0                   $ trips high on the ramp, p2d longer at ss and sf
Xp2db        p2d         p2db                                 vdd vss  clockgen_inv         wn=1.6 wp=12.0                  $ 100 fF of X-side switches
Xp2ab        p2          p2d        p2ab                      vdd vss  clockgen_nand2       wn=2.0 wp=6.0                   $ 90 fF of Z switches, opens with p2

.ends clockgen
