* ==============================================================================
* stage.spice          pseudo-differential sampling stage
* ==============================================================================
* The conventional stage in conventional.spice shares stage_frame, so both
* carry the same op-amps, resistors, bias and clocks.

* ------------------------------------------------------------------------------
* Everything but the reset core
* ------------------------------------------------------------------------------
.subckt stage_frame vinp vinn voutp voutn clk clk_en bias_pd sample xp xn zp zn
+ pre preb p2e p2d p2db p2ab zrst vdd vss

* P half, drives voutn
* R2 is 4.6% above R1 and the 200 Ohm of the source. With R2 = R1 + 200 Ohm the
* gain from the source read -0.16 dB at 31/64 of fs and -0.63 dB at DC at tt,
* since Z's capacitance to ground, mostly the op-amp's input pair, lets Vb
* follow X's reset level (Design failures, section 13.7). The longer R2 centres
* the gain on 0 dB between the two.
XR1P   vinp  xp    vss  sky130_fd_pr__res_high_po w=1 l=60.5
XR2P   xp    voutn vss  sky130_fd_pr__res_high_po w=1 l=64.0
XCFP   xp    voutn sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xopp   zp xp voutn p1 p1b ib bias_pdb vdd vss opamp
XMPUP  voutn p2db  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N half, drives voutp
XR1N   vinn  xn    vss  sky130_fd_pr__res_high_po w=1 l=60.5
XR2N   xn    voutp vss  sky130_fd_pr__res_high_po w=1 l=64.0
XCFN   xn    voutp sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77
xopn   zn xn voutp p1 p1b ib bias_pdb vdd vss opamp
XMPUN  voutp p2db  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clocks and bias
* Last in the frame, as the core is first in the stage: the mismatch draws
* follow the order of expansion, so a change of either block leaves the draws
* of the core and the op-amps as they are (Design failures, section 11.2).
* Both bias outputs feed one line, and both op-amps' XMb diodes sit on it, so
* that the mismatch of the two outputs and of the two diodes is common to the
* halves. With a line for each half, that mismatch moved the floating tail of
* one op-amp against the other's and set HD2 over mismatch (Design failures,
* section 11.4).
xclock clk clk_en p1 p1b pre preb p2e p2d p2db p2ab zrst sample vdd vss clockgen
xbias  bias_pd ib ib bias_pdb vdd vss bias

* wire loads, estimated
Cwxp   xp    vss  20f
Cwxn   xn    vss  20f
Cwop   voutp vss  15f
Cwon   voutn vss  15f

* output level shift, one for each half
* R3 (65 kOhm, on in p1 through XMR3) feeds about 7 uA from vdd into X, which
* R2 carries, so the output sits about 0.15 V lower at every level of the
* input. The gain is still -R2/R1, since X is held at Z. With the output at
* 2 Vb - VDD/2 the second stage's PMOS source had about 0.2 V at the output's
* peak, and the op-amp's error at the sample edge carried -81.5 dBc of HD3 at
* tt and -69.8 dBc at sf (Design failures, section 13).
* Last in the frame, so that the mismatch draws of every other device are as
* they were before R3 was added.
XR3P   xp    r3p   vss  sky130_fd_pr__res_high_po w=0.35 l=65
XMR3P  r3p   p1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3N   xn    r3n   vss  sky130_fd_pr__res_high_po w=0.35 l=65
XMR3N  r3n   p1b   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends stage_frame

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
.subckt stage vinp vinn voutp voutn clk clk_en bias_pd sample vdd vss
xcore  xp xn zp zn pre preb p2e p2d p2db p2ab zrst vdd vss reset_core
xframe vinp vinn voutp voutn clk clk_en bias_pd sample xp xn zp zn
+ pre preb p2e p2d p2db p2ab zrst vdd vss stage_frame
.ends stage
