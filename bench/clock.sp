renewsampler clock: phase widths and non-overlap gaps of the clock generator
* ==============================================================================
* clock.sp             phase widths and gaps, loaded by the stage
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

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* 0.05 us         clk_en high, first p1 at the clock edge of 0.1 us
* 0.85 to 1.15 us cycle measured, p2 of the cycle before to p2 of the next
* 1.26 us         clk_en low in mid-p2d, clock running on
* 1.7 us          end

* supply
vdd    vdd   0 {vdd}
vhalf  half  0 {vdd/2}

* clock and controls through 1 kOhm
vclk   clkd  0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
vena   enad  0 pwl(0 0 50n 0 51n {vdd} 1.26u {vdd} 1.261u 0)
vpd    pdd   0 0
rclk   clkd  clk     1k
rena   enad  clk_en  1k
rpd    pdd   bias_pd 1k

* thd input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp   200
rsn    inn   vinn   200

* device under test and next stage
xdut   vinp vinn voutp voutn clk clk_en bias_pd sample vdd 0 stage
XCLP   voutp  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLN   voutn  0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCLS   sample 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.tran 0.05n 1.7u 0 0.1n

.control
set num_threads=1
save v(half) v(clk_en) v(sample) v(xdut.xframe.p1) v(xdut.xframe.p1b)
+ v(xdut.pre) v(xdut.preb) v(xdut.p2e) v(xdut.p2d) v(xdut.p2db) v(xdut.p2ab) v(xdut.zrst)
run

let vh = v(half)[0]
let p1 = v(xdut.xframe.p1)
let p1b = v(xdut.xframe.p1b)
let pre = v(xdut.pre)
let preb = v(xdut.preb)
let p2e = v(xdut.p2e)
let p2d = v(xdut.p2d)
let p2db = v(xdut.p2db)
let p2ab = v(xdut.p2ab)
let zrst = v(xdut.zrst)
let en = v(clk_en)
let smp = v(sample)

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Every edge starts at -1, since a failed measure keeps its old value.
let first_p1_rise = -1
let first_p1_fall = -1
let p2d_open = -1
let p2db_open = -1
let p1_rise = -1
let p1b_fall = -1
let pre_rise = -1
let preb_fall = -1
let sample_fall = -1
let p1_fall = -1
let p1b_rise = -1
let pre_fall = -1
let preb_rise = -1
let p2e_rise = -1
let p2e_fall = -1
let p2d_rise = -1
let p2db_fall = -1
let p2d_fall = -1
let p2a_fall = -1
let down = -1
let down_p2d = -1
let down_p2db = -1
let down_p2a = -1
let down_pre = -1
let down_preb = -1
let down_zrst = -1

* first p1 after clk_en
meas tran first_p1_rise when p1=vh rise=1
meas tran first_p1_fall when p1=vh fall=1

* end of the p2 before the measured cycle
meas tran p2d_open  when p2d=vh  fall=1 td=850n
meas tran p2db_open when p2db=vh rise=1 td=850n

* measured p1
meas tran p1_rise     when p1=vh   rise=1 td=850n
meas tran p1b_fall    when p1b=vh  fall=1 td=850n
meas tran pre_rise    when pre=vh  rise=1 td=850n
meas tran preb_fall   when preb=vh fall=1 td=850n
meas tran sample_fall when smp=vh  fall=1 td=850n
meas tran p1_fall     when p1=vh   fall=1 td=850n
meas tran p1b_rise    when p1b=vh  rise=1 td=850n
meas tran pre_fall    when pre=vh  fall=1 td=850n
meas tran preb_rise   when preb=vh rise=1 td=850n

* measured p2
meas tran p2e_rise  when p2e=vh  rise=1 td=850n
meas tran p2e_fall  when p2e=vh  fall=1 td=850n
meas tran p2d_rise  when p2d=vh  rise=1 td=950n
meas tran p2db_fall when p2db=vh fall=1 td=950n
meas tran p2d_fall  when p2d=vh  fall=1 td=1050n
meas tran p2a_fall  when p2ab=vh rise=1 td=1050n

* power-down from mid-p2d
meas tran down      when en=vh   fall=1 td=1200n
meas tran down_p2d  when p2d=vh  fall=1 td=1200n
meas tran down_p2db when p2db=vh rise=1 td=1200n
meas tran down_p2a  when p2ab=vh rise=1 td=1200n
meas tran down_pre  when pre=vh  rise=1 td=1200n
meas tran down_preb when preb=vh fall=1 td=1200n
meas tran down_zrst when zrst=vh rise=1 td=1200n

