renewsampler bias startup: drawn bias start-up after power-down and supply ramps
* ==============================================================================
* bias_startup.sp     start-up of the extracted bias, loaded by two op-amps
* ==============================================================================
.include ../spice/bias.spice
.include ../spice/opamp.spice

* ------------------------------------------------------------------------------
* Circuits under test
* ------------------------------------------------------------------------------
* The bias is simulated as extracted from its layout.
* Each copy feeds the ib diodes of two schematic op-amps, held off.

* power-down release at 2 us
vdda  vdda  0 {vdd}
vpda  pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpda  pdsrc pda 1k
xa    pda iba1 iba2 pdba vdda 0 bias
va1   iba1 loada1 0
xoa1  0 0 outa1 0 vdda loada1 pdba vdda 0 opamp
xoa2  0 0 outa2 0 vdda iba2 pdba vdda 0 opamp

* supply ramp in 10 us
vddb  vddb  0 pwl(0 0 10u {vdd})
xb    0 ibb1 ibb2 pdbb vddb 0 bias
vb1   ibb1 loadb1 0
xob1  0 0 outb1 0 vddb loadb1 pdbb vddb 0 opamp
xob2  0 0 outb2 0 vddb ibb2 pdbb vddb 0 opamp

* supply ramp in 1 ms
vddc  vddc  0 pwl(0 0 1m {vdd})
xc    0 ibc1 ibc2 pdbc vddc 0 bias
vc1   ibc1 loadc1 0
xoc1  0 0 outc1 0 vddc loadc1 pdbc vddc 0 opamp
xoc2  0 0 outc2 0 vddc ibc2 pdbc vddc 0 opamp

* reference copy
* The operating point is steered into the running state and the reference is read at time zero,
* so it never depends on the start-up circuit or on a run under test.
vddr  vddr  0 {vdd}
xr    0 ibr1 ibr2 pdbr vddr 0 bias
vr1   ibr1 loadr1 0
xor1  0 0 outr1 0 vddr loadr1 pdbr vddr 0 opamp
xor2  0 0 outr2 0 vddr ibr2 pdbr vddr 0 opamp
.nodeset v(xr.nbias)=0.7 v(xr.pbias)=0.35 v(xr.kick)=0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Gear integration is used because trapezoidal integration leaves a slow false tail on the
* probe currents after the edges, several percent for microseconds.
.options method=gear

.control
set num_threads=1
tran 1n 1003u 0 50n

* reference and power-down current
meas tran ibref   find i(vr1) at=0
meas tran iddpd   avg i(vdda) from=1u  to=1.9u
meas tran idda    avg i(vdda) from=1000u to=1003u
let iref  = ibref
let upper = 1.02*iref
let lower = 0.98*iref
let tlen  = 1003u

* time into the band, each run
* A run still outside the band at the end reports the run length.
let starts = vector(3)
let t0 = vector(3)
let t0[0] = 2u
let t0[1] = 10u
let t0[2] = 1000u
foreach n 0 1 2
  let tup = 0
  let tlo = 0
  if $n = 0
    meas tran tup when i(va1)=upper cross=LAST
    meas tran tlo when i(va1)=lower cross=LAST
    meas tran iend avg i(va1) from=1002u to=1003u
  end
  if $n = 1
    meas tran tup when i(vb1)=upper cross=LAST
    meas tran tlo when i(vb1)=lower cross=LAST
    meas tran iend avg i(vb1) from=1002u to=1003u
  end
  if $n = 2
    meas tran tup when i(vc1)=upper cross=LAST
    meas tran tlo when i(vc1)=lower cross=LAST
    meas tran iend avg i(vc1) from=1002u to=1003u
  end
  let tin = tup
  if tlo > tup
    let tin = tlo
  end
  let s = tin - t0[$n]
  if s < 0
    let s = 0
  end
  if abs(iend - iref) > 0.02*iref
    let s = tlen
  end
  let starts[$n] = s*1e9
end
let worst = starts[0]
if starts[1] > worst
  let worst = starts[1]
end
if starts[2] > worst
  let worst = starts[2]
end
let ibua = iref*1e6
let iddna = -iddpd*1e9
let iddua = -idda*1e6
echo "start_ns = $&worst"
let startpd = starts[0]
let start10us = starts[1]
let start1ms = starts[2]
echo "start_pd_ns = $&startpd"
echo "start_ramp10us_ns = $&start10us"
echo "start_ramp1ms_ns = $&start1ms"
echo "ib_ua = $&ibua"
echo "idd_pd_na = $&iddna"
echo "idd_ua = $&iddua"
.endc
.end
