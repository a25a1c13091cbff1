# Caesura-Shunt build

CELLS := boot_switch cap_array ota bias clkgen lvlshift
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
PYTHON ?= python3

.PHONY: all netlists signoff test clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf schematic as a subcircuit in symbol pin order. A cell's netlist also
# holds its sub-schematics (ota), so every schematic is a prerequisite.
# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(SCHEMATICS)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; exit 1; }

signoff: netlists
	signoff run signoff/caesura.toml

test:
	$(PYTHON) -m pytest -q tools/tests

clean:
	rm -rf build
