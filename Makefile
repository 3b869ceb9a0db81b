# numpipetrim build and test

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist layout extraction cosim test pytest signoff ramp crossing mismatch plots clean

all: netlist layout extraction cosim

netlist: $(NETLISTS)

build/schematic/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

layout: build/layout/core_a.gds

build/layout/core_a.gds: layout/core_a.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core_a.tcl
	$${PYTHON_EXE:-python3} layout/extblock.py $@

# Join the parallel fingers of the extraction, which the benches simulate
extraction: build/extracted/core_a_reduced.spice

build/extracted/core_a_reduced.spice: build/layout/core_a.gds build/schematic/core_a.spice layout/reduce.py
	signoff extract signoff/core_a.toml core_a
	python3 layout/reduce.py build/extracted/core_a.spice $@

cosim: build/cosim/correction

build/cosim/correction: rtl/correction.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

pytest:
	python3 -m pytest -v tests

signoff: all
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)'; \
	done

test: all pytest signoff

ramp: all
	signoff sim signoff/numpipetrim.toml ramp --corner tt

# Crossing conditions and whole-converter mismatch, outside CI
CROSSING := signoff/crossing/crossing.toml
CROSSING_CORNERS := ff_hot ff_hot_low ss_cold_high tt_low tt_high ss_bcs ff_wcs
CROSSING_BENCHES := loop settle memory comparator comparator_timing clkgen
JOBS ?= 4

crossing: all
	set -e; for corner in $(CROSSING_CORNERS); do \
	  echo "crossing run at $$corner"; \
	  signoff sim $(CROSSING) $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --schematic \
	    --out build/crossing/$$corner > build/crossing-$$corner.log 2>&1 || echo "$$corner: signoff sim failed"; \
	done
	python3 tools/crossing_table.py $(CROSSING_CORNERS:%=build/crossing/%)

# signoff sim draws no fewer than two samples, so ss_cold gets two
mismatch: all
	signoff sim $(CROSSING) ramp --corner tt --samples 3 -j $(JOBS) --schematic --out build/mismatch/tt
	signoff sim $(CROSSING) ramp --corner ss_cold --samples 2 -j $(JOBS) --schematic --out build/mismatch/ss_cold

clean:
	rm -rf build

# Datasheet plots, generated from the run folders of a sign-off run
RUN ?= build/signoff/numpipetrim
MODEL_CORNER ?= ss_cold

plots:
	mkdir -p doc/plots
	python3 tools/plots.py ramp $(RUN)/spec/ramp/tt/command.log doc/plots/ramp_error.png
	python3 tools/plots.py loop $(RUN)/spec/loop/tt doc/plots/loop_gain.png
	python3 tools/plots.py settle $(RUN)/spec/settle/tt doc/plots/settling.png
	python3 tools/plots.py linearity $(RUN)/spec/model/$(MODEL_CORNER)/command.log doc/plots/linearity.png
	python3 tools/plots.py spectrum $(RUN)/spec/model/$(MODEL_CORNER)/command.log doc/plots/spectrum.png
	python3 tools/datasheet_table.py $(RUN)/spec/values.csv signoff/numpipetrim.limits.toml signoff/numpipetrim.toml > doc/plots/figures.md
