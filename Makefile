# ==============================================================================
# Makefile             benches, tests and sign-off of renewsampler
# ==============================================================================
PYTHON  ?= python3
CORNER  ?= tt
SAMPLES ?= 0
CONFIG  := signoff/renewsampler.toml
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := thd conventional dcgain power stress wakeup powerdown loop startup floor clock

# wake-up sequencer in the kit's cells, for the top-level benches
CELLS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
SEQUENCER := build/sequencer/sequencer.spice
TOP_BENCHES := power stress wakeup powerdown

# crossings of process, supply, temperature and passives, outside CI
CROSSINGS := crossings/crossings.toml
CROSSED   := ss_1v26,ff_1v14,ss_rclow,ff_rchigh
BLOCKS    := loop startup clock wakeup

.PHONY: all thd test unit signoff layout layout-png flow sequencer model-sweep crossings $(BENCHES)

all: thd

# main figure: THD at typical, no mismatch samples
# Every bench holds the drawn reset core, so every bench target builds it.
thd: layout
	signoff sim $(CONFIG) thd --corner $(CORNER) --samples $(SAMPLES)

# measurement tests, the drawn core, then the whole sign-off
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: layout sequencer
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

# drawn blocks, and their pictures in doc/
DRAWN_BLOCKS := reset_core opamp bias

