renewsampler noise: output noise of one half in the amplification phase
* ==============================================================================
* noise.sp             output noise of one half in p1
* ==============================================================================
.include ../spice/opamp.spice
.include ../spice/bias.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd    vdd     0        {vdd}
Ven    en_s    0        {vdd}
Ren    en_s    en       1k
Renb   enb     0        1k
Vb     z       0        {0.58*vdd}

* ------------------------------------------------------------------------------
* Half in p1
* ------------------------------------------------------------------------------
* Z is held by a source, because its sampled charge is a kT/C term that the
* post script adds. A resistor on Z would count that noise twice.
* In the stage both bias outputs and both op-amps share one line, so the
* bias's noise is common to the halves. This half takes one output alone and
* counts that noise in full.
xbias  0       ib       ibn      pdb      vdd 0 bias
Vin    vin     0        dc {vdd/2} ac 1
Rs     vin     src      200
XR1    src     x        0   sky130_fd_pr__res_high_po w=1 l=60.5
XR2    x       out      0   sky130_fd_pr__res_high_po w=1 l=64.0
XCff   x       out          sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
Cx     x       0        80f
* R3 and its switch, on in p1, as in stage_frame
XR3   x       r3  0   sky130_fd_pr__res_high_po w=0.35 l=65
XMR3  r3  0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA     z       x        out en enb ib pdb vdd 0 opamp
XMPU   out     vdd      vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwo    out     0        15f
XCl    out     0            sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ------------------------------------------------------------------------------
* Resistor check
* ------------------------------------------------------------------------------
* R1 alone into an ideal 1 pF. Its integrated noise is kT/C whatever the
* resistance, so a silent poly model reads near zero here.
Vr     rin     0        dc 0 ac 1
XRc    rin     rout     0   sky130_fd_pr__res_high_po w=1 l=60.5
Cr     rout    0        1p

.control
set num_threads=1
* .noise fails under KLU
option sparse

* ------------------------------------------------------------------------------
* Half in p1
* ------------------------------------------------------------------------------
* One point a summary keeps every device's share of the output density.
noise v(out) Vin dec 50 1 10g 1
setplot noise1
write noise.raw

* ------------------------------------------------------------------------------
* Resistor check
* ------------------------------------------------------------------------------
noise v(rout) Vr dec 50 1 100g
setplot noise3
write resistor.raw

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let out_v = v(out)
let x_v = v(x)
echo "out_v = $&out_v"
echo "x_v = $&x_v"
.endc

.end
