# bitresidue-sar

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/adc.toml

# LSB of the typical weight run (dc bench at tt, FS 1186.9 mV), for the committed table
TYPICAL_LSB_MV := 2.3182

.PHONY: all converter check unit rtl regenerate noise-record crossings crossings-run crossings-doc layout layout-check layout-plot comparator-delays sequencer-flow model-figures model-plots clean

all: check

# the converter at typical: dc and loop benches
converter:
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

# tests and a compile of the sequencer
check: unit rtl regenerate

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Synthesis instantiates the kit's clock gate, so Yosys reads the kit's cells as black boxes first.
STDCELL_TYPICAL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I rtl -o build/rtl/sequencer.vvp rtl/sequencer.sv rtl/sequencer_cosim.sv
	yosys -q -p "read_liberty -lib $(STDCELL_TYPICAL); read_slang -I rtl rtl/sequencer.sv --top sequencer; synth -top sequencer; check -assert"

# generated files must equal what their generators write
regenerate:
	mkdir -p build/regenerate
	$(PYTHON) circuits/cdac_gen.py build/regenerate/cdac.sp
	cmp circuits/cdac.sp build/regenerate/cdac.sp
	$(PYTHON) tools/residue_table.py --record rtl/noise_tt.rec --lsb-mv $(TYPICAL_LSB_MV) --svh build/regenerate/residue_table.svh
	cmp rtl/residue_table.svh build/regenerate/residue_table.svh
	sh tests/cases/sequencer_run/generate.sh build/regenerate/sequencer.log
	cmp tests/cases/sequencer_run/sequencer.log build/regenerate/sequencer.log

circuits/cdac.sp: circuits/cdac_gen.py
	$(PYTHON) circuits/cdac_gen.py $@

rtl/residue_table.svh: rtl/noise_tt.rec tools/residue_table.py
	$(PYTHON) tools/residue_table.py --record $< --lsb-mv $(TYPICAL_LSB_MV) --svh $@

# comparator core: GDS from the layout script, then the match of its integrating and latch nodes on
# the extraction; the picture in doc/plots is refreshed by hand
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/comparator.py

layout-check: layout
	$(SIGNOFF) extract signoff/comparator.toml comparator
	$(PYTHON) tools/matched_caps.py build/extracted/comparator.spice

layout-plot: layout
	$(PYTHON) tools/layout_plot.py build/gds/comparator.gds doc/plots/comparator_layout.png --width 360

# Input delays of the comparator's outputs for the sequencer's flow, from the extracted comparator at
# slow and fast. The include is committed, so rerun this after a change to the comparator.
comparator-delays: layout-check
	rm -rf build/comparator_delays
	$(SIGNOFF) sim signoff/comparator.toml comparator_delay --corner slow --samples 0 -j 1 --out build/comparator_delays/slow
	$(SIGNOFF) sim signoff/comparator.toml comparator_delay --corner fast --samples 0 -j 1 --out build/comparator_delays/fast
	$(PYTHON) tools/comparator_delays.py --runs build/comparator_delays --output flow/comparator_delays.sdc \
	  --source "make comparator-delays at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches layout signoff || echo ' with local changes')"

# the sequencer through the stock flow, in build/flow
sequencer-flow:
	$(PYTHON) flow/sequencer_flow.py

# refresh the typical noise record from a comparator_noise run
noise-record:
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) comparator_noise --corner tt --samples 0 -j 1 | tee build/noise_tt.txt
	{ echo "comparator noise at tt, extracted comparator, from make noise-record"; \
	  grep -o 'noise_mv=[0-9.eE+-]*' build/noise_tt.txt | sed 's/=/ = /'; } > rtl/noise_tt.rec

# block benches once at the corner crossings, outside CI; two ngspice runs at a time
CROSSINGS := tools/crossings.toml
CROSSING_CORNERS := ss_wcs_1v32_cold ff_bcs_1v08_hot ss_bcs_1v08_cold ff_wcs_1v32_hot
CROSSING_BENCHES := startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset
CROSSING_JOBS ?= 2

crossings: crossings-run
	$(MAKE) crossings-doc

# signoff exits 1 when a row is missed, so the status is recorded and the loop goes on
crossings-run:
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  command="$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$corner"; \
	  { echo "commit $$(git rev-parse HEAD)$$(git diff --quiet HEAD -- circuits benches signoff tools || echo ' with local changes')"; \
	    echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    echo "command $$command"; \
	    $$command 2>&1; \
	    echo "exit status $$?"; } > build/crossings/$$corner.txt; \
	done

crossings-doc:
	$(PYTHON) tools/crossings.py --config $(CROSSINGS) --runs build/crossings --doc doc/crossings.md

# datasheet figures of the model at tt: one model bench run, then the model on the parameter files it
# wrote; doc/model_figures.md and the plots are rewritten, the data stays in build/model-figures.
# The current for the figure of merit is an input, from a loop bench run at tt.
SUPPLY_UA ?= 34.02
SUPPLY_SOURCE ?= supply_ua of the loop bench at tt in the CI run of commit 57d15f6, with the comparator extracted and the other blocks from their schematics
MODEL_FIGURE_JOBS ?= 3

model-figures: layout
	$(PYTHON) tools/model_figures.py --out build/model-figures --doc doc/model_figures.md --plots doc/plots \
	  --supply-ua $(SUPPLY_UA) --supply-source "$(SUPPLY_SOURCE)" --jobs $(MODEL_FIGURE_JOBS)

model-plots:
	$(PYTHON) tools/model_figures.py --plots-only --out build/model-figures --plots doc/plots

clean:
	rm -rf build
