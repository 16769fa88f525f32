* ==============================================================================
* battery.spice        level-shift capacitors C1 and C2 of one half
* ==============================================================================
.subckt battery x g z pre p2d p2db p2ab zrst vdd vss

* level-shift capacitors
* Top plates (c0) on Z, which must carry the least parasitic to ground.
* a = C2/(C1 + C2) of 7/11 = 0.636 puts Vb near 0.58 VDD.
* C1 of 4 and C2 of 7 units of the drawn array, 85 fF each
XC1_1  z    f1   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC1_2  z    f1   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC1_3  z    f1   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC1_4  z    f1   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_1  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_2  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_3  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_4  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_5  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_6  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XC2_7  z    f2   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33

* far plates to ground in p1 and power-down
XMF1V  f1   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2V  f2   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* far plates to X and G in p2d
XMF1X  f1   p2db x    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMF2G  f2   p2d  g    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z to X, opened 2 ns ahead of p2d
* The X-side switches see only X on their gates, 0.94 V at sf, about 0.15 V
* of overdrive. f1 then rises for most of p2d and pushes Z above X through
* C1, and Z is still settling back when the switch opens, by an amount that
* moves with X. A wider MPP lifts X instead but lets the conventional stage
* catch up (2 um reads -88 dBc there at tt).
XMZX   z    p2ab x    vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Z to ground in power-down
* Long, so that Z falls over about 100 ns and the far plates reach ground
* first. At minimum length Z pulled C2's far plate 0.27 V below ground.
XMZV   z    zrst vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends battery
