reset_core stress: bootstrapped nodes of the core in the stage
* ==============================================================================
* core_stress.sp       power-down in mid-p1 and mid-p2, core in the stage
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
.param peak   = 0.18

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* 0 to 2.15 us    running, 120% of full scale
* 2.15 us         clock stopped high (mid-p1), pd raised 10 ns later
* 3.25 us         pd low, clock running
* 5.05 us         clock stopped low (mid-p2), pd raised 10 ns later
* 6.05 us         pd low, clock running
* 7.5 us          end

* supply
vdd    vdd   0 {vdd}

* clock: a square wave gated by run, held at hold while stopped
vsq    sq    0 pulse(0 1 {period/2} 1n 1n {period/2-1n} {period})
vrun   run   0 pwl(0 1 2.15u 1 2.151u 0 3.25u 0 3.251u 1 5.05u 1 5.051u 0 6.05u 0 6.051u 1)
vhold  hold  0 pwl(0 1 3.2u 1 3.201u 0)
bclk   clkd  0 v = v(vdd) * (v(run) * v(sq) + (1 - v(run)) * v(hold))
rclk   clkd  clk 1k

* power-down, to the bias and as clk_en to the clock generator
bpd    pdd   0 v = v(vdd) * v(down)
ben    end   0 v = v(vdd) * (1 - v(down))
vdown  down  0 pwl(0 0 2.16u 0 2.161u 1 3.2u 1 3.201u 0 5.06u 0 5.061u 1 6u 1 6.001u 0)
rpd    pdd   bias_pd 1k
ren    end   clk_en  1k

* input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp 200
rsn    inn   vinn 200

* device under test and next stage
xdut   vinp vinn voutp voutn clk clk_en bias_pd sample vdd 0 stage
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.tran 0.2n 7.5u 0 0.5n

.control
set num_threads=1
run
write stress.raw
.endc
.end
