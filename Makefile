# numpipetrim build and test

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/schematic/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist cosim test pytest signoff ramp clean

all: netlist cosim

netlist: $(NETLISTS)

build/schematic/%.spice: xschem/%.sch tools/netlist.sh
	tools/netlist.sh $< $@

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

clean:
	rm -rf build
