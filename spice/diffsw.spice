* ==============================================================================
* diffsw.spice         differential reset switch between the halves
* ==============================================================================
.subckt diffsw xp xn p2db vdd vss

* Half of MPP, which doubles the reset conductance for the differential signal.
XMPC   xp   p2db xn   vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends diffsw
