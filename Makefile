# potbandpass build and checks

PYTHON ?= python3
TOTAL ?= 40p
CONFIG := signoff/potbandpass.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := pbp_ota pbp_tgate pbp_clkgen pbp_bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CTRL := build/ctrl/pbp_ctrl.spice
COSIM := build/ctrl/pbp_ctrl_cosim.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists ctrl cosim layout merged capplan typ corners crossings mismatch test pytest signoff clean

all: build

build: netlists ctrl cosim layout merged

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

# control logic bench and reset test, outside signoff, into build/logic
.PHONY: logic
logic: ctrl
	$(PYTHON) benches/logic.py --out build/logic

# control logic through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow: ctrl
	$(PYTHON) scripts/run_flow.py

# the synthesised netlist in Icarus for whole-filter transients
cosim: $(COSIM)

$(COSIM): $(CTRL) scripts/ctrl_cosim.py scripts/liberty.py
	$(PYTHON) scripts/ctrl_cosim.py

# drawn cells in Magic, into build/layout, each with Magic's antenna check
DRAWN := pbp_biquad1 pbp_biquad2 pbp_clkgen pbp_bias
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/pbp_biquad1.gds: layout/pbp_biquad.tcl layout/paint.tcl layout/antenna.tcl scripts/draw_layout.sh cells/pbp_caps.spice
	sh scripts/draw_layout.sh pbp_biquad1 $<

build/layout/pbp_biquad2.gds: layout/pbp_biquad.tcl layout/paint.tcl layout/antenna.tcl scripts/draw_layout.sh cells/pbp_caps.spice
	sh scripts/draw_layout.sh pbp_biquad2 $<

build/layout/pbp_bias.gds: layout/pbp_bias.tcl layout/paint.tcl layout/antenna.tcl scripts/draw_layout.sh
	sh scripts/draw_layout.sh pbp_bias $<

build/layout/pbp_clkgen.gds: layout/pbp_clkgen.tcl layout/paint.tcl layout/antenna.tcl scripts/draw_layout.sh
	sh scripts/draw_layout.sh pbp_clkgen $<

# extract each drawn cell that has parallel devices and merge them, the netlist that every bench
# simulates
# The merged netlist keeps every wiring capacitance and each device's nf, and cuts the
# transient's CPU time by about a quarter (doc/runtime.md). The clock generator has one finger a
# device, so its benches take Magic's extraction, which also carries its planted layout fault.
MERGED := $(patsubst %,build/merged/%.spice,$(filter-out pbp_clkgen,$(DRAWN)))
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds scripts/merge_fingers.py $(NETLISTS)
	signoff extract signoff/$(patsubst pbp_%,%,$*).toml -D merged= --out build/merged/$*.work --to build/merged/$*.magic $*
	$(PYTHON) scripts/merge_fingers.py build/merged/$*.magic/$*.spice $@

# pictures of the drawn cells for the documents, drawn by KLayout
.PHONY: layout-png
layout-png: layout
	for cell in pbp_biquad1 pbp_biquad2; do \
	  $(or $(PYTHON_EXE),python3) scripts/layout_png.py --gds build/layout/$$cell.gds --out doc/$${cell#pbp_}_layout.png --width 1000 || exit 1; \
	done
	for cell in pbp_clkgen pbp_bias; do \
	  $(or $(PYTHON_EXE),python3) scripts/layout_png.py --gds build/layout/$$cell.gds --out doc/$${cell#pbp_}_layout.png --width 900 || exit 1; \
	done

# datasheet and its curves, from the records of the last sign-off run of each configuration
SIGNOFF_RUNS ?= build/signoff
SIGNOFF_RUN ?= $(SIGNOFF_RUNS)/potbandpass
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(SIGNOFF_RUN) $(foreach leaf,biquad1 biquad2 clkgen bias,--leaf signoff/$(leaf).toml $(SIGNOFF_RUNS)/$(leaf)) --out doc/datasheet.md

# capacitor plan, written into the committed include
capplan:
	$(PYTHON) -m capplan --total $(TOTAL) --write cells/pbp_caps.spice

# whole filter at the typical corner
typ: build
	signoff sim $(CONFIG) gain --corner tt

# real-number model at tt, its parameters from that corner's block simulations,
# with the response of every code copied to build/model
.PHONY: model
# signoff sim judges every row at every code, and the rows of 600 Hz and 3 kHz print at code 0
# only, so its verdict is ignored here. A code whose run wrote no response fails the copy.
model: netlists
	-signoff sim $(CONFIG) model --corner tt --at fsel=0,1,2,3 -j 2
	@mkdir -p build/model
	cp build/signoff/potbandpass.sim.model/spec/model/tt_fsel_0.0/response.csv build/model/response.csv
	for code in 0 1 2 3; do \
	  cp build/signoff/potbandpass.sim.model/spec/model/tt_fsel_$$code.0/response.csv build/model/response_code$$code.csv || exit 1; \
	done

# the same benches at the slow and fast corners, recorded in doc/corners.md
corners: build
	$(PYTHON) scripts/run_corners.py --config $(CONFIG) --out doc/corners.md

# block benches at the cross corners, then the whole filter at the worst of them,
# recorded in the cross-corner section of doc/corners.md (outside CI)
crossings: build
	$(PYTHON) scripts/run_crossings.py --config $(CONFIG) --out doc/corners.md

# gain over fixed-seed mismatch samples, recorded in doc/mismatch.md
mismatch: build
	$(PYTHON) scripts/run_corners.py --config $(CONFIG) --benches gain --samples 8 --out doc/mismatch.md

# unit tests, then every configuration whole
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# The short configurations run beside the whole filter's, one core each, and their logs are
# printed when the whole filter's run has ended.
SHORT_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
signoff:
	@mkdir -p build/logs; jobs=""; status=0; \
	for config in $(SHORT_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config in the background, log in build/logs/$$name.log"; \
	  signoff run -j 1 $$config > build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do \
	  name=$${job#*:}; \
	  if wait $${job%%:*}; then result="exit 0"; else result="failed"; status=1; fi; \
	  echo "signoff run signoff/$$name.toml: $$result"; \
	  cat build/logs/$$name.log; \
	done; \
	exit $$status

clean:
	rm -rf build spec