* ------------------------------------------------------------------------------
* States
* ------------------------------------------------------------------------------
* zrst must stay low while running, and no phase may fire after power-down.
let zrst_running = -1
let p1_after = -1
let p2e_after = -1
let p2d_after = -1
let pre_after = -1
meas tran zrst_running max zrst from=850n to=1150n
meas tran p1_after  max p1  from=1350n to=1700n
meas tran p2e_after max p2e from=1350n to=1700n
meas tran p2d_after max p2d from=1350n to=1700n
meas tran pre_after min pre from=1350n to=1700n

let missing = 0
foreach edge first_p1_rise first_p1_fall p2d_open p2db_open p1_rise p1b_fall pre_rise preb_fall sample_fall p1_fall p1b_rise pre_fall preb_rise p2e_rise p2e_fall p2d_rise p2db_fall p2d_fall p2a_fall down down_p2d down_p2db down_p2a down_pre down_preb down_zrst
  if $edge < 0
    echo "clock: no edge $edge"
    let missing = missing + 1
  end
end
foreach level zrst_running p1_after p2e_after p2d_after pre_after
  if $level < -0.5
    echo "clock: no level $level"
    let missing = missing + 1
  end
end
if zrst_running > vh
  echo "clock: zrst high while running"
  let missing = missing + 1
end
if p1_after > vh | p2e_after > vh | p2d_after > vh | pre_after < vh
  echo "clock: phases still running after power-down"
  let missing = missing + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A gap runs from the later of a pair's two edges to the earlier of the next
* pair's, so it holds for the switches on either polarity.
if missing = 0
  let ns = 1e9
  let p1_first_ns = (first_p1_fall - first_p1_rise)*ns
  let p1_ns = (p1_fall - p1_rise)*ns
  let p2e_ns = (p2e_fall - p2e_rise)*ns
  let p2d_ns = (p2d_fall - p2d_rise)*ns
  let p2a_lead_ns = (p2d_fall - p2a_fall)*ns
  let sample_lead_ns = (p1_fall - sample_fall)*ns

  let p2d_end = max(p2d_open, p2db_open)
  let p1_start = min(p1_rise, p1b_fall)
  let pre_start = min(pre_rise, preb_fall)
  let p1_end = max(p1_fall, p1b_rise)
  let pre_end = max(pre_fall, preb_rise)
  let p2d_start = min(p2d_rise, p2db_fall)
  let gap_p1_p2e_ns = (p2e_rise - p1_end)*ns
  let gap_p2e_p2d_ns = (p2d_start - p2e_fall)*ns
  let gap_p2d_p1_ns = (p1_start - p2d_end)*ns
  let gap_pre_p2e_ns = (p2e_rise - pre_end)*ns
  let gap_p2d_pre_ns = (pre_start - p2d_end)*ns

  let down_end = max(max(down_p2d, down_p2db), down_p2a)
  let down_start = min(min(down_pre, down_preb), down_zrst)
  let down_open_ns = (down_end - down)*ns
  let gap_down_ns = (down_start - down_end)*ns

  let gap_min_ns = min(min(min(gap_p1_p2e_ns, gap_p2e_p2d_ns), min(gap_p2d_p1_ns, gap_pre_p2e_ns)), min(gap_p2d_pre_ns, gap_down_ns))
  let gap_max_ns = max(max(max(gap_p1_p2e_ns, gap_p2e_p2d_ns), max(gap_p2d_p1_ns, gap_pre_p2e_ns)), max(gap_p2d_pre_ns, gap_down_ns))

  echo "p1_first_ns = $&p1_first_ns"
  echo "p1_ns = $&p1_ns"
  echo "p2e_ns = $&p2e_ns"
  echo "p2d_ns = $&p2d_ns"
  echo "p2a_lead_ns = $&p2a_lead_ns"
  echo "sample_lead_ns = $&sample_lead_ns"
  echo "gap_p1_p2e_ns = $&gap_p1_p2e_ns"
  echo "gap_p2e_p2d_ns = $&gap_p2e_p2d_ns"
  echo "gap_p2d_p1_ns = $&gap_p2d_p1_ns"
  echo "gap_pre_p2e_ns = $&gap_pre_p2e_ns"
  echo "gap_p2d_pre_ns = $&gap_p2d_pre_ns"
  echo "gap_down_ns = $&gap_down_ns"
  echo "down_open_ns = $&down_open_ns"
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
end
.endc
.end
