* ============================================================================
* clockgen_first.spice  first clock generator, replaced, kept for reference
* ============================================================================

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------

* Defaults are minimum logic (nfet 0.42/0.15, pfet 0.84/0.18) to keep switching
* current low. Every pfet is 0.18 um long because that cuts its leakage at ff
* and 70 C about thirtyfold against 0.15 um.

* In every stack, input a sits next to the output and the last input next to
* the rail. Keep that order when editing, because it sets the edge timing.

.subckt clockgen_inv a y vdd vss wn=0.42 wp=0.84 nlength=0.15
XMN  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w={wn}  l={nlength}  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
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

.subckt clockgen_nand4 a b c d y vdd vss wn=0.42 wp=0.84
XMNA  y       a  upper   vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  upper   b  middle  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNC  middle  c  lower   vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMND  lower   d  vss     vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y       a  vdd     vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  y       b  vdd     vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPC  y       c  vdd     vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPD  y       d  vdd     vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nand4

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=0.84
XMNA  y      a  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMNB  y      b  vss    vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMPA  y      a  stack  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
XMPB  stack  b  vdd    vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_nor2

.subckt clockgen_tgate a b gate_n gate_p vdd vss wn=0.42 wp=0.84
XMN  a  gate_n  b  vss  sky130_fd_pr__nfet_01v8  w={wn}  l=0.15  ad={0.29*wn}  as={0.29*wn}  pd={2*(wn+0.29)}  ps={2*(wn+0.29)}
XMP  a  gate_p  b  vdd  sky130_fd_pr__pfet_01v8  w={wp}  l=0.18  ad={0.29*wp}  as={0.29*wp}  pd={2*(wp+0.29)}  ps={2*(wp+0.29)}
.ends clockgen_tgate

* ----------------------------------------------------------------------------
* delays and drivers
* ----------------------------------------------------------------------------

* inverting RC delay
.subckt clockgen_rcdelay a y vdd vss lres=10 wcap=4
Xdrive  a      drive  vdd  vss  clockgen_inv                wn=1.0 wp=2.5  $ small next to the resistor
XR      drive  y      vss       sky130_fd_pr__res_high_po  w=0.35    l={lres}
XC      y      vss              sky130_fd_pr__cap_mim_m3_1 w={wcap}  l={wcap}
.ends clockgen_rcdelay

* rise one gap late, fall at once
.subckt clockgen_gap a y vdd vss
Xdelay  a     ramp              vdd  vss  clockgen_rcdelay  lres=10 wcap=4  $ gap, with the gates around it
Xlate   ramp  late              vdd  vss  clockgen_inv
Xhold   a     late  held        vdd  vss  clockgen_nand2
Xout    held  y                 vdd  vss  clockgen_inv
.ends clockgen_gap

* buffer for 100 fF
.subckt clockgen_driver a y vdd vss
Xtaper  a      taper  vdd  vss  clockgen_inv  wn=0.6 wp=2.5   $ taper into the driver
Xout    taper  y      vdd  vss  clockgen_inv  wn=1.6 wp=12.0  $ 100 fF in under 1 ns at ss
.ends clockgen_driver

* complementary pair for 100 fF, y follows a
.subckt clockgen_pair a y yb vdd vss
Xstage        a       stage                vdd  vss  clockgen_inv    wn=1.0 wp=3.0   $ one stage, matched by the pass gate
Xpass         a       passed  vdd  vss     vdd  vss  clockgen_tgate  wn=1.0 wp=3.0   $ always on, delay of one inverter
Xtrue         stage   y                    vdd  vss  clockgen_inv    wn=1.6 wp=12.0  $ 100 fF in under 1 ns at ss
Xcomplement   passed  yb                   vdd  vss  clockgen_inv    wn=1.6 wp=12.0  $ 100 fF in under 1 ns at ss
.ends clockgen_pair

.subckt clockgen clk en p1 p1b pre preb p2e p2d p2db p2ab zrst sample vdd vss

* ----------------------------------------------------------------------------
* clock input and enable flip-flop
* ----------------------------------------------------------------------------
Xclk_n            clk           clk_n                                     vdd vss  clockgen_inv
Xclk_p            clk_n         clk_p                                     vdd vss  clockgen_inv
Xen_n             en            en_n                                      vdd vss  clockgen_inv

