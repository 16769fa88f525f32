renewsampler floor: THD record of a linear network
* ==============================================================================
* floor.sp             numerical floor of the thd record
* ==============================================================================
* Same sources, source resistance, time step and record as thd.sp, into a
* linear RC network sampled at the falling clock edge. Whatever THD it reads
* comes from the simulator and the measurement, not from a circuit.

.param period = 200n
.param fin    = {31/(64*period)}
.param peak   = 0.15

* supply
vdd    vdd   0 {vdd}

* sample clock through 1 kOhm into 50 fF
vclk   clkd  0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
rclk   clkd  sample 1k
cs     sample 0 50f

* input through 200 Ohm a side
vinp   inp   0 sin({vdd/2} {peak}  {fin})
vinn   inn   0 sin({vdd/2} {-peak} {fin})
rsp    inp   vinp   200
rsn    inn   vinn   200

* linear network: 20 kOhm into 1 pF a side
r1p    vinp  voutp  20k
r1n    vinn  voutn  20k
c1p    voutp 0      1p
c1n    voutn 0      1p

.tran 0.1n {72*period + period/2} 0 0.2n

.control
set num_threads=1
save v(sample) v(voutp) v(voutn) v(inp) v(inn)
run
let sample = v(sample)
let outp = v(voutp)
let outn = v(voutn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat sample outp outn inp inn
.endc
.end
