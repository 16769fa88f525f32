renewsampler wakeup: output settling after power-down release
* ==============================================================================
* wakeup.sp            supply ramp, pd release, settling and ready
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
.param ramp    = 2u
.param release = 3.03u
.param vd      = 0.25

* supply ramp
vdd    vdd   0 pwl(0 0 {ramp} {vdd})

* clock running throughout, pd high through the ramp and released mid-p2
* Both follow the supply, so that no input is driven above it.
vsq    sq    0 pulse(0 1 {period/2} 1n 1n {period/2-1n} {period})
vhigh  high  0 pwl(0 1 {release} 1 {release+1n} 0)
bclk   clkd  0 v = v(vdd) * v(sq)
bpd    pdd   0 v = v(vdd) * v(high)
rclk   clkd  clk 1k
rpd    pdd   pd  1k

* DC input of 0.25 V differential about mid-rail through 200 Ohm a side
binp   inp   0 v = v(vdd)/2 + {vd/2}
binn   inn   0 v = v(vdd)/2 - {vd/2}
rsp    inp   vinp 200
rsn    inn   vinn 200

* device under test and next stage
xdut   vinp vinn voutp voutn clk pd ready sample vdd 0 renewsampler
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 28 cycles after the release, so that a settle count past the 20-cycle limit
* still leaves the four samples that give the settled value
.tran 0.1n {release + 28*period} 0 0.5n

.control
set num_threads=1
save v(sample) v(voutp) v(voutn) v(pd) v(clk) v(ready)
run
let sample = v(sample)
let outp = v(voutp)
let outn = v(voutn)
let pd = v(pd)
let clk = v(clk)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat sample outp outn pd clk ready
.endc
.end
