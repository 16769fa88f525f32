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
* 24 units of the drawn array, 85 fF each
XCC_1  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_2  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_3  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_4  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_5  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_6  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_7  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_8  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_9  cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_10 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_11 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_12 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_13 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_14 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_15 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_16 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_17 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_18 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_19 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_20 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_21 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_22 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_23 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33
XCC_24 cb   ct   sky130_fd_pr__cap_mim_m3_1 w=6.33 l=6.33

* precharge to the rails in p1 and power-down
XMCTV  ct   preb vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCBV  cb   pre  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGV   g    preb vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* gate pull-down, p2e alone
XMGS   g    p2e  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bootstrap, CC across X and G in p2d
XMCTX  ct   p2db x    vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ X-side, wide for the overdrive at sf
XMCBG  cb   p2d  g    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends resetsw