layout:
	for block in $(DRAWN_BLOCKS); do $(PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; done

layout-png:
	for block in $(DRAWN_BLOCKS); do \
	  $(PYTHON) layout/$$block.py build/layout/$$block.gds --png doc/$${block}_layout.png || exit 1; \
	done

# wake-up sequencer through the stock flow, in build/flow
flow:
	bash flow/sequencer.sh

# sequencer mapped by Yosys, then written as a SPICE subcircuit with the cells it uses
# The lpflow cells are kept out, since they belong to power-gated domains. Every cell
# used must be extracted from the kit's layout in the configuration.
sequencer: $(SEQUENCER)

SYNTHESIS := read_verilog -sv rtl/sequencer.sv; synth -top sequencer; \
             dfflibmap -liberty $(LIBERTY); opt_merge; abc -liberty $(LIBERTY) -dont_use *lpflow*; opt_clean; \
             tee -o build/sequencer/stat.txt stat -liberty $(LIBERTY); \
             write_verilog -noattr build/sequencer/sequencer.v; write_json build/sequencer/sequencer.json

$(SEQUENCER): rtl/sequencer.sv synth/spice_netlist.py $(CONFIG)
	@test -f $(LIBERTY) -a -f $(KIT_SPICE) || { echo "sequencer: no sky130_fd_sc_hd Liberty or SPICE under PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -p '$(SYNTHESIS)'
	$(PYTHON) synth/spice_netlist.py $(@D)/sequencer.json $(KIT_SPICE) $@ --config $(CONFIG)

$(TOP_BENCHES) crossings: sequencer
crossings: layout

# model THD against frequency and amplitude, both stages, outside CI
# The model bench's run at tt gives the parameters and the transistor point.
MODEL_RUN := build/datasheet/model/spec/model/tt

model-sweep: layout
	test -f $(MODEL_RUN)/model_parameters.txt || signoff sim $(CONFIG) model --corner tt --samples 0 --out build/datasheet/model
	@mkdir -p doc/data
	$(PYTHON) -m measure.model_sweep $(MODEL_RUN) doc/data/model_sweep.csv

# one bench at one corner: make stress CORNER=ss
$(filter-out thd,$(BENCHES)): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# shortest bench of each block at every crossing, then thd at ss with low R and C
# Both runs go ahead and both tables print before a missed row fails the target.
crossings:
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(BLOCKS) --corner $(CROSSED) --samples 0 -j 2 --out build/crossings/blocks; \
	blocks=$$?; \
	signoff sim $(CROSSINGS) thd --corner ss_rclow --samples 0 --out build/crossings/thd; \
	thd=$$?; \
	cat build/crossings/blocks/spec/table.md build/crossings/thd/spec/table.md && \
	test $$blocks -eq 0 -a $$thd -eq 0

# ------------------------------------------------------------------------------
# Datasheet runs, outside CI
# ------------------------------------------------------------------------------
# Each run leaves its folder under build/datasheet/ and records its figures in
# doc/data/. A missed row is a result here, so the sweeps and the mismatch
# draw are recorded whatever signoff says of their rows.
DATASHEET := build/datasheet
SHEET     := datasheet/datasheet.toml
RECORD    := $(PYTHON) -m measure.datasheet
SUPPLIES  := 1.14,1.17,1.20,1.23,1.26
TEMPS     := 0,27,45,70
DRAWN     := 100
JOBS      ?= 1
MODEL_JOBS ?= 2

.PHONY: spectrum sweeps supply-sweep clock-box box mismatch noise power-split wakeup-curve letter plots terms opamp-block model-points

# wake-up waveform with ready, sequencer as cells
wakeup-curve: layout sequencer
	signoff sim $(CONFIG) wakeup --corner tt --samples 0 --out $(DATASHEET)/wakeup
	$(RECORD) wakeup $(DATASHEET)/wakeup doc/data/wakeup.csv --target wakeup-curve

spectrum: layout
	signoff sim $(CONFIG) thd --corner tt --samples 0 --out $(DATASHEET)/thd_tt
	$(RECORD) spectrum $(DATASHEET)/thd_tt doc/data/spectrum.csv

sweeps: layout
	-signoff sim $(CONFIG) thd --corner tt --at vdd=$(SUPPLIES) --samples 0 -j $(JOBS) --out $(DATASHEET)/sweep_vdd
	$(RECORD) sweep $(DATASHEET)/sweep_vdd doc/data/sweep_vdd.csv --target sweeps
	-signoff sim $(CONFIG) thd --corner tt --at temp=$(TEMPS) --samples 0 -j $(JOBS) --out $(DATASHEET)/sweep_temp
	$(RECORD) sweep $(DATASHEET)/sweep_temp doc/data/sweep_temp.csv --target sweeps

# thd at 45 points: five processes, three supplies, three temperatures
# About 250 CPU-minutes.
PROCESSES := tt,ss,ff,sf,fs
BOX_VDD   := 1.14,1.20,1.26
BOX_TEMPS := 0,27,70

box: layout
	-signoff sim $(SHEET) thd --corner $(PROCESSES) --at vdd=$(BOX_VDD) --at temp=$(BOX_TEMPS) --samples 0 -j $(JOBS) --out $(DATASHEET)/box
	$(RECORD) box $(DATASHEET)/box doc/data/box.csv --target box

# thd and clock at tt over the supply in 10 mV steps, at 0 C and 27 C
# 26 points of each bench, about 250 CPU-minutes.
SUPPLY_STEPS := 1.14,1.15,1.16,1.17,1.18,1.19,1.20,1.21,1.22,1.23,1.24,1.25,1.26
SUPPLY_TEMPS := 0,27

supply-sweep: layout
	-signoff sim $(SHEET) thd clock --corner tt --at vdd=$(SUPPLY_STEPS) --at temp=$(SUPPLY_TEMPS) --samples 0 -j $(JOBS) --out $(DATASHEET)/supply
	$(RECORD) supply $(DATASHEET)/supply doc/data/supply_sweep.csv --target supply-sweep

# clock at the 45 points of the box, about 50 CPU-minutes
clock-box: layout
	-signoff sim $(SHEET) clock --corner $(PROCESSES) --at vdd=$(BOX_VDD) --at temp=$(BOX_TEMPS) --samples 0 -j $(JOBS) --out $(DATASHEET)/clock_box
	$(RECORD) clock-box $(DATASHEET)/clock_box doc/data/clock_box.csv --target clock-box

# about 500 CPU-minutes
mismatch: layout
	-signoff sim $(CONFIG) thd --corner tt --samples $(DRAWN) -j 3 --out $(DATASHEET)/mismatch
	$(RECORD) mismatch $(DATASHEET)/mismatch doc/data/mismatch.csv --samples $(DRAWN)

noise: layout
	-signoff sim $(CONFIG) noise --corner tt --samples 0 --out $(DATASHEET)/noise
	$(RECORD) noise $(DATASHEET)/noise doc/data/noise.csv --density doc/data/noise_density.csv

# stage beside the letter's conventional circuit without MPC
letter: layout
	signoff sim $(SHEET) letter --corner tt --samples 0 --out $(DATASHEET)/letter

power-split: layout sequencer
	signoff sim $(SHEET) power_split --corner tt --samples 0 --out $(DATASHEET)/power_split
	$(RECORD) power $(DATASHEET)/power_split doc/data/power_split.csv --target power-split

# the output split into the Z term and the op-amp term at the four corners
terms: layout
	-signoff sim $(SHEET) terms --corner tt,ss,ff,sf --samples 0 -j 4 --out $(DATASHEET)/terms
	$(RECORD) terms $(DATASHEET)/terms doc/data/terms.csv --target terms

# the op-amp's error in its feedback network, Z from a source, at tt and sf
# Six runs a corner, three at once, so two corners take six cores.
opamp-block: layout
	-signoff sim $(SHEET) opamp_block --corner tt,sf --samples 0 -j 2 --out $(DATASHEET)/opamp_block
	$(RECORD) opamp-block $(DATASHEET)/opamp_block doc/data/opamp_block.csv --target opamp-block

# the model bench at tt over the supply and temperature sweeps, misses included
# Three ngspice runs a point, two points at once by default: six cores.
model-points: layout
	-signoff sim $(CONFIG) model --corner tt --at vdd=$(SUPPLIES) --samples 0 -j $(MODEL_JOBS) --out $(DATASHEET)/model_vdd
	-signoff sim $(CONFIG) model --corner tt --at temp=$(TEMPS) --samples 0 -j $(MODEL_JOBS) --out $(DATASHEET)/model_temp
	$(RECORD) model-points $(DATASHEET)/model_vdd doc/data/model_points.csv --also $(DATASHEET)/model_temp --target model-points
plots:
	$(PYTHON) -m measure.plots --data doc/data --out doc
