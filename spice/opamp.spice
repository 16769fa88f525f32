* ==============================================================================
* opamp.spice        switched two-stage Miller op-amp
* ==============================================================================

.subckt opamp inp inn out en enb ib pdb vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The gate line stays at the ib level in both phases and the tail source is
* switched instead. A pass gate on the line cannot pass 0.71 V at ss (dead band
* between the NMOS and PMOS thresholds) and recharging the line costs turn-on time.
* The PMOS bias line is never switched by en. Clamped to vdd while off, it took
* 20 ns at ss to turn XMq back on after each p1 edge. It is clamped in
* power-down alone, since it would otherwise follow the slow decay of ib.
XMb   ib   ib  vss  vss sky130_fd_pr__nfet_01v8     w=4   l=0.25        ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 5 uA diode, low overdrive
XMt   tail ibf ts   vss sky130_fd_pr__nfet_01v8     w=40  l=0.25 nf=10  ad=11.6  as=11.6  pd=80.58  ps=80.58   $ tail 50 uA, 10 units, Vds near 0.12 V at ss
XMts  ts   en  vss  vss sky130_fd_pr__nfet_01v8     w=20  l=0.15 nf=4   ad=5.8   as=5.8   pd=40.58  ps=40.58   $ tail enable, 2 mV drop
XMpb  pb   ibf vss  vss sky130_fd_pr__nfet_01v8     w=8   l=0.25 nf=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 10 uA into the PMOS bias diode

* ib line filter
* The noise of the bias block and of XMb reached the output through the tail,
* since the pair rejects it only at low frequency. The tail's source steps by
* about 0.23 V at each p1 edge and pulls ibf down 5 to 7 mV through XMt, and
* half of that dip is still there at the sample edge.
XRib  ib   ibf vss      sky130_fd_pr__res_high_po   w=0.35 l=26                                                $ 26 kOhm
XMcb  vss  ibf vss  vss sky130_fd_pr__nfet_01v8_lvt w=40  l=6    nf=4   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 1.7 pF, lvt to stay inverted at 0.5 V

* ib line clamp
* Left to itself the 1.7 pF of ibf decays through XMb in weak inversion, and
* XMpb still drew about 50 nA 2.5 us after pd rose. It is grounded in
* power-down instead.
XMpi  pdl  pdb vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.18       ad=0.12  as=0.12  pd=1.42   ps=1.42
XMni  pdl  pdb vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42
XMic  ibf  pdl vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XMi1  d1   inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60  l=0.5  nf=6   ad=17.4  as=17.4  pd=120.58 ps=120.58  $ weak inversion keeps tail node up at ss
XMi2  d2   inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60  l=0.5  nf=6   ad=17.4  as=17.4  pd=120.58 ps=120.58
XMl1  d1   d1  vdd  vdd sky130_fd_pr__pfet_01v8     w=100 l=0.17 nf=10  ad=29    as=29    pd=200.58 ps=200.58  $ low Vsg for the pair's headroom at sf, 10 nA off at ff
XMl2  d2   d1  vdd  vdd sky130_fd_pr__pfet_01v8     w=100 l=0.17 nf=10  ad=29    as=29    pd=200.58 ps=200.58

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XMpd  pb   pb  vdd  vdd sky130_fd_pr__pfet_01v8     w=12  l=0.25 nf=2   ad=3.48  as=3.48  pd=24.58  ps=24.58   $ longest L that leaves pb above 0.15 V at ss
XMq   out  pbf vdd  vdd sky130_fd_pr__pfet_01v8     w=130 l=0.25 nf=13  ad=37.7  as=37.7  pd=260.58 ps=260.58  $ 108 uA source, also holds out at vdd in p2

* bias line filter
* XMq copies pb about twentyfold from ib, so the noise of ib, XMb, XMpb and
* XMpd reached the output above the loop's crossover. XMcf is not in strong
* inversion at pbf's level and gives only about 0.9 pF, so the corner sits
* near 7 MHz.
XRpb  pb   pbf vss      sky130_fd_pr__res_high_po   w=0.35 l=26                                                $ 26 kOhm
XMcf  vdd  pbf vdd  vdd sky130_fd_pr__pfet_01v8     w=40  l=6    nf=4   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 240 um2 of gate
XMpc  pbf  pdb vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.18       ad=0.12  as=0.12  pd=1.42   ps=1.42    $ power-down clamp
XMn   out  d2  ns   vss sky130_fd_pr__nfet_01v8     w=60  l=0.4  nf=6   ad=17.4  as=17.4  pd=120.58 ps=120.58  $ gain device, sets d2 near 0.65 V
XMe   ns   en  vss  vss sky130_fd_pr__nfet_01v8     w=40  l=0.15 nf=8   ad=11.6  as=11.6  pd=80.58  ps=80.58   $ releases out when off

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
XRz   d2   cz  vss      sky130_fd_pr__res_high_po   w=1   l=14                                                 $ 4.9 kOhm, zero into the left half plane
XCc   cz   out          sky130_fd_pr__cap_mim_m3_1  w=17.2 l=17.2                                              $ 0.60 pF

* ------------------------------------------------------------------------------
* Off-state levels
* ------------------------------------------------------------------------------
* While the op-amp is off, d2 rests on a 1/20 copy of the second stage, so that
* XMn starts near its working point at the p1 edge. Held at vdd with d1, d2
* turned XMn fully on, the output fell from 1.10 to 0.30 V and X was dragged
* 0.2 V below Z for 30 ns at ss.
* d1 is still held at vdd. A small sink that left it near 0.5 V settled 5 ns
* sooner at ss but cost 3 to 5 dB of THD at tt and ff.
* In power-down ib collapses and the copy turns off, so d2 falls to 0.05 to
* 0.12 V on its diode. The lvt pair stays off because Z is grounded.
XMu1  d1   en  vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42   ps=1.42
XMc   d2   pbf cs   vdd sky130_fd_pr__pfet_01v8     w=6.5 l=0.25        ad=1.89  as=1.89  pd=13.58  ps=13.58   $ XMq / 20
XMcs  cs   en  vdd  vdd sky130_fd_pr__pfet_01v8     w=3   l=0.15        ad=0.87  as=0.87  pd=6.58   ps=6.58
XMr   d2   d2  rs   vss sky130_fd_pr__nfet_01v8     w=3   l=0.4         ad=0.87  as=0.87  pd=6.58   ps=6.58    $ XMn / 20
XMrs  rs   enb vss  vss sky130_fd_pr__nfet_01v8     w=2   l=0.15        ad=0.58  as=0.58  pd=4.58   ps=4.58    $ XMe / 20

* Tail clamp
* With XMts off the tail floated on the pair's subthreshold current, so the
* pair's gate charge on X and Z at the end of reset followed the thresholds of
* XMt and the pair, ibf and the last sample. That charge was a term of THD of
* its own and the term of HD2 over mismatch (Design failures, sections 11.1
* and 11.3). XMtc holds the tail at vdd while the op-amp is off, so the pair
* is off with its source at a fixed level, whatever X and Z are.
* The pair's gate charge as the Z switch opens still follows X, and it moves
* Z as the op-amp turns on: Z less X at its opening reads -119.8 dBc at tt,
* but Z at the sample edge -90.1 dBc against -97.4 dBc with the op-amps
* replaced by sources. The model takes that level of Z from its op-amp run
* (Design failures, section 13.6).
XMtc  tail en  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.15        ad=0.29  as=0.29  pd=2.58   ps=2.58    $ tail to vdd while off

.ends opamp
