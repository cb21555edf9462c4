# KOSAR builds, hand runs and tests. Every product goes to build/.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sampler bp_driver comparator phase_gen
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
COSIM := build/ctrl/kosar_ctrl_cosim.so
CORNER ?= tt
BENCH ?= convert

.PHONY: all netlists cosim cdac sim convert test signoff clean

all: netlists cdac cosim build/cells.spice build/spice/.spiceinit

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
# make sim BENCH=sweep CORNER=slow runs one deck at one corner in build/run/BENCH-CORNER.
sim: all
	tclsh tools/sim.tcl $(BENCH) $(CORNER)

convert: all
	tclsh tools/sim.tcl convert tt

# TESTS
test: all
	tclsh tests/run.tcl
	signoff run signoff/kosar.toml

clean:
	rm -rf build
