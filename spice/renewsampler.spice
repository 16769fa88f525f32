* ==============================================================================
* renewsampler.spice   top level, stage with its wake-up sequencer
* ==============================================================================
* The sequencer is built from rtl/sequencer.sv by make into the kit's cells
* (build/sequencer/sequencer.spice), and each bench of the top level includes it.
.subckt renewsampler vinp vinn voutp voutn clk pd ready sample vdd vss

xsequencer  clk pd bias_pd clk_en ready vdd vss sequencer
xstage      vinp vinn voutp voutn clk clk_en bias_pd sample vdd vss stage
.ends renewsampler
