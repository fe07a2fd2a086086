# potbandpass build and checks

PYTHON ?= python3
TOTAL ?= 40p
CONFIG := signoff/potbandpass.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES := pbp_ota pbp_tgate pbp_clkgen pbp_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CTRL := build/ctrl/pbp_ctrl.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists ctrl capplan typ corners mismatch test pytest signoff clean

all: build

build: netlists ctrl

# leaf netlists from xschem
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# control logic synthesised to kit cells
ctrl: $(CTRL)

$(CTRL): rtl/pbp_ctrl.sv scripts/synth_ctrl.py scripts/verilog_to_spice.py
	$(PYTHON) scripts/synth_ctrl.py

# capacitor plan, written into the committed include
capplan:
	$(PYTHON) -m capplan --total $(TOTAL) --write cells/pbp_caps.spice

# whole filter at the typical corner
typ: build
	signoff sim $(CONFIG) gain --corner tt

# the same benches at the slow and fast corners, recorded in doc/corners.md
corners: build
	$(PYTHON) scripts/run_corners.py --config $(CONFIG) --out doc/corners.md

# gain over fixed-seed mismatch samples, recorded in doc/mismatch.md
mismatch: build
	$(PYTHON) scripts/run_corners.py --config $(CONFIG) --benches gain --samples 8 --out doc/mismatch.md

# unit tests, then every configuration whole
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