* master, open while clk is low
Xmaster_pass      en            master        clk_n         clk_p         vdd vss  clockgen_tgate
Xmaster_n         master        en            master_n                    vdd vss  clockgen_nand2
Xmaster_hold      master_n      master_hold                               vdd vss  clockgen_inv    wp=0.42  $ weak keeper
Xmaster_feedback  master_hold   master        clk_p         clk_n         vdd vss  clockgen_tgate

* slave, open while clk is high
Xslave_pass       master_n      slave         clk_p         clk_n         vdd vss  clockgen_tgate
Xrun              slave         en_n          run                         vdd vss  clockgen_nor2
Xslave_hold       run           slave_hold                                vdd vss  clockgen_inv    wp=0.42  $ weak keeper
Xslave_feedback   slave_hold    slave         clk_n         clk_p         vdd vss  clockgen_tgate

* ----------------------------------------------------------------------------
* amplification phase
* ----------------------------------------------------------------------------

* p2 released, one gap
Xp2_off           p2e           p2d           p2_off                      vdd vss  clockgen_nor2     wp=1.68         $ series pfets widened for the gap
Xp1_allow         p2_off        p1_allow                                  vdd vss  clockgen_gap
Xp1_n             clk_p         run           p1_allow      p1_n          vdd vss  clockgen_nand3

* p1 with a delayed fall, behind sample
* Only the fall goes through the RC. Delaying the rise as well put 7.8 ns
* between p2d and p1 at ss, near the 8 ns limit.
Xp1_delay         p1_n          p1_ramp                                   vdd vss  clockgen_rcdelay  lres=9 wcap=3   $ sets sample lead
Xp1_delayed_n     p1_ramp       p1_delayed_n                              vdd vss  clockgen_inv
Xp1_delayed       p1_delayed_n  p1_n          p1_delayed                  vdd vss  clockgen_nand2    wn=1.26 wp=2.5  $ rises at once, falls after the delay
Xp1_out           p1_delayed    p1            p1b                         vdd vss  clockgen_pair

* sample
Xsample_core      p1_n          p1b           sample_core                 vdd vss  clockgen_nor2
Xsample_core_n    sample_core   sample_core_n                             vdd vss  clockgen_inv      wp=1.68         $ taper into the driver
Xsample           sample_core_n sample                                    vdd vss  clockgen_inv      wn=0.8 wp=5.5   $ 50 fF in under 1 ns at ss

* ----------------------------------------------------------------------------
* precharge and reset
* ----------------------------------------------------------------------------

* run with a delayed rise
Xrun_delay        run           run_ramp                                  vdd vss  clockgen_rcdelay  lres=25 wcap=5  $ holds zrst through a short en pulse
Xrun_delayed      run_ramp      run_delayed                               vdd vss  clockgen_inv
Xrun_late_n       run           run_delayed   run_late_n                  vdd vss  clockgen_nand2

* p1_allow two gates late
* In power-down, pre and zrst follow p1_allow through two gates fewer than pre
* does in a running cycle. Without this pair the power-down gap was 1.52 ns at ff.
Xallow_late_n     p1_allow      allow_late_n                              vdd vss  clockgen_inv      nlength=0.6
Xallow_late       allow_late_n  allow_late                                vdd vss  clockgen_inv
Xawake            run_late_n    allow_late    awake                       vdd vss  clockgen_nand2

* p1 with a stretched fall
Xp1_lag           p1_n          p1_lag                                    vdd vss  clockgen_inv
Xp1_lag_n         p1_lag        p1_lag_n                                  vdd vss  clockgen_inv
Xp1_stretch       p1_n          p1_lag_n      p1_stretch                  vdd vss  clockgen_nand2
Xp1_stretch_n     p1_stretch    p1_stretch_n                              vdd vss  clockgen_inv
Xpre_core         awake         p1_stretch_n  pre_core                    vdd vss  clockgen_nand2    wn=0.84 wp=2.5  $ drives the output pair
Xpre_out          pre_core      pre           preb                        vdd vss  clockgen_pair

