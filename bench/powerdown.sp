renewsampler powerdown: supply current with the clock stopped
* ==============================================================================
* powerdown.sp         pd high, clock stopped low, input at mid-rail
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

* supply
vdd    vdd   0 {vdd}

* pd released before the first clock edge, 10 cycles running, then clock stopped
* low and pd raised mid-p2
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period} 10)
vpd    pdd   0 pwl(0 {vdd} 0.03u {vdd} 0.031u 0 2.05u 0 2.051u {vdd})
rclk   clkd  clk 1k
rpd    pdd   pd  1k

* input at mid-rail through 200 Ohm a side
vinp   inp   0 {vdd/2}
vinn   inn   0 {vdd/2}
rsp    inp   vinp 200
rsn    inn   vinn 200

* device under test and next stage
xdut   vinp vinn voutp voutn clk pd ready sample vdd 0 renewsampler
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* current averaged over the last 0.5 us of 3 us in power-down
.tran 0.2n 5.05u 0 1n

.control
set num_threads=1
save i(vdd) v(clk) v(pd)
run
meas tran clk_last max v(clk) from=2.2u to=5.05u
meas tran idd_avg avg i(vdd) from=4.55u to=5.05u
if clk_last > 0.1
  echo "powerdown: the clock did not stop"
else
  let idd = -idd_avg * 1e6
  echo "idd_ua = $&idd"
end
.endc
.end
