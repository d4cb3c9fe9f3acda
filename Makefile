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

.PHONY: all build netlist rtl layout blocks typ nominal sweep crossings interface power-corners skew logic flow trim plots check clean

all: build

build: netlist rtl build/layout/hoist_core.gds flow

# XSCHEM NETLISTS
# xschem wants a writable ~/.xschem, and undo in memory keeps parallel runs apart.
netlist: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# DRAWN CORE
# The Magic script reads every size from the leaf netlists. DRC, LVS and
# extraction are sign-off's own, on the core's configuration.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

build/layout/hoist_core.gds: layout/hoist_core.tcl $(NETLISTS)
	@mkdir -p build/layout
	@rm -f $@ build/layout/hoist_core.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hoist_core.tcl >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }
	@test -s build/layout/hoist_core.lef || { echo "Magic wrote no build/layout/hoist_core.lef"; exit 1; }

build/layout/hoist_core.lef: build/layout/hoist_core.gds

build/extracted/hoist_core.spice: build/layout/hoist_core.gds
	signoff extract signoff/hoist_core.toml hoist_core

layout: build/layout/hoist_core.gds bench-sense_cv
	python3 layout/shield_check.py build/layout/hoist_core.gds
	signoff run signoff/hoist_core.toml --only drc,lvs,pex,lef
	signoff extract signoff/hoist_core.toml hoist_core
	python3 layout/core_report.py --gds build/layout/hoist_core.gds \
	  --netlist build/extracted/hoist_core.spice --lef build/layout/hoist_core.lef --sense-cv build/blocks/sense_cv-$(CONDITION)/run.log

# LOGIC FOR THE CO-SIMULATION
# The kit's functional cell models supply the clock gate.
CELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
RTL := rtl/hoist_counter.sv rtl/hoist_ctrl.sv rtl/hoist_logic.sv

# ROUTED LOGIC
# The stock OpenROAD flow and the kit's DRC deck on its GDS, all under
# build/flow. The flow and power benches read what it leaves there.
FLOW_DONE := build/flow/reports/sky130hd/hoist_logic/base/kit_drc.lyrdb

flow: $(FLOW_DONE)

