* ==============================================================================
* reset_core.spice     bootstrapped reset core of both halves
* ==============================================================================
.subckt reset_core xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss

* P half
xswp   xp gp ctp cbp pre preb p2e p2d p2db vdd vss resetsw
xbatp  xp gp zp pre p2d p2db p2ab zrst vdd vss battery

* N half
xswn   xn gn ctn cbn pre preb p2e p2d p2db vdd vss resetsw
xbatn  xn gn zn pre p2d p2db p2ab zrst vdd vss battery

* differential reset
xdiff  xp xn p2db vdd vss diffsw
.ends reset_core
