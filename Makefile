# scarp-cascade build and checks

PDK_ROOT ?= /opt/pdk
# the kit's magicrc and the tools read it from the environment
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HOME ?= $(CURDIR)/build/home

SYMBOLS := $(wildcard xschem/*.sym)

.PHONY: all netlist rtl layout layout-png test signoff dc model plots sine accuracy crossings crossing-blocks crossing-dc clean

all: netlist rtl layout

# top-level netlist; xschem needs a writable ~/.xschem
netlist: build/xschem/scarp.spice
build/xschem/scarp.spice: xschem/scarp.sch $(SYMBOLS)
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' -o $(CURDIR)/build/xschem scarp.sch
	grep -q '^\.subckt scarp ' $@
	grep -q '^\.ends' $@

# the cancellation network, compiled for ngspice's d_cosim
rtl: build/rtl/scarp_cancel_cosim
build/rtl/scarp_cancel_cosim: rtl/scarp_cancel.sv benches/scarp_cancel_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# the cancellation network through the kit's stock OpenROAD flow on sky130hd, as the flow bench
# runs it (a few minutes on NUM_CORES, default 2), in build/flow
.PHONY: flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow tclsh scripts/flow.tcl

# integ1 drawn in Magic batch; the device cells are drawn afresh on every run
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/integ1.gds
build/layout/integ1.gds: layout/integ1.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integ1.tcl > magic.log 2>&1
	test -s $@

# plot of the layout for the datasheet
layout-png: doc/integ1_layout.png
doc/integ1_layout.png: build/layout/integ1.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/scarp.toml

# the whole circuit at typical on a DC input of half full scale, without mismatch (the wake-up
# rows add a second run, with a power-down before it), then the model at the same input
dc: all
	signoff sim signoff/scarp.toml dc --corner tt --samples 0 --at dcin=0.5

# the real-number model at typical without mismatch: its block runs, then the amplitude sweep
model: all
	signoff sim signoff/scarp.toml model --corner tt --samples 0

# the datasheet's plots from a whole sign-off run and `make sine`; needs numpy and matplotlib
# (not in CI): make plots PYTHON=path/to/python
PYTHON ?= python3
plots:
	$(PYTHON) doc/plots.py build/signoff/scarp/spec build/signoff/scarp-sine.sim.sine/spec doc

# the 1024-clock transistor sine at every corner and at four more start phases at ff_hot (seven runs side
# by side), on the extracted integ1; not in CI
sine: all
	signoff sim long/sine.toml sine
	mkdir -p build/sine
	cp build/signoff/scarp-sine.sim.sine/spec/table.md build/sine/table.md

# simulator accuracy, not in CI: the sine at tt with the whole-circuit truncation tolerance
# tightened from xtrtol=7 to 2 (several hours; compare with the tt figure of make sine), and the
# settle and loop1 decks at ss_cold once more with tighter tolerances than their own
accuracy: all
	mkdir -p build/accuracy
	signoff sim signoff/scarp.toml settle loop1 --corner ss_cold --out build/accuracy/blocks; \
	  echo "exit = $$?" > build/accuracy/blocks.exit
	tclsh scripts/accuracy.tcl build/accuracy/blocks/spec/settle/ss_cold build/accuracy/settle \
	  '.options reltol=1e-4' '.options reltol=1e-5' \
	  'tran 0.1n 1.15u 0 0.5n' 'tran 0.05n 1.15u 0 0.05n' > build/accuracy/settle.txt
	tclsh scripts/accuracy.tcl build/accuracy/blocks/spec/loop1/ss_cold build/accuracy/loop1 \
	  '.control' '.options reltol=1e-5 abstol=1e-14 vntol=1e-7\n.control' \
	  'ac dec 40 1k 10G' 'ac dec 200 1k 10G' > build/accuracy/loop1.txt
	signoff sim long/accuracy.toml sine --out build/accuracy/sine
	cat build/accuracy/settle.txt build/accuracy/loop1.txt build/accuracy/sine/spec/table.md

# every block's short bench and the whole-circuit DC rows at the crossings of long/crossings.toml;
# not in CI. Each run keeps its log under build/crossings/CORNER/, then doc/crossings.md is written.
CROSSING_CORNERS := ss_cold ff_hot_low ss_rclo_cold ss_rclo_hot ff_rchi_cold ff_rchi_hot
CROSSING_BENCHES := startup ota_gain loop1 loop2 settle psrr offset clkgen pd
CROSSING_DC := dc_m0.5 dc_p0.5
CROSSING_JOBS ?= 3
# the checkout whose commit each log records; set it when running in a copy of the tree
CROSSING_GIT ?= $(CURDIR)
CROSSING_BLOCK_LOGS := $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).log))
CROSSING_DC_LOGS := $(foreach c,$(CROSSING_CORNERS),$(foreach b,$(CROSSING_DC),build/crossings/$(c)/$(b).log))

crossings: all
	rm -rf build/crossings
	$(MAKE) -j$(CROSSING_JOBS) crossing-blocks
	$(MAKE) -j$(CROSSING_JOBS) crossing-dc
	tclsh scripts/crossings.tcl long/crossings.toml build/crossings doc/crossings.md

crossing-blocks: $(CROSSING_BLOCK_LOGS)
crossing-dc: $(CROSSING_DC_LOGS)

# A missed row makes signoff exit 1; the log keeps the exit status and the run goes on.
crossing_run = \
	mkdir -p $(@D); \
	{ echo "command = signoff sim long/crossings.toml $(1) --corner $(2) $(3)"; \
	  echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "commit = $$(git -C $(CROSSING_GIT) rev-parse --short HEAD)$$(test -z "$$(git -C $(CROSSING_GIT) status --porcelain)" || echo ' with uncommitted changes')"; \
	  signoff sim long/crossings.toml $(1) --corner $(2) $(3) --out build/crossings/$(2)/$(4); \
	  echo "exit = $$?"; } > $@.part 2>&1; \
	mv $@.part $@

build/crossings/%.log:
	$(call crossing_run,$(notdir $*),$(patsubst %/,%,$(dir $*)),,$(notdir $*))

build/crossings/%/dc_m0.5.log:
	$(call crossing_run,dc,$*,--at dcin=-0.5,dc_m0.5)

build/crossings/%/dc_p0.5.log:
	$(call crossing_run,dc,$*,--at dcin=0.5,dc_p0.5)

clean:
	rm -rf build
