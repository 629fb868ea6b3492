# jointbias build: netlists from the xschem sources, the routed sequencer for d_cosim, tests and sign-off

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
VENV := build/venv
PYTHON := $(VENV)/bin/python

# the benches' post scripts run as python3 from signoff, so the venv goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

CELLS := clkgen sc_core mirror_bank startup
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists flow cosim venv test typical duty robust crossings model-sweeps check signoff layout plots datasheet clean

all: netlists cosim layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	cd cells && $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build/netlist/sc_core.spice: cells/sc_switch_array.sch cells/servo_ota.sch

# sequencer through the kit's stock OpenROAD flow
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW := build/flow
ROUTED := $(FLOW)/results/ihp-sg13g2/wake_sequencer/base/6_final.v
STDCELL_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

flow: $(ROUTED)

$(ROUTED): rtl/wake_sequencer.sv $(wildcard flow/*)
	flow/run.sh $(FLOW)

# d_cosim library of the routed netlist through ngspice's vlnggen. The kit's Verilog flops
# take clock and data from the delayed signals of their specify timing checks, which
# Verilator ignores, so Yosys first flattens the netlist into the functions of the kit's
# Liberty, and a cell left unflattened stops the build. Verilator is used rather than
# Icarus because an Icarus co-simulation cannot run again after a reset, and the benches
# run several transients. vlnggen names its output after the first .v source.
cosim: build/cosim/wake_sequencer.so

FUNCTIONAL := read_liberty -ignore_miss_func $(STDCELL_LIBERTY); read_verilog $(ROUTED);
FUNCTIONAL += hierarchy -check -top wake_sequencer; flatten; opt_clean; select -assert-none t:sg13g2_*;
FUNCTIONAL += write_verilog -noattr build/cosim/vl/wake_sequencer.v

build/cosim/wake_sequencer.so: $(ROUTED) rtl/wake_sequencer_pins.sv
	rm -rf build/cosim && mkdir -p build/cosim/vl
	yosys -q -l build/cosim/yosys.log -p '$(FUNCTIONAL)'
	cp rtl/wake_sequencer_pins.sv build/cosim/vl/wake_sequencer_pins.v
	cd build/cosim/vl && ngspice -- vlnggen -sv --top-module wake_sequencer_pins wake_sequencer_pins.v wake_sequencer.v > vlnggen.log 2>&1
	mv build/cosim/vl/wake_sequencer_pins.so $@

venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest
	touch $@

test: all venv
	$(PYTHON) -m pytest -q tests

# the whole macro at typical, from power-down release
typical: all venv
	signoff sim signoff/jointbias.toml wakeup --corner tt --samples 0

# both configurations run even when the first fails, so CI prints both verdicts
signoff: all venv
	status=0; for config in signoff/jointbias.toml signoff/core.toml; do \
	    signoff run $$config || status=1; \
	done; exit $$status

# steady at 48% and 52% clock duty, tt; not part of CI. The duty is a parameter of
# the deck, so the run folder that signoff writes is copied and run again with it set.
DUTY_BASE := build/duty/base/spec/steady/tt
duty: all venv
	rm -rf build/duty
	signoff sim signoff/jointbias.toml steady --corner tt --samples 0 --out build/duty/base
	for duty in 0.48 0.52; do \
	    folder=build/duty/$$duty; mkdir -p $$folder; \
	    cp $(DUTY_BASE)/*.spice build/duty/base/spice/.spiceinit $$folder/; \
	    sed 's/ duty=0.5$$/ duty='$$duty'/' $(DUTY_BASE)/run.sp > $$folder/run.sp; \
	    grep -q ' duty='$$duty'$$' $$folder/run.sp || exit 1; \
	    (cd $$folder && ngspice -b run.sp > run.log 2>&1) || exit 1; \
	    echo "duty $$duty:"; SIGNOFF_DIR=$$folder python3 -m measure.steady || exit 1; \
	done

# drawn core: Magic with the kit's device generators, and its picture for the documents
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sc_core.gds doc/sc_core_layout.png

build/layout/sc_core.gds: layout/sc_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sc_core.tcl < /dev/null > magic.log 2>&1
	@test -s $@ -a -s build/layout/cap_unit.gds || { tail build/layout/magic.log; exit 1; }

doc/sc_core_layout.png: build/layout/sc_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# Convergence sweep, not part of CI: at each corner 40 short wake-ups with the release stepped
# across a clock period and VDD from 3.0 V to 3.6 V, one ngspice process and run folder each.
# The bench is not a sign-off row, so it is added to a copy of the configuration under build/.
ROBUST := build/robust
ROBUST_VDD := 3.0,3.15,3.3,3.45,3.6
ROBUST_RELEASE := 4u,4.125u,4.25u,4.375u,4.5u,4.625u,4.75u,4.875u
ROBUST_CORNERS := tt,ss_cold,ff_hot
ROBUST_RUNS := 120
robust: all venv
	rm -rf $(ROBUST) && mkdir -p $(ROBUST)
	printf 'include = "signoff/jointbias.toml"\n\n[[bench]]\nname = "robust"\ndeck = "benches/robust.sp"\n' > $(ROBUST)/robust.toml
	signoff sim $(ROBUST)/robust.toml robust --corner $(ROBUST_CORNERS) -j 3 --at vdd=$(ROBUST_VDD) --at trel=$(ROBUST_RELEASE) \
	    --out $(ROBUST)/runs > $(ROBUST)/sim.log 2>&1 || true
	@ran=0; stopped=0; failed=0; \
	for folder in $(ROBUST)/runs/spec/robust/*/; do \
	    run=$$(basename $$folder); \
	    if grep -qi 'timestep too small' $$folder/run.log 2>/dev/null; then \
	        stopped=$$((stopped + 1)); echo "stopped: $$run"; \
	    elif grep -q '^preset_us ' $$folder/run.log 2>/dev/null && grep -q '^isrc1 ' $$folder/run.log; then \
	        ran=$$((ran + 1)); grep '^preset_us ' $$folder/run.log | awk -v run=$$run '{print run, "preset", $$3, "us"}'; \
	    else \
	        failed=$$((failed + 1)); echo "failed otherwise: $$run"; \
	    fi; \
	done; \
	echo "robust: $$ran of $(ROBUST_RUNS) runs ran through, $$stopped stopped with timestep too small, $$failed failed otherwise"; \
	[ $$ran -eq $(ROBUST_RUNS) ] && [ $$((ran + stopped + failed)) -eq $(ROBUST_RUNS) ]

# Crossings of the specification's ranges, outside CI: the shortest bench of each block at
# each corner of benches/crossings.toml. The temperature is given again with --at, because
# the accuracy rows of steady would otherwise sweep their own temperatures.
CROSSINGS := ss_hot_high:125 ff_cold_low:-40 ff_hot_low:125 ss_cold_bcs:-40 ff_hot_wcs:125
crossings: all venv
	rm -rf build/crossings && mkdir -p build/crossings
	status=0; for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	    signoff sim benches/crossings.toml steady loop pd --corner $$corner --samples 0 -j 4 \
	        --at temp=$$temp --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	    signoff sim benches/crossings.toml startup --corner $$corner -j 4 \
	        --at temp=$$temp --at ramp_us=1 --out build/crossings/$$corner-startup >> build/crossings/$$corner.log 2>&1 || status=1; \
	    grep -E '^(row|[a-z]+ $$corner)' build/crossings/$$corner.log; \
	done; exit $$status

# the datasheet's curves and rows from the last whole sign-off run, not part of CI. RUN names
# that run in the plots and the table, for example RUN="clean-clone CI run of 193da75".
RUN ?= the last signoff run in build/signoff
plots: venv $(VENV)/.plots
	$(PYTHON) -m measure.plots build/signoff/jointbias/spec "$(RUN), sc_core extracted" doc

datasheet: venv
	$(PYTHON) -m measure.datasheet doc/datasheet.md --run "$(RUN)" \
	    --table jointbias=build/signoff/jointbias/spec/table.md --table core=build/signoff/core/spec/table.md

# Sweeps of the real-number model at its tt parameters, outside CI: output current over clock
# frequency and VREF, and a long wake-up sequence, plotted into doc/
model-sweeps: venv $(VENV)/.plots
	$(PYTHON) model/sweeps.py build/model-sweeps doc

# matplotlib, for the plots alone
$(VENV)/.plots: $(VENV)/.done
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

# everything CI runs: the measurement tests, then the whole sign-off
check: test signoff

clean:
	rm -rf build
