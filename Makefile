# Caesura-Shunt build

CELLS := boot_switch cap_array ota bias clkgen lvlshift
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/rtl/cs_ctrl.vvp
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
PYTHON ?= python3

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two layout builds at once (planted faults under signoff run) can delete each
# other's module. Every step that draws or extracts gets its own folder inside build/.
PRIVATE_TMP = $(CURDIR)/build/tmp

.PHONY: all netlists signoff test pydeps clean ctrl-sim ctrl-flow model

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

# Compile cs_ctrl for the channel's co-simulation under ngspice (spice/caesura.spice)
build/rtl/cs_ctrl.vvp: rtl/cs_ctrl.sv rtl/cs_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s cs_ctrl_cosim -o $@ $^

# Install the Python packages that the measurement and plot scripts and their tests import
pydeps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

signoff: netlists extract pydeps
	signoff run signoff/caesura.toml
	signoff run signoff/ota.toml

test: pydeps
	$(PYTHON) -m pytest -q tools/tests

# Draw the amplifier with Magic; the script writes build/layout/ota.mag and ota.gds.
.PHONY: layout layout-plot
layout:
	rm -rf build/layout build/tmp/layout
	@mkdir -p build/tmp/layout
	TMPDIR=$(PRIVATE_TMP)/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/ota.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep '^layout:' build/layout.log
	@grep -q '^layout: wrote' build/layout.log

layout-plot: layout
	@mkdir -p build/tmp/plot
	TMPDIR=$(PRIVATE_TMP)/plot klayout -zz -r layout/plot.py

# Draw the datasheet plots at tt from a sign-off run, and the layout picture. RUN is the run's
# folder and RUN_NAME its name in the plots' titles (the folder when it is not given), for
# example make plots RUN=build/run-n/caesura RUN_NAME="run N".
RUN ?= build/signoff/caesura
RUN_NAME ?=
.PHONY: plots
plots: pydeps layout-plot
	$(PYTHON) tools/plots.py $(RUN) $(if $(RUN_NAME),--name "$(RUN_NAME)")

# Extract the drawn amplifier with the sign-off command and merge the fingers that Magic
# extracts one by one, which would otherwise triple the devices of every channel transient.
# The input pair stays in its 5-finger units, each an instance of the schematic with its own
# mismatch draw.
.PHONY: extract
extract: layout netlists pydeps
	@mkdir -p build/tmp/extract
	TMPDIR=$(PRIVATE_TMP)/extract signoff extract signoff/ota.toml ota
	$(PYTHON) tools/merge_fingers.py --unit inp=5 --unit inn=5 \
	  build/extracted/ota.spice build/extracted/ota_merged.spice

# Run each block's shortest bench at the crossings outside the sign-off corners. The results,
# failures too, go to build/crossings/ and are recorded in doc/crossings.rst.
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_hot_hv,tt_mim_low,tt_mim_high,ss_hot_mim_low
CROSSING_BENCHES := ota_loop noise bias_start bias_ramp clock boot_stress settle
.PHONY: crossings
crossings: netlists pydeps
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --out build/crossings/signoff >build/crossings/summary.log 2>&1; \
	  status=$$?; cat build/crossings/summary.log; exit $$status

# Simulate the control logic with the channel model, and take it through the stock flow
ctrl-sim:
	$(PYTHON) tools/ctrl_sim.py

ctrl-flow:
	$(PYTHON) flow/ctrl_flow.py

# Feed the real-number model from the block simulations at tt and compare it with the
# transistors on the staircase (CORNER=ss_hot for another corner)
CORNER ?= tt
model: netlists extract pydeps
	signoff sim signoff/caesura.toml model --corner $(CORNER) --out build/model

clean:
	rm -rf build
