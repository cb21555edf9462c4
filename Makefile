# KOSAR builds, hand runs and tests. Every product goes to build/.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sampler bp_driver comparator phase_gen trim_switch neg_pump level_shift lvl_delay
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/ctrl/kosar_ctrl_cosim.so
CORNER ?= tt
BENCH ?= convert

.PHONY: all netlists cosim cdac layout plots sim convert test signoff clean

all: netlists cdac cosim layout build/cells.spice build/spice/.spiceinit

# LEAF NETLISTS
.SECONDEXPANSION:
# xschem comments out the top cell's .subckt lines; they are restored so that
# hand runs can include the netlist as it is.
build/xschem/%.spice: blocks/$$*/$$*.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

netlists: $(NETLISTS)

# The array is typed by its script; the committed netlist must match it.
cdac:
	@mkdir -p build
	tclsh blocks/cdac/cdac.tcl build/cdac.spice
	cmp -s build/cdac.spice blocks/cdac/cdac.spice || { echo "cdac.spice differs from cdac.tcl"; exit 1; }

build/cells.spice: $(NETLISTS) blocks/cdac/cdac.spice
	@mkdir -p build
	{ for file in $(NETLISTS) blocks/cdac/cdac.spice; do echo ".include $(CURDIR)/$$file"; done; } > $@

# DRAWN CORE
# One Magic script draws the half array and the driver into build/layout.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/cdac.gds build/layout/bp_driver.gds
build/layout/cdac.gds build/layout/bp_driver.gds &: layout/dac_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dac_core.tcl > dac_core.log 2>&1 \
	    || { cat dac_core.log; exit 1; }
	grep -E 'LU.b|space|M[0-9n]\.|TM2|cdac|bp_driver' build/layout/dac_core.log

# Datasheet pictures: the half array from the built layout; DNL, INL, the spectrum and the routed
# controller from the last sign-off run of signoff/kosar.toml (python3 with numpy and matplotlib).
SPEC ?= build/signoff/kosar/spec
plots: doc/cdac_layout.png
	python3 doc/plot_datasheet.py $(SPEC) doc
doc/cdac_layout.png: build/layout/cdac.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/cdac.gds $@

# CONTROLLER FOR D_COSIM
cosim: $(COSIM)
$(COSIM): rtl/kosar_ctrl.sv rtl/kosar_ctrl_cosim.v rtl/build_cosim.tcl
	@mkdir -p build/ctrl
	tclsh rtl/build_cosim.tcl build/ctrl

# NGSPICE START-UP FILE
build/spice/.spiceinit:
	@mkdir -p build/spice
	{ echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set numdgt=10"; \
	  for file in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$file"; done; \
	  echo "setcs sourcepath = ( \$$sourcepath $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"; } > $@

# HAND RUNS
# make sim BENCH=sweep CORNER=slow runs one bench at one corner, without its mismatch samples.
sim: all
	signoff sim signoff/kosar.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)-$(CORNER)

convert: all
	signoff sim signoff/kosar.toml convert --corner tt --samples 0 --out build/sim/convert-tt

# TESTS
test: all
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests/metrics -v
	signoff run signoff/dac.toml
	signoff run signoff/kosar.toml

clean:
	rm -rf build
