# dowel-ladder build, simulation and checks

PYTHON ?= python3
CORNER ?= tt
ADC_CONFIG ?= signoff/adc.toml
# one ngspice a core, at most eight: six whole-converter runs and two comparator runs at once
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)
VVP := build/cosim/cal_seq.vvp build/cosim/comp_seq.vvp
# benches/adc_crossings.toml holds the crossed corners; SAMPLES=N overrides the rows' sample count
SAMPLE_FLAG = $(if $(SAMPLES),--samples $(SAMPLES))
ADC_RUNS = build/signoff/$(basename $(notdir $(ADC_CONFIG))).sim.adc/spec/adc
SHOW_RUNS = @for log in $(ADC_RUNS)/$(CORNER)*/command.log; do echo "== $$log"; cat $$log; done
# the tight reference that a simulator setting of the adc bench is checked against
REFERENCE_OPTIONS := xtrtol=1 reltol=1e-4

.PHONY: all cosim core layout plots datasheet-plots datasheet-table sim model seq flow fast rearm spread setting-check check test signoff clean

all: cosim core layout

cosim: $(VVP)

build/cosim/cal_seq.vvp: rtl/cal_seq.sv benches/cal_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/cosim/comp_seq.vvp: rtl/cal_seq.sv benches/comp_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

core: cells/adc_core.spice

layout: build/gds/comparator.gds build/gds/bias.gds build/gds/trimref.gds

build/gds/%.gds: layout/%.py layout/shapes.py
	mkdir -p $(dir $@)
	$(PYTHON) $< $@

# the layout picture of the docs, from the drawn GDS
plots: doc/comparator_layout.png

doc/comparator_layout.png: build/gds/comparator.gds tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py $< $@

# the datasheet's curves, from the outputs of a whole sign-off run (make signoff or CI); needs matplotlib
datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py --adc build/signoff/adc --comp build/signoff/comp

# the datasheet's table of results from the same outputs; RUN names the run that made them
RUN ?= sign-off run in build/signoff
datasheet-table:
	$(PYTHON) tools/datasheet_table.py --run "$(RUN)" --out doc/datasheet_results.rst \
		adc=signoff/adc.limits.toml:build/signoff/adc/spec/values.csv \
		comp=signoff/comp.limits.toml:build/signoff/comp/spec/values.csv

cells/adc_core.spice: tools/make_core.py
	$(PYTHON) tools/make_core.py $@

# whole converter at one corner, both mismatch samples, codes and figures printed
sim: all
	signoff sim $(ADC_CONFIG) adc --corner $(CORNER) $(SAMPLE_FLAG)
	$(SHOW_RUNS)

# the model at every corner: block simulations, then DNL, INL and SNDR over 40 seeds
model:
	signoff sim signoff/adc.toml model --corner tt,ss_cold,ff_hot -j 3

# the sequencer's self-checking bench and reset test, and its stock OpenROAD flow
seq:
	$(PYTHON) -m dowel.seqbench

flow:
	$(PYTHON) flow/run.py

# the 32 levels at 2 MS/s after calibration, for the stretch row levels32_2msps
fast: all
	ADC_BENCH_RUN=fast signoff sim signoff/adc.toml adc --corner $(CORNER)
	$(SHOW_RUNS)

# reset asserted in the middle of the search: overlap_ns must stay 0
rearm: all
	ADC_BENCH_RUN=rearm signoff sim signoff/adc.toml adc --corner $(CORNER)
	$(SHOW_RUNS)

# levels off the code centres and 10 mV beyond each reference, outside CI
spread: all
	ADC_BENCH_RUN=spread signoff sim $(ADC_CONFIG) adc --corner $(CORNER) $(SAMPLE_FLAG)
	$(SHOW_RUNS)

# block benches at the crossed corners, once outside CI (doc/crossings.rst)
CROSSINGS := ss_lowv_cold,ff_lowv_hot,ss_cold_rc_low,ff_hot_rc_high
CROSSING_SAMPLES ?= 10
.PHONY: crossings crossings-comp crossings-blocks
# 'make -k crossings' runs both halves even when one fails
crossings: crossings-comp crossings-blocks

# comp has no row in the configuration, so it runs with mismatch only when --samples is given
crossings-comp: all
	signoff sim benches/crossings.toml comp --corner $(CROSSINGS) --samples $(CROSSING_SAMPLES) -j 3 \
		--out build/signoff/crossings-comp

crossings-blocks: all
	signoff sim benches/crossings.toml ladder th logic trimref --corner $(CROSSINGS) -j 3 \
		--out build/signoff/crossings-blocks

# calibration at the adc bench's setting against the tight reference, words within one step
setting-check: all
	rm -rf build/setting
	ADC_BENCH_RUN=calibration signoff sim signoff/adc.toml adc --corner $(CORNER)
	mkdir -p build/setting && cp -r $(ADC_RUNS) build/setting/candidate
	ADC_BENCH_RUN=calibration ADC_BENCH_OPTIONS="$(REFERENCE_OPTIONS)" ADC_BENCH_MINUTES=120 \
		signoff sim signoff/adc.toml adc --corner $(CORNER)
	cp -r $(ADC_RUNS) build/setting/reference
	$(PYTHON) -m dowel.settingcheck build/setting/reference build/setting/candidate

test:
	$(PYTHON) -m pytest -q tests

# All three configurations at once. The six whole-converter runs hold six of the adc slots for over an
# hour, so the adc configuration takes every core and its short benches and faults run on the
# two slots left beside them; the drawn comparator's configuration and the front end at the
# crossed corners add one process each.
COMP_JOBS := 1
ADC_JOBS := $(shell [ $(JOBS) -gt 2 ] && echo $(JOBS) || echo 1)

signoff: all
	signoff run signoff/comp.toml -j $(COMP_JOBS) > build/signoff-comp.log 2>&1 & comp=$$!; \
	signoff run signoff/frontend.toml -j $(COMP_JOBS) > build/signoff-frontend.log 2>&1 & frontend=$$!; \
	signoff run signoff/adc.toml -j $(ADC_JOBS); adc=$$?; \
	wait $$comp; comp=$$?; \
	wait $$frontend; frontend=$$?; \
	echo "== signoff run signoff/comp.toml"; cat build/signoff-comp.log; \
	echo "== signoff run signoff/frontend.toml"; cat build/signoff-frontend.log; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	[ $$adc -eq 0 ] && [ $$comp -eq 0 ] && [ $$frontend -eq 0 ]

check: all test signoff

clean:
	rm -rf build
