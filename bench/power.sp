renewsampler power: average supply power at 5 MS/s
* ==============================================================================
* power.sp             wake-up, then 20 cycles of the thd input
* ==============================================================================
.include ../spice/resetsw.spice
.include ../spice/battery.spice
.include ../spice/diffsw.spice
.include ../spice/opamp.spice
.include ../spice/bias.spice
.include ../spice/clockgen.spice
.include ../spice/reset_core.spice
.include ../spice/stage.spice
.include ../spice/renewsampler.spice
.include ../build/sequencer/sequencer.spice

.param period  = 200n
.param fin     = {31/(64*period)}
.param peak    = 0.15
.param release = 0.43u
.param start   = {release + 14*period + 0.07u}

* supply
vdd    vdd   0 {vdd}

* clock, pd released after 2 cycles of power-down
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vpd    pdd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rclk   clkd  clk 1k
rpd    pdd   pd  1k

* thd input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp 200
rsn    inn   vinn 200

* window of the average, read back in .control
vfrom  tfrom 0 {start}
vto    tto   0 {start + 20*period}

* device under test and next stage
xdut   vinp vinn voutp voutn clk pd ready sample vdd 0 renewsampler
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 14 whole cycles of wake-up, past ready, then 20 measured
.tran 0.1n {start + 20*period} 0 1n
.control
set num_threads=1
save i(vdd) v(vdd) v(tfrom) v(tto)
run
let from = v(tfrom)[0]
let to = v(tto)[0]
meas tran idd_avg avg i(vdd) from=$&from to=$&to
if idd_avg < 0
  let power = -idd_avg * v(vdd)[0] * 1000
  echo "power_mw = $&power"
else
  echo "power: no supply current measured"
end
.endc
.end
