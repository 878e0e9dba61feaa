PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
VENV := build/venv

# post scripts and tests run on the project's own python packages
export PATH := $(abspath $(VENV))/bin:$(PATH)
CELLS := ota cmfb bias vtoi chopper commutator loop_ota hold
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlist lock test plots wake-rail clean

all: lock

build: netlist rtl gates layout $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# main job: the whole circuit locks at typical and prints f0, Q and power
lock: build
	signoff sim signoff/filter.toml lock --corner tt --samples 0

# unit tests and the gate-level testbench, then the sign-off run on every configuration, the tuning bench, then the open items
test: build
	python -m pytest -q tests
	$(MAKE) -s gates-test
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done
	@echo "tuning current across the loop integrator's enable (no row judges it):"
	signoff sim signoff/filter.toml tuning --out build/signoff/tuning
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# xschem needs its user folder even with an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# sequencer rtl, compiled for d_cosim and for its testbench
.PHONY: rtl rtl-test

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s sequencer -o $@ $<

build/rtl/tb_sequencer.vvp: rtl/sequencer.sv rtl/tb_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_sequencer -o $@ $^

rtl-test: build/rtl/tb_sequencer.vvp
	vvp -n $< | tee build/rtl/tb_sequencer.log
	@grep -qx 'failures = 0' build/rtl/tb_sequencer.log
	@grep -qx 'unknown_outputs = 0' build/rtl/tb_sequencer.log

# sequencer as kit standard cells at transistor level, for the power-down bench
.PHONY: gates gates-test

gates: build/gates/sequencer.spice

# abc hangs under a long TMPDIR
build/gates/sequencer.json build/gates/sequencer.v &: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(@D)
	GATES_DIR=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/synth.log -c rtl/synth.tcl

# the core's instance runs from the switched supply of the wrapper's header
build/gates/sequencer.spice: build/gates/sequencer.json rtl/spice_netlist.py
	python3 rtl/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@ core=vddd_core

# the rtl's testbench around the gate netlist and the kit's cell models
# the netlist lost the rtl's parameters, so it gets them back with the rtl's defaults, and a testbench
# that sets other values fails its checks
build/gates/sequencer_parameters.v: build/gates/sequencer.v rtl/sequencer.sv
	sed "s/^module sequencer(/module sequencer #($$(grep -o 'parameter int [A-Z_]* *= *[0-9]*' rtl/sequencer.sv | sort -u | paste -sd, -)) (/" $< > $@
	@grep -q '^module sequencer #(parameter' $@ || { echo "$@: no parameters"; rm -f $@; exit 1; }

# icarus warns about every edge path with ifnone in the kit's specify blocks, which it ignores
build/gates/tb_sequencer.vvp: build/gates/sequencer_parameters.v rtl/tb_sequencer.sv
	iverilog -g2012 -DGATES -s tb_sequencer -o $@ $< $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
		rtl/tb_sequencer.sv 2> $(@D)/iverilog.log || { cat $(@D)/iverilog.log; exit 1; }

gates-test: build/gates/tb_sequencer.vvp
	vvp -n $< | tee build/gates/tb_sequencer.log
	@grep -qx 'failures = 0' build/gates/tb_sequencer.log
	@grep -qx 'unknown_outputs = 0' build/gates/tb_sequencer.log

# VHOLD against time at the three corners, from the records of the last full sign-off run
plots: $(VENV)/installed
	python doc/plots/vhold.py

# wake-ups after the held voltages leaked to either rail, at slow and fast; too long for CI, so the README records them
wake-rail: build
	signoff sim signoff/records/wake_rail.toml wake_rail --corner slow,fast --at rail=0,1 -j 4 --out build/records/wake_rail

# short benches and the whole-circuit lock at the crossings of the ranges, run outside CI
.PHONY: crossings

crossings: build
	signoff sim signoff/records/crossings.toml cmfb ac startup tuning powerdown lock --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0 -j 3 --out build/records/crossings

clean:
	rm -rf build

build/xschem/loop_ota.spice: xschem/commutator.sch xschem/commutator.sym

# drawn core: magic draws it from layout/core.tcl, then the rhigh implants that magic leaves out are added
.PHONY: layout core-plot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/core.gds build/layout/core.spice

build/layout/core.gds: layout/core.tcl layout/fixup.py
	@mkdir -p $(@D)
	rm -f $(@D)/core.raw.gds
	CORE_GDS=$(@D)/core.raw.gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $(@D)/core.raw.gds || { tail -20 $(@D)/magic.log; echo "magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/fixup.py $(@D)/core.raw.gds $@

# the schematic that the drawn core is compared with, without the estimated wire loads that a drawn cell loses
build/layout/core.spice: spice/core.sp spice/biquad.sp spice/replica.sp build/xschem/ota.spice build/xschem/cmfb.spice
	@mkdir -p $(@D)
	grep -hiv '\bcparasitic\b' $^ > $@

core-plot: build/layout/core.gds
	$(PYTHON_EXE) doc/plots/core.py $< doc/plots/core.png