$(FLOW_DONE): $(RTL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/run.sh \
  flow/io_constraints.tcl flow/place_clock_gate.tcl
	@mkdir -p build/flow
	flow/run.sh >build/flow/run.log 2>&1 || { tail -30 build/flow/run.log; exit 1; }

rtl: build/rtl/hoist_cosim.vvp

build/rtl/hoist_cosim.vvp: $(RTL) rtl/hoist_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o $@ -s hoist_cosim \
	  $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v $^

# WHOLE SENSOR AT TYPICAL
# signoff sim shortens its summary line, so the figures are read from the run's
# post log. The run needs the leaf netlists, the logic and the drawn core, which
# sign-off extracts, but not the routed logic.
TYP_RUN := build/signoff/hoist_therm.sim.sensor/spec/sensor/tt_temp_27.0

typ: netlist rtl build/layout/hoist_core.gds
	signoff sim signoff/hoist_therm.toml sensor --corner tt --at temp=27 >build/typ.log
	@grep -E '^(width_us|count) = ' $(TYP_RUN)/post.log

# NOMINAL MAP
# The untrimmed reading uses the typical corner's map without mismatch.
nominal: build
	signoff sim signoff/hoist_therm.toml trim --corner tt --samples 0
	python3 benches/nominal.py

# SWEEP
# Readings against temperature at tt, ss and ff, recorded under doc/.
TEMPS ?= 0:90:10
NETLIST ?= schematic

sweep: build $(if $(filter extracted,$(NETLIST)),build/extracted/hoist_core.spice)
	python3 benches/sweep.py --temps $(TEMPS) --netlist $(NETLIST) --out doc/sweep_$(NETLIST).txt \
	  --one-point-out doc/sweep_$(NETLIST)_one_point.txt

# CROSSINGS
# Trim errors of the extracted core at conditions off the limits' corners,
# recorded under doc/ and judged by no row.
crossings: netlist build/extracted/hoist_core.spice
	python3 benches/crossings.py --out doc/crossings_one_point.txt

# INTERFACE
# Reading shift with VREF and IBIAS moved after each sample's own trim, at tt
# and ss with two samples, recorded under doc/ and judged by no row.
interface: netlist build/extracted/hoist_core.spice
	python3 benches/interface.py --out doc/interface.txt

# POWER OVER TEMPERATURE
# Energy per conversion, power at 20 conversions a second and idle power at
# ss, 0 C, tt, 27 C and ff, 90 C, recorded under doc/ and judged by no row.
# The logic's leakage is a transient of the routed gate netlist, some minutes a corner.
power-corners: build
	python3 benches/power_corners.py --out doc/power_corners.txt

# SKEWED CORNER
# The typical corner with one group of the fs corner's device parameters at a
# time, for the parameter that moves fs's intercept. Recorded under doc/.
skew: netlist build/extracted/hoist_core.spice
	python3 benches/skew.py --out doc/skew_fs.txt

# TRIM
# A* is defined by the trim at 25 and 85 C: make trim T1=25 T2=85 runs the
# trim bench on the extracted core at tt, ss and ff without mismatch and writes
# each corner's line and their mean intercept into model/intercept.txt. Every
# trim then runs the model bench at each corner's own supply and temperature,
# without mismatch, for the model's tables at 1 C steps, which read through
# that A*. Only the trims at 25 and 85 C, and at 25 C alone, write the
# committed tables, and other trim points print theirs.
# signoff sim empties its run folder, so each corner's log and parameters are
# copied out. A bench whose post step fails on a stale intercept file is
# printed, and only stops the recipe when it left no log.
T1 ?= 25
T2 ?=
TRIM_CORNERS := tt:27 ss:0 ff:90
TRIM_RUNS := build/signoff/hoist_therm.sim.trim/spec/trim
MODEL_RUNS := build/signoff/hoist_therm.sim.model/spec/model
TRIM_TABLE := $(if $(filter 25:85,$(T1):$(T2)),doc/trim_model.txt,$(if $(filter 25:,$(T1):$(T2)),doc/trim_one_point.txt))

trim: build
	@mkdir -p build/trim
ifeq ($(T1):$(T2),25:85)
	@for entry in $(TRIM_CORNERS); do corner=$${entry%%:*}; \
	  rm -f build/trim/trim_$$corner.log; \
	  signoff sim signoff/hoist_therm.toml trim --corner $$corner --samples 0 \
	    >build/trim/trim_$$corner.out 2>&1 || cat build/trim/trim_$$corner.out; \
	  cp $(TRIM_RUNS)/$$corner/trim_run.log build/trim/trim_$$corner.log || exit 1; done
	python3 benches/intercept.py --out model/intercept.txt \
	  tt=build/trim/trim_tt.log ss=build/trim/trim_ss.log ff=build/trim/trim_ff.log
endif
	@for entry in $(TRIM_CORNERS); do corner=$${entry%%:*}; temp=$${entry##*:}; \
	  rm -f build/trim/$$corner.json; \
	  signoff sim signoff/hoist_therm.toml model --corner $$corner --at temp=$$temp --samples 0 \
	    >build/trim/$$corner.log 2>&1 || cat build/trim/$$corner.log; \
	  cp $(MODEL_RUNS)/$${corner}_temp_$$temp*/parameters.json build/trim/$$corner.json || exit 1; done
	python3 model/trim_table.py --t1 $(T1) $(if $(T2),--t2 $(T2)) --intercept model/intercept.txt \
	  build/trim/tt.json build/trim/ss.json build/trim/ff.json >build/trim/table.txt
	$(if $(TRIM_TABLE),cp build/trim/table.txt $(TRIM_TABLE) && )cat build/trim/table.txt

# DATASHEET PLOTS
# Drawn from the recorded sweep and trim tables and the core's GDS; needs matplotlib.
# CI draws them into build/ so that the committed PNGs stay the datasheet's.
PLOT_DIR ?= doc/plots

plots: build/layout/hoist_core.gds
	python3 doc/plots.py --out $(PLOT_DIR)

# LOGIC BENCHES
# Self-checking bench and reset test in Icarus, on the kit's functional cell models.
logic:
	python3 benches/logic.py

# TESTS
# Unit tests of the measurement code, the logic benches, then every block bench at typical.
check: build
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory logic
	$(MAKE) --no-print-directory blocks CORNER=tt

# BLOCK BENCHES
# One run folder a bench and condition. The deck includes corner.spice, which
# loads the kit and the leaf netlists and sets the corner's supply and
# temperature; VDD, TEMP, RES and CAP move a corner off its own values.
# ngspice runs in the kit's HSPICE compatibility mode, as sign-off does, since
# the ss, 0 C width moved by 6% without it.
VDD ?=
TEMP ?=
RES ?=
CAP ?=
CONDITION := $(CORNER)$(if $(VDD),-$(VDD)v)$(if $(TEMP),-$(TEMP)c)$(if $(RES),-res$(RES))$(if $(CAP),-cap$(CAP))
CORNER_ARGS := $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP)) \
  $(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP))

blocks: $(BLOCK_BENCHES:%=bench-%)

# The offset bench prints a mismatch sigma, so it always runs with mismatch on.
bench-comparator_offset: MISMATCH := 1

bench-%: benches/blocks/%.sp $(DRAWN)
	@rm -rf build/blocks/$*-$(CONDITION) && mkdir -p build/blocks/$*-$(CONDITION)
	@{ python3 benches/corner.py $(CORNER_ARGS) --mismatch $(MISMATCH) && echo '.include $(STDCELLS)' && \
	   for n in $(DRAWN); do echo ".include $(CURDIR)/$$n"; done; } \
	  >build/blocks/$*-$(CONDITION)/corner.spice
	@echo 'set ngbehavior=hsa' >build/blocks/$*-$(CONDITION)/.spiceinit
	cd build/blocks/$*-$(CONDITION) && ngspice -b $(CURDIR)/$< >run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^[A-Za-z_0-9]+ = ' build/blocks/$*-$(CONDITION)/run.log | sed 's/^/$* $(CONDITION): /'

clean:
	rm -rf build
