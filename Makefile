# scarp-cascade build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HOME ?= $(CURDIR)/build/home

SYMBOLS := $(wildcard xschem/*.sym)

.PHONY: all netlist rtl schematic test signoff dc sine clean

all: netlist rtl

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

# rewrites the symbols and the top-level schematic from the cells' port lists
schematic:
	tclsh xschem/draw.tcl

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/scarp.toml

# the whole circuit at typical on a DC input of half full scale
dc: all
	signoff sim signoff/scarp.toml dc --corner tt --at dcin=0.5

clean:
	rm -rf build
