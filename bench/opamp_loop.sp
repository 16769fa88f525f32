opamp loop gain of the drawn op-amp in the amplification phase
* ==============================================================================
* opamp_loop.sp        loop gain and phase margin of one op-amp
* ==============================================================================

.include ../spice/opamp.spice
.include ../spice/bias.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd    vdd     0        {vdd}
Ven    en_s    0        {vdd}
Ren    en_s    en       1k
Renb   enb     0        1k
Vinp   vinp    0        {vdd/2}
Vb     vb      0        {0.58*vdd}

* ------------------------------------------------------------------------------
* Loop under test
* ------------------------------------------------------------------------------
* The load is the stage's in p1: R1 and R2 with their bypass, R3 switched on,
* the sampling capacitor and the next stage's input. Both bias outputs feed ib
* as in the stage, and XMb2 stands for the other op-amp's diode on that line.
xbias  0       ib       ib       pdb      vdd 0 bias
XMb2   ib      ib       0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rb     vb      inp      1meg
XC12   inp     0        sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
Rs     vinp    src      200
XR1    src     x        0   sky130_fd_pr__res_high_po w=1 l=60.5
XR2    x       fb       0   sky130_fd_pr__res_high_po w=1 l=64.0
XCff   x       fb           sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
Cx     x       0        80f
XR3    x       r3       0   sky130_fd_pr__res_high_po w=0.35 l=65
XMR3   r3      0        vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdut   inp     x        out en enb ib pdb vdd 0 opamp
XCl    out     0            sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cpu    out     0        5f

* Tian probe: series voltage and shunt current injection at the output
Vi     out     fb       dc 0 ac 1
Ii     0       out      dc 0 ac 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Voltage injection
* ------------------------------------------------------------------------------
ac dec 50 1k 1g
let vout1 = v(out)
let iprobe1 = i(vi)

* ------------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------------
alter Vi acmag=0
alter Ii acmag=1
ac dec 50 1k 1g
let loop = -1/(1 - 1/(2*(ac1.iprobe1*v(out) - ac1.vout1*i(vi)) + ac1.vout1 + i(vi)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let unity = -1
meas ac unity when loop_db=0
if unity > 0
  let unity_mhz = unity/1e6
  echo "unity_gain_mhz = $&unity_mhz"
end

let crossing = -1000
meas ac crossing find loop_deg when loop_db=0
if crossing > -999
  let margin = crossing + 180
  echo "phase_margin_deg = $&margin"
end
.endc

.end
