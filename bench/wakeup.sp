renewsampler wakeup: output settling after power-down release
* ==============================================================================
* wakeup.sp            cycles from pd release to the output within 1 mV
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

.param period  = 200n
.param release = 1.03u
.param vd      = 0.25

* supply
vdd    vdd   0 {vdd}

* clock running throughout, pd released mid-p2 through 1 kOhm
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vpd    pdd   0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rclk   clkd  clk 1k
rpd    pdd   pd  1k

* DC input of 0.25 V differential through 200 Ohm a side
vinp   inp   0 {vdd/2 + vd/2}
vinn   inn   0 {vdd/2 - vd/2}
rsp    inp   vinp 200
rsn    inn   vinn 200

* device under test and next stage
xdut   vinp vinn voutp voutn clk pd ready sample vdd 0 renewsampler
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 40 cycles after the release
.tran 0.1n {release + 40*period} 0 0.5n

.control
set num_threads=1
save v(sample) v(voutp) v(voutn) v(pd)
run
let sample = v(sample)
let outp = v(voutp)
let outn = v(voutn)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat sample outp outn pd
.endc
.end
