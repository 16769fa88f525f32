* ==============================================================================
* conventional.spice   conventional stage, no bootstrap or cancellation
* ==============================================================================
* Same op-amps, resistors, MPP, C1, C2 and MPC as the stage. MPP's gate is
* clocked between the rails, and C1 and C2 sample VDD and ground.

* ------------------------------------------------------------------------------
* One half
* ------------------------------------------------------------------------------
.subckt conventional_half x z pre preb p2e p2d p2db p2ab zrst vdd vss

* reset switch, gate clocked
XMPP   x    g    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGV   g    preb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMGS   g    p2e  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMGD   g    p2d  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* level-shift capacitors
XC1    z    f1   sky130_fd_pr__cap_mim_m3_1 w=12.81 l=12.81
XC2    z    f2   sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* C1 far plate to VDD and C2 far plate to ground in p2d
XMF1V  f1   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF1D  f1   p2db vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2V  f2   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2D  f2   p2d  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z to X and Z to ground
XMZX   z    p2ab x    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMZV   z    zrst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, estimated as in the stage
Cwg    g    vss  4f
Cwz    z    vss  4f
Cwf1   f1   vss  6f
Cwf2   f2   vss  10f
.ends conventional_half

* ------------------------------------------------------------------------------
* Both halves, with and without the differential switch
* ------------------------------------------------------------------------------
.subckt conventional_core xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss
xhalfp xp zp pre preb p2e p2d p2db p2ab zrst vdd vss conventional_half
xhalfn xn zn pre preb p2e p2d p2db p2ab zrst vdd vss conventional_half
xdiff  xp xn p2db vdd vss diffsw
.ends conventional_core

.subckt conventional_core_single xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss
xhalfp xp zp pre preb p2e p2d p2db p2ab zrst vdd vss conventional_half
xhalfn xn zn pre preb p2e p2d p2db p2ab zrst vdd vss conventional_half
.ends conventional_core_single

* ------------------------------------------------------------------------------
* Conventional stages
* ------------------------------------------------------------------------------
.subckt conventional vinp vinn voutp voutn clk clk_en bias_pd sample vdd vss
xframe vinp vinn voutp voutn clk clk_en bias_pd sample xp xn zp zn
+ pre preb p2e p2d p2db p2ab zrst vdd vss stage_frame
xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss conventional_core
.ends conventional

* The circuit of the letter, without MPC.
.subckt conventional_single vinp vinn voutp voutn clk clk_en bias_pd sample vdd vss
xframe vinp vinn voutp voutn clk clk_en bias_pd sample xp xn zp zn
+ pre preb p2e p2d p2db p2ab zrst vdd vss stage_frame
xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss conventional_core_single
.ends conventional_single
