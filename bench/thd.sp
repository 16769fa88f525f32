renewsampler thd: 0.6 Vppd at 31/64 of the 5 MS/s clock
* ==============================================================================
* thd.sp               THD, HD2 and gain of the stage
* ==============================================================================
.include ../spice/resetsw.spice
.include ../spice/battery.spice
.include ../spice/diffsw.spice
.include ../spice/opamp.spice
.include ../spice/bias.spice
.include ../spice/clockgen.spice
.include ../spice/reset_core.spice
.include ../spice/stage.spice

.param period = 200n
.param fin    = {31/(64*period)}
.param peak   = 0.15

* supply
vdd    vdd   0 {vdd}

* clock and controls through 1 kOhm
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vena   enad  0 {vdd}
vpd    pdd   0 0
rclk   clkd  clk    1k
rena   enad  clk_en 1k
rpd    pdd   bias_pd 1k

* input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp   200
rsn    inn   vinn   200

* device under test
xdut   vinp vinn voutp voutn clk clk_en bias_pd sample vdd 0 stage

* next stage
XCLP   voutp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 8 settling cycles and 64 recorded, ending just after the last sample
* Keep the step at 0.2 ns. At 0.25 ns THD at tt moved by 2.5 dB and at 0.5 ns
* by 18 dB, while the floor bench still read below -127 dBc at both.
.tran 0.1n {72*period + period/2} 0 0.2n

.control
set num_threads=1
save v(sample) v(voutp) v(voutn) v(inp) v(inn) v(xdut.xp) v(xdut.zp) v(xdut.xn) v(xdut.zn) v(xdut.p2ab)
run
let sample = v(sample)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(inp)
let inn = v(inn)
let x = v(xdut.xp)
let z = v(xdut.zp)
let xn = v(xdut.xn)
let zn = v(xdut.zn)
let p2ab = v(xdut.p2ab)
set wr_singlescale
set wr_vecnames
wrdata thd.dat sample outp outn inp inn x z xn zn p2ab
.endc
.end
