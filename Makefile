PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MISMATCH ?= 0
STDCELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

CELLS := hoist_switch hoist_array hoist_cap hoist_divider hoist_comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(patsubst design/%.sch,build/xschem/%.spice,$(wildcard design/*.sch))
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all build netlist rtl blocks typ nominal check clean

all: build

build: netlist rtl

# XSCHEM NETLISTS
# xschem wants a writable ~/.xschem, and undo in memory keeps parallel runs apart.
netlist: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# LOGIC FOR THE CO-SIMULATION
# The kit's functional cell models supply the clock gate.
CELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/hoist_counter.sv rtl/hoist_ctrl.sv rtl/hoist_logic.sv

rtl: build/rtl/hoist_cosim.vvp

build/rtl/hoist_cosim.vvp: $(RTL) rtl/hoist_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s hoist_cosim \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $^

# WHOLE SENSOR AT TYPICAL
# signoff sim shortens its summary line, so the figures are read from the run's post log.
TYP_RUN := build/signoff/hoist_therm.sim.sensor/spec/sensor/tt_temp_27.0

typ: build
	signoff sim signoff/hoist_therm.toml sensor --corner tt --at temp=27 >build/typ.log
	@grep -E '^(width_us|count) = ' $(TYP_RUN)/post.log

# NOMINAL MAP
# The untrimmed reading uses the typical corner's map without mismatch.
nominal: build
	signoff sim signoff/hoist_therm.toml trim --corner tt --samples 0
	python3 benches/nominal.py

# TESTS
# Unit tests of the measurement code, then every block bench at typical.
check: build
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory blocks CORNER=tt

# BLOCK BENCHES
# One run folder a bench. The deck includes corner.spice, which loads the kit and the leaf netlists.
# ngspice runs in the kit's HSPICE compatibility mode, as sign-off does, since
# the ss, 0 C width moved by 6% without it.
blocks: $(BLOCK_BENCHES:%=bench-%)

bench-%: benches/blocks/%.sp $(DRAWN)
	@rm -rf build/blocks/$*-$(CORNER) && mkdir -p build/blocks/$*-$(CORNER)
	@{ sh benches/corner.sh $(CORNER) $(MISMATCH); echo '.include $(STDCELLS)'; \
	   for n in $(DRAWN); do echo ".include $(CURDIR)/$$n"; done; } \
	  >build/blocks/$*-$(CORNER)/corner.spice
	@echo 'set ngbehavior=hsa' >build/blocks/$*-$(CORNER)/.spiceinit
	cd build/blocks/$*-$(CORNER) && ngspice -b $(CURDIR)/$< >run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^[A-Za-z_0-9]+ = ' build/blocks/$*-$(CORNER)/run.log | sed 's/^/$* $(CORNER): /'

clean:
	rm -rf build
