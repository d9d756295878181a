# dowel-ladder build, simulation and checks

PYTHON ?= python3
CORNER ?= tt
# one ngspice a core, at most eight: six whole-converter runs and two block runs at once
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 8 ] && n=8; echo $$n)
VVP := build/cosim/cal_seq.vvp build/cosim/comp_seq.vvp

.PHONY: all cosim core sim check test signoff clean

all: cosim core

cosim: $(VVP)

build/cosim/cal_seq.vvp: rtl/cal_seq.sv benches/cal_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/cosim/comp_seq.vvp: rtl/cal_seq.sv benches/comp_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

core: cells/adc_core.spice

cells/adc_core.spice: tools/make_core.py
	$(PYTHON) tools/make_core.py $@

# whole converter at one corner, codes and figures printed
sim: all
	signoff sim signoff/adc.toml adc --corner $(CORNER)
	@cat build/signoff/adc.sim.adc/spec/adc/$(CORNER)/command.log

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/adc.toml -j $(JOBS)
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: all test signoff

clean:
	rm -rf build
