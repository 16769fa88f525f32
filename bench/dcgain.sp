renewsampler dcgain: closed-loop gain at DC inputs of +0.15 V and -0.15 V differential
* ==============================================================================
* dcgain.sp            closed-loop DC gain of the stage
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
.param vd     = 0.15
.param cycles = 9

* supply
vdd    vdd   0 {vdd}

* clock and controls through 1 kOhm
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vena   enad  0 {vdd}
vpd    pdd   0 0
rclk   clkd  clk    1k
rena   enad  clk_en 1k
rpd    pdd   bias_pd 1k

* DC inputs through 200 Ohm a side, one stage at each sign
vinp1  inp1  0 {vdd/2 + vd/2}
vinn1  inn1  0 {vdd/2 - vd/2}
rsp1   inp1  vinp1  200
rsn1   inn1  vinn1  200
vinp2  inp2  0 {vdd/2 - vd/2}
vinn2  inn2  0 {vdd/2 + vd/2}
rsp2   inp2  vinp2  200
rsn2   inn2  vinn2  200

* devices under test
xdut1  vinp1 vinn1 voutp1 voutn1 clk clk_en bias_pd sample1 vdd 0 stage
xdut2  vinp2 vinn2 voutp2 voutn2 clk clk_en bias_pd sample2 vdd 0 stage

* next stages
XCLP1  voutp1  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN1  voutn1  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS1  sample1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCLP2  voutp2  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN2  voutn2  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS2  sample2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* 9 cycles, ending a quarter period after the last sample edge
* At sf the last two samples of an 8-cycle run still differ by 0.08 mV, so the
* run takes one cycle more. The step is five times that of thd.sp, which moves
* the gain by less than 0.001 dB and halves the run time.
.tran 0.1n {cycles*period + period/4} 0 1n

.control
set num_threads=1
save v(vdd) v(sample1) v(sample2) v(voutp1) v(voutn1) v(voutp2) v(voutn2) v(inp1) v(inn1) v(inp2) v(inn2)
run

let vh = 0.5*v(vdd)[0]
let period = 200n
let finish = time[length(time) - 1]
let sample1 = v(sample1)
let sample2 = v(sample2)
let out1 = v(voutp1) - v(voutn1)
let out2 = v(voutp2) - v(voutn2)
let in1 = v(inp1) - v(inn1)
let in2 = v(inp2) - v(inn2)

* ------------------------------------------------------------------------------
* Last two sample edges of each stage
* ------------------------------------------------------------------------------
* Every edge starts at -1 and every level at 10 V, since a failed measure keeps
* its old value.
let edge1_before = -1
let edge1_last = -1
let edge2_before = -1
let edge2_last = -1
let from_before = finish - 1.5*period
let from_last = finish - 0.5*period
meas tran edge1_before when sample1=vh fall=1 td=from_before
meas tran edge1_last   when sample1=vh fall=1 td=from_last
meas tran edge2_before when sample2=vh fall=1 td=from_before
meas tran edge2_last   when sample2=vh fall=1 td=from_last

let missing = 0
foreach edge edge1_before edge1_last edge2_before edge2_last
  if $edge < 0
    echo "dcgain: no edge $edge"
    let missing = missing + 1
  end
end

let out1_before = 10
let out1_last = 10
let out2_before = 10
let out2_last = 10
let in1_last = 10
let in2_last = 10
if missing = 0
  meas tran out1_before find out1 at=edge1_before
  meas tran out1_last   find out1 at=edge1_last
  meas tran out2_before find out2 at=edge2_before
  meas tran out2_last   find out2 at=edge2_last
  meas tran in1_last    find in1  at=edge1_last
  meas tran in2_last    find in2  at=edge2_last
end
foreach level out1_before out1_last out2_before out2_last in1_last in2_last
  if abs($level) > 5
    echo "dcgain: no level $level"
    let missing = missing + 1
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each stage's last two samples must agree within 0.1 mV, 0.003 dB of the
* 0.3 V between the two inputs, or the stages have not settled and no gain is
* printed.
if missing = 0
  let drift_mv = 1e3*max(abs(out1_last - out1_before), abs(out2_last - out2_before))
  echo "dcgain: drift over the last cycle $&drift_mv mV"
  if drift_mv > 0.1
    echo "dcgain: output not settled"
  else
    let dc_gain = (out1_last - out2_last)/(in1_last - in2_last)
    let dc_gain_db = db(dc_gain)
    if dc_gain > 0
      echo "dc_gain_db = $&dc_gain_db"
    else
      echo "dcgain: output inverted"
    end
  end
end
.endc
.end
