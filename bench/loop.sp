opamp loop gain in the amplification phase
* ==============================================================================
* loop.sp        op-amp loop gain, phase margin and DC gain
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
* The bias block feeds this op-amp and the open-loop copy below.
xbias  0       ib       ibg      pdb      vdd 0 bias
Rb     vb      inp      1meg
XC12   inp     0        sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
Rs     vinp    src      200
XR1    src     x        0   sky130_fd_pr__res_high_po w=1 l=60.5
XR2    x       fb       0   sky130_fd_pr__res_high_po w=1 l=64.0
XCff   x       fb           sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
Cx     x       0        80f
* R3 and its switch, on in p1, as in stage_frame
XR3   x       r3  0   sky130_fd_pr__res_high_po w=0.35 l=65
XMR3  r3  0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA     inp     x        out en enb ib pdb vdd 0 opamp
XCl    out     0            sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cpu    out     0        5f

* Tian probe: series voltage and shunt current injection at the output
Vi     out     fb       dc 0 ac 1
Ii     0       out      dc 0 ac 0

* ------------------------------------------------------------------------------
* Open-loop copy for the DC gain
* ------------------------------------------------------------------------------
* The loop is broken at the gate, so the copy keeps the full resistive load.
Rbg    vb      inpg     1meg
XC12g  inpg    0        sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
Rsg    vinp    srcg     200
XR1g   srcg    xg       0   sky130_fd_pr__res_high_po w=1 l=60.5
XR2g   xg      outg     0   sky130_fd_pr__res_high_po w=1 l=64.0
XCffg  xg      outg         sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
Cxg    xg      0        80f
XR3g   xg      r3g  0   sky130_fd_pr__res_high_po w=0.35 l=65
XMR3g  r3g  0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Lg     xg      inng     1g
Cg     vg      inng     1
Vg     vg      0        dc 0 ac 1
XAg    inpg    inng     outg en enb ibg pdb vdd 0 opamp
XClg   outg    0            sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Cpug   outg    0        5f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Voltage injection
* ------------------------------------------------------------------------------
ac dec 50 1k 1g
let gain_db = db(-v(outg)/v(inng))
let vout1 = v(out)
let iprobe1 = i(vi)

* ------------------------------------------------------------------------------
* Current injection
* ------------------------------------------------------------------------------
alter Vi acmag=0
alter Ii acmag=1
alter Vg acmag=0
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

let dc_gain = -1000
meas ac dc_gain find ac1.gain_db at=1k
if dc_gain > -999
  echo "dc_gain_db = $&dc_gain"
end
.endc

.end
