* ==============================================================================
* bias.spice          beta-multiplier bias with start-up and power-down
* ==============================================================================

.subckt bias pd ib1 ib2 pdb vdd vss

* ------------------------------------------------------------------------------
* Power-down inverter, also driving the op-amps' clamps
* ------------------------------------------------------------------------------
XMinvp  pdb   pd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMinvn  pdb   pd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* Every PMOS is at l=0.18, not 0.15, because at ff and 70 C the off current of a 0.15 um PMOS
* is about 30 times higher and would use up the power-down budget.
XMp1    pbias pbias vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.18 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMp2    nbias pbias vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.18 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMn1    nbias nbias vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
* Eight fingers of the Mn1 unit, because mult= on the kit device scales no current.
XMn2    pbias nbias source vss  sky130_fd_pr__nfet_01v8 w=8    l=1    nf=8    ad=2.32   as=2.32  pd=16.58 ps=16.58
* About 26 kOhm at tt, 80 squares.
XR      source vss  vss         sky130_fd_pr__res_high_po w=0.35 l=26

* ------------------------------------------------------------------------------
* Outputs, twice the core current
* ------------------------------------------------------------------------------
XMo1    ib1   pbias vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.18 nf=2    ad=2.32   as=2.32  pd=16.58 ps=16.58
XMo2    ib2   pbias vdd    vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.18 nf=2    ad=2.32   as=2.32  pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XMpdp   pbias pdb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMpdn   nbias pd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The long pull-up sets the only static start-up current (about 0.16 uA at tt, 0.3 uA at ff).
* Its gate is tied low and a small switch gates it with pd, because switching the long
* channel itself pulled kick 0.54 V below ground at each release of pd.
XMsen   sup   pd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMsup   kick  vss   sup    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMsense kick  nbias vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMsclr  kick  pd    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* Kick pulls pbias to vss, not into nbias, because a short between the two diodes settles
* the core at a false low current.
XMkick  pbias kick  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends bias
