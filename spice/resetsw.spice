* ==============================================================================
* resetsw.spice        bootstrapped PMOS reset switch of one half
* ==============================================================================
.subckt resetsw x g ct cb pre preb p2e p2d p2db vdd vss

* reset switch
* Sized from the conventional stage for a reset drop of 0.1 to 0.2 V, so that
* the unbootstrapped switch limits THD and the bootstrap has work to do.
XMPP   x    g    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bootstrap capacitor
* Bottom plate (c1) on ct, so its substrate parasitic loads X and not G.
XCC    cb   ct   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* precharge to the rails in p1 and power-down
XMCTV  ct   preb vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCBV  cb   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGV   g    preb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* gate pull-down, p2e alone
XMGS   g    p2e  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bootstrap, CC across X and G in p2d
XMCTX  ct   p2db x    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCBG  cb   p2d  g    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated until drawn
Cwct   ct   vss  35f
Cwg    g    vss  4f
Cwcb   cb   vss  3f
.ends resetsw
