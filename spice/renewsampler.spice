* ==============================================================================
* renewsampler.spice   top level, stage with power-down control
* ==============================================================================
.subckt renewsampler vinp vinn voutp voutn clk pd ready sample vdd vss

xstage vinp vinn voutp voutn clk clk_en pd sample vdd vss stage

* pd to clk_en
* A plain inverter stands in for the wake-up sequencer, which is not built
* yet. It gives no settle count, so ready is held low.
XMENP  clk_en pd  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN  clk_en pd  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDY  ready  vdd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends renewsampler
