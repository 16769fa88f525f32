renewsampler power split: average supply current of each block at 5 MS/s
* ==============================================================================
* power_split.sp       supply current of each block of the stage
* ==============================================================================
.include ../spice/resetsw.spice
.include ../spice/battery.spice
.include ../spice/diffsw.spice
.include ../spice/opamp.spice
.include ../spice/bias.spice
.include ../spice/clockgen.spice
.include ../spice/reset_core.spice
.include ../build/sequencer/sequencer.spice

.param period  = 200n
.param fin     = {31/(64*period)}
.param peak    = 0.15
.param release = 0.43u
.param start   = {release + 20*period + 0.07u}

* supply, and one ammeter a block
vdd    vdd   0           {vdd}
vmop   vdd   vdd_opamp   0
vmbias vdd   vdd_bias    0
vmclk  vdd   vdd_clock   0
vmcore vdd   vdd_core    0
vmpull vdd   vdd_pullup  0
vminv  vdd   vdd_control 0

* clock, pd released after 2 cycles of power-down
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vpd    pdd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rclk   clkd  clk     1k
rpd    pdd   pd 1k

* thd input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp 200
rsn    inn   vinn 200

* window of the average, read back in .control
vfrom  tfrom 0 {start}
vto    tto   0 {start + 20*period}

* ------------------------------------------------------------------------------
* Stage, one block a supply
* ------------------------------------------------------------------------------
* The lines are those of stage_frame and of the top level's sequencer, with
* only the supply nets renamed.

* clocks and bias
xclock clk clk_en p1 p1b pre preb p2e p2d p2db p2ab zrst sample vdd_clock 0 clockgen
xbias  bias_pd ib ib bias_pdb vdd_bias 0 bias

* P half, drives voutn
XR1P   vinp  xp    0    sky130_fd_pr__res_high_po w=1 l=60.5
XR2P   xp    voutn 0    sky130_fd_pr__res_high_po w=1 l=64.0
XCFP   xp    voutn sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xopp   zp xp voutn p1 p1b ib bias_pdb vdd_opamp 0 opamp
XMPUP  voutn p2db  vdd_pullup vdd_pullup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N half, drives voutp
XR1N   vinn  xn    0    sky130_fd_pr__res_high_po w=1 l=60.5
XR2N   xn    voutp 0    sky130_fd_pr__res_high_po w=1 l=64.0
XCFN   xn    voutp sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xopn   zn xn voutp p1 p1b ib bias_pdb vdd_opamp 0 opamp
XMPUN  voutp p2db  vdd_pullup vdd_pullup sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cwxp   xp    0    20f
Cwxn   xn    0    20f
Cwop   voutp 0    15f
Cwon   voutn 0    15f

* output level shift, counted with the op-amps, whose output stage carries
* its current
XR3P   xp    r3p   0    sky130_fd_pr__res_high_po w=0.35 l=65
XMR3P  r3p   p1b   vdd_opamp vdd_opamp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3N   xn    r3n   0    sky130_fd_pr__res_high_po w=0.35 l=65
XMR3N  r3n   p1b   vdd_opamp vdd_opamp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset core
xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd_core 0 reset_core

* wake-up sequencer
xsequencer  clk pd bias_pd clk_en ready vdd_control 0 sequencer

* next stage
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 20 whole cycles of wake-up, then 20 measured
.tran 0.1n {start + 20*period} 0 0.2n
.control
set num_threads=1
save i(vdd) i(vmop) i(vmbias) i(vmclk) i(vmcore) i(vmpull) i(vminv) v(vdd) v(tfrom) v(tto)
run
let from = v(tfrom)[0]
let to = v(tto)[0]
let supply = v(vdd)[0]

* ------------------------------------------------------------------------------
* Averages
* ------------------------------------------------------------------------------
* Each average starts from an impossible value, because a failed measure
* keeps the value it had.
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=$&from to=$&to
if idd_avg < 0
  let total = -idd_avg * supply * 1e6
  echo "total_uw = $&total"
else
  echo "power_split: no supply current measured"
end

let opamp_avg = -1
meas tran opamp_avg avg i(vmop) from=$&from to=$&to
let bias_avg = -1
meas tran bias_avg avg i(vmbias) from=$&from to=$&to
let clock_avg = -1
meas tran clock_avg avg i(vmclk) from=$&from to=$&to
let core_avg = -1
meas tran core_avg avg i(vmcore) from=$&from to=$&to
let pullup_avg = -1
meas tran pullup_avg avg i(vmpull) from=$&from to=$&to
let control_avg = -1
meas tran control_avg avg i(vminv) from=$&from to=$&to

* A block may return a little charge to the supply, so only a failed measure
* (exactly -1) is refused.
if opamp_avg = -1 | bias_avg = -1 | clock_avg = -1 | core_avg = -1 | pullup_avg = -1 | control_avg = -1
  echo "power_split: a block current was not measured"
else
  let opamp_uw = opamp_avg * supply * 1e6
  let bias_uw = bias_avg * supply * 1e6
  let clock_uw = clock_avg * supply * 1e6
  let core_uw = core_avg * supply * 1e6
  let pullup_uw = pullup_avg * supply * 1e6
  let control_uw = control_avg * supply * 1e6
  let sum_uw = opamp_uw + bias_uw + clock_uw + core_uw + pullup_uw + control_uw
  echo "opamp_uw = $&opamp_uw"
  echo "bias_uw = $&bias_uw"
  echo "clock_uw = $&clock_uw"
  echo "core_uw = $&core_uw"
  echo "pullup_uw = $&pullup_uw"
  echo "control_uw = $&control_uw"
  echo "sum_uw = $&sum_uw"
end
.endc
.end
