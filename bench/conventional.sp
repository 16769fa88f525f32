renewsampler conventional: stage beside the conventional stage
* ==============================================================================
* conventional.sp      THD of the stage against the conventional stage
* ==============================================================================
.include ../spice/resetsw.spice
.include ../spice/battery.spice
.include ../spice/diffsw.spice
.include ../spice/opamp.spice
.include ../spice/bias.spice
.include ../spice/clockgen.spice
.include ../spice/reset_core.spice
.include ../spice/stage.spice
.include ../spice/conventional.spice

.param period = 200n
.param fin    = {31/(64*period)}
.param peak   = 0.15

* supply
vdd    vdd   0 {vdd}

* shared sources, each circuit behind its own 200 Ohm and 1 kOhm
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vena   enad  0 {vdd}
vpd    pdd   0 0
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})

* stage
rclk1  clkd clk1    1k
rena1  enad clk_en1 1k
rpd1   pdd  pd1     1k
rsp1   inp  vinp1   200
rsn1   inn  vinn1   200
xdut1  vinp1 vinn1 voutp1 voutn1 clk1 clk_en1 pd1 sample1 vdd 0 stage
XCLP1  voutp1  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN1  voutn1  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS1  sample1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* conventional, with MPC
rclk2  clkd clk2    1k
rena2  enad clk_en2 1k
rpd2   pdd  pd2     1k
rsp2   inp  vinp2   200
rsn2   inn  vinn2   200
xdut2  vinp2 vinn2 voutp2 voutn2 clk2 clk_en2 pd2 sample2 vdd 0 conventional
XCLP2  voutp2  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN2  voutn2  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS2  sample2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 8 settling cycles and 64 recorded, as in thd.sp
.tran 0.1n {72*period + period/2} 0 0.2n

.control
set num_threads=1
save v(inp) v(inn) v(sample1) v(voutp1) v(voutn1) v(sample2) v(voutp2) v(voutn2)
run
set wr_singlescale
set wr_vecnames
let inp = v(inp)
let inn = v(inn)
let sample = v(sample1)
let outp = v(voutp1)
let outn = v(voutn1)
wrdata stage.dat sample outp outn inp inn
let sample = v(sample2)
let outp = v(voutp2)
let outn = v(voutn2)
wrdata conventional.dat sample outp outn inp inn
.endc
.end
