renewsampler stress: forward bias of G and device voltages
* ==============================================================================
* stress.sp            supply ramp, overdrive, power-down and stopped clock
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

.param period = 200n
.param fin    = {31/(64*period)}
.param peak   = 0.15

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* 0 to 2 us       supply ramp with pd following it, clock running, full scale
* 2.03 us         pd low, stage running from 2.9 us
* 4.15 us         clock stopped high (mid-p1), pd raised 10 ns later
* 5.25 us         pd low, clock running, 120% of full scale from here on,
*                 stage running from 6.1 us
* 9.05 us         clock stopped low (mid-p2), pd raised 10 ns later
* 10.05 us        pd low at 10 us, clock running, stage running from 10.9 us
* 12.15 us        clock stopped high for 1 us, pd low
* 14.05 us        clock stopped low for 1 us, pd low
* 16 us           end
*
* clk_en rises at the fourth falling clock edge after pd falls, two in the
* release synchroniser and two of the bias count, and the stage starts at the
* rising edge after it.

* supply
vdd    vdd   0 pwl(0 0 2u {vdd})

* clock: a square wave gated by run, held at hold while stopped
vsq    sq    0 pulse(0 1 {period/2} 1n 1n {period/2-1n} {period})
vrun   run   0 pwl(0 1 4.15u 1 4.151u 0 5.25u 0 5.251u 1 9.05u 1 9.051u 0 10.05u 0 10.051u 1
+                  12.15u 1 12.151u 0 13.15u 0 13.151u 1 14.05u 1 14.051u 0 15.05u 0 15.051u 1)
vhold  hold  0 pwl(0 0 4.1u 0 4.101u 1 5.2u 1 5.201u 0 12.1u 0 12.101u 1 13.2u 1 13.201u 0)
bclk   clkd  0 v = v(vdd) * (v(run) * v(sq) + (1 - v(run)) * v(hold))
rclk   clkd  clk 1k

* power-down, high with the supply through the ramp
* pd falls at 5.25 us, after the stopped clock has fallen at 5.2 us, so that the
* release does not meet a clock edge.
vhigh  high  0 pwl(0 1 2.03u 1 2.031u 0 4.16u 0 4.161u 1 5.25u 1 5.251u 0 9.06u 0 9.061u 1 10u 1 10.001u 0)
bpd    pdd   0 v = v(vdd) * v(high)
rpd    pdd   pd  1k

* input, full scale then 120%, through 200 Ohm a side
vgain  gain  0 pwl(0 1 5.25u 1 5.26u 1.2)
vsin   sine  0 sin(0 {peak} {fin})
binp   inp   0 v = v(vdd)/2 + v(gain) * v(sine)
binn   inn   0 v = v(vdd)/2 - v(gain) * v(sine)
rsp    inp   vinp 200
rsn    inn   vinn 200

* device under test and next stage
xdut   vinp vinn voutp voutn clk pd ready sample vdd 0 renewsampler
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.tran 0.2n 16u 0 0.5n

.control
set num_threads=1
run
write stress.raw
.endc
.end