* zrst, one gap after p1 and p2 open
Xp1_low           p1            p1_low                                    vdd vss  clockgen_inv
Xp1_released      p1_low        p1_released                               vdd vss  clockgen_gap
Xreset_hold       run_late_n    allow_late    p1_released   reset_hold    vdd vss  clockgen_nand3
Xzrst_core        reset_hold    zrst_core                                 vdd vss  clockgen_inv
Xzrst_out         zrst_core     zrst                                      vdd vss  clockgen_driver

* ----------------------------------------------------------------------------
* sampling phase
* ----------------------------------------------------------------------------

* p1 and pre released, one gap
Xp1_off           p1            pre           p1_off                                    vdd vss  clockgen_nor2     wp=1.68                     $ series pfets widened for the gap
Xp2_allow         p1_off        p2_allow                                                vdd vss  clockgen_gap
Xp2_n             clk_n         run           p2_allow      p2_n                        vdd vss  clockgen_nand3
Xp2               p2_n          p2                                                      vdd vss  clockgen_inv

* early part, from the clock edge
* Timed from the falling clock edge, so the slow gates ahead of p2 come out of
* p2e at ss. A later start took time from p2d there, which cost THD at ss.
Xearly_delay      clk_p         early_ramp                                              vdd vss  clockgen_rcdelay  lres=113 wcap=8             $ early phase length
Xearly_done_n     early_ramp    early_done_n                                            vdd vss  clockgen_inv      wn=0.84 nlength=1.0 wp=3.0  $ long nfet and wide pfet set the trip point and keep the p2e spread small
Xearly_done       early_done_n  early_done                                              vdd vss  clockgen_inv

* early part, least length from p2
* Fast passives against slow transistors cut the part above to 5.7 ns (ss,
* low R and C), so p2e also lasts until an RC started by p2 itself runs out.
Xleast_start      p2            least_start                                             vdd vss  clockgen_inv                                  $ keeps the load off p2_n
Xleast_delay      least_start   least_ramp                                              vdd vss  clockgen_rcdelay  lres=52 wcap=8              $ least p2e
Xleast_done_n     least_ramp    least_done_n                                            vdd vss  clockgen_inv      wn=0.84 nlength=1.0 wp=3.0
Xleast_done       least_done_n  least_done                                              vdd vss  clockgen_inv
Xearly_over_n     early_done    least_done    early_over_n                              vdd vss  clockgen_nand2
Xearly_over       early_over_n  early_over                                              vdd vss  clockgen_inv

* p2e
Xp2e_n            p2            early_over_n  p2e_n                                     vdd vss  clockgen_nand2
Xp2e_core         p2e_n         p2e_core                                                vdd vss  clockgen_inv
Xp2e_out          p2e_core      p2e                                                     vdd vss  clockgen_driver

* p2e released, one gap
Xp2e_off          p2e           p2e_off                                                 vdd vss  clockgen_inv
Xp2d_allow        p2e_off       p2d_allow                                               vdd vss  clockgen_gap

* p2 with a stretched fall
Xp2_delay         p2            stretch_ramp                                            vdd vss  clockgen_rcdelay  lres=45 wcap=5              $ p2a lead on p2d
Xp2_stretch       p2_n          stretch_ramp  p2_stretch                                vdd vss  clockgen_nand2

* p2a
Xp2a_n            p2            p2d_core      p2a_n                                     vdd vss  clockgen_nand2
Xp2a_core         p2a_n         p2a_core                                                vdd vss  clockgen_inv
Xp2a_core_n       p2a_core      p2a_core_n                                              vdd vss  clockgen_inv
Xp2ab_out         p2a_core_n    p2ab                                                    vdd vss  clockgen_driver

* p2d
Xp2d_n            run           p2_stretch    early_over    p2d_allow     p2d_n         vdd vss  clockgen_nand4
Xp2d_core         p2d_n         p2d_core                                                vdd vss  clockgen_inv
Xp2d_core_n       p2d_core      p2d_core_n                                              vdd vss  clockgen_inv      wn=0.84 wp=2.5              $ drives the output pair
Xp2d_out          p2d_core_n    p2db          p2d                                       vdd vss  clockgen_pair

.ends clockgen
